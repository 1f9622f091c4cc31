module lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        soft_reset,
    input  logic        start,
    input  logic        stop,
    input  logic        landing,
    input  logic [15:0] count,
    input  logic [15:0] target,
    input  logic        sync_next,
    input  logic [9:0]  clean_next,
    output logic        running,
    output logic        locked,
    output logic        again
);

    logic        passed;
    logic [16:0] difference;
    logic        pass;
    logic        lock;

    assign difference = {1'b0, count} - {1'b0, target};
    assign pass = ($signed(difference) <= 17'sd2) && ($signed(difference) >= -17'sd2);

    // a start or a stop at a landing edge takes precedence
    assign lock = running && landing && !start && !stop && pass && passed && sync_next && clean_next >= 10'd512;
    assign again = running && landing && !start && !stop && !lock && !soft_reset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            passed <= 1'b0;
            locked <= 1'b0;
        end else if (soft_reset) begin
            running <= 1'b0;
            passed <= 1'b0;
            locked <= 1'b0;
        end else begin
            if (start) begin
                running <= 1'b1;
                passed <= 1'b0;
            end else if (stop) begin
                running <= 1'b0;
            end else if (running && landing) begin
                passed <= pass;
                if (lock) running <= 1'b0;
            end

            // loss of sync clears it after the checker's update
            locked <= (lock || (locked && !start)) && sync_next;
        end
    end

endmodule
