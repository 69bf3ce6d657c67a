`timescale 1ns / 1ps

module tx_sequencer_reset_tb;

    localparam int PRINT_LIMIT = 12;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       abort = 1'b0;
    logic [2:0] dead_time = 3'd2;
    logic [5:0] high_low_width = 6'd14;
    logic [5:0] mid_width = 6'd6;
    logic [3:0] periods = 4'd4;

    logic high_on, mid_sink_on, mid_source_on, low_on, recharge, busy;

    tx_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .abort(abort),
        .dead_time(dead_time), .high_low_width(high_low_width), .mid_width(mid_width),
        .periods(periods),
        .high_on(high_on), .mid_sink_on(mid_sink_on), .mid_source_on(mid_source_on),
        .low_on(low_on), .recharge(recharge), .busy(busy)
    );

    always #2.5 clk = ~clk;

    // UNKNOWN OUTPUT COUNT
    logic [5:0] outputs;
    logic       reset_seen = 1'b0;
    int         unknown_outputs = 0;
    int         samples = 0;

    assign outputs = {high_on, mid_sink_on, mid_source_on, low_on, recharge, busy};

    task automatic sample();
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown_outputs++;
                if (unknown_outputs <= PRINT_LIMIT)
                    $display("UNKNOWN %0.3f ns: output bit %0d of {high, sink, source, low, recharge, busy} is %b",
                             $realtime, bit_index, outputs[bit_index]);
            end
    endtask

    // Samples fall between clock edges, and every output change is looked
    // at one picosecond later.
    initial begin
        #0.125;
        forever begin
            if (reset_seen) sample();
            #0.25;
        end
    end

    always @(outputs) if (reset_seen) #0.001 sample();

    always @(negedge rst_n) reset_seen = 1'b1;

    // STIMULUS
    task automatic launch();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic pulse_reset(input realtime width);
        rst_n = 1'b0;
        #(width) rst_n = 1'b1;
    endtask

    task automatic finish_burst();
        repeat (4) @(negedge clk);
        while (busy === 1'b1) @(negedge clk);
        repeat (3) @(negedge clk);
    endtask

    initial begin
        // from time zero, released between clock edges
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #12.3 rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // a whole burst, then reset in the middle of one
        launch();
        finish_burst();
        launch();
        repeat (120) @(negedge clk);
        #1.1 pulse_reset(3.2);
        repeat (5) @(negedge clk);

        // during the closing hold, with start held high across the reset
        launch();
        repeat (500) @(negedge clk);
        start = 1'b1;
        #0.9 pulse_reset(11.0);
        repeat (3) @(negedge clk);
        start = 1'b0;
        finish_burst();

        // while arming, during the close after an abort, and on a clock edge
        launch();
        repeat (20) @(negedge clk);
        #2.0 pulse_reset(0.4);
        repeat (5) @(negedge clk);
        launch();
        repeat (100) @(negedge clk);
        abort = 1'b1;
        @(negedge clk) abort = 1'b0;
        repeat (2) @(negedge clk);
        @(posedge clk) pulse_reset(5.0);
        repeat (5) @(negedge clk);

        // at the release, and a reset held for many clocks
        launch();
        repeat (808) @(negedge clk);
        #1.7 pulse_reset(2.0);
        launch();
        finish_burst();
        pulse_reset(200.0);
        launch();
        finish_burst();

        $display("output samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
