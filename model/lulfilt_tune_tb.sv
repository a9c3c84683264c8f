// lulfilt tuning controller testbench

`timescale 1ns / 1ps

module lulfilt_tune_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real PERIOD_NS = 100000.0;
    localparam real DV = 12.0e-3;
    localparam real LOSS = 0.045;
    localparam real WINDOW = 0.0035;
    localparam real K_DV = 4.0 * PI * (1.0 - LOSS) * DV;

    // Part spread that every lock must ride out. OFFSET is a third of the
    // window's half-width, about 0.17 mV.
    localparam real OFFSET = WINDOW * K_DV / 3.0;
    localparam real VOS = 2.0e-3;
    localparam real DRIFT = 4.0e-3;
    localparam real FACTOR_LOW = 0.8;
    localparam real FACTOR_HIGH = 1.2;
    localparam real SPREAD_LOW = 0.85;
    localparam real SPREAD_HIGH = 1.15;

    // Bounds. REACH_PCT is the window, a comparator offset and one decision's
    // drift, referred to f0.
    localparam integer LOCK_LIMIT = 30;
    localparam integer RECOVERY_LIMIT = 40;
    localparam integer HELD_DECISIONS = 6;
    localparam real REACH_PCT = 100.0 * (WINDOW + OFFSET / K_DV) + 0.1;

    // Monitor categories
    localparam integer PHASE_200 = 0;
    localparam integer PHASE_2K = 1;
    localparam integer PHASE_20K = 2;
    localparam integer EDGES = 3;
    localparam integer DECISIONS = 4;
    localparam integer RESTART = 5;
    localparam integer PUMP = 6;
    localparam integer RESET = 7;
    localparam integer CATEGORIES = 8;

    // Pins
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       auto = 1'b0;
    logic [2:0] code = 3'b000;
    wire        cmp_hi;
    wire        cmp_lo;
    wire        rst_int;
    wire        hold;
    wire        chop;
    wire        half;
    wire        compare;
    wire        strobe;
    wire        up;
    wire        dn;
    wire        share;
    wire  [6:0] size;
    wire        clear;
    wire        lock;

    lulfilt_tune controller (
        .clk(clk), .rst_n(rst_n), .auto(auto), .code(code), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
        .rst_int(rst_int), .hold(hold), .chop(chop), .half(half), .compare(compare),
        .strobe(strobe), .up(up), .dn(dn), .share(share), .size(size), .clear(clear), .lock(lock)
    );

    lulfilt_loop_model loop (
        .code(code), .rst_int(rst_int), .hold(hold), .chop(chop), .half(half), .compare(compare),
        .strobe(strobe), .up(up), .dn(dn), .share(share), .size(size), .clear(clear),
        .cmp_hi(cmp_hi), .cmp_lo(cmp_lo)
    );

    // Check results
    integer failures = 0;
    integer faults [0:CATEGORIES-1];
    string  first_fault [0:CATEGORIES-1];
    integer checked [0:CATEGORIES-1];

    task check(input logic ok, input string what);
        begin
            if (ok === 1'b1) begin
                $display("pass %s", what);
            end else begin
                $display("FAIL %s", what);
                failures = failures + 1;
            end
        end
    endtask

    task fault(input integer category, input string message);
        begin
            if (faults[category] == 0)
                first_fault[category] = $sformatf("%s at %0.3f ms", message, $realtime / 1.0e6);
            faults[category] = faults[category] + 1;
        end
    endtask

    // Icarus pads the shorter string of a ?: to the longer, so these use if
    function string detail(input integer category);
        if (faults[category] == 0)
            detail = "";
        else
            detail = $sformatf(", %0d faults, first: %s", faults[category], first_fault[category]);
    endfunction

    function string held_note(input logic held);
        if (held)
            held_note = "";
        else
            held_note = ", lock not held";
    endfunction

    function integer periods_of(input logic [2:0] select);
        case (select)
            3'b001:  periods_of = 100;
            3'b010:  periods_of = 10;
            3'b100:  periods_of = 2;
            default: periods_of = 0;
        endcase
    endfunction

    function string code_name(input logic [2:0] select);
        case (select)
            3'b001:  code_name = "200 Hz";
            3'b010:  code_name = "2 kHz";
            3'b100:  code_name = "20 kHz";
            default: code_name = $sformatf("%b", select);
        endcase
    endfunction

    function real target_of(input logic [2:0] select);
        case (select)
            3'b001:  target_of = 200.0;
            3'b010:  target_of = 2000.0;
            3'b100:  target_of = 20000.0;
            default: target_of = 0.0;
        endcase
    endfunction

    function real f0_error_pct();
        f0_error_pct = 100.0 * (loop.f0() / target_of(code) - 1.0);
    endfunction

    function real magnitude(input real value);
        magnitude = value < 0.0 ? -value : value;
    endfunction

    // Clock, with a gap on request at either level
    real low_ns = PERIOD_NS / 2.0;
    real high_ns = PERIOD_NS / 2.0;
    real gap_ns = 0.0;
    logic gap_high = 1'b0;
    real rise_ns = -1.0;
    real fall_ns = -1.0;

    always begin
        #(low_ns);
        if (gap_ns > 0.0 && !gap_high) begin
            #(gap_ns);
            gap_ns = 0.0;
        end
        clk = 1'b1;
        #(high_ns);
        if (gap_ns > 0.0 && gap_high) begin
            #(gap_ns);
            gap_ns = 0.0;
        end
        clk = 1'b0;
    end

    always @(posedge clk) rise_ns = $realtime;
    always @(negedge clk) fall_ns = $realtime;

    // Outputs may move only at their own clock edges
    always @(rst_int or hold or chop or half or compare or up or dn or size or clear or lock)
        if (rst_n === 1'b1 && $realtime != rise_ns)
            fault(EDGES, "an output other than strobe or share moved between rising edges");

    always @(posedge strobe) if (rst_n === 1'b1 && $realtime != fall_ns) fault(EDGES, "strobe rose off a falling edge");
    always @(negedge strobe) if (rst_n === 1'b1 && $realtime != fall_ns) fault(EDGES, "strobe fell off a falling edge");
    always @(posedge share) if (rst_n === 1'b1 && $realtime != fall_ns) fault(EDGES, "share rose off a falling edge");
    always @(negedge share) if (rst_n === 1'b1 && $realtime != rise_ns) fault(EDGES, "share fell off a rising edge");

    // Reference of the packet policy
    integer level;
    logic   sign_valid;
    logic   last_up;
    integer same_sign;
    logic   window_last;
    logic   lock_expected;
    logic   auto_expected;

    task reference_start();
        begin
            level = 64;
            sign_valid = 1'b0;
            same_sign = 0;
            window_last = 1'b0;
            lock_expected = 1'b0;
            auto_expected = auto;
        end
    endtask

    task reference_decide(input logic hi, input logic lo);
        logic up_expected;
        logic dn_expected;
        begin
            up_expected = 1'b0;
            dn_expected = 1'b0;
            if (!auto_expected) begin
                lock_expected = 1'b0;
            end else if (lo && !hi) begin
                level = 1;
                sign_valid = 1'b0;
                if (window_last) lock_expected = 1'b1;
                window_last = 1'b1;
            end else if (hi == lo) begin
                up_expected = !lo;
                dn_expected = lo;
                if (!sign_valid) begin
                    same_sign = 1;
                end else if (up_expected != last_up) begin
                    same_sign = 1;
                    if (level > 1) level = level / 2;
                end else begin
                    same_sign = same_sign + 1;
                    if (same_sign >= 4) lock_expected = 1'b0;
                    if (same_sign >= 5 && level < 64) level = level * 2;
                end
                sign_valid = 1'b1;
                last_up = up_expected;
                window_last = 1'b0;
            end else begin
                window_last = 1'b0;
                lock_expected = 1'b0;
            end

            if (up !== up_expected || dn !== dn_expected || size !== level[6:0] || lock !== lock_expected) begin
                fault(DECISIONS, $sformatf("cmp_hi %b cmp_lo %b gave up %b dn %b size %0d lock %b, expected %b %b %0d %b",
                                           hi, lo, up, dn, size, lock, up_expected, dn_expected, level, lock_expected));
                level = size;
                lock_expected = lock;
            end
            checked[DECISIONS] = checked[DECISIONS] + 1;
        end
    endtask

    // Phase of every output against the clock, one decision after another
    integer phase = -1;
    integer periods = 0;
    integer category = PHASE_2K;
    logic   half_expected = 1'b0;
    integer restart_edges = 0;
    logic   restart_due = 1'b0;
    logic   rst_int_before = 1'b1;
    logic [2:0] code_accepted = 3'b000;
    logic   up_before;
    logic   dn_before;
    logic [6:0] size_before;
    logic   lock_before;
    integer decisions = 0;
    integer shares = 0;
    integer rising = 0;

    function logic restart_pattern();
        restart_pattern = rst_int === 1'b1 && hold === 1'b1 && chop === 1'b0 && compare === 1'b0
                          && up === 1'b0 && dn === 1'b0 && size === 7'd64 && lock === 1'b0;
    endfunction

    function logic phase_pattern(input integer k);
        phase_pattern = rst_int === (k == periods + 1) && hold === (k >= periods)
                        && compare === (k == periods) && chop === (k >= periods / 2 && k <= periods)
                        && half === half_expected && strobe === (k == periods + 1) && share === 1'b0;
    endfunction

    always @(posedge clk) begin
        logic hi;
        logic lo;
        logic fresh;
        hi = cmp_hi;
        lo = cmp_lo;
        #1;
        rising = rising + 1;
        if (rst_n !== 1'b1 || clear === 1'b1) begin
            phase = -1;
        end else begin
            fresh = 1'b0;
            if (phase >= 0) phase = phase + 1;

            // A restart takes over at the second rising edge after the change
            if (restart_edges > 0) begin
                restart_edges = restart_edges - 1;
                if (restart_edges == 0 && restart_due) begin
                    if (!restart_pattern())
                        fault(RESTART, $sformatf("no restart at the second rising edge after a change to code %b auto %b", code, auto));
                    checked[RESTART] = checked[RESTART] + 1;
                    code_accepted = code;
                    phase = -1;
                    restart_due = 1'b0;
                end
            end

            if (rst_int_before === 1'b1 && rst_int === 1'b0) begin
                if (phase >= 0 && phase != periods + 2)
                    fault(category, $sformatf("r0 came %0d periods into a decision of N = %0d", phase, periods));
                fresh = phase < 0;
                phase = 0;
                // The controller runs the old code until its restart
                periods = periods_of(code_accepted);
                half_expected = code_accepted == 3'b100;
                category = code_accepted == 3'b001 ? PHASE_200 : (code_accepted == 3'b010 ? PHASE_2K : PHASE_20K);
                if (fresh) reference_start();
            end

            if (phase > periods + 1) begin
                fault(category, $sformatf("no r0 after %0d periods of a decision of N = %0d", phase, periods));
                phase = -1;
            end

            if (phase >= 0) begin
                if (!phase_pattern(phase))
                    fault(category, $sformatf("period %0d of N = %0d: rst_int %b hold %b compare %b chop %b half %b strobe %b share %b",
                                              phase, periods, rst_int, hold, compare, chop, half, strobe, share));
                if (phase == periods + 1) begin
                    reference_decide(hi, lo);
                    decisions = decisions + 1;
                    checked[category] = checked[category] + 1;
                end else if (up !== up_before || dn !== dn_before || size !== size_before || lock !== lock_before) begin
                    fault(DECISIONS, "a packet or lock moved outside a decision edge");
                end
            end else if (!(rst_int === 1'b1 && hold === 1'b1 && chop === 1'b0 && compare === 1'b0
                           && share === 1'b0 && up === 1'b0 && dn === 1'b0 && lock === 1'b0)) begin
                fault(RESTART, "outputs other than the reset period's between decisions");
            end
        end
        rst_int_before = rst_int;
        up_before = up;
        dn_before = dn;
        size_before = size;
        lock_before = lock;
    end

    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1 && clear === 1'b0) begin
            if (phase >= 0) begin
                if (strobe !== (phase == periods) || share !== (phase == periods + 1 && (up || dn)))
                    fault(category, $sformatf("falling edge of period %0d of N = %0d: strobe %b share %b",
                                              phase, periods, strobe, share));
            end else if (strobe !== 1'b0 || share !== 1'b0) begin
                fault(category, "strobe or share outside a decision");
            end
        end
    end

    // Pump held while auto is low or the code is not one-hot
    always @(posedge share) begin
        shares = shares + 1;
        if (!auto_expected || phase < 0)
            fault(PUMP, $sformatf("a packet was shared with auto %b and code %b", auto, code));
        checked[PUMP] = checked[PUMP] + 1;
    end

    // Settings, each followed by the restart that it brings
    task change_code(input logic [2:0] value);
        begin
            code = value;
            restart_edges = 2;
            restart_due = 1'b1;
        end
    endtask

    task change_auto(input logic value);
        begin
            auto = value;
            restart_edges = 2;
            restart_due = 1'b1;
        end
    endtask

    // Waits, each bounded by a count of clock periods
    task wait_periods(input integer count);
        begin
            repeat (count) @(posedge clk);
            #2;
        end
    endtask

    task wait_decisions(input integer count);
        integer target;
        integer limit;
        begin
            target = decisions + count;
            limit = (count + 1) * (periods_of(code) + 3);
            while (decisions < target && limit > 0) begin
                @(posedge clk);
                #2;
                limit = limit - 1;
            end
        end
    endtask

    // Decisions until lock reaches level, or limit + 1 if it never does
    task wait_lock_level(input logic level, input integer limit, output integer taken);
        integer start;
        integer tries;
        begin
            start = decisions;
            taken = limit + 1;
            tries = 0;
            while (tries <= limit && taken > limit) begin
                wait_decisions(1);
                tries = tries + 1;
                if (lock === level) taken = decisions - start;
            end
        end
    endtask

    // Decisions until lock rises
    task wait_lock(input integer limit, output integer taken);
        wait_lock_level(1'b1, limit, taken);
    endtask

    // Decisions until lock falls
    task wait_unlock(input integer limit, output integer taken);
        wait_lock_level(1'b0, limit, taken);
    endtask

    // Reset with code and auto set, then release between edges
    task reset_controller(input logic [2:0] value, input logic automatic_on);
        logic held;
        begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            rst_n = 1'b0;
            code = value;
            code_accepted = value;
            auto = automatic_on;
            restart_edges = 0;
            restart_due = 1'b0;
            #1;
            held = clear === 1'b1 && rst_int === 1'b1 && hold === 1'b1 && chop === 1'b0 && compare === 1'b0
                   && strobe === 1'b0 && up === 1'b0 && dn === 1'b0 && share === 1'b0 && lock === 1'b0
                   && size === 7'd64 && loop.vtune() == 0.0;
            wait_periods(2);
            held = held && clear === 1'b1;
            #(PERIOD_NS / 4.0);
            rst_n = 1'b1;
            #1;
            held = held && clear === 1'b1;
            @(posedge clk);
            #1;
            if (!held || clear !== 1'b0)
                fault(RESET, "clear or an output off its reset value, or clear not falling at the first rising edge");
            checked[RESET] = checked[RESET] + 1;
        end
    endtask

    // Part and case for each acquisition
    task set_case(input integer index);
        case (index)
            0: loop.configure(0.0, 0.0, VOS, 1.0, DRIFT, 1.0);
            1: loop.configure(OFFSET, -OFFSET, -VOS, FACTOR_HIGH, -DRIFT, SPREAD_LOW);
            2: loop.configure(-OFFSET, OFFSET, VOS, FACTOR_LOW, DRIFT, SPREAD_HIGH);
            3: loop.configure(OFFSET, OFFSET, -VOS, FACTOR_HIGH, DRIFT, SPREAD_HIGH);
            default: loop.configure(-OFFSET, -OFFSET, VOS, FACTOR_LOW, -DRIFT, SPREAD_LOW);
        endcase
    endtask

    // Lock from reset with the hold node at start, then hold lock
    task acquire(input logic [2:0] value, input real start, input integer index,
                 output integer taken, output real error_pct, output logic held);
        begin
            set_case(index);
            reset_controller(value, 1'b1);
            loop.preset(start);
            wait_lock(LOCK_LIMIT, taken);
            error_pct = f0_error_pct();
            held = lock === 1'b1;
            repeat (HELD_DECISIONS) begin
                wait_decisions(1);
                held = held && lock === 1'b1;
            end
        end
    endtask

    // Lock at a code from the centre of the span with no drift, so that the
    // last decisions land in the window and no packet row is under way
    task settle(input logic [2:0] value);
        integer taken;
        begin
            loop.configure(0.0, 0.0, VOS, 1.0, 0.0, 1.0);
            reset_controller(value, 1'b1);
            wait_lock(LOCK_LIMIT, taken);
            wait_decisions(2);
        end
    endtask

    task set_drift(input real rate);
        loop.configure(0.0, 0.0, VOS, 1.0, rate, 1.0);
    endtask

    // Scenario state
    integer code_index;
    integer start_index;
    integer case_index;
    integer taken;
    integer worst [0:2];
    real    worst_error [0:2];
    real    error_pct;
    real    start;
    logic   held;
    logic   ok;
    integer shares_before;
    real    vtune_before;
    real    time_before;
    integer sizes [0:7];
    logic [2:0] codes [0:2];
    logic [2:0] invalid [0:4];

    initial begin
        for (int index = 0; index < CATEGORIES; index++) begin
            faults[index] = 0;
            checked[index] = 0;
            first_fault[index] = "";
        end
        codes[0] = 3'b001;
        codes[1] = 3'b010;
        codes[2] = 3'b100;
        invalid[0] = 3'b000;
        invalid[1] = 3'b011;
        invalid[2] = 3'b101;
        invalid[3] = 3'b110;
        invalid[4] = 3'b111;
        #(PERIOD_NS * 3.3);

        // Lock from every start in the span at every code
        for (code_index = 0; code_index < 3; code_index++) begin
            worst[code_index] = 0;
            worst_error[code_index] = 0.0;
            for (start_index = 0; start_index < 13; start_index++) begin
                for (case_index = 0; case_index < 5; case_index++) begin
                    start = -60.0e-3 + start_index * 10.0e-3;
                    acquire(codes[code_index], start, case_index, taken, error_pct, held);
                    if (taken > worst[code_index]) worst[code_index] = taken;
                    if (magnitude(error_pct) > magnitude(worst_error[code_index])) worst_error[code_index] = error_pct;
                    check(taken <= LOCK_LIMIT && magnitude(error_pct) <= REACH_PCT && held,
                          $sformatf("lock at the %s code from %0.0f mV, case %0d: %0d decisions, f0 error %0.3f %%%s",
                                    code_name(codes[code_index]), start * 1.0e3, case_index, taken, error_pct,
                                    held_note(held)));
                end
            end
        end
        for (code_index = 0; code_index < 3; code_index++)
            $display("worst decisions to lock at the %s code: %0d of %0d allowed, worst f0 error %0.3f %% of %0.3f %% allowed",
                     code_name(codes[code_index]), worst[code_index], LOCK_LIMIT, worst_error[code_index], REACH_PCT);

        // Clock duty cycles of 30 % and 70 %
        for (int duty = 30; duty <= 70; duty += 40) begin
            high_ns = PERIOD_NS * duty / 100.0;
            low_ns = PERIOD_NS - high_ns;
            for (code_index = 0; code_index < 3; code_index++) begin
                acquire(codes[code_index], -60.0e-3, 1, taken, error_pct, held);
                check(taken <= LOCK_LIMIT && magnitude(error_pct) <= REACH_PCT && held,
                      $sformatf("lock at the %s code with a %0d %% clock: %0d decisions, f0 error %0.3f %%",
                                code_name(codes[code_index]), duty, taken, error_pct));
            end
        end
        high_ns = PERIOD_NS / 2.0;
        low_ns = PERIOD_NS / 2.0;

        // auto low, then high
        settle(3'b010);
        set_drift(DRIFT);
        check(lock === 1'b1, "lock at the 2 kHz code before auto falls");
        #(PERIOD_NS * 0.3);
        change_auto(1'b0);
        wait_periods(2);
        check(lock === 1'b0, "lock low at the second rising edge after auto falls");
        shares_before = shares;
        vtune_before = loop.vtune();
        time_before = $realtime;
        ok = 1'b1;
        repeat (20) begin
            wait_decisions(1);
            ok = ok && lock === 1'b0 && up === 1'b0 && dn === 1'b0;
        end
        check(ok && shares == shares_before, $sformatf("no packet and lock low over 20 decisions with auto low (%0d shared)",
                                                        shares - shares_before));
        check(magnitude(loop.vtune() - vtune_before - DRIFT * ($realtime - time_before) * 1.0e-9) < 1.0e-9,
              "hold node still, drift aside, while auto is low");
        loop.preset(loop.vtune() + 20.0e-3);
        #(PERIOD_NS * 0.6);
        change_auto(1'b1);
        wait_periods(2);
        wait_decisions(1);
        check(dn === 1'b1 && size === 7'd64 && lock === 1'b0,
              $sformatf("first decision after auto rises sends 64 units down (dn %b size %0d lock %b)", dn, size, lock));
        wait_lock(LOCK_LIMIT, taken);
        error_pct = f0_error_pct();
        check(taken <= LOCK_LIMIT && magnitude(error_pct) <= REACH_PCT,
              $sformatf("lock again after auto rises with the hold node 20 mV off: %0d decisions, f0 error %0.3f %%",
                        taken + 1, error_pct));

        // Clock stopped, then started again
        settle(3'b001);
        set_drift(DRIFT);
        wait_periods(30);
        gap_high = 1'b0;
        gap_ns = 3.0e9;
        wait_periods(1);
        check(magnitude(f0_error_pct()) > 10.0, $sformatf("hold node drifted over a 3 s gap of clk, f0 error %0.1f %%", f0_error_pct()));
        wait_unlock(4, taken);
        check(taken <= 4, $sformatf("lock falls within four decisions after clk stopped low for 3 s at the 200 Hz code: %0d", taken));
        wait_lock(RECOVERY_LIMIT, taken);
        error_pct = f0_error_pct();
        check(taken <= RECOVERY_LIMIT && magnitude(error_pct) <= REACH_PCT,
              $sformatf("lock again at the 200 Hz code after the gap: %0d decisions, f0 error %0.3f %%", taken, error_pct));
        settle(3'b100);
        set_drift(-DRIFT);
        gap_high = 1'b1;
        gap_ns = 2.0e9;
        wait_periods(1);
        wait_unlock(4, taken);
        check(taken <= 4, $sformatf("lock falls within four decisions after clk stopped high for 2 s at the 20 kHz code: %0d", taken));
        wait_lock(RECOVERY_LIMIT, taken);
        error_pct = f0_error_pct();
        check(taken <= RECOVERY_LIMIT && magnitude(error_pct) <= REACH_PCT,
              $sformatf("lock again at the 20 kHz code after the gap: %0d decisions, f0 error %0.3f %%", taken, error_pct));

        // Hold node pushed past either end of the span
        for (code_index = 1; code_index < 3; code_index++) begin
            settle(codes[code_index]);
            start = code_index == 2 ? 90.0e-3 : -90.0e-3;
            #(PERIOD_NS * 0.5);
            loop.preset(start);
            ok = 1'b1;
            for (int packet = 0; packet < 8; packet++) begin
                wait_decisions(1);
                sizes[packet] = size;
                ok = ok && (code_index == 2 ? dn === 1'b1 : up === 1'b1) && lock === (packet < 3);
            end
            check(ok && sizes[0] == 1 && sizes[3] == 1 && sizes[4] == 2 && sizes[5] == 4 && sizes[6] == 8 && sizes[7] == 16,
                  $sformatf("hold node at %0.0f mV, %s code: lock falls at the fourth packet of one sign, sizes %0d %0d %0d %0d %0d %0d %0d %0d",
                            start * 1.0e3, code_name(codes[code_index]), sizes[0], sizes[1], sizes[2], sizes[3],
                            sizes[4], sizes[5], sizes[6], sizes[7]));
            wait_lock(RECOVERY_LIMIT, taken);
            error_pct = f0_error_pct();
            check(taken + 8 <= RECOVERY_LIMIT && magnitude(error_pct) <= REACH_PCT,
                  $sformatf("lock again from %0.0f mV at the %s code: %0d decisions, f0 error %0.3f %%",
                            start * 1.0e3, code_name(codes[code_index]), taken + 8, error_pct));
        end

        // Codes that are not one-hot
        settle(3'b010);
        set_drift(DRIFT);
        for (int select = 0; select < 5; select++) begin
            #(PERIOD_NS * 0.4);
            change_code(invalid[select]);
            wait_periods(2);
            shares_before = shares;
            vtune_before = loop.vtune();
            time_before = $realtime;
            ok = 1'b1;
            repeat (30) begin
                wait_periods(1);
                ok = ok && rst_int === 1'b1 && hold === 1'b1 && chop === 1'b0 && compare === 1'b0 && strobe === 1'b0
                     && up === 1'b0 && dn === 1'b0 && lock === 1'b0;
            end
            check(ok && shares == shares_before
                  && magnitude(loop.vtune() - vtune_before - DRIFT * ($realtime - time_before) * 1.0e-9) < 1.0e-9,
                  $sformatf("code %b: integrator held in reset, nothing sent, lock low", invalid[select]));
        end
        change_code(3'b010);
        wait_lock(LOCK_LIMIT, taken);
        error_pct = f0_error_pct();
        check(taken <= LOCK_LIMIT && magnitude(error_pct) <= REACH_PCT,
              $sformatf("lock at the 2 kHz code after the codes that are not one-hot: %0d decisions, f0 error %0.3f %%",
                        taken, error_pct));

        // Code changes, each at another point of the decision
        settle(3'b010);
        for (int change = 0; change < 3; change++) begin
            logic [2:0] next_code;
            next_code = change == 0 ? 3'b100 : (change == 1 ? 3'b001 : 3'b010);
            wait_periods(change * 3 + 1);
            #(PERIOD_NS * 0.7);
            change_code(next_code);
            wait_periods(2);
            check(lock === 1'b0, $sformatf("lock low at the restart after the change to the %s code", code_name(next_code)));
            wait_lock(LOCK_LIMIT, taken);
            error_pct = f0_error_pct();
            check(taken <= LOCK_LIMIT && magnitude(error_pct) <= REACH_PCT,
                  $sformatf("lock at the %s code after the code change: %0d decisions, f0 error %0.3f %%",
                            code_name(next_code), taken, error_pct));
            wait_decisions(2);
        end

        // Monitors over every run above
        check(faults[PHASE_200] == 0 && checked[PHASE_200] > 0,
              $sformatf("interface table at the 200 Hz code over %0d decisions%s", checked[PHASE_200], detail(PHASE_200)));
        check(faults[PHASE_2K] == 0 && checked[PHASE_2K] > 0,
              $sformatf("interface table at the 2 kHz code over %0d decisions%s", checked[PHASE_2K], detail(PHASE_2K)));
        check(faults[PHASE_20K] == 0 && checked[PHASE_20K] > 0,
              $sformatf("interface table at the 20 kHz code over %0d decisions%s", checked[PHASE_20K], detail(PHASE_20K)));
        check(faults[EDGES] == 0, $sformatf("every output moves at its own clock edge%s", detail(EDGES)));
        check(faults[DECISIONS] == 0 && checked[DECISIONS] > 0,
              $sformatf("packet, size and lock of %0d decisions against the policy%s", checked[DECISIONS], detail(DECISIONS)));
        check(faults[RESTART] == 0 && checked[RESTART] > 0,
              $sformatf("restart at the second rising edge after each of %0d changes%s", checked[RESTART], detail(RESTART)));
        check(faults[PUMP] == 0 && checked[PUMP] > 0,
              $sformatf("%0d packets shared, none with auto low or the code not one-hot%s", checked[PUMP], detail(PUMP)));
        check(faults[RESET] == 0 && checked[RESET] > 0,
              $sformatf("reset values and the fall of clear over %0d resets%s", checked[RESET], detail(RESET)));
        check(loop.breaches == 0,
              $sformatf("pump and comparator contract: one-hot size, one direction, strobe inside compare (%0d breaches)",
                        loop.breaches));

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
