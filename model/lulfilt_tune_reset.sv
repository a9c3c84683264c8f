// lulfilt tuning controller reset test

`timescale 1ns / 1ps

module lulfilt_tune_reset;

    localparam real PERIOD_NS = 100000.0;
    localparam integer SEED = 20251;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       auto = 1'bx;
    logic [2:0] code = 3'bxxx;
    logic       cmp_hi = 1'bx;
    logic       cmp_lo = 1'bx;
    wire [17:0] outputs;

    lulfilt_tune controller (
        .clk(clk), .rst_n(rst_n), .auto(auto), .code(code), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
        .rst_int(outputs[0]), .hold(outputs[1]), .chop(outputs[2]), .half(outputs[3]),
        .compare(outputs[4]), .strobe(outputs[5]), .up(outputs[6]), .dn(outputs[7]),
        .share(outputs[8]), .size(outputs[15:9]), .clear(outputs[16]), .lock(outputs[17])
    );

    integer seed = SEED;
    integer unknown = 0;
    integer instants = 0;
    logic   running = 1'b0;

    // Count the output bits that are x or z now
    task sample(input string when);
        integer count;
        begin
            count = 0;
            for (int index = 0; index < 18; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count = count + 1;
            unknown = unknown + count;
            instants = instants + 1;
            $display("%s: %0d of 18 output bits unknown (%b)", when, count, outputs);
        end
    endtask

    // Clock, and inputs that change a quarter period from each edge. code and
    // auto change about once in 32 half periods, so that decisions complete,
    // and the code is one-hot three times in four.
    always begin
        #(PERIOD_NS / 4.0);
        if (running) begin
            cmp_hi = $random(seed);
            cmp_lo = $random(seed);
            if ($unsigned($random(seed)) % 32 == 0) auto = $random(seed);
            if ($unsigned($random(seed)) % 32 == 0) begin
                if ($unsigned($random(seed)) % 4 == 0)
                    code = $random(seed);
                else
                    code = 3'b001 << ($unsigned($random(seed)) % 3);
            end
        end
        #(PERIOD_NS / 4.0);
        if (running) clk = !clk;
    end

    initial begin
        // Every input unknown, with clk toggling through x
        #(PERIOD_NS);
        clk = 1'b0;
        #(PERIOD_NS / 3.0);
        clk = 1'bx;
        #(PERIOD_NS / 3.0);
        clk = 1'b1;

        // Assert reset with the inputs still unknown
        #(PERIOD_NS / 3.0);
        rst_n = 1'b0;
        #1;
        sample("reset asserted, inputs unknown");
        clk = 1'bx;
        #(PERIOD_NS);
        clk = 1'b0;
        #(PERIOD_NS);
        sample("reset held through an unknown clock");

        // Inputs change under reset
        running = 1'b1;
        auto = 1'b1;
        code = 3'b100;
        #(PERIOD_NS * 5.3);
        sample("reset held with the inputs changing");

        // Release between edges
        rst_n = 1'b1;
        #1;
        sample("just after release");
        @(posedge clk);
        #1;
        sample("after the first rising edge");
        repeat (2) @(posedge clk);
        #1;
        sample("after three rising edges");
        repeat (10) @(posedge clk);
        #1;
        sample("after 13 rising edges");
        repeat (200) @(posedge clk);
        #(PERIOD_NS / 2.0);
        sample("after 213 rising edges, between edges");
        repeat (3000) @(posedge clk);
        #1;
        sample("after 3213 rising edges");

        $display("%0d instants sampled", instants);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
