module watchdog (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        soft_reset,
    input  logic        restart,
    input  logic        tick,
    input  logic [3:0]  state,
    input  logic        cal_fail,
    input  logic [15:0] timeouts,
    output logic        timeout
);

    logic        tick_sync;
    logic        tick_last;
    logic        ticked;
    logic [20:0] scaled;
    logic [20:0] limit;
    logic [20:0] limit_next;
    logic [20:0] count;
    logic        active;
    logic [13:0] quarter;
    logic [14:0] half;

    synchroniser tick_synchroniser (.clk, .rst_n, .d(tick), .q(tick_sync));

    assign ticked = tick_sync ^ tick_last;

    assign quarter = timeouts[15:2];
    assign half = timeouts[15:1];

    // base x timeouts / 8 by state, in ticks of 64 reference cycles
    always_comb begin
        case (state)
            4'd1: scaled = {7'b0, quarter};
            4'd2: scaled = {4'b0, timeouts, 1'b0} + {6'b0, half};
            4'd3: scaled = {5'b0, timeouts};
            4'd4: scaled = {2'b0, timeouts, 3'b0} - {5'b0, timeouts};
            4'd5: scaled = {6'b0, half};
            4'd6: scaled = {5'b0, timeouts} + {6'b0, half};
            4'd7: scaled = {timeouts, 5'b0};
            default: scaled = '0;
        endcase
    end

    assign active = state >= 4'd1 && state <= 4'd7 && !cal_fail;
    assign limit_next = (scaled == 21'd0) ? 21'd1 : scaled;
    assign timeout = active && ticked && count >= limit && !restart && !soft_reset;

    // the limit is registered to keep the adder off the compare path, so a timeouts write takes effect one
    // edge late; a status write also restarts the count, which hides the lag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) limit <= 21'd1;
        else limit <= limit_next;
    end

    // tick_last is a crossing flop, kept through a soft reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) tick_last <= 1'b0;
        else tick_last <= tick_sync;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else if (soft_reset || restart) count <= '0;
        else if (active && ticked && !timeout) count <= count + 21'd1;
    end

endmodule
