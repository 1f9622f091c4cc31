module watchdog_tick (
    input  logic clk,
    input  logic rst_n,
    output logic tick
);

    logic [5:0] cycles;

    // flips once every 64 reference cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            tick <= 1'b0;
        end else begin
            cycles <= cycles + 6'd1;
            if (&cycles) tick <= !tick;
        end
    end

endmodule
