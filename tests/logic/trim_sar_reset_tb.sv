// Trim sequencer reset test

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       clock_enable = 1'b0;
    logic       rst_n = 1'bx;
    logic       test = 1'bx;
    logic       start = 1'bx;
    logic       sign = 1'bx;
    logic       pulse;
    logic [3:0] code;
    logic       busy;
    logic       done;

    trim_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .start (start),
        .sign  (sign),
        .pulse (pulse),
        .code  (code),
        .busy  (busy),
        .done  (done)
    );

    always #(PERIOD / 2.0) if (clock_enable) clk = !clk;

    int unknown_outputs = 0;
    int samples = 0;
    logic checking = 1'b0;

    // Count unknown output bits
    task automatic sample(input string where);
        logic [6:0] outputs;

        outputs = {pulse, code, busy, done};
        samples++;
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("  unknown output at %0.3f ns (%s): pulse %b code %b busy %b done %b",
                         $realtime, where, pulse, code, busy, done);
                break;
            end
    endtask

    always @(negedge clk) if (checking) sample("clock");

    // Toggle SIGN away from the clock edges
    logic sign_toggle = 1'b0;
    always #3.7 if (sign_toggle) sign = !sign;

    initial begin
        // Assert reset with TCK stopped and the inputs unknown
        $display("trim_sar_reset_tb: reset with TCK stopped and inputs unknown");
        #2 rst_n = 1'b0;
        #1 sample("reset, TCK stopped");
        checking = 1'b1;

        $display("trim_sar_reset_tb: TCK running in reset");
        clock_enable = 1'b1;
        repeat (5) @(posedge clk);
        test = 1'b0;
        start = 1'b0;
        sign = 1'b0;
        repeat (3) @(posedge clk);

        // Release reset outside test mode
        $display("trim_sar_reset_tb: release outside test mode");
        #1.9 rst_n = 1'b1;
        sign_toggle = 1'b1;
        repeat (20) @(posedge clk);

        // Search in test mode
        $display("trim_sar_reset_tb: search in test mode");
        #2.3 test = 1'b1;
        repeat (4) @(posedge clk);
        #4.1 start = 1'b1;
        repeat (15) @(posedge clk);

        // Reset during the search with TCK stopped
        $display("trim_sar_reset_tb: reset during the search with TCK stopped");
        clock_enable = 1'b0;
        #7 rst_n = 1'b0;
        #1 sample("reset during search, TCK stopped");
        #20 clock_enable = 1'b1;
        repeat (3) @(posedge clk);
        #3.3 rst_n = 1'b1;
        start = 1'b0;
        repeat (5) @(posedge clk);

        // Complete a search after reset
        $display("trim_sar_reset_tb: search after reset");
        #1.7 start = 1'b1;
        repeat (40) @(posedge clk);
        sample("after search");

        $display("trim_sar_reset_tb: %0d samples checked", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
