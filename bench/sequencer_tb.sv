// Self-checking bench of the sequencer against the model's sequence file.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF     = 3.90625;  // 128 MHz, rounded to 3.906 ns at 1 ps
    localparam real SAMPLE   = HALF - 0.1;
    localparam int  CHIPS    = 254;
    localparam int  RELEASES = 16;
    localparam int  SEED     = 7;

    logic clk = 1'b0;
    logic rst_n;
    logic code, frame;

    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .frame (frame)
    );

    logic expected_code  [CHIPS];
    logic expected_frame [CHIPS];  // second half of the chip

    int chip = -1;  // chip since the first rising edge after release, -1 before it
    int checks = 0;
    int failures = 0;
    integer seed = SEED;

    // SEQUENCE FILE
    task automatic read_sequence();
        string path, header;
        int fd, index, code_bit, frame_bit;

        if (!$value$plusargs("sequence=%s", path)) path = "tests/cases/sequence.txt";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        void'($fgets(header, fd));
        for (int n = 0; n < CHIPS; n++) begin
            if ($fscanf(fd, "%d %d %d\n", index, code_bit, frame_bit) != 3 || index != n
                || code_bit > 1 || frame_bit > 1 || code_bit < 0 || frame_bit < 0)
                $fatal(1, "%s: bad or missing line for chip %0d", path, n);
            expected_code[n]  = code_bit[0];
            expected_frame[n] = frame_bit[0];
        end
        $fclose(fd);
    endtask

    // COMPARISON
    // Sampled 0.1 ns before every edge. Before a rising edge the chip is in its
    // second half, before a falling edge in its first half, where FRAME still
    // holds the previous chip's value (high in chip 0 of the first period).
    task automatic compare();
        logic want_code, want_frame;

        if (!rst_n || chip < 0) begin
            want_code  = 1'b1;
            want_frame = 1'b1;
        end else if (!clk) begin
            want_code  = expected_code[chip % CHIPS];
            want_frame = expected_frame[chip % CHIPS];
        end else begin
            want_code  = expected_code[chip % CHIPS];
            want_frame = chip == 0 ? 1'b1 : expected_frame[(chip - 1) % CHIPS];
        end

        checks += 2;
        if (code !== want_code) begin
            failures++;
            if (failures <= 10) $display("%t: CODE %b, expected %b (chip %0d)", $realtime, code, want_code, chip);
        end
        if (frame !== want_frame) begin
            failures++;
            if (failures <= 10) $display("%t: FRAME %b, expected %b (chip %0d)", $realtime, frame, want_frame, chip);
        end
    endtask

    // CLOCK AND RESET
    // One half period ending in a clock edge, with an optional change of RST_N
    // at `at` ns into it. The clock and RST_N are driven from this one process,
    // so a change at `at` == HALF reaches the flops ahead of the edge and the
    // edge is the first one to see the new level.
    task automatic half_period(input real at = -1.0, input logic level = 1'b1);
        real now = 0.0;

        if (at >= 0.0 && at < SAMPLE) begin
            #(at) rst_n = level;
            now = at;
        end
        #(SAMPLE - now) compare();
        now = SAMPLE;
        if (at >= SAMPLE) begin
            #(at - now) rst_n = level;
            now = at;
        end
        #(HALF - now) clk = !clk;

        if (!rst_n) chip = -1;
        else if (clk) chip++;
    endtask

    task automatic cycles(input int count);
        repeat (2 * count) half_period();
    endtask

    // Releases RST_N `at` ns into the high (phase 1) or low (phase 0) half,
    // runs two whole periods from chip 0 and asserts RST_N again.
    task automatic release_at(input logic phase, input real at, input real assert_at);
        while (clk != phase) half_period();
        half_period(at, 1'b1);
        while (chip < 0) half_period();
        while (chip < CHIPS) half_period();
        half_period(assert_at, 1'b0);
        cycles(3);
    endtask

    // RELEASE POINTS
    initial begin
        read_sequence();

        // Drive RST_N low after time 0, because a variable that starts low gives
        // the flops no falling edge and leaves them unknown until a clock edge.
        #0.1 rst_n = 1'b0;
        cycles(4);

        release_at(1'b1, 0.2, 1.0);
        release_at(1'b1, HALF / 2, 2.5);
        release_at(1'b1, HALF - 0.2, 0.5);
        release_at(1'b1, HALF, 3.0);     // at the falling edge
        release_at(1'b0, 0.2, 1.5);
        release_at(1'b0, HALF / 2, 0.3);
        release_at(1'b0, HALF - 0.2, 2.0);
        release_at(1'b0, HALF, 1.0);     // at the rising edge
        release_at(1'b0, 0.0, 1.0);      // just after the falling edge
        release_at(1'b1, SAMPLE, 1.0);   // at the sample point

        repeat (RELEASES - 10) begin : random_release
            logic phase;
            real at, assert_at;
            phase     = $unsigned($random(seed)) % 2;
            at        = ($unsigned($random(seed)) % 3907) / 1000.0;
            assert_at = ($unsigned($random(seed)) % 3800) / 1000.0;
            release_at(phase, at, assert_at);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
