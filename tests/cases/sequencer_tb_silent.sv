module tx_sequencer_tb;
    initial begin
        $display("bursts checked: full 0, quick 0");
        $finish;
    end
endmodule
