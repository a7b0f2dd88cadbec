// Self-checking bench of rubec_trim around a behavioural column

`timescale 1ns / 1ps

module rubec_trim_tb;

    localparam real PERIOD = 1000.0;
    localparam real STEP = 5 * PERIOD;
    localparam real TRIM_LENGTH = 30 * PERIOD;
    localparam real START_PHASE = 250.0;
    localparam real TOLERANCE = 0.0005;

    // StrongARM, SR latch and down shifter
    localparam real COMPARATOR_DELAY = 5.0;

    // Ends a bench that hangs, in simulated time, so that the runner sees no summary.
    localparam real TIME_LIMIT = 50_000_000.0;

    real c_node, trim_window, dac_lsb, reference, sigma;
    integer zero_code;
    integer seed = 1;
    integer win_seed = 7;
    integer clr_seed = 11;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic win = 1'b0;
    logic clr = 1'b1;
    logic cmp = 1'b0;
    logic win_toggling = 1'b0;
    logic clr_toggling = 1'b0;

    logic [5:0] code;
    logic int_rst, int_hold, cmp_clk, busy, done;

    rubec_trim dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .win      (win),
        .clr      (clr),
        .cmp      (cmp),
        .code     (code),
        .int_rst  (int_rst),
        .int_hold (int_hold),
        .cmp_clk  (cmp_clk),
        .busy     (busy),
        .done     (done)
    );

    integer checks = 0;
    integer failures = 0;
    bit reached [0:63];

    always #(PERIOD / 2) if (clock_on) clk = !clk;

    always begin
        #($dist_uniform(win_seed, 20, 400));
        if (win_toggling) win = !win;
    end

    always begin
        #($dist_uniform(clr_seed, 20, 400));
        if (clr_toggling) clr = !clr;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "bench still running at %0.0f ns", $realtime);
    end

    // checks

    task automatic check(input bit pass, input string label, input string detail);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", label, detail);
        end
    endtask

    function automatic bit at(input real time_ns, input real expected);
        return time_ns - expected < TOLERANCE && expected - time_ns < TOLERANCE;
    endfunction

    // edge records

    real reset_falls[$], reset_rises[$], hold_falls[$], hold_rises[$], strobe_rises[$], strobe_falls[$];
    real busy_rises[$], busy_falls[$], done_rises[$], clock_edges[$];
    bit watching = 1'b0;
    bit unknown_seen = 1'b0;

    always @(int_rst)
        if (int_rst === 1'b0) reset_falls.push_back($realtime);
        else if (int_rst === 1'b1) reset_rises.push_back($realtime);

    always @(int_hold)
        if (int_hold === 1'b0) hold_falls.push_back($realtime);
        else if (int_hold === 1'b1) hold_rises.push_back($realtime);

    always @(cmp_clk)
        if (cmp_clk === 1'b1) strobe_rises.push_back($realtime);
        else if (cmp_clk === 1'b0) strobe_falls.push_back($realtime);

    always @(busy)
        if (busy === 1'b1) busy_rises.push_back($realtime);
        else if (busy === 1'b0) busy_falls.push_back($realtime);

    always @(posedge done) done_rises.push_back($realtime);

    always @(clk) clock_edges.push_back($realtime);

    // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so we reduce with XOR instead.
    always @(code or int_rst or int_hold or cmp_clk or busy or done)
        if (watching && (^{code, int_rst, int_hold, cmp_clk, busy, done}) === 1'bx) unknown_seen = 1'b1;

    typedef enum {RESET_FALL, RESET_RISE, HOLD_FALL, HOLD_RISE, STROBE_RISE, STROBE_FALL, BUSY_RISE, BUSY_FALL, DONE_RISE, CLOCK_EDGE} edge_kind;

    function automatic int edge_count(input edge_kind kind);
        case (kind)
            RESET_FALL:  return reset_falls.size();
            RESET_RISE:  return reset_rises.size();
            HOLD_FALL:   return hold_falls.size();
            HOLD_RISE:   return hold_rises.size();
            STROBE_RISE: return strobe_rises.size();
            STROBE_FALL: return strobe_falls.size();
            BUSY_RISE:   return busy_rises.size();
            BUSY_FALL:   return busy_falls.size();
            DONE_RISE:   return done_rises.size();
            default:     return clock_edges.size();
        endcase
    endfunction

    function automatic real edge_time(input edge_kind kind, input int index);
        case (kind)
            RESET_FALL:  return reset_falls[index];
            RESET_RISE:  return reset_rises[index];
            HOLD_FALL:   return hold_falls[index];
            HOLD_RISE:   return hold_rises[index];
            STROBE_RISE: return strobe_rises[index];
            STROBE_FALL: return strobe_falls[index];
            BUSY_RISE:   return busy_rises[index];
            BUSY_FALL:   return busy_falls[index];
            DONE_RISE:   return done_rises[index];
            default:     return clock_edges[index];
        endcase
    endfunction

    function automatic bit inside_window(input real time_ns, input real after_time, input real end_time);
        return time_ns > after_time + TOLERANCE && time_ns < end_time - TOLERANCE;
    endfunction

    function automatic int count_inside(input edge_kind kind, input real after_time, input real end_time);
        int count = 0;
        for (int i = edge_count(kind) - 1; i >= 0 && edge_time(kind, i) > after_time; i--)
            if (inside_window(edge_time(kind, i), after_time, end_time)) count++;
        return count;
    endfunction

    function automatic real nth_inside(input edge_kind kind, input real after_time, input real end_time, input int n);
        int first = edge_count(kind);
        while (first > 0 && edge_time(kind, first - 1) > after_time + TOLERANCE) first--;
        for (int i = first; i < edge_count(kind); i++)
            if (inside_window(edge_time(kind, i), after_time, end_time)) begin
                if (n == 0) return edge_time(kind, i);
                n--;
            end
        return -1.0;
    endfunction

    // edge times in us from origin, for messages
    function automatic string list_us(input edge_kind kind, input real origin, input real after_time, input real end_time);
        string text = "";
        for (int n = 0; n < count_inside(kind, after_time, end_time); n++)
            text = {text, $sformatf(" %0.3f", (nth_inside(kind, after_time, end_time, n) - origin) / 1000.0)};
        if (text.len() == 0) text = " none";
        return text;
    endfunction

    // behavioural column
    // VOUT - VREF integrates -net / C while int_rst and int_hold are low, stays put while
    // int_hold is high and returns to zero while int_rst is high.

    real offset_current = 0.0;
    real comparator_offset = 0.0;
    real vout = 0.0;
    real last_update = 0.0;
    bit in_reset = 1'b1;
    bit holding = 1'b0;
    int held_code = 32;

    function automatic real net_current(input int trim_code);
        return offset_current + (trim_code - zero_code) * dac_lsb;
    endfunction

    task automatic advance;
        real now = $realtime * 1e-9;
        if (!in_reset && !holding) vout = vout - net_current(held_code) * (now - last_update) / c_node;
        last_update = now;
    endtask

    always @(int_rst or int_hold or code) begin
        advance();
        in_reset = int_rst !== 1'b0;
        holding = int_hold !== 1'b0;
        held_code = code;
        if (in_reset) vout = 0.0;
    end

    always @(posedge cmp_clk) begin
        advance();
        cmp <= #(COMPARATOR_DELAY) vout > comparator_offset - reference;
    end

    task automatic set_offset(input real current);
        advance();
        offset_current = current;
    endtask

    task automatic draw_comparator_offset;
        comparator_offset = sigma * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endtask

    // reference answer
    // Counts the codes above 0 whose step output lies above the comparator's trip point. The
    // output falls as the code rises, so this count is the code that a correct search ends on.

    function automatic int expected_code(input real current, input real comparator);
        int count = 0;
        for (int trial = 1; trial < 64; trial++) begin
            real step_output = -(current + (trial - zero_code) * dac_lsb) * trim_window / c_node;
            if (step_output > comparator - reference) count++;
        end
        return count;
    endfunction

    // offset that puts the trip point a fraction of an LSB above the target code
    function automatic real offset_for_code(input int target, input real fraction);
        return (reference - comparator_offset) * c_node / trim_window - (target + fraction - zero_code) * dac_lsb;
    endfunction

    // trim sequence

    // With right_away set we are called 1 ns after a rising edge and raise start START_PHASE after that edge.
    task automatic begin_trim(input string label, input bit right_away, output real begin_time);
        real start_time;

        if (right_away) #(START_PHASE - 1);
        else begin
            @(posedge clk);
            #(START_PHASE);
        end
        unknown_seen = 1'b0;
        start_time = $realtime;
        start = 1'b1;
        repeat (3) @(posedge clk);
        begin_time = $realtime;
        #1;
        check(busy === 1'b1 && done === 1'b0 && code === 6'b100000 && int_hold === 1'b0, label,
              $sformatf("1 ns after the trim begins busy %b, done %b, code %b, int_hold %b, expected busy 1, done 0, code 100000, int_hold 0",
                        busy, done, code, int_hold));
        check(count_inside(BUSY_RISE, start_time, $realtime) == 1 && at(nth_inside(BUSY_RISE, start_time, $realtime, 0), begin_time), label,
              $sformatf("busy rose at%s us after the third rising clock edge after start, expected exactly at it",
                        list_us(BUSY_RISE, begin_time, start_time, $realtime)));
    endtask

    task automatic wait_for_done(output bit finished);
        finished = 1'b0;
        for (int cycle = 0; cycle < 40 && !finished; cycle++) begin
            @(posedge clk);
            #1;
            finished = done === 1'b1;
        end
    endtask

    task automatic check_steps(input string label, input real begin_time);
        real end_time = begin_time + TRIM_LENGTH;
        bit reset_ok, strobe_ok;

        // int_rst high from each step's start, low 1 us into it, high again as the strobe ends
        reset_ok = count_inside(RESET_FALL, begin_time, end_time) == 6 && count_inside(RESET_RISE, begin_time, end_time) == 6;
        for (int step = 0; step < 6 && reset_ok; step++)
            reset_ok = at(nth_inside(RESET_FALL, begin_time, end_time, step), begin_time + step * STEP + PERIOD)
                       && at(nth_inside(RESET_RISE, begin_time, end_time, step), begin_time + step * STEP + 4 * PERIOD);
        check(reset_ok, label,
              $sformatf("int_rst fell at%s and rose at%s us into the trim, expected falls at 1 6 11 16 21 26 and rises at 4 9 14 19 24 29",
                        list_us(RESET_FALL, begin_time, begin_time, end_time), list_us(RESET_RISE, begin_time, begin_time, end_time)));

        // strobe exactly 2 us after int_rst falls, one cycle long
        strobe_ok = count_inside(STROBE_RISE, begin_time, end_time) == 6 && count_inside(STROBE_FALL, begin_time, end_time) == 6
                    && count_inside(RESET_FALL, begin_time, end_time) == 6;
        for (int step = 0; step < 6 && strobe_ok; step++)
            strobe_ok = at(nth_inside(STROBE_RISE, begin_time, end_time, step) - nth_inside(RESET_FALL, begin_time, end_time, step), 2 * PERIOD)
                        && at(nth_inside(STROBE_FALL, begin_time, end_time, step) - nth_inside(STROBE_RISE, begin_time, end_time, step), PERIOD);
        check(strobe_ok, label,
              $sformatf("cmp_clk rose at%s and fell at%s us into the trim, expected each rise 2 us after int_rst falls and one cycle long",
                        list_us(STROBE_RISE, begin_time, begin_time, end_time), list_us(STROBE_FALL, begin_time, begin_time, end_time)));
    endtask

    task automatic finish_trim(input string label, input real begin_time, input int expected);
        real end_time = begin_time + TRIM_LENGTH;
        bit finished;

        wait_for_done(finished);
        check(finished, label, "done did not rise within 40 cycles of the trim's start");
        check(code === expected[5:0], label, $sformatf("code %0d (%b), expected %0d", code, code, expected));
        check(done === 1'b1 && busy === 1'b0, label, $sformatf("at the end done %b and busy %b, expected done 1 and busy 0", done, busy));
        check(count_inside(DONE_RISE, begin_time, end_time + 1) == 1 && at(nth_inside(DONE_RISE, begin_time, end_time + 1, 0), end_time)
              && count_inside(BUSY_FALL, begin_time, end_time + 1) == 1 && at(nth_inside(BUSY_FALL, begin_time, end_time + 1, 0), end_time), label,
              $sformatf("done rose at%s and busy fell at%s us into the trim, expected both at 30",
                        list_us(DONE_RISE, begin_time, begin_time, end_time + 1), list_us(BUSY_FALL, begin_time, begin_time, end_time + 1)));
        check_steps(label, begin_time);
        check(count_inside(HOLD_RISE, begin_time, end_time) == 0, label,
              $sformatf("int_hold rose at%s us into the trim with clr %b, expected it low throughout",
                        list_us(HOLD_RISE, begin_time, begin_time, end_time), clr));
        check(!unknown_seen, label, "an output was x or z during the trim");
        if (code === expected[5:0]) reached[expected] = 1'b1;
    endtask

    // A start seen after the end would begin a trim that nobody asked for.
    task automatic check_stays_idle(input string label, input real begin_time);
        real idle_from = $realtime;
        bit finished;

        repeat (6) @(posedge clk);
        #1;
        check(count_inside(BUSY_RISE, idle_from, $realtime + 1) == 0 && busy === 1'b0, label,
              $sformatf("a new trim began at%s us into this one (busy %b six cycles after done), although start did not rise while idle",
                        list_us(BUSY_RISE, begin_time, idle_from, $realtime + 1), busy));
        if (busy === 1'b1) wait_for_done(finished);
    endtask

    bit hold_start = 1'b0;

    task automatic run_trim(input string label, input real current, input int expected, input real extra_start_at);
        real begin_time;

        set_offset(current);
        begin_trim(label, 1'b0, begin_time);
        if (!hold_start) begin
            #(START_PHASE - 1);
            start = 1'b0;
        end

        if (extra_start_at > 0) begin
            #(begin_time + extra_start_at - $realtime);
            start = 1'b1;
            #(1.5 * PERIOD);
            start = 1'b0;
        end

        finish_trim(label, begin_time, expected);
        check_stays_idle(label, begin_time);
        start = 1'b0;
    endtask

    task automatic run_targeted(input string label, input int target, input real fraction, input real extra_start_at);
        real current;
        int expected;

        draw_comparator_offset();
        current = offset_for_code(target, fraction);
        expected = expected_code(current, comparator_offset);
        label = $sformatf("%s, code %0d, offset %0.2f nA, comparator %0.2f mV", label, target, current * 1e9, comparator_offset * 1e3);
        check(expected == target, label, $sformatf("bench stimulus gives a reference answer of %0d", expected));
        run_trim(label, current, expected, extra_start_at);
    endtask

    // second trim started in the first cycle after done
    task automatic back_to_back(input int first, input int second);
        string label = $sformatf("start 0.25 us after done, codes %0d then %0d", first, second);
        real begin_time;
        int expected;

        draw_comparator_offset();
        set_offset(offset_for_code(first, 0.5));
        expected = expected_code(offset_current, comparator_offset);
        begin_trim({label, ", first trim"}, 1'b0, begin_time);
        #(START_PHASE - 1);
        start = 1'b0;
        finish_trim({label, ", first trim"}, begin_time, expected);

        draw_comparator_offset();
        set_offset(offset_for_code(second, 0.5));
        expected = expected_code(offset_current, comparator_offset);
        begin_trim({label, ", second trim"}, 1'b1, begin_time);
        #(START_PHASE - 1);
        start = 1'b0;
        finish_trim({label, ", second trim"}, begin_time, expected);
        check_stays_idle({label, ", second trim"}, begin_time);
    endtask

    // reset

    task automatic check_reset_state(input string label);
        check(code === 6'b100000, label, $sformatf("code %b in reset, expected 100000", code));
        check(busy === 1'b0 && done === 1'b0, label, $sformatf("busy %b and done %b in reset, expected both 0", busy, done));
        check(cmp_clk === 1'b0, label, $sformatf("cmp_clk %b in reset, expected 0", cmp_clk));
        check(int_rst === 1'b1 && int_hold === 1'b0, label,
              $sformatf("int_rst %b and int_hold %b in reset with win %b and clr %b, expected 1 and 0", int_rst, int_hold, win, clr));
    endtask

    // Released with win low, so int_rst and int_hold take clr's decode as rst_n rises.
    task automatic assert_reset(input string label, input logic release_clr);
        real reset_time = $realtime;
        real release_time;

        rst_n = 1'b0;
        #0.001;
        check(count_inside(CLOCK_EDGE, reset_time - 1, $realtime + 1) == 0, label, "bench placed the reset on a clock edge");
        check_reset_state({label, ", 1 ps after rst_n fell"});

        // held over clock edges, with win and clr moving
        win_toggling = 1'b1;
        clr_toggling = 1'b1;
        #(2.3 * PERIOD);
        check_reset_state({label, ", 2.3 us later with win and clr toggling"});
        check(count_inside(RESET_FALL, reset_time, $realtime) == 0 && count_inside(HOLD_RISE, reset_time, $realtime) == 0
              && count_inside(STROBE_RISE, reset_time, $realtime) == 0, label,
              $sformatf("while rst_n was held int_rst fell at%s, int_hold rose at%s and cmp_clk rose at%s us",
                        list_us(RESET_FALL, reset_time, reset_time, $realtime), list_us(HOLD_RISE, reset_time, reset_time, $realtime),
                        list_us(STROBE_RISE, reset_time, reset_time, $realtime)));
        win_toggling = 1'b0;
        clr_toggling = 1'b0;
        win = 1'b0;
        clr = release_clr;
        #1;
        release_time = $realtime;
        rst_n = 1'b1;
        #1;
        check(int_rst === release_clr && int_hold === !release_clr
              && moved_at(RESET_RISE, RESET_FALL, 1'b1, release_clr, release_time)
              && moved_at(HOLD_RISE, HOLD_FALL, 1'b0, !release_clr, release_time), label,
              $sformatf("1 ns after rst_n rose with win 0 and clr %b, int_rst %b and int_hold %b, expected %b and %b from the release on",
                        release_clr, int_rst, int_hold, release_clr, !release_clr));
    endtask

    task automatic reset_during_trim(input real reset_at, input int target, input logic release_clr);
        string label = $sformatf("rst_n asserted %0.1f us into a trim with clr %b", reset_at / 1000.0, clr);
        real begin_time;

        draw_comparator_offset();
        set_offset(offset_for_code(target, 0.5));
        begin_trim(label, 1'b0, begin_time);
        #(START_PHASE - 1);
        start = 1'b0;

        #(begin_time + reset_at - $realtime);
        assert_reset(label, release_clr);
        check_stays_idle(label, begin_time);
        check(code === 6'b100000 && done === 1'b0, label,
              $sformatf("after rst_n rose code %b and done %b, expected 100000 and 0", code, done));
    endtask

    // normal mode

    // With clr high the window is a low pulse on int_rst, and with clr low one on int_hold.
    task automatic window_pulse(input string label, input real width, input int clock_edges_inside);
        real rise_time = $realtime;
        logic [5:0] code_before = code;
        logic done_before = done;
        edge_kind fall = edge_kind'(clr ? RESET_FALL : HOLD_FALL);
        edge_kind rise = edge_kind'(clr ? RESET_RISE : HOLD_RISE);
        edge_kind other_fall = edge_kind'(clr ? HOLD_FALL : RESET_FALL);
        edge_kind other_rise = edge_kind'(clr ? HOLD_RISE : RESET_RISE);
        string pulsed = clr ? "int_rst" : "int_hold";
        string other = clr ? "int_hold" : "int_rst";

        win = 1'b1;
        #(width);
        win = 1'b0;
        #1;
        check(count_inside(fall, rise_time - 1, $realtime) == 1 && at(nth_inside(fall, rise_time - 1, $realtime, 0), rise_time), label,
              $sformatf("%s fell at%s us after win rose, expected exactly as it rose", pulsed, list_us(fall, rise_time, rise_time - 1, $realtime)));
        check(count_inside(rise, rise_time - 1, $realtime) == 1 && at(nth_inside(rise, rise_time - 1, $realtime, 0), rise_time + width), label,
              $sformatf("%s rose at%s us after win rose, expected a low pulse of exactly %0.0f ns",
                        pulsed, list_us(rise, rise_time, rise_time - 1, $realtime), width));
        check(count_inside(other_fall, rise_time - 1, $realtime) == 0 && count_inside(other_rise, rise_time - 1, $realtime) == 0
              && (clr ? int_hold : int_rst) === 1'b0, label,
              $sformatf("%s rose at%s and fell at%s us after win rose, expected it low throughout",
                        other, list_us(other_rise, rise_time, rise_time - 1, $realtime), list_us(other_fall, rise_time, rise_time - 1, $realtime)));
        check(count_inside(STROBE_RISE, rise_time - 1, $realtime) == 0 && cmp_clk === 1'b0, label, "cmp_clk moved in normal mode");
        check(code === code_before && done === done_before && busy === 1'b0, label,
              $sformatf("code %b, done %b and busy %b after the window, expected %b, %b and 0", code, done, busy, code_before, done_before));
        check(count_inside(CLOCK_EDGE, rise_time, rise_time + width) == clock_edges_inside, label,
              $sformatf("bench placed %0d clock edges inside the window, meant %0d",
                        count_inside(CLOCK_EDGE, rise_time, rise_time + width), clock_edges_inside));
    endtask

    task automatic window_set(input string label);
        real stop_time;

        @(posedge clk);
        #200;
        window_pulse({label, ", 100 ns window inside a clock phase"}, 100.0, 0);

        @(posedge clk);
        #620;
        window_pulse({label, ", 25 ns window"}, 25.0, 0);

        @(posedge clk);
        #700;
        window_pulse({label, ", 700 ns window over a rising clock edge"}, 700.0, 1);

        // clock held high, so no edge can be involved
        @(posedge clk);
        #100;
        clock_on = 1'b0;
        stop_time = $realtime;
        #(2 * PERIOD + 130);
        window_pulse({label, ", 100 ns window with the clock stopped"}, 100.0, 0);
        #400;
        window_pulse({label, ", 60 ns window with the clock stopped"}, 60.0, 0);
        check(count_inside(CLOCK_EDGE, stop_time, $realtime) == 0, label, "the clock moved while it was stopped");
        clock_on = 1'b1;
    endtask

    // one switch's edges since change_time: one exactly then if its level changed, none otherwise
    function automatic bit moved_at(input edge_kind rise, input edge_kind fall, input logic old_level, input logic new_level,
                                    input real change_time);
        int rises = count_inside(rise, change_time - 1, $realtime);
        int falls = count_inside(fall, change_time - 1, $realtime);
        if (old_level === new_level) return rises == 0 && falls == 0;
        if (new_level) return rises == 1 && falls == 0 && at(nth_inside(rise, change_time - 1, $realtime, 0), change_time);
        return falls == 1 && rises == 0 && at(nth_inside(fall, change_time - 1, $realtime, 0), change_time);
    endfunction

    // Walks every edge of the (win, clr) square in both directions, 40 ns a step, from reset back
    // to reset. Steps 1 and 2 go from reset to win high and clr low by clr first, steps 5 and 6 by
    // win first, and steps 3 and 4 and 7 and 8 come back in both orders too.
    task automatic decode_walk(input string label, input bit stop_clock);
        bit toggles_win [8] = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0};
        logic [5:0] code_before;
        logic done_before;
        real walk_start, change_time;
        logic rst_before, hold_before, rst_expected, hold_expected;

        @(posedge clk);
        #100;
        if (stop_clock) begin
            clock_on = 1'b0;
            #(PERIOD + 100);
        end
        win = 1'b0;
        clr = 1'b1;
        #40;
        check(int_rst === 1'b1 && int_hold === 1'b0, label, $sformatf("int_rst %b and int_hold %b with win 0 and clr 1, expected 1 and 0", int_rst, int_hold));
        code_before = code;
        done_before = done;
        walk_start = $realtime;

        for (int step = 0; step < 8; step++) begin
            rst_before = int_rst;
            hold_before = int_hold;
            if (toggles_win[step]) win = !win;
            else clr = !clr;
            change_time = $realtime;
            rst_expected = !win && clr;
            hold_expected = !win && !clr;
            #1;
            check(int_rst === rst_expected && int_hold === hold_expected, $sformatf("%s, step %0d", label, step + 1),
                  $sformatf("int_rst %b and int_hold %b with win %b and clr %b, expected %b and %b",
                            int_rst, int_hold, win, clr, rst_expected, hold_expected));
            check(moved_at(RESET_RISE, RESET_FALL, rst_before, rst_expected, change_time)
                  && moved_at(HOLD_RISE, HOLD_FALL, hold_before, hold_expected, change_time), $sformatf("%s, step %0d", label, step + 1),
                  $sformatf("%s changed, int_rst went from %b with edges at%s%s and int_hold from %b with edges at%s%s us, expected each to follow at once",
                            toggles_win[step] ? "win" : "clr", rst_before,
                            list_us(RESET_RISE, change_time, change_time - 1, $realtime), list_us(RESET_FALL, change_time, change_time - 1, $realtime),
                            hold_before,
                            list_us(HOLD_RISE, change_time, change_time - 1, $realtime), list_us(HOLD_FALL, change_time, change_time - 1, $realtime)));
            #39;
        end

        check(count_inside(CLOCK_EDGE, walk_start - 1, $realtime) == 0, label,
              $sformatf("bench placed %0d clock edges inside the walk, meant none", count_inside(CLOCK_EDGE, walk_start - 1, $realtime)));
        check(count_inside(STROBE_RISE, walk_start - 1, $realtime) == 0 && cmp_clk === 1'b0, label, "cmp_clk moved in normal mode");
        check(code === code_before && done === done_before && busy === 1'b0, label,
              $sformatf("code %b, done %b and busy %b after the walk, expected %b, %b and 0", code, done, busy, code_before, done_before));
        clock_on = 1'b1;
    endtask

    task automatic normal_mode(input string label);
        clr = 1'b1;
        @(posedge clk);
        #200;
        check(int_rst === 1'b1 && int_hold === 1'b0, label,
              $sformatf("int_rst %b and int_hold %b with win low and clr high, expected 1 and 0", int_rst, int_hold));
        window_set({label, ", clr high"});

        decode_walk({label, ", decode walk between clock edges"}, 1'b0);
        decode_walk({label, ", decode walk with the clock stopped"}, 1'b1);

        @(posedge clk);
        #200;
        clr = 1'b0;
        #1;
        check(int_rst === 1'b0 && int_hold === 1'b1, label,
              $sformatf("int_rst %b and int_hold %b with win low and clr low, expected 0 and 1", int_rst, int_hold));
        window_set({label, ", clr low"});
        clr = 1'b1;
    endtask

    // sequence

    initial begin
        string label;
        int target;
        real current;

        if (!$value$plusargs("c_node=%f", c_node) || !$value$plusargs("trim_window=%f", trim_window)
            || !$value$plusargs("dac_lsb=%f", dac_lsb) || !$value$plusargs("dac_zero_code=%d", zero_code)
            || !$value$plusargs("comparator_reference=%f", reference)
            || !$value$plusargs("comparator_sigma=%f", sigma))
            $fatal(1, "needs +c_node, +trim_window, +dac_lsb, +dac_zero_code, +comparator_reference and +comparator_sigma");
        void'($value$plusargs("seed=%d", seed));
        if (!(c_node > 0) || !(trim_window > 0) || !(dac_lsb > 0) || !(sigma >= 0) || zero_code < 1 || zero_code > 63)
            $fatal(1, "model numbers out of range: c_node %g, trim_window %g, dac_lsb %g, comparator_sigma %g, dac_zero_code %0d",
                   c_node, trim_window, dac_lsb, sigma, zero_code);

        repeat (3) @(posedge clk);
        #300;
        rst_n = 1'b1;
        watching = 1'b1;

        normal_mode("after reset");

        // every code, from a point in the lower and in the upper part of its step
        // The second pass runs with clr low, so each trim begins and ends in hold.
        for (int pass = 0; pass < 2; pass++)
            for (target = 0; target < 64; target++) begin
                clr = pass == 0;
                run_targeted($sformatf("trim, clr %b", clr), target, (pass == 0 ? 0.15 : 0.55) + 0.3 * $dist_uniform(seed, 0, 1000) / 1000.0, 0);
            end

        // Beyond the DAC's range a positive offset keeps VOUT below the trip point at every code, so
        // the search ends at 0, and a negative one ends at 63.
        for (int i = 0; i < 6; i++) begin
            current = (i < 3 ? 1.0 : -1.0) * (i % 3 == 0 ? 0.9e-6 : i % 3 == 1 ? 2.0e-6 : 10.0e-6);
            draw_comparator_offset();
            clr = i % 2;
            label = $sformatf("offset %0.1f uA beyond the DAC's range, clr %b", current * 1e6, clr);
            check(expected_code(current, comparator_offset) == (i < 3 ? 0 : 63), label, "bench reference answer disagrees with the fixed one");
            run_trim(label, current, i < 3 ? 0 : 63, 0);
        end

        normal_mode("after a trim");

        // win toggling throughout the trim, with clr high and then with clr toggling as well
        clr = 1'b1;
        for (int i = 0; i < 4; i++) begin
            win_toggling = 1'b1;
            run_targeted("win toggling", i == 0 ? 3 : i == 1 ? 31 : i == 2 ? 32 : 58, 0.5, 0);
            win_toggling = 1'b0;
            win = 1'b0;
        end
        for (int i = 0; i < 4; i++) begin
            win_toggling = 1'b1;
            clr_toggling = 1'b1;
            run_targeted("win and clr toggling", i == 0 ? 5 : i == 1 ? 30 : i == 2 ? 33 : 60, 0.5, 0);
            win_toggling = 1'b0;
            clr_toggling = 1'b0;
            win = 1'b0;
            clr = 1'b1;
        end

        // a start while busy, in every cycle of the trim
        for (int cycle = 0; cycle < 30; cycle++) begin
            clr = cycle % 2;
            run_targeted($sformatf("start again %0.1f us into the trim, clr %b", cycle + 0.4, clr), (7 * cycle + 3) % 64, 0.5,
                         (cycle + 0.4) * PERIOD);
        end

        // start held high through the trim and after it
        hold_start = 1'b1;
        run_targeted("start held high", 27, 0.5, 0);
        hold_start = 1'b0;

        clr = 1'b1;
        back_to_back(9, 54);
        clr = 1'b0;
        back_to_back(54, 9);

        // reset in each kind of cycle, released into reset or hold, then a trim after it
        clr = 1'b1;
        reset_during_trim(700.0, 13, 1'b1);
        clr = 1'b0;
        reset_during_trim(6700.0, 13, 1'b0);
        clr = 1'b1;
        reset_during_trim(13700.0, 44, 1'b0);
        clr = 1'b0;
        reset_during_trim(19700.0, 44, 1'b1);
        clr = 1'b1;
        reset_during_trim(27200.0, 21, 1'b1);
        run_targeted("trim after a reset", 50, 0.5, 0);

        @(posedge clk);
        #300;
        assert_reset("rst_n asserted after done", 1'b0);
        normal_mode("after a reset that followed a trim");

        for (int value = 0; value < 64; value++)
            check(reached[value], "coverage", $sformatf("no trim ended on code %0d", value));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
