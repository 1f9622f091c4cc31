module prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        soft_reset,
    input  logic        clear_errors,
    input  logic [15:0] word,
    output logic [15:0] errors,
    output logic        sync,
    output logic        sync_next,
    output logic [9:0]  clean_next
);

    logic [6:0]  tail;
    logic [9:0]  clean_words;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [4:0]  count;
    logic [16:0] total;

    // prediction from the seven bits before each one, in serial order
    // PRBS7 never has seven zeros in a row, so a bit that ends such a run is an error too and a
    // stuck-at-0 line, which the recurrence alone predicts perfectly, cannot pass as clean.
    always_comb begin
        stream = {word, tail};
        count = '0;
        for (int i = 0; i < 16; i++) begin
            mismatch[i] = (word[i] ^ stream[i] ^ stream[i + 1]) | ~|stream[i + 1 +: 7];
            count = count + {4'b0, mismatch[i]};
        end
    end

    assign sync_next = (count == 5'd0) ? 1'b1 : (count >= 5'd4) ? 1'b0 : sync;
    assign clean_next = (count != 5'd0) ? 10'd0 : (&clean_words) ? clean_words : clean_words + 10'd1;
    assign total = {1'b0, errors} + {12'b0, count};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail <= '0;
            sync <= 1'b0;
            clean_words <= '0;
            errors <= '0;
        end else if (soft_reset) begin
            tail <= '0;
            sync <= 1'b0;
            clean_words <= '0;
            errors <= '0;
        end else begin
            tail <= word[15:9];
            sync <= sync_next;
            clean_words <= clean_next;
            if (clear_errors) errors <= '0;
            else errors <= total[16] ? 16'hFFFF : total[15:0];
        end
    end

endmodule
