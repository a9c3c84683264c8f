// lulfilt model testbench

`timescale 1ns / 1ps

module lulfilt_model_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real ZERO_CELSIUS = 273.15;
    localparam integer STDERR = 32'h8000_0002;

    // Parameters from the command file
    localparam real N = `LULFILT_N;
    localparam real C_BP_200 = `LULFILT_C_BP_200;
    localparam real C_BP_2K = `LULFILT_C_BP_2K;
    localparam real C_BP_20K = `LULFILT_C_BP_20K;
    localparam real C_LP_200 = `LULFILT_C_LP_200;
    localparam real C_LP_2K = `LULFILT_C_LP_2K;
    localparam real C_LP_20K = `LULFILT_C_LP_20K;
    localparam real A_T_200 = `LULFILT_A_T_200;
    localparam real A_T_2K = `LULFILT_A_T_2K;
    localparam real A_T_20K = `LULFILT_A_T_20K;
    localparam real B_T_200 = `LULFILT_B_T_200;
    localparam real B_T_2K = `LULFILT_B_T_2K;
    localparam real B_T_20K = `LULFILT_B_T_20K;
    localparam real KQ_200 = `LULFILT_KQ_200;
    localparam real KQ_2K = `LULFILT_KQ_2K;
    localparam real KQ_20K = `LULFILT_KQ_20K;
    localparam real KG_200 = `LULFILT_KG_200;
    localparam real KG_2K = `LULFILT_KG_2K;
    localparam real KG_20K = `LULFILT_KG_20K;
    localparam real K3_T2_200 = `LULFILT_K3_T2_200;
    localparam real K3_T2_2K = `LULFILT_K3_T2_2K;
    localparam real K3_T2_20K = `LULFILT_K3_T2_20K;
    localparam real K3_S_T2_200 = `LULFILT_K3_S_T2_200;
    localparam real K3_S_T2_2K = `LULFILT_K3_S_T2_2K;
    localparam real K3_S_T2_20K = `LULFILT_K3_S_T2_20K;
    localparam real K3_SS_T2_200 = `LULFILT_K3_SS_T2_200;
    localparam real K3_SS_T2_2K = `LULFILT_K3_SS_T2_2K;
    localparam real K3_SS_T2_20K = `LULFILT_K3_SS_T2_20K;
    localparam real K5_T4_200 = `LULFILT_K5_T4_200;
    localparam real K5_T4_2K = `LULFILT_K5_T4_2K;
    localparam real K5_T4_20K = `LULFILT_K5_T4_20K;
    localparam real K5_S_T4_200 = `LULFILT_K5_S_T4_200;
    localparam real K5_S_T4_2K = `LULFILT_K5_S_T4_2K;
    localparam real K5_S_T4_20K = `LULFILT_K5_S_T4_20K;
    localparam real K5_SS_T4_200 = `LULFILT_K5_SS_T4_200;
    localparam real K5_SS_T4_2K = `LULFILT_K5_SS_T4_2K;
    localparam real K5_SS_T4_20K = `LULFILT_K5_SS_T4_20K;
    localparam real VM_T = `LULFILT_VM_T;
    localparam real DCM_T_200 = `LULFILT_DCM_T_200;
    localparam real DCM_T_2K = `LULFILT_DCM_T_2K;
    localparam real DCM_T_20K = `LULFILT_DCM_T_20K;
    localparam real T_FIT = `LULFILT_T_FIT;
    localparam real IB_0_200 = `LULFILT_IB_0_200;
    localparam real IB_0_2K = `LULFILT_IB_0_2K;
    localparam real IB_0_20K = `LULFILT_IB_0_20K;
    localparam real IB_70_200 = `LULFILT_IB_70_200;
    localparam real IB_70_2K = `LULFILT_IB_70_2K;
    localparam real IB_70_20K = `LULFILT_IB_70_20K;
    localparam real RHO_0_200 = `LULFILT_RHO_0_200;
    localparam real RHO_0_2K = `LULFILT_RHO_0_2K;
    localparam real RHO_0_20K = `LULFILT_RHO_0_20K;
    localparam real RHO_27_200 = `LULFILT_RHO_27_200;
    localparam real RHO_27_2K = `LULFILT_RHO_27_2K;
    localparam real RHO_27_20K = `LULFILT_RHO_27_20K;
    localparam real RHO_70_200 = `LULFILT_RHO_70_200;
    localparam real RHO_70_2K = `LULFILT_RHO_70_2K;
    localparam real RHO_70_20K = `LULFILT_RHO_70_20K;

    // Check mode settings
    localparam integer CHECK_STEPS = 500;
    localparam integer CHECK_SETTLE_PERIODS = 10;
    localparam integer CHECK_RECORD_PERIODS = 10;
    localparam integer HOLD_STEPS = 500;
    localparam real CHECK_LEVEL = 1.0e-4;
    localparam real CHECK_AMPLITUDE = 1.0e-4;
    localparam real GAIN_BOUND_PERCENT = 0.5;
    localparam real PHASE_BOUND_DEG = 0.2;
    localparam real F0_BOUND_PERCENT = 0.05;

    real vin = 0.0;
    logic [2:0] code = 3'b000;
    real vtune = 0.55;
    real vcm = 0.55;
    real temp_c = 27.0;
    real step = 0.0;
    real lp;
    real bp;

    lulfilt_model #(
        .N(N),
        .C_BP_200(C_BP_200), .C_BP_2K(C_BP_2K), .C_BP_20K(C_BP_20K),
        .C_LP_200(C_LP_200), .C_LP_2K(C_LP_2K), .C_LP_20K(C_LP_20K),
        .A_T_200(A_T_200), .A_T_2K(A_T_2K), .A_T_20K(A_T_20K),
        .B_T_200(B_T_200), .B_T_2K(B_T_2K), .B_T_20K(B_T_20K),
        .KQ_200(KQ_200), .KQ_2K(KQ_2K), .KQ_20K(KQ_20K),
        .KG_200(KG_200), .KG_2K(KG_2K), .KG_20K(KG_20K),
        .K3_T2_200(K3_T2_200), .K3_T2_2K(K3_T2_2K), .K3_T2_20K(K3_T2_20K),
        .K3_S_T2_200(K3_S_T2_200), .K3_S_T2_2K(K3_S_T2_2K), .K3_S_T2_20K(K3_S_T2_20K),
        .K3_SS_T2_200(K3_SS_T2_200), .K3_SS_T2_2K(K3_SS_T2_2K), .K3_SS_T2_20K(K3_SS_T2_20K),
        .K5_T4_200(K5_T4_200), .K5_T4_2K(K5_T4_2K), .K5_T4_20K(K5_T4_20K),
        .K5_S_T4_200(K5_S_T4_200), .K5_S_T4_2K(K5_S_T4_2K), .K5_S_T4_20K(K5_S_T4_20K),
        .K5_SS_T4_200(K5_SS_T4_200), .K5_SS_T4_2K(K5_SS_T4_2K), .K5_SS_T4_20K(K5_SS_T4_20K), .VM_T(VM_T),
        .DCM_T_200(DCM_T_200), .DCM_T_2K(DCM_T_2K), .DCM_T_20K(DCM_T_20K),
        .T_FIT(T_FIT),
        .IB_0_200(IB_0_200), .IB_0_2K(IB_0_2K), .IB_0_20K(IB_0_20K),
        .IB_70_200(IB_70_200), .IB_70_2K(IB_70_2K), .IB_70_20K(IB_70_20K),
        .RHO_0_200(RHO_0_200), .RHO_0_2K(RHO_0_2K), .RHO_0_20K(RHO_0_20K),
        .RHO_27_200(RHO_27_200), .RHO_27_2K(RHO_27_2K), .RHO_27_20K(RHO_27_20K),
        .RHO_70_200(RHO_70_200), .RHO_70_2K(RHO_70_2K), .RHO_70_20K(RHO_70_20K)
    ) model (
        .vin(vin), .code(code), .vtune(vtune), .vcm(vcm), .temp_c(temp_c), .step(step),
        .lp(lp), .bp(bp)
    );

    // Input waveform
    real level = 0.0;
    real amplitude = 0.0;
    real tone_hz = 1.0;
    real tone_start = 0.0;

    // Figures gathered over a run
    real input_cos, input_sin, bp_cos, bp_sin;
    real lp_last, bp_last;
    integer nonfinite;
    integer steps_run;
    logic write_files = 1'b0;
    integer lp_file;
    integer bp_file;
    integer rows;
    real first_row_s;

    integer passed = 0;
    integer failed = 0;

    // Transconductor law, table and formulas of the design

    function real table_a_t(input integer index);
        table_a_t = index == 0 ? A_T_200 : index == 1 ? A_T_2K : A_T_20K;
    endfunction

    function real table_b_t(input integer index);
        table_b_t = index == 0 ? B_T_200 : index == 1 ? B_T_2K : B_T_20K;
    endfunction

    function real table_kq(input integer index);
        table_kq = index == 0 ? KQ_200 : index == 1 ? KQ_2K : KQ_20K;
    endfunction

    function real table_kg(input integer index);
        table_kg = index == 0 ? KG_200 : index == 1 ? KG_2K : KG_20K;
    endfunction

    function real table_c_bp(input integer index);
        table_c_bp = index == 0 ? C_BP_200 : index == 1 ? C_BP_2K : C_BP_20K;
    endfunction

    function real table_c_lp(input integer index);
        table_c_lp = index == 0 ? C_LP_200 : index == 1 ? C_LP_2K : C_LP_20K;
    endfunction

    function real table_dcm(input integer index, input real celsius);
        table_dcm = (index == 0 ? DCM_T_200 : index == 1 ? DCM_T_2K : DCM_T_20K) * (celsius + ZERO_CELSIUS);
    endfunction

    // Gm at the run's temperature, with I_B on its line from 0 C to 70 C and rho on its
    // quadratic through 0 C, 27 C and 70 C
    function real formula_gm(input integer index, input real offset, input real celsius);
        real kelvin;
        real thermal;
        real ib_0, ib_70, rho_0, rho_27, rho_70, rho, scale;
        begin
            kelvin = celsius + ZERO_CELSIUS;
            thermal = BOLTZMANN * kelvin / CHARGE;
            ib_0 = index == 0 ? IB_0_200 : index == 1 ? IB_0_2K : IB_0_20K;
            ib_70 = index == 0 ? IB_70_200 : index == 1 ? IB_70_2K : IB_70_20K;
            rho_0 = index == 0 ? RHO_0_200 : index == 1 ? RHO_0_2K : RHO_0_20K;
            rho_27 = index == 0 ? RHO_27_200 : index == 1 ? RHO_27_2K : RHO_27_20K;
            rho_70 = index == 0 ? RHO_70_200 : index == 1 ? RHO_70_2K : RHO_70_20K;
            rho = celsius == 0.0 ? rho_0 : celsius == 27.0 ? rho_27 : celsius == 70.0 ? rho_70 : 0.0;
            scale = (ib_0 + (ib_70 - ib_0) * T_FIT / 70.0) / (ib_0 + (ib_70 - ib_0) * celsius / 70.0);
            formula_gm = rho / (scale * (table_a_t(index) * kelvin
                                         + table_b_t(index) * kelvin * $exp(-offset / (N * thermal))));
        end
    endfunction

    function real formula_f0(input integer index, input real gm);
        formula_f0 = $sqrt(gm * gm / (table_c_bp(index) * table_c_lp(index))) / PI;
    endfunction

    function real formula_q(input integer index, input real gm, input real kq);
        formula_q = $sqrt(gm * gm * table_c_bp(index) / table_c_lp(index)) / (kq * gm);
    endfunction

    function string code_name(input integer index);
        code_name = index == 0 ? "200 Hz" : index == 1 ? "2 kHz" : "20 kHz";
    endfunction

    function bit finite(input real value);
        finite = value - value == 0.0;
    endfunction

    // Simulation and stepping

    function real now_s;
        now_s = $realtime * 1.0e-9;
    endfunction

    task drive;
        vin = level + amplitude * $sin(2.0 * PI * tone_hz * (now_s() - tone_start));
    endtask

    // Take the outputs for one instant
    task take(input real time_s, input real vin_then, input bit correlate);
        real angle;
        begin
            lp_last = lp;
            bp_last = bp;
            if (correlate) begin
                angle = 2.0 * PI * tone_hz * (time_s - tone_start);
                input_cos = input_cos + vin_then * $cos(angle);
                input_sin = input_sin + vin_then * $sin(angle);
                bp_cos = bp_cos + bp * $cos(angle);
                bp_sin = bp_sin + bp * $sin(angle);
            end
            if (write_files) begin
                if (rows == 0)
                    first_row_s = time_s;
                $fdisplay(lp_file, " %.12e  %.12e  %.12e", time_s, lp, vin_then);
                $fdisplay(bp_file, " %.12e  %.12e  %.12e", time_s, bp, vin_then);
                rows = rows + 1;
            end
        end
    endtask

    // Run the settle steps, then take the record steps and the instant that closes them.
    // The model updates its outputs after the active region, so at the top of each loop they
    // still belong to the previous instant and are taken with that instant's input.
    task run(input integer settle_steps, input integer record_steps);
        integer index;
        real then_s;
        real vin_then;
        begin
            input_cos = 0.0;
            input_sin = 0.0;
            bp_cos = 0.0;
            bp_sin = 0.0;
            nonfinite = 0;
            steps_run = 0;
            drive;
            then_s = now_s();
            vin_then = vin;
            for (index = 0; index <= settle_steps + record_steps; index = index + 1) begin
                #(step * 1.0e9);
                if (!finite(lp) || !finite(bp))
                    nonfinite = nonfinite + 1;
                if (index >= settle_steps)
                    take(then_s, vin_then, index < settle_steps + record_steps);
                steps_run = steps_run + 1;
                drive;
                then_s = now_s();
                vin_then = vin;
            end
        end
    endtask

    // Check mode

    task report(input bit success, input string text);
        begin
            if (success) begin
                passed = passed + 1;
                $display("pass  %s", text);
            end else begin
                failed = failed + 1;
                $display("FAIL  %s", text);
            end
        end
    endtask

    task check_case(input integer index, input real offset, input real celsius);
        string label;
        real gm, gm_input, f0, q, kg, kq;
        real gain, phase, expected, error, ratio, shift;
        begin
            label = $sformatf("%s code, vtune = vcm %s %0.0f mV, %0.0f C", code_name(index),
                              offset < 0.0 ? "-" : "+", 1.0e3 * (offset < 0.0 ? -offset : offset), celsius);
            code = 3'b001 << index;
            vtune = vcm + offset;
            temp_c = celsius;
            gm = formula_gm(index, offset - table_dcm(index, celsius), celsius);
            gm_input = formula_gm(index, offset, celsius);
            f0 = formula_f0(index, gm);
            kg = table_kg(index) * gm_input / gm;
            kq = table_kq(index);
            q = formula_q(index, gm, kq);
            step = 1.0 / (CHECK_STEPS * f0);

            // LP gain at DC
            level = CHECK_LEVEL;
            amplitude = 0.0;
            run(CHECK_SETTLE_PERIODS * CHECK_STEPS, 0);
            gain = lp_last / CHECK_LEVEL;
            error = 100.0 * (gain / kg - 1.0);
            report(finite(error) && error <= GAIN_BOUND_PERCENT && error >= -GAIN_BOUND_PERCENT,
                   $sformatf("%s: LP gain at DC %.6f, expected %.6f, error %.4f %% (bound %.1f %%)",
                             label, gain, kg, error, GAIN_BOUND_PERCENT));
            report(nonfinite == 0, $sformatf("%s: %0d of %0d DC steps with a NaN or infinite output",
                                             label, nonfinite, steps_run));

            // BP phase and gain at the formula's f0
            level = 0.0;
            amplitude = CHECK_AMPLITUDE;
            tone_hz = f0;
            tone_start = now_s();
            run(CHECK_SETTLE_PERIODS * CHECK_STEPS, CHECK_RECORD_PERIODS * CHECK_STEPS);
            phase = $atan2(bp_cos * input_sin - bp_sin * input_cos, bp_cos * input_cos + bp_sin * input_sin)
                    * 180.0 / PI;
            gain = $sqrt((bp_cos * bp_cos + bp_sin * bp_sin) / (input_cos * input_cos + input_sin * input_sin));
            expected = kg / kq;
            error = 100.0 * (gain / expected - 1.0);
            report(finite(phase) && phase <= PHASE_BOUND_DEG && phase >= -PHASE_BOUND_DEG,
                   $sformatf("%s: BP phase at f0 %.3f Hz %.5f deg over %0d periods (bound %.1f deg)",
                             label, f0, phase, CHECK_RECORD_PERIODS, PHASE_BOUND_DEG));
            report(finite(error) && error <= GAIN_BOUND_PERCENT && error >= -GAIN_BOUND_PERCENT,
                   $sformatf("%s: BP gain at f0 %.6f, expected %.6f, error %.4f %% (bound %.1f %%)",
                             label, gain, expected, error, GAIN_BOUND_PERCENT));

            // Model f0 from the BP phase, which is -atan(Q (x - 1/x)) with x = f / f0
            shift = -$tan(phase * PI / 180.0) / q;
            ratio = 0.5 * (shift + $sqrt(shift * shift + 4.0));
            error = 100.0 * (1.0 / ratio - 1.0);
            report(finite(error) && error <= F0_BOUND_PERCENT && error >= -F0_BOUND_PERCENT,
                   $sformatf("%s: model f0 %.3f Hz from the BP phase at Q %.4f, error %.4f %% (bound %.2f %%)",
                             label, f0 / ratio, q, error, F0_BOUND_PERCENT));
            report(nonfinite == 0, $sformatf("%s: %0d of %0d tone steps with a NaN or infinite output",
                                             label, nonfinite, steps_run));
        end
    endtask

    // Drive a tone with the code given and check that neither node moves
    task check_hold(input logic [2:0] held_code, input string label);
        real lp_start, bp_start;
        begin
            // Move a quarter period on with the 2 kHz code, so both nodes are away from zero
            code = 3'b010;
            run(CHECK_STEPS / 4, 0);

            code = held_code;
            run(0, 0);
            lp_start = lp_last;
            bp_start = bp_last;
            run(HOLD_STEPS, 0);
            report(lp_start != 0.0 && bp_start != 0.0 && lp_last == lp_start && bp_last == bp_start,
                   $sformatf("%s: LP and BP at %.4f mV and %.4f mV, change %g V and %g V over %0d steps (bound exactly 0)",
                             label, 1.0e3 * lp_start, 1.0e3 * bp_start, lp_last - lp_start, bp_last - bp_start,
                             HOLD_STEPS));
        end
    endtask

    task check_mode;
        integer index;
        begin
            vcm = 0.55;
            for (index = 0; index < 3; index = index + 1)
                check_case(index, 0.0, 27.0);
            check_case(1, 0.03, 70.0);
            check_case(2, -0.02, 0.0);
            check_hold(3'b000, "no code");
            check_hold(3'b011, "code 011");
            $display("check: %0d passed, %0d failed", passed, failed);
            $finish_and_return(failed > 0);
        end
    endtask

    // Tone mode

    integer errors = 0;

    task argument_error(input string text);
        begin
            errors = errors + 1;
            $fdisplay(STDERR, "lulfilt_model_tb: %s", text);
        end
    endtask

    // Match [-+]digits[.digits][e[-+]digits], with digits on at least one side of the point
    function bit is_number(input string text);
        integer index;
        integer digits;
        begin
            index = 0;
            digits = 0;
            if (index < text.len() && (text[index] == "-" || text[index] == "+"))
                index = index + 1;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index = index + 1;
                digits = digits + 1;
            end
            if (index < text.len() && text[index] == ".") begin
                index = index + 1;
                while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                    index = index + 1;
                    digits = digits + 1;
                end
            end
            is_number = digits > 0;
            if (is_number && index < text.len() && (text[index] == "e" || text[index] == "E")) begin
                index = index + 1;
                if (index < text.len() && (text[index] == "-" || text[index] == "+"))
                    index = index + 1;
                digits = 0;
                while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                    index = index + 1;
                    digits = digits + 1;
                end
                is_number = digits > 0;
            end
            is_number = is_number && index == text.len();
        end
    endfunction

    function bit is_whole(input string text);
        integer index;
        begin
            is_whole = text.len() > 0 && text.len() < 10;
            for (index = 0; index < text.len(); index = index + 1)
                if (text[index] < "0" || text[index] > "9")
                    is_whole = 0;
        end
    endfunction

    // Read a number plusarg, keeping the default when it may be left out
    task read_real(input string name, input bit optional, inout real value);
        string text;
        begin
            if (!$value$plusargs({name, "=%s"}, text)) begin
                if (!optional)
                    argument_error({"+", name, " is missing"});
            end else if (!is_number(text) || !finite(text.atoreal()))
                argument_error({"+", name, "=", text, " is not a number"});
            else
                value = text.atoreal();
        end
    endtask

    task read_whole(input string name, output integer value);
        string text;
        begin
            value = 0;
            if (!$value$plusargs({name, "=%s"}, text))
                argument_error({"+", name, " is missing"});
            else if (!is_whole(text))
                argument_error({"+", name, "=", text, " is not a whole number"});
            else
                value = text.atoi();
        end
    endtask

    task read_text(input string name, output string value);
        begin
            value = "";
            if (!$value$plusargs({name, "=%s"}, value) || value.len() == 0)
                argument_error({"+", name, " is missing"});
        end
    endtask

    task tone_mode;
        integer index;
        integer settle_periods;
        integer record_periods;
        integer steps_per_period;
        real tone_amplitude;
        real tone_frequency;
        real tune;
        string lp_path;
        string bp_path;
        begin
            vcm = 0.55;
            tune = 0.0;
            temp_c = 0.0;
            tone_frequency = 0.0;
            tone_amplitude = 0.0;
            read_whole("code", index);
            read_real("vtune", 0, tune);
            read_real("vcm", 1, vcm);
            read_real("temp_c", 0, temp_c);
            read_real("tone_hz", 0, tone_frequency);
            read_real("amp", 0, tone_amplitude);
            read_whole("settle_periods", settle_periods);
            read_whole("record_periods", record_periods);
            read_whole("steps_per_period", steps_per_period);
            read_text("lp_file", lp_path);
            read_text("bp_file", bp_path);

            // Check the ranges of what was read
            if (errors == 0) begin
                if (index > 2)
                    argument_error($sformatf("+code=%0d is not a code bit index (0, 1 or 2)", index));
                if (temp_c <= -ZERO_CELSIUS)
                    argument_error($sformatf("+temp_c=%g is at or below absolute zero", temp_c));
                if (tone_frequency <= 0.0)
                    argument_error($sformatf("+tone_hz=%g must be above 0 Hz", tone_frequency));
                if (tone_amplitude < 0.0)
                    argument_error($sformatf("+amp=%g must not be negative", tone_amplitude));
                if (record_periods < 1)
                    argument_error("+record_periods must be at least 1");
                if (steps_per_period < 4)
                    argument_error("+steps_per_period must be at least 4");
                if (1.0 * (settle_periods + record_periods) * steps_per_period >= 2.0 ** 31)
                    argument_error("the run is 2^31 steps or longer");
            end
            if (errors == 0) begin
                lp_file = $fopen(lp_path, "w");
                if (lp_file == 0)
                    argument_error({"cannot write ", lp_path});
                bp_file = $fopen(bp_path, "w");
                if (bp_file == 0)
                    argument_error({"cannot write ", bp_path});
            end
            if (errors > 0)
                $finish_and_return(1);

            // Run the tone and write both files
            code = 3'b001 << index;
            vtune = tune;
            level = 0.0;
            amplitude = tone_amplitude;
            tone_hz = tone_frequency;
            tone_start = 0.0;
            step = 1.0 / (steps_per_period * tone_frequency);
            $fdisplay(lp_file, " time v(lp) v(in)");
            $fdisplay(bp_file, " time v(bp) v(in)");
            write_files = 1'b1;
            rows = 0;
            run(settle_periods * steps_per_period, record_periods * steps_per_period);
            $fclose(lp_file);
            $fclose(bp_file);
            // The step is rounded to the 1 ps precision, so the first row can lie a little after
            // settle_periods / tone_hz. Its own time is given as the start for the measurement.
            $display("tone: %s code, vtune %.4f V, vcm %.4f V, %.1f C, %g V peak at %.10g Hz, %0d steps a period, %0d settle periods, %0d rows from %.12e s in %s and %s",
                     code_name(index), vtune, vcm, temp_c, tone_amplitude, tone_frequency, steps_per_period,
                     settle_periods, rows, first_row_s, lp_path, bp_path);
            if (nonfinite > 0) begin
                $fdisplay(STDERR, "lulfilt_model_tb: %0d steps with a NaN or infinite output", nonfinite);
                $finish_and_return(1);
            end
            $finish_and_return(0);
        end
    endtask

    // Pick the mode.
    // $finish_and_return is an Icarus extension, and the only way to end vvp with a chosen exit
    // code without the two lines that $fatal prints.
    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode))
            mode = "";
        if (mode == "check")
            check_mode;
        else if (mode == "tone")
            tone_mode;
        else begin
            $fdisplay(STDERR, "lulfilt_model_tb: +mode must be check or tone, not \"%s\"", mode);
            $finish_and_return(1);
        end
    end

endmodule
