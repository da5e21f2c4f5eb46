// Reset test of the sequencer: outputs must be known once RST_N is asserted.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real HALF  = 3.90625;
    localparam int  CHIPS = 254;

    int checks = 0;
    int unknown_outputs = 0;

    task automatic count(input string name, input logic code, input logic frame);
        checks += 2;
        if ($isunknown(code)) begin
            unknown_outputs++;
            $display("%t: %s CODE is %b", $realtime, name, code);
        end
        if ($isunknown(frame)) begin
            unknown_outputs++;
            $display("%t: %s FRAME is %b", $realtime, name, frame);
        end
    endtask

    // NEVER CLOCKED
    // CLK sits at one level throughout, RST_N starts unknown.
    logic idle_low_clk = 1'b0, idle_high_clk = 1'b1;
    logic idle_rst_n;
    logic idle_low_code, idle_low_frame, idle_high_code, idle_high_frame;

    sequencer idle_low (
        .clk (idle_low_clk), .rst_n (idle_rst_n), .code (idle_low_code), .frame (idle_low_frame)
    );
    sequencer idle_high (
        .clk (idle_high_clk), .rst_n (idle_rst_n), .code (idle_high_code), .frame (idle_high_frame)
    );

    task automatic never_clocked();
        #1 idle_rst_n = 1'b0;
        repeat (4) begin
            #0.5 count("never clocked, CLK low", idle_low_code, idle_low_frame);
            count("never clocked, CLK high", idle_high_code, idle_high_frame);
        end
        idle_rst_n = 1'b1;
        repeat (4) begin
            #0.5 count("never clocked, CLK low", idle_low_code, idle_low_frame);
            count("never clocked, CLK high", idle_high_code, idle_high_frame);
        end
    endtask

    // CLOCK STOPPED
    // Clocked with RST_N unknown, stopped low or high, reset, then restarted.
    logic stopped_clk = 1'b0, stopped_rst_n;
    logic stopped_code, stopped_frame;

    sequencer stopped (
        .clk (stopped_clk), .rst_n (stopped_rst_n), .code (stopped_code), .frame (stopped_frame)
    );

    task automatic clock_stopped(input logic level);
        stopped_rst_n = 1'bx;
        repeat (5) #HALF stopped_clk = !stopped_clk;
        if (stopped_clk != level) #HALF stopped_clk = level;

        #(2 * HALF) stopped_rst_n = 1'b0;
        repeat (4) #1 count("clock stopped", stopped_code, stopped_frame);
        stopped_rst_n = 1'b1;
        repeat (4) #1 count("clock stopped", stopped_code, stopped_frame);

        repeat (8) begin
            #HALF stopped_clk = !stopped_clk;
            #0.5 count("clock restarted", stopped_code, stopped_frame);
        end
    endtask

    // CLOCK RUNNING
    // Reset asserted between edges while the clock runs, then two periods.
    logic running_clk = 1'b0, running_rst_n;
    logic running_code, running_frame;

    sequencer running (
        .clk (running_clk), .rst_n (running_rst_n), .code (running_code), .frame (running_frame)
    );

    always #HALF running_clk = !running_clk;

    task automatic clock_running(input real assert_at);
        running_rst_n = 1'bx;
        repeat (3) @(posedge running_clk);
        #assert_at running_rst_n = 1'b0;
        #0.1 count("clock running", running_code, running_frame);
        repeat (6) @(running_clk) #0.5 count("clock running", running_code, running_frame);

        running_rst_n = 1'b1;
        repeat (2 * (CHIPS + 2)) @(running_clk) #0.5 count("clock running", running_code, running_frame);
    endtask

    // CASES
    initial begin
        never_clocked();
        clock_stopped(1'b0);
        clock_stopped(1'b1);
        clock_running(1.0);
        clock_running(HALF + 1.0);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
