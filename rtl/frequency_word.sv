module frequency_word (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        soft_reset,
    input  logic        request,
    input  logic [1:0]  request_length,
    input  logic        gate,
    input  logic        accepted,
    output logic        request_toggle,
    output logic [1:0]  length,
    output logic        busy,
    output logic        done,
    output logic        landing,
    output logic [15:0] counter,
    output logic [15:0] fd_count,
    output logic        landed
);

    typedef enum logic [1:0] {IDLE, PENDING, COUNTING} window_state;

    window_state state;
    logic        gate_sync;
    logic        gate_last;
    logic        accepted_sync;
    logic        acknowledged;
    logic        queued;
    logic [1:0]  queued_length;
    logic        flip;
    logic        rise;
    logic        fall;

    synchroniser gate_synchroniser (.clk, .rst_n, .d(gate), .q(gate_sync));
    synchroniser accepted_synchroniser (.clk, .rst_n, .d(accepted), .q(accepted_sync));

    // The toggle never flips before the reference side has accepted its last flip, which would cancel it,
    // and the length only changes with a flip, so the reference side never samples it while it moves.
    // A request that finds the last flip unaccepted is queued and flips once the acceptance comes back.
    assign acknowledged = accepted_sync == request_toggle;
    assign flip = (request || queued) && acknowledged && !soft_reset;
    assign rise = gate_sync && !gate_last;
    assign fall = gate_last && !gate_sync;

    // Only a window accepted for the latest flip lands. gate and accepted cross in separate synchronisers
    // that can resolve a cycle apart, so a rise seen while pending does not prove which window it is.
    assign landing = state == COUNTING && fall && acknowledged && !queued;
    assign busy = state != IDLE;

    // crossing flops, kept through a soft reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_last <= 1'b0;
            request_toggle <= 1'b0;
            length <= '0;
        end else begin
            gate_last <= gate_sync;
            if (flip) begin
                request_toggle <= !request_toggle;
                length <= request ? request_length : queued_length;
            end
        end
    end

    // window state, counter and landing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            queued <= 1'b0;
            queued_length <= '0;
            counter <= '0;
            fd_count <= '0;
            done <= 1'b0;
            landed <= 1'b0;
        end else if (soft_reset) begin
            state <= IDLE;
            queued <= 1'b0;
            queued_length <= '0;
            counter <= '0;
            fd_count <= '0;
            done <= 1'b0;
            landed <= 1'b0;
        end else begin
            if (rise) counter <= 16'd1;
            else if (gate_sync && counter != 16'hFFFF) counter <= counter + 16'd1;
            landed <= landing;
            if (landing) fd_count <= counter;

            if (request) begin
                queued <= !acknowledged;
                queued_length <= request_length;
            end else if (flip) begin
                queued <= 1'b0;
            end

            // a fall that does not land waits for the next window
            if (request || flip) state <= PENDING;
            else if (state == PENDING && rise) state <= COUNTING;
            else if (state == COUNTING && fall && landing) state <= IDLE;
            else if (state == COUNTING && fall) state <= PENDING;

            // a request at the landing edge wins
            if (request) done <= 1'b0;
            else if (landing) done <= 1'b1;
        end
    end

endmodule
