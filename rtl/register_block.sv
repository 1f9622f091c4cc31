module register_block (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    // live status and counts
    input  logic        locked,
    input  logic        fd_busy,
    input  logic        fd_done,
    input  logic        prbs_sync,
    input  logic        lock_busy,
    input  logic [15:0] fd_count,
    input  logic [15:0] prbs_errors,
    input  logic        timeout,

    // sequencer writes
    input  logic        sequencer_status_write,
    input  logic [3:0]  sequencer_state,
    input  logic        sequencer_fail,
    input  logic [3:0]  sequencer_reason,
    input  logic        sequencer_band_write,
    input  logic [4:0]  sequencer_band,
    input  logic        sequencer_icp_write,
    input  logic [2:0]  sequencer_icp,
    input  logic        sequencer_divider_request,
    input  logic        sequencer_busy,

    // strobes, all acting at the write's edge
    output logic        soft_reset,
    output logic        start,
    output logic        fd_start,
    output logic        lock_check,
    output logic [1:0]  fd_length,
    output logic        clear_errors,
    output logic        status_write,
    output logic        divider_toggle,
    output logic        cal_fail_rise,

    // registers
    output logic        manual,
    output logic [1:0]  hold,
    output logic        enable,
    output logic        fup,
    output logic        fdn,
    output logic [2:0]  code,
    output logic [4:0]  band,
    output logic [2:0]  icp,
    output logic [3:0]  state,
    output logic        cal_fail,
    output logic [15:0] timeouts,
    output logic [15:0] target,
    output logic [15:0] hold_span
);

    localparam logic [3:0] CONTROL = 4'h0, CTLE = 4'h1, BAND = 4'h2, ICP = 4'h3, STATUS = 4'h4,
                           FD_COUNT = 4'h5, PRBS_ERRORS = 4'h6, TIMEOUTS = 4'h7, TARGET = 4'h8,
                           HOLD_SPAN = 4'h9;
    localparam logic [15:0] CONTROL_STORED = 16'h0DF8;

    logic [15:0] control;
    logic [3:0]  reason;
    logic        write;
    logic        read;
    logic        control_write;
    logic        divider_request;
    logic        sequencer_active;
    logic        window_request;
    logic        check_request;
    logic        refused;
    logic [15:0] status;
    logic [15:0] selected;

    // decode
    assign write = bus_valid && bus_write;
    assign read = bus_valid && !bus_write;
    assign control_write = write && bus_address == CONTROL;
    assign soft_reset = control_write && bus_wdata[0];
    assign start = control_write && !bus_wdata[0] && bus_wdata[2] && !bus_wdata[3];
    assign window_request = control_write && !bus_wdata[0] && bus_wdata[9];
    assign check_request = control_write && !bus_wdata[0] && bus_wdata[12];

    // A start's reset step pulses div_reset two edges later, and two flips of the toggle that close together can
    // cancel in the reference domain's synchroniser, so the div_reset bit of a start's own write is dropped.
    assign divider_request = control_write && !bus_wdata[0] && bus_wdata[1] && !start;

    // the sequencer owns the frequency detector and the lock detector from its start to its end
    assign sequencer_active = sequencer_busy || start;
    assign fd_start = window_request && !sequencer_active;
    assign lock_check = check_request && !sequencer_active;
    assign fd_length = bus_wdata[11:10];
    assign clear_errors = write && bus_address == PRBS_ERRORS;
    assign status_write = write && bus_address == STATUS;

    assign manual = control[3];
    assign hold = control[5:4];
    assign enable = control[6];
    assign fup = control[7];
    assign fdn = control[8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control <= '0;
            code <= 3'd3;
            band <= 5'd16;
            icp <= 3'd4;
            timeouts <= 16'd8;
            target <= 16'd576;
            hold_span <= 16'd161;
        end else if (soft_reset) begin
            control <= '0;
            code <= 3'd3;
            band <= 5'd16;
            icp <= 3'd4;
            timeouts <= 16'd8;
            target <= 16'd576;
            hold_span <= 16'd161;
        end else begin
            if (control_write) control <= bus_wdata & CONTROL_STORED;
            if (write && bus_address == CTLE) code <= bus_wdata[2:0];
            if (write && bus_address == BAND) band <= bus_wdata[4:0];
            else if (sequencer_band_write) band <= sequencer_band;
            if (write && bus_address == ICP) icp <= bus_wdata[2:0];
            else if (sequencer_icp_write) icp <= sequencer_icp;
            if (write && bus_address == TIMEOUTS) timeouts <= bus_wdata;
            if (write && bus_address == TARGET) target <= bus_wdata;
            if (write && bus_address == HOLD_SPAN) hold_span <= bus_wdata;
        end
    end

    // status fields: bus, then sequencer, then watchdog
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            cal_fail <= 1'b0;
            reason <= '0;
        end else if (soft_reset) begin
            state <= '0;
            cal_fail <= 1'b0;
            reason <= '0;
        end else if (status_write) begin
            state <= bus_wdata[3:0];
            cal_fail <= bus_wdata[5];
            reason <= bus_wdata[9:6];
        end else if (sequencer_status_write) begin
            state <= sequencer_state;
            cal_fail <= sequencer_fail;
            reason <= sequencer_reason;
        end else if (timeout) begin
            state <= 4'd9;
            cal_fail <= 1'b1;
            reason <= 4'd8 + state;
        end
    end

    // cal_fail rising at this edge, in the status fields' order
    assign cal_fail_rise = !cal_fail
                           && (status_write ? bus_wdata[5] : sequencer_status_write ? sequencer_fail : timeout);

    // refused requests, kept until a soft reset or the next start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) refused <= 1'b0;
        else if (soft_reset) refused <= 1'b0;
        else if ((window_request || check_request) && sequencer_active) refused <= 1'b1;
        else if (start) refused <= 1'b0;
    end

    // the divider's request toggle crosses to clk_ref, so a soft reset leaves it alone
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) divider_toggle <= 1'b0;
        else if (divider_request || sequencer_divider_request) divider_toggle <= !divider_toggle;
    end

    // read data
    assign status = {1'b0, refused, lock_busy, prbs_sync, fd_done, fd_busy, reason, cal_fail, locked, state};

    always_comb begin
        case (bus_address)
            CONTROL: selected = control;
            CTLE: selected = {13'b0, code};
            BAND: selected = {11'b0, band};
            ICP: selected = {13'b0, icp};
            STATUS: selected = status;
            FD_COUNT: selected = fd_count;
            PRBS_ERRORS: selected = prbs_errors;
            TIMEOUTS: selected = timeouts;
            TARGET: selected = target;
            HOLD_SPAN: selected = hold_span;
            default: selected = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bus_rdata <= '0;
        else if (read) bus_rdata <= selected;
    end

endmodule
