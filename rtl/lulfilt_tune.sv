// lulfilt f0 tuning controller

module lulfilt_tune (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       auto,
    input  logic [2:0] code,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       rst_int,
    output logic       hold,
    output logic       chop,
    output logic       half,
    output logic       compare,
    output logic       strobe,
    output logic       up,
    output logic       dn,
    output logic       share,
    output logic [6:0] size,
    output logic       clear,
    output logic       lock
);

    // count rests at IDLE through the reset period after a restart, which
    // makes the next rising edge r0 at any code
    localparam logic [6:0] IDLE = 7'd127;
    localparam logic [6:0] LARGEST = 7'b1000000;
    localparam logic [6:0] SMALLEST = 7'b0000001;

    // Synchronised and accepted settings
    logic [2:0] code_sync;
    logic [2:0] code_held;
    logic       auto_sync;
    logic       auto_held;

    // Decision state. run is the number of packets of one sign in a row less
    // one, held at 3, so that 2 marks the fourth and 3 every further one.
    logic [6:0] count;
    logic [1:0] run;
    logic       sign_valid;
    logic       last_up;
    logic       window_last;

    // Falling-edge halves of strobe and share
    logic       strobe_arm;
    logic       share_arm;

    // Periods of integration for the held code
    logic       valid;
    logic [6:0] periods;
    always_comb begin
        valid = 1'b1;
        case (code_held)
            3'b001:  periods = 7'd100;
            3'b010:  periods = 7'd10;
            3'b100:  periods = 7'd2;
            default: begin
                periods = 7'd0;
                valid = 1'b0;
            end
        endcase
    end

    // Restart on any change of code or auto
    logic restart;
    assign restart = (code_sync != code_held) || (auto_sync != auto_held);

    // Step the period count
    logic [6:0] next_count;
    assign next_count = (count > periods) ? 7'd0 : count + 7'd1;

    // Classify the comparators at the decision edge
    logic in_window;
    logic fast;
    logic slow;
    assign in_window = cmp_lo && !cmp_hi;
    assign fast = cmp_hi && cmp_lo;
    assign slow = !cmp_hi && !cmp_lo;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear <= 1'b1;
            code_sync <= 3'b000;
            code_held <= 3'b000;
            auto_sync <= 1'b0;
            auto_held <= 1'b0;
            count <= IDLE;
            rst_int <= 1'b1;
            hold <= 1'b1;
            chop <= 1'b0;
            half <= 1'b0;
            compare <= 1'b0;
            up <= 1'b0;
            dn <= 1'b0;
            size <= LARGEST;
            run <= 2'd0;
            sign_valid <= 1'b0;
            last_up <= 1'b0;
            window_last <= 1'b0;
            lock <= 1'b0;

        // Hold every other register for the first edge after reset, which makes
        // clear the only flop that sees the asynchronous release
        end else if (clear) begin
            clear <= 1'b0;

        end else begin
            // Synchronise code and auto
            code_sync <= code;
            auto_sync <= auto;

            // Abandon the decision and spend one period in reset
            if (restart) begin
                code_held <= code_sync;
                auto_held <= auto_sync;
                half <= code_sync == 3'b100;
                count <= IDLE;
                rst_int <= 1'b1;
                hold <= 1'b1;
                chop <= 1'b0;
                compare <= 1'b0;
                up <= 1'b0;
                dn <= 1'b0;
                size <= LARGEST;
                run <= 2'd0;
                sign_valid <= 1'b0;
                window_last <= 1'b0;
                lock <= 1'b0;

            // Step through the decision's phases
            end else if (valid) begin
                count <= next_count;
                rst_int <= next_count > periods;
                hold <= next_count >= periods;
                compare <= next_count == periods;
                chop <= next_count >= (periods >> 1) && next_count <= periods;

                // Decide at r(N+1)
                if (count == periods) begin
                    up <= 1'b0;
                    dn <= 1'b0;

                    if (!auto_held) begin
                        lock <= 1'b0;

                    // A window landing stops the packets and drops the count to
                    // one, so a later excursion is tracked rather than acquired
                    end else if (in_window) begin
                        size <= SMALLEST;
                        sign_valid <= 1'b0;
                        window_last <= 1'b1;
                        if (window_last) lock <= 1'b1;

                    end else if (fast || slow) begin
                        up <= slow;
                        dn <= fast;
                        sign_valid <= 1'b1;
                        last_up <= slow;
                        window_last <= 1'b0;

                        // Halve at a sign change and double past four of one
                        // sign. The rule of four holds at every count, so a clock
                        // gap during acquisition recovers too.
                        if (!sign_valid) begin
                            run <= 2'd0;
                        end else if (slow != last_up) begin
                            run <= 2'd0;
                            if (size != SMALLEST) size <= size >> 1;
                        end else begin
                            if (run != 2'd3) run <= run + 2'd1;
                            if (run >= 2'd2) lock <= 1'b0;
                            if (run == 2'd3 && size != LARGEST) size <= size << 1;
                        end

                    // Send nothing and drop lock for cmp_hi above cmp_lo, which
                    // a sound comparator pair never gives
                    end else begin
                        window_last <= 1'b0;
                        lock <= 1'b0;
                    end
                end
            end
        end
    end

    // Arm strobe and share on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_arm <= 1'b0;
            share_arm <= 1'b0;
        end else begin
            strobe_arm <= compare;
            share_arm <= rst_int && (up || dn);
        end
    end

    // Hold strobe for half a period after the decision edge, so the comparators'
    // outputs stay valid while the controller samples them. share rises with its
    // falling-edge flop and falls with a rising-edge one, so exactly one input of
    // its gate moves at an edge.
    assign strobe = strobe_arm;
    assign share = share_arm && rst_int && (up || dn);

endmodule
