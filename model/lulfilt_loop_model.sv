// lulfilt tuning loop model

`timescale 1ns / 1ps

module lulfilt_loop_model #(
    parameter real DV = 12.0e-3,
    parameter real LOSS = 0.045,
    parameter real WINDOW = 0.0035,
    parameter real PACKET = 0.2e-3,
    parameter real SWING = 0.5,
    parameter real N_SLOPE = 1.2209,
    parameter real TEMP_C = 27.0
) (
    input  logic [2:0] code,
    input  logic       rst_int,
    input  logic       hold,
    input  logic       chop,
    input  logic       half,
    input  logic       compare,
    input  logic       strobe,
    input  logic       up,
    input  logic       dn,
    input  logic       share,
    input  logic [6:0] size,
    input  logic       clear,
    output logic       cmp_hi,
    output logic       cmp_lo
);

    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real UT = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;

    // Latch delay and hold time of the comparators, in ns
    localparam real LATCH_NS = 2000.0;
    localparam real RELEASE_NS = 100.0;

    // Thresholds K dV (1 +/- w), with K set for lock on the code's f0
    localparam real K = 4.0 * PI * (1.0 - LOSS);
    localparam real THRESHOLD_HI = K * DV * (1.0 + WINDOW);
    localparam real THRESHOLD_LO = K * DV * (1.0 - WINDOW);

    // Part and case settings, set by configure
    real offset_hi = 0.0;
    real offset_lo = 0.0;
    real vos = 0.0;
    real factor = 1.0;
    real drift = 0.0;
    real spread = 1.0;

    // Hold node about icm, and the time it was last folded
    real vtune_base = 0.0;
    real vtune_ns = 0.0;

    // Integrator output vout_d, its slope in V/s, and the time of its last update
    real vout = 0.0;
    real slope = 0.0;
    real vout_ns = 0.0;

    // Breaches of the pump's and comparators' contract with the controller
    integer breaches = 0;

    // Set the part: comparator offsets in V, the copy's offset in V, the packet's
    // factor, the hold node's drift in V/s, and a scale of 1/Gm that stands in
    // for process and temperature
    task configure(input real new_offset_hi, input real new_offset_lo, input real new_vos,
                   input real new_factor, input real new_drift, input real new_spread);
        begin
            fold_vtune();
            advance();
            offset_hi = new_offset_hi;
            offset_lo = new_offset_lo;
            vos = new_vos;
            factor = new_factor;
            drift = new_drift;
            spread = new_spread;
            set_slope();
        end
    endtask

    // Hold-node voltage now, drift included
    function real vtune();
        vtune = clear ? 0.0 : vtune_base + drift * ($realtime - vtune_ns) * 1.0e-9;
    endfunction

    task fold_vtune();
        begin
            vtune_base = vtune();
            vtune_ns = $realtime;
        end
    endtask

    // Push the hold node, as a leak or an outside disturbance would
    task preset(input real value);
        begin
            advance();
            vtune_base = value;
            vtune_ns = $realtime;
            set_slope();
        end
    endtask

    // Take f0 from the filter's Gm law, with a and b per code as the model bench
    // fits them at tt and 27 C
    function real f0_at(input logic [2:0] select, input real tune);
        real a;
        real b;
        real c_bp;
        real c_lp;
        begin
            case (select)
                3'b001: begin a = 1.1150e8; b = 1.0345e8; c_bp = 8.108e-12; c_lp = 8.094e-12; end
                3'b010: begin a = 9.8436e6; b = 7.3389e6; c_bp = 8.330e-12; c_lp = 8.192e-12; end
                3'b100: begin a = 1.2219e6; b = 6.3309e5; c_bp = 8.453e-12; c_lp = 8.203e-12; end
                default: begin a = 0.0; b = 0.0; c_bp = 0.0; c_lp = 0.0; end
            endcase
            if (a == 0.0)
                f0_at = 0.0;
            else
                f0_at = 1.0 / (PI * $sqrt(c_bp * c_lp) * spread * (a + b * $exp(-tune / (N_SLOPE * UT))));
        end
    endfunction

    function real f0();
        f0 = f0_at(code, vtune());
    endfunction

    // Move vout_d to now on its present slope, within the copy's swing
    task advance();
        begin
            vout = vout + slope * ($realtime - vout_ns) * 1.0e-9;
            if (vout > SWING) vout = SWING;
            if (vout < -SWING) vout = -SWING;
            vout_ns = $realtime;
        end
    endtask

    // The choppers cross the step and the integrator's output together, so the
    // step keeps its sign and the offset changes its sign at the chop
    task set_slope();
        real step;
        begin
            step = half ? DV / 2.0 : DV;
            if (rst_int) begin
                vout = 0.0;
                slope = 0.0;
            end else if (hold) begin
                slope = 0.0;
            end else begin
                slope = 2.0 * PI * f0() * ((1.0 - LOSS) * step + (chop ? -vos : vos));
            end
        end
    endtask

    always @(rst_int or hold or chop or half or code) begin
        advance();
        set_slope();
    end

    // Empty the hold capacitor while clear is high
    always @(clear) begin
        vtune_base = 0.0;
        vtune_ns = $realtime;
        advance();
        set_slope();
    end

    // Share one packet onto the hold node
    always @(posedge share) begin
        integer count;
        begin
            count = 0;
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if (size[bit_index]) count = count + 1;
            // Icarus 13 reports $isunknown of a concatenation as 1, so test the parity
            if (count != 1 || up == dn || (^{up, dn, size}) === 1'bx)
                breaches = breaches + 1;
            else begin
                advance();
                fold_vtune();
                vtune_base = vtune_base + (up ? 1.0 : -1.0) * size * PACKET * factor;
                set_slope();
            end
        end
    end

    // Latch both comparators on the capacitor pair. A strobe while the
    // comparators still auto-zero gives no valid result.
    initial begin
        cmp_hi = 1'bx;
        cmp_lo = 1'bx;
    end

    always @(posedge strobe) begin
        real reading;
        begin
            advance();
            reading = vout;
            #(LATCH_NS);
            if (strobe && compare) begin
                cmp_hi = reading + offset_hi > THRESHOLD_HI;
                cmp_lo = reading + offset_lo > THRESHOLD_LO;
            end else begin
                breaches = breaches + 1;
            end
        end
    end

    always @(negedge strobe) begin
        #(RELEASE_NS);
        if (!strobe) begin
            cmp_hi = 1'bx;
            cmp_lo = 1'bx;
        end
    end

endmodule
