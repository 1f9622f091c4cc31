module deserialiser (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  din,
    output logic [15:0] word
);

    logic [7:0] din_fall;

    // data path, no reset
    always_ff @(negedge clk) din_fall <= din;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) word <= '0;
        else word <= {din, din_fall};
    end

endmodule
