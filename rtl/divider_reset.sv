module divider_reset (
    input  logic clk,
    input  logic rst_n,
    input  logic request_toggle,
    output logic div_reset
);

    logic       request_sync;
    logic       accepted;
    logic [1:0] remaining;

    synchroniser request_synchroniser (.clk, .rst_n, .d(request_toggle), .q(request_sync));

    // four reference cycles high; a new request restarts the count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accepted <= 1'b0;
            div_reset <= 1'b0;
            remaining <= '0;
        end else if (request_sync != accepted) begin
            accepted <= request_sync;
            div_reset <= 1'b1;
            remaining <= 2'd3;
        end else if (div_reset) begin
            if (remaining == 2'd0) div_reset <= 1'b0;
            else remaining <= remaining - 2'd1;
        end
    end

endmodule
