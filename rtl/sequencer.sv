// Code generator and frame strobe for the Norcel correlator.
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic code,
    output logic frame
);

    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0] state;
    logic       running;
    logic [6:0] next_state;

    // LFSR, x^7 + x^6 + 1
    assign next_state = {state[5:0], state[6] ^ state[5]};

    // The first rising edge after release only sets running, so the chip that
    // follows is a whole chip 0 wherever in the period RST_N was released.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            state   <= SEED;
        end else begin
            running <= 1'b1;
            if (running) state <= next_state;
        end
    end

    assign code = state[6];

    // FRAME leads chip 0 by half a chip. It stays high through reset and until
    // running is set, so every chip before the first period compares and
    // clears the loads.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) frame <= 1'b1;
        else        frame <= !running || next_state == SEED;
    end

endmodule
