// Chip stream of the bench's pattern source: the local code shifted and signed.
`timescale 1ns / 1ps

module pattern (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] offset,    // code offset k in chips
    input  logic       polarity,  // 1 in phase, 0 inverted
    output logic       chip
);

    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0] state;
    logic       running;

    function automatic logic [6:0] advance(input logic [6:0] start, input int steps);
        logic [6:0] value = start;
        for (int i = 0; i < steps; i++) value = {value[5:0], value[6] ^ value[5]};
        return value;
    endfunction

    // Held k chips ahead of the sequencer and released as it is, so that chip n
    // of every period carries code chip n + k.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            state   <= advance(SEED, offset);
        end else begin
            running <= 1'b1;
            if (running) state <= {state[5:0], state[6] ^ state[5]};
        end
    end

    assign chip = state[6] ~^ polarity;

endmodule
