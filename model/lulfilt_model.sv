// lulfilt biquad model

`timescale 1ns / 1ps

module lulfilt_model #(
    parameter real N,
    parameter real C_BP_200,
    parameter real C_BP_2K,
    parameter real C_BP_20K,
    parameter real C_LP_200,
    parameter real C_LP_2K,
    parameter real C_LP_20K,
    parameter real A_T_200,
    parameter real A_T_2K,
    parameter real A_T_20K,
    parameter real B_T_200,
    parameter real B_T_2K,
    parameter real B_T_20K,
    parameter real KQ_200,
    parameter real KQ_2K,
    parameter real KQ_20K,
    parameter real KG_200,
    parameter real KG_2K,
    parameter real KG_20K,
    parameter real K3_T2_200,
    parameter real K3_T2_2K,
    parameter real K3_T2_20K,
    parameter real K3_S_T2_200,
    parameter real K3_S_T2_2K,
    parameter real K3_S_T2_20K,
    parameter real K3_SS_T2_200,
    parameter real K3_SS_T2_2K,
    parameter real K3_SS_T2_20K,
    parameter real K5_T4_200,
    parameter real K5_T4_2K,
    parameter real K5_T4_20K,
    parameter real K5_S_T4_200,
    parameter real K5_S_T4_2K,
    parameter real K5_S_T4_20K,
    parameter real K5_SS_T4_200,
    parameter real K5_SS_T4_2K,
    parameter real K5_SS_T4_20K,
    parameter real VM_T,
    parameter real DCM_T_200,
    parameter real DCM_T_2K,
    parameter real DCM_T_20K,
    parameter real T_FIT,
    parameter real IB_0_200,
    parameter real IB_0_2K,
    parameter real IB_0_20K,
    parameter real IB_70_200,
    parameter real IB_70_2K,
    parameter real IB_70_20K,
    parameter real RHO_0_200,
    parameter real RHO_0_2K,
    parameter real RHO_0_20K,
    parameter real RHO_27_200,
    parameter real RHO_27_2K,
    parameter real RHO_27_20K,
    parameter real RHO_70_200,
    parameter real RHO_70_2K,
    parameter real RHO_70_20K
) (
    input  real        vin,
    input  logic [2:0] code,
    input  real        vtune,
    input  real        vcm,
    input  real        temp_c,
    input  real        step,
    output real        lp,
    output real        bp
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real ZERO_CELSIUS = 273.15;

    // Bias of the selected code
    real gm = 0.0;
    real gm_input = 0.0;
    real kq = 0.0;
    real kg = 0.0;
    real k3 = 0.0;
    real k5 = 0.0;
    real k3_input = 0.0;
    real k5_input = 0.0;
    real vm = 1.0;
    real c_bp = 1.0;
    real c_lp = 1.0;

    // State at the start of the step
    real start_ns;
    real vin_start;
    logic [2:0] last_code = 3'b000;
    logic tick = 1'b0;

    // Transconductor current, G*(v + k3 v^3 + k5 v^5) as fitted to the block's DC
    // sweeps, held at its value at the edge of the fitted range beyond it
    function real current(input real conductance, input real cubic, input real quintic, input real voltage);
        real clipped;
        begin
            clipped = voltage > vm ? vm : (voltage < -vm ? -vm : voltage);
            current = conductance * clipped * (1.0 + cubic * clipped * clipped
                                               + quintic * clipped * clipped * clipped * clipped);
        end
    endfunction

    // C_BP d(bp)/dt = 2 (i1(vin) - i2(bp) - i4(lp))
    function real bp_slope(input real input_voltage, input real bp_voltage, input real lp_voltage);
        bp_slope = 2.0 * (current(kg * gm_input, k3_input, k5_input, input_voltage)
                          - current(kq * gm, k3, k5, bp_voltage) - current(gm, k3, k5, lp_voltage)) / c_bp;
    endfunction

    // C_LP d(lp)/dt = 2 i3(bp)
    function real lp_slope(input real bp_voltage);
        lp_slope = 2.0 * current(gm, k3, k5, bp_voltage) / c_lp;
    endfunction

    // Quadratic through the values at 0 C, 27 C and 70 C
    function real through_three(input real celsius, input real at_0, input real at_27, input real at_70);
        through_three = at_0 * (celsius - 27.0) * (celsius - 70.0) / (27.0 * 70.0)
                        - at_27 * celsius * (celsius - 70.0) / (27.0 * 43.0)
                        + at_70 * celsius * (celsius - 27.0) / (70.0 * 43.0);
    endfunction

    // Select the code and evaluate 1/Gm = (a + b exp(-(vtune - v_icm)/(n Ut))) / rho.
    // Gm follows the common mode v_icm of its own inputs: gm1 sees vcm, while gm2, gm3
    // and gm4 see the nodes, which sit dcm above vcm. a and b scale with Ut/I_B, and
    // I_B follows the bias mirror's own line through its values at 0 C and 70 C. rho is
    // the rest of the transconductor's Gm against temperature at the centre of vtune,
    // one at the fit's temperature. The curvature follows s = a/(a + b exp(...)), the
    // followers' share of 1/Gm, because the degeneration's share sets the linearity:
    // k3 T^2 = K3 + K3_S s + K3_SS s^2, and k5 T^4 likewise.
    task set_bias;
        logic biased;
        real a_t;
        real b_t;
        real k3_t2, k3_s_t2, k3_ss_t2;
        real k5_t4, k5_s_t4, k5_ss_t4;
        real dcm_t;
        real dcm;
        real kelvin;
        real thermal;
        real ib_0;
        real ib_70;
        real rho_0, rho_27, rho_70;
        real scale;
        real node_term;
        real input_term;
        real share;
        real share_input;
        begin
            biased = 1'b1;
            case (code)
                3'b001: begin
                    a_t = A_T_200;
                    b_t = B_T_200;
                    kq = KQ_200;
                    kg = KG_200;
                    k3_t2 = K3_T2_200;
                    k3_s_t2 = K3_S_T2_200;
                    k3_ss_t2 = K3_SS_T2_200;
                    k5_t4 = K5_T4_200;
                    k5_s_t4 = K5_S_T4_200;
                    k5_ss_t4 = K5_SS_T4_200;
                    dcm_t = DCM_T_200;
                    c_bp = C_BP_200;
                    c_lp = C_LP_200;
                    ib_0 = IB_0_200;
                    ib_70 = IB_70_200;
                    rho_0 = RHO_0_200;
                    rho_27 = RHO_27_200;
                    rho_70 = RHO_70_200;
                end
                3'b010: begin
                    a_t = A_T_2K;
                    b_t = B_T_2K;
                    kq = KQ_2K;
                    kg = KG_2K;
                    k3_t2 = K3_T2_2K;
                    k3_s_t2 = K3_S_T2_2K;
                    k3_ss_t2 = K3_SS_T2_2K;
                    k5_t4 = K5_T4_2K;
                    k5_s_t4 = K5_S_T4_2K;
                    k5_ss_t4 = K5_SS_T4_2K;
                    dcm_t = DCM_T_2K;
                    c_bp = C_BP_2K;
                    c_lp = C_LP_2K;
                    ib_0 = IB_0_2K;
                    ib_70 = IB_70_2K;
                    rho_0 = RHO_0_2K;
                    rho_27 = RHO_27_2K;
                    rho_70 = RHO_70_2K;
                end
                3'b100: begin
                    a_t = A_T_20K;
                    b_t = B_T_20K;
                    kq = KQ_20K;
                    kg = KG_20K;
                    k3_t2 = K3_T2_20K;
                    k3_s_t2 = K3_S_T2_20K;
                    k3_ss_t2 = K3_SS_T2_20K;
                    k5_t4 = K5_T4_20K;
                    k5_s_t4 = K5_S_T4_20K;
                    k5_ss_t4 = K5_SS_T4_20K;
                    dcm_t = DCM_T_20K;
                    c_bp = C_BP_20K;
                    c_lp = C_LP_20K;
                    ib_0 = IB_0_20K;
                    ib_70 = IB_70_20K;
                    rho_0 = RHO_0_20K;
                    rho_27 = RHO_27_20K;
                    rho_70 = RHO_70_20K;
                end
                default:
                    biased = 1'b0;
            endcase

            // Warn each time the code turns to a value that is neither one-hot nor zero
            if (!biased && code !== 3'b000 && code !== last_code)
                $fdisplay(32'h8000_0002, "lulfilt_model: warning: code %b at %g s is not one-hot, every transconductor is unbiased",
                          code, $realtime * 1.0e-9);
            last_code = code;

            kelvin = temp_c + ZERO_CELSIUS;
            thermal = BOLTZMANN * kelvin / CHARGE;
            if (biased) begin
                scale = (ib_0 + (ib_70 - ib_0) * T_FIT / 70.0) / (ib_0 + (ib_70 - ib_0) * temp_c / 70.0)
                        / through_three(temp_c, rho_0, rho_27, rho_70);
                dcm = dcm_t * kelvin;
                input_term = b_t * $exp(-(vtune - vcm) / (N * thermal));
                node_term = b_t * $exp(-(vtune - vcm - dcm) / (N * thermal));
                gm_input = 1.0 / (scale * kelvin * (a_t + input_term));
                gm = 1.0 / (scale * kelvin * (a_t + node_term));
                share_input = a_t / (a_t + input_term);
                share = a_t / (a_t + node_term);
                k3_input = (k3_t2 + k3_s_t2 * share_input + k3_ss_t2 * share_input * share_input) / (kelvin * kelvin);
                k3 = (k3_t2 + k3_s_t2 * share + k3_ss_t2 * share * share) / (kelvin * kelvin);
                k5_input = (k5_t4 + k5_s_t4 * share_input + k5_ss_t4 * share_input * share_input)
                           / (kelvin * kelvin * kelvin * kelvin);
                k5 = (k5_t4 + k5_s_t4 * share + k5_ss_t4 * share * share) / (kelvin * kelvin * kelvin * kelvin);
                vm = VM_T * kelvin;
            end else begin
                gm = 0.0;
                gm_input = 0.0;
            end
        end
    endtask

    // Advance both nodes by one classical Runge-Kutta step.
    // At 500 steps a period it holds f0 and Q far inside 0.01 %, where explicit Euler moves the
    // BP gain at f0 by more than 1 %.
    task advance;
        real h;
        real vin_middle;
        real bp_1, bp_2, bp_3, bp_4;
        real lp_1, lp_2, lp_3, lp_4;
        begin
            h = ($realtime - start_ns) * 1.0e-9;
            set_bias;

            // The input is known only at the ends of the step, so the midpoint stages take the mean.
            // This lowers the gain by (2 pi f h)^2 / 12, about 1.3e-5 at 500 steps a period.
            vin_middle = 0.5 * (vin_start + vin);

            bp_1 = bp_slope(vin_start, bp, lp);
            lp_1 = lp_slope(bp);
            bp_2 = bp_slope(vin_middle, bp + 0.5 * h * bp_1, lp + 0.5 * h * lp_1);
            lp_2 = lp_slope(bp + 0.5 * h * bp_1);
            bp_3 = bp_slope(vin_middle, bp + 0.5 * h * bp_2, lp + 0.5 * h * lp_2);
            lp_3 = lp_slope(bp + 0.5 * h * bp_2);
            bp_4 = bp_slope(vin, bp + h * bp_3, lp + h * lp_3);
            lp_4 = lp_slope(bp + h * bp_3);

            bp = bp + h / 6.0 * (bp_1 + 2.0 * bp_2 + 2.0 * bp_3 + bp_4);
            lp = lp + h / 6.0 * (lp_1 + 2.0 * lp_2 + 2.0 * lp_3 + lp_4);
            start_ns = $realtime;
            vin_start = vin;
        end
    endtask

    // Read the inputs after the active region, so a driver that writes them at this instant
    // is seen whatever the order of the processes.
    task await_inputs;
        begin
            tick <= !tick;
            @(tick);
        end
    endtask

    // Step at the rate the testbench sets
    initial begin
        lp = 0.0;
        bp = 0.0;
        wait (step > 0.0);
        await_inputs;
        start_ns = $realtime;
        vin_start = vin;
        forever begin
            if (!(step >= 1.0e-12))
                $fatal(1, "lulfilt_model: step %g s is below the 1 ps time precision", step);
            #(step * 1.0e9);
            await_inputs;
            advance;
        end
    end

endmodule
