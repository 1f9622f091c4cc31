module frequency_reference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       request_toggle,
    input  logic [1:0] length,
    output logic       gate,
    output logic       accepted
);

    logic       request_sync;
    logic [8:0] remaining;
    logic [8:0] cycles;

    synchroniser request_synchroniser (.clk, .rst_n, .d(request_toggle), .q(request_sync));

    // The word side changes length only with a flip of the toggle, so it is steady when sampled here.
    // The window's length is loaded into remaining at acceptance, so a later change cannot alter it.
    always_comb begin
        case (length)
            2'd1: cycles = 9'd45;
            2'd2: cycles = 9'd360;
            default: cycles = 9'd180;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accepted <= 1'b0;
            gate <= 1'b0;
            remaining <= '0;
        end else if (!gate && request_sync != accepted) begin
            accepted <= request_sync;
            gate <= 1'b1;
            remaining <= cycles - 9'd1;
        end else if (gate) begin
            if (remaining == 9'd0) gate <= 1'b0;
            else remaining <= remaining - 9'd1;
        end
    end

endmodule
