module prbs_generator (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] prbs_word
);

    // prbs7 bits 0 to 15 from the all-ones seed, first bit in bit 0
    localparam logic [15:0] FIRST_WORD = 16'h207F;

    // last seven bits sent, oldest first
    logic [6:0]  tail;
    logic [22:0] stream;

    assign tail = prbs_word[15:9];

    always_comb begin
        stream = {16'b0, tail};
        for (int i = 7; i < 23; i++) stream[i] = stream[i - 7] ^ stream[i - 6];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) prbs_word <= FIRST_WORD;
        else prbs_word <= stream[22:7];
    end

endmodule
