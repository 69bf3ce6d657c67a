`timescale 1ns / 1ps

// DUT, reference model and order rules for one sequencer instance
module sequencer_harness #(
    parameter int HOLD_CLOCKS = 600,
    parameter     LABEL       = "full"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [2:0] dead_time,
    input  logic [5:0] high_low_width,
    input  logic [5:0] mid_width,
    input  logic [3:0] periods,
    output logic       busy
);

    localparam int ARM_CLOCKS     = 40;
    localparam int ARM_LIMIT      = 4000;  // 20 us
    localparam int PRINT_LIMIT    = 12;
    localparam int SYNC_STAGES    = 2;     // start and abort act on the third edge that samples them

    logic high_on, mid_sink_on, mid_source_on, low_on, recharge;

    tx_sequencer #(.HOLD_CLOCKS(HOLD_CLOCKS)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .abort(abort),
        .dead_time(dead_time), .high_low_width(high_low_width), .mid_width(mid_width),
        .periods(periods),
        .high_on(high_on), .mid_sink_on(mid_sink_on), .mid_source_on(mid_source_on),
        .low_on(low_on), .recharge(recharge), .busy(busy)
    );

    int failures = 0;
    int bursts   = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0.1f ns %s: %s", $realtime, LABEL, what);
        else if (failures == PRINT_LIMIT + 1)
            $display("FAIL %s: further failures are counted, not printed", LABEL);
    endtask

    // MODEL SETTINGS
    int dead, high_low, mid, period_count;

    function automatic int width_clocks(input int setting);
        return (setting < 2) ? 2 : setting;
    endfunction

    function automatic int dead_clocks(input int code, input int high_low_clocks, input int mid_clocks);
        int clocks;
        clocks = code;
        if (clocks < 1) clocks = 1;
        if (clocks > 5) clocks = 5;
        if (clocks > high_low_clocks - 1) clocks = high_low_clocks - 1;
        if (clocks > mid_clocks - 1) clocks = mid_clocks - 1;
        return clocks;
    endfunction

    // MODEL TIMELINE
    // Times are clocks after the launch edge, on which recharge falls.
    int abort_at;  // edge that takes the abort, -1 for none

    function automatic int burst_end();
        return ARM_CLOCKS + mid + period_count * (2 * high_low + 2 * mid);
    endfunction

    // {high, sink, source, low} of an unaborted burst
    function automatic logic [3:0] segment_enables(input int t);
        int w;
        if (t < ARM_CLOCKS) return 4'b0000;
        w = t - ARM_CLOCKS;
        if (w < mid) return 4'b0110;
        w -= mid;
        if (w >= period_count * (2 * high_low + 2 * mid)) return 4'b0110;
        w = w % (2 * high_low + 2 * mid);
        if (w < high_low) return {w >= dead, 1'b0, 1'b1, 1'b0};
        w -= high_low;
        if (w < mid) return {1'b0, w >= dead, 1'b1, 1'b0};
        w -= mid;
        if (w < high_low) return {1'b0, 1'b1, 1'b0, w >= dead};
        w -= high_low;
        return {1'b0, 1'b1, w >= dead, 1'b0};
    endfunction

    // Clock on which every enable falls.
    function automatic int release_at();
        if (abort_at >= 1 && abort_at <= ARM_CLOCKS) return abort_at;
        if (abort_at > ARM_CLOCKS) return abort_at + dead + HOLD_CLOCKS;
        return burst_end() + HOLD_CLOCKS;
    endfunction

    // {high, sink, source, low, recharge, busy}
    function automatic logic [5:0] predict(input int t);
        logic [3:0] enables;
        int off;
        off = release_at();
        enables = segment_enables(t);
        if (abort_at >= 1 && abort_at <= ARM_CLOCKS) begin
            enables = 4'b0000;
        end else if (abort_at > ARM_CLOCKS && t >= abort_at) begin
            enables = segment_enables(abort_at - 1) & 4'b0110;
            if (t >= abort_at + dead) enables = 4'b0110;
        end
        if (t >= off) enables = 4'b0000;
        return {enables, t >= off + 1, t < off + 2};
    endfunction

    // MODEL CLOCKING
    logic       active = 1'b0;
    int         t;
    logic [2:0] start_seen = '0;  // start at the last three edges, newest in bit 0
    logic [1:0] abort_seen = '0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     = 1'b0;
            start_seen = '0;
            abort_seen = '0;
        end else begin
            if (active) begin
                t++;
                if (abort_at < 0 && abort_seen[SYNC_STAGES - 1] && t <= burst_end())
                    abort_at = t;
                if (t == release_at() + 2)
                    active = 1'b0;
            end else if (start_seen[SYNC_STAGES - 1] && !start_seen[SYNC_STAGES]) begin
                high_low     = width_clocks(high_low_width);
                mid          = width_clocks(mid_width);
                dead         = dead_clocks(dead_time, high_low, mid);
                period_count = (periods == 0) ? 1 : periods;
                abort_at     = -1;
                t            = 0;
                active       = 1'b1;
                bursts++;
            end
            start_seen = {start_seen[1:0], start};
            abort_seen = {abort_seen[0], abort};
        end
    end

    // COMPARISON
    localparam logic [5:0] IDLE_OUTPUTS = 6'b000010;

    logic [5:0] outputs, expected;
    string      names[6] = '{"busy", "recharge", "low_on", "mid_source_on", "mid_sink_on", "high_on"};

    assign outputs = {high_on, mid_sink_on, mid_source_on, low_on, recharge, busy};

    always @(negedge clk) begin
        expected = active ? predict(t) : IDLE_OUTPUTS;
        if (outputs !== expected) for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (outputs[bit_index] !== expected[bit_index]) begin
                if (active)
                    fail($sformatf("%s = %b, expected %b, %0d clocks after launch (dead %0d, high/low %0d, mid %0d, periods %0d, abort at %0d)",
                                   names[bit_index], outputs[bit_index], expected[bit_index], t,
                                   dead, high_low, mid, period_count, abort_at));
                else
                    fail($sformatf("%s = %b, expected %b while idle or in reset",
                                   names[bit_index], outputs[bit_index], expected[bit_index]));
            end
        end
    end

    // ORDER RULES
    // These read the outputs alone, apart from the model.
    logic [5:0] last_outputs = IDLE_OUTPUTS;
    int         armed_clocks = 0;    // since recharge fell
    int         closing_clocks = 0;  // sink and source on, high and low off
    logic       first_edge_done = 1'b0;
    logic       reset_hit = 1'b0;       // since the last sample

    always @(negedge rst_n) reset_hit = 1'b1;

    always @(negedge clk) begin
        if (high_on && mid_sink_on) fail("high_on and mid_sink_on together");
        if (low_on && mid_source_on) fail("low_on and mid_source_on together");
        if (high_on && low_on) fail("high_on and low_on together");
        if (recharge && |outputs[5:2]) fail("an enable is on while recharge is high");

        if (!recharge) armed_clocks++;
        else begin
            armed_clocks    = 0;
            first_edge_done = 1'b0;
        end
        if (!first_edge_done && |outputs[5:2]) begin
            first_edge_done = 1'b1;
            if (armed_clocks - 1 < ARM_CLOCKS || armed_clocks - 1 > ARM_LIMIT)
                fail($sformatf("first enable edge %0d clocks after recharge fell, expected %0d to %0d",
                               armed_clocks - 1, ARM_CLOCKS, ARM_LIMIT));
        end

        // A reset drops the enables and raises recharge at once.
        if (recharge && !last_outputs[1] && |last_outputs[5:2] && !reset_hit)
            fail("recharge rose on the clock on which the enables fell");

        if (outputs[5:2] == 4'b0000 && last_outputs[5:2] != 4'b0000 && !recharge && !reset_hit) begin
            if (last_outputs[5:2] != 4'b0110)
                fail("enables fell from a state other than the closing hold");
            else if (closing_clocks < HOLD_CLOCKS)
                fail($sformatf("closing hold of %0d clocks, expected at least %0d", closing_clocks, HOLD_CLOCKS));
        end
        closing_clocks = (outputs[5:2] == 4'b0110) ? closing_clocks + 1 : 0;

        last_outputs = outputs;
        reset_hit    = !rst_n;
    end

endmodule


module tx_sequencer_tb;

    localparam int FULL  = 0;  // default parameters
    localparam int QUICK = 1;  // short closing hold for the sweeps
    localparam int QUICK_HOLD = 6;
    localparam int BURST_LIMIT = 20000;  // clocks to wait for busy to fall

    logic clk = 1'b0;
    logic rst_n = 1'b1;

    always #2.5 clk = ~clk;

    logic [1:0]      start = '0, abort = '0, busy;
    logic [1:0][2:0] dead_time;
    logic [1:0][5:0] high_low_width, mid_width;
    logic [1:0][3:0] periods;

    sequencer_harness #(.LABEL("full")) full (
        .clk(clk), .rst_n(rst_n), .start(start[FULL]), .abort(abort[FULL]),
        .dead_time(dead_time[FULL]), .high_low_width(high_low_width[FULL]),
        .mid_width(mid_width[FULL]), .periods(periods[FULL]), .busy(busy[FULL])
    );

    sequencer_harness #(.HOLD_CLOCKS(QUICK_HOLD), .LABEL("quick")) quick (
        .clk(clk), .rst_n(rst_n), .start(start[QUICK]), .abort(abort[QUICK]),
        .dead_time(dead_time[QUICK]), .high_low_width(high_low_width[QUICK]),
        .mid_width(mid_width[QUICK]), .periods(periods[QUICK]), .busy(busy[QUICK])
    );

    int stalls = 0;

    // STIMULUS
    task automatic set(input int unit, input int code, input int high_low, input int mid, input int count);
        dead_time[unit]      = code;
        high_low_width[unit] = high_low;
        mid_width[unit]      = mid;
        periods[unit]        = count;
    endtask

    task automatic wait_idle(input int unit);
        int waited = 0;
        while (busy[unit] && waited < BURST_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        if (busy[unit]) stalls++;
    endtask

    // One start pulse, optionally an abort pulse raised abort_after clocks
    // later, then wait for the burst to finish. abort_after = a makes the
    // sequencer take the abort a clocks after its launch edge.
    task automatic burst(input int unit, input int code, input int high_low, input int mid,
                         input int count, input int abort_after = -1, input int abort_clocks = 1);
        @(negedge clk);
        set(unit, code, high_low, mid, count);
        fork
            begin
                start[unit] = 1'b1;
                @(negedge clk);
                start[unit] = 1'b0;
            end
            if (abort_after >= 0) begin
                repeat (abort_after) @(negedge clk);
                abort[unit] = 1'b1;
                repeat (abort_clocks) @(negedge clk);
                abort[unit] = 1'b0;
            end
        join
        repeat (4) @(negedge clk);
        wait_idle(unit);
        repeat (2) @(negedge clk);
    endtask

    task automatic start_and_wait(input int unit);
        start[unit] = 1'b1;
        @(negedge clk) start[unit] = 1'b0;
        idle_clocks(4);
        wait_idle(unit);
    endtask

    task automatic idle_clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // SEQUENCES
    initial begin
        int codes[3]         = '{1, 3, 5};
        int abort_points[14] = '{0, 2, 39, 40, 41, 44, 50, 58, 60, 64, 72, 100, 250, 1000};

        set(FULL, 2, 14, 6, 4);
        set(QUICK, 2, 14, 6, 4);
        #1 rst_n = 1'b0;
        #11 rst_n = 1'b1;
        idle_clocks(3);

        // every setting on the short hold
        // Saturation only acts below 7 clocks, so every short pair is crossed
        // and each long width is swept against every short one.
        for (int code = 0; code < 8; code++)
            for (int high_low = 0; high_low < 64; high_low++)
                for (int mid = 0; mid < 64; mid++)
                    if (high_low < 8 || mid < 8 || high_low == mid || high_low + mid == 63)
                        burst(QUICK, code, high_low, mid, 1);

        // every burst length
        for (int count = 0; count < 16; count++) begin
            burst(QUICK, 1, 14, 6, count);
            burst(QUICK, 5, 3, 7, count);
        end

        // abort taken at every clock of short bursts, from idle to past the release
        foreach (codes[i])
            for (int after = 0; after < 130; after++)
                burst(QUICK, codes[i], 8, 7, 2, after);
        for (int after = 0; after < 60; after++)
            burst(QUICK, 0, 2, 2, 3, after);

        // abort held long, and a second abort during the close and the hold
        burst(QUICK, 3, 10, 5, 2, 0, 200);
        burst(QUICK, 3, 10, 5, 2, 50, 30);
        burst(QUICK, 4, 10, 6, 3, 60);
        @(negedge clk) abort[QUICK] = 1'b1;
        @(negedge clk) abort[QUICK] = 1'b0;
        burst(QUICK, 4, 10, 6, 3, 62);
        @(negedge clk) abort[QUICK] = 1'b1;
        @(negedge clk) abort[QUICK] = 1'b0;

        // abort while idle, alone and held across a start
        idle_clocks(2);
        abort[QUICK] = 1'b1;
        idle_clocks(5);
        abort[QUICK] = 1'b0;
        idle_clocks(5);
        abort[QUICK] = 1'b1;
        burst(QUICK, 2, 14, 6, 4);
        abort[QUICK] = 1'b0;
        idle_clocks(5);

        // a second start at every clock around the end of the first burst,
        // which lets busy fall 65 clocks after its launch
        for (int gap = 58; gap < 72; gap++) begin
            @(negedge clk);
            set(QUICK, 2, 4, 3, 1);
            start[QUICK] = 1'b1;
            @(negedge clk) start[QUICK] = 1'b0;
            idle_clocks(gap - 1);
            start_and_wait(QUICK);
            idle_clocks(2);
        end

        // back to back, starting on the first idle clock
        for (int repeat_count = 0; repeat_count < 4; repeat_count++) begin
            @(negedge clk);
            set(QUICK, 3, 9, 5, 2);
            start_and_wait(QUICK);
        end
        idle_clocks(3);

        // starts while busy, start held high, settings changed during a burst
        @(negedge clk);
        set(QUICK, 2, 8, 4, 3);
        start[QUICK] = 1'b1;
        @(negedge clk) start[QUICK] = 1'b0;
        for (int pulse = 0; pulse < 12; pulse++) begin
            idle_clocks(7);
            start[QUICK] = 1'b1;
            set(QUICK, pulse % 8, pulse * 5, 63 - pulse, pulse);
            @(negedge clk) start[QUICK] = 1'b0;
        end
        wait_idle(QUICK);
        idle_clocks(3);
        start[QUICK] = 1'b1;
        set(QUICK, 5, 20, 20, 2);
        idle_clocks(400);
        start[QUICK] = 1'b0;
        wait_idle(QUICK);
        idle_clocks(3);

        // random starts, aborts, settings and asynchronous resets
        for (int step = 0; step < 60000; step++) begin
            @(negedge clk);
            if ($urandom_range(99) < 4) start[QUICK] = ~start[QUICK];
            if ($urandom_range(999) < 3) abort[QUICK] = ~abort[QUICK];
            if ($urandom_range(99) < 2)
                set(QUICK, $urandom_range(7), $urandom_range(63), $urandom_range(63), $urandom_range(15));
            if ($urandom_range(4999) == 0) begin
                // odd picoseconds, so no reset edge meets a clock edge
                #((2 * $urandom_range(1199) + 1) / 1000.0) rst_n = 1'b0;
                #($urandom_range(1, 9)) rst_n = 1'b1;
            end
        end
        start[QUICK] = 1'b0;
        abort[QUICK] = 1'b0;
        idle_clocks(4);
        wait_idle(QUICK);

        // default parameters on a representative set
        burst(FULL, 2, 14, 6, 4);
        burst(FULL, 1, 14, 6, 4);
        burst(FULL, 0, 0, 0, 0);
        burst(FULL, 7, 63, 63, 15);
        burst(FULL, 5, 16, 6, 4);
        burst(FULL, 6, 3, 9, 2);
        foreach (abort_points[i])
            burst(FULL, 2, 14, 6, 4, abort_points[i]);
        burst(FULL, 2, 14, 6, 4, 0, 80);

        // back to back on the default hold
        @(negedge clk);
        set(FULL, 1, 14, 6, 2);
        start_and_wait(FULL);
        start_and_wait(FULL);

        // reset in the middle of a burst and during the hold
        burst(FULL, 2, 14, 6, 4, -1);
        @(negedge clk);
        start[FULL] = 1'b1;
        @(negedge clk) start[FULL] = 1'b0;
        idle_clocks(120);
        #1.3 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        idle_clocks(5);
        start[FULL] = 1'b1;
        @(negedge clk) start[FULL] = 1'b0;
        idle_clocks(500);
        #0.7 rst_n = 1'b0;
        #9 rst_n = 1'b1;
        idle_clocks(5);
        burst(FULL, 2, 14, 6, 4);
        idle_clocks(5);

        $display("bursts checked: full %0d, quick %0d", full.bursts, quick.bursts);
        if (stalls > 0) $display("FAIL %0d bursts never finished", stalls);
        $display("failures = %0d", full.failures + quick.failures + stalls);
        $finish;
    end

endmodule
