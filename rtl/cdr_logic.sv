module cdr_logic (
    input  logic        clk_word,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [7:0]  din,
    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic [2:0]  code,
    output logic [4:0]  band,
    output logic [2:0]  icp,
    output logic [1:0]  hold,
    output logic        enable,
    output logic        fup,
    output logic        fdn,
    output logic        div_reset,
    output logic [15:0] word,
    output logic [15:0] prbs_word,
    output logic        locked,
    output logic        cal_fail
);

    logic        word_rst_n;
    logic        reference_rst_n;

    logic        soft_reset;
    logic        start;
    logic        fd_start;
    logic        lock_check;
    logic [1:0]  bus_length;
    logic        clear_errors;
    logic        status_write;
    logic        divider_toggle;
    logic        cal_fail_rise;
    logic        manual;
    logic [1:0]  manual_hold;
    logic        manual_enable;
    logic        manual_fup;
    logic        manual_fdn;
    logic [3:0]  state;
    logic [15:0] timeouts;
    logic [15:0] target;
    logic [15:0] hold_span;

    logic [15:0] prbs_errors;
    logic        prbs_sync;
    logic        sync_next;
    logic [9:0]  clean_next;

    logic        fd_request;
    logic [1:0]  fd_length;
    logic        request_toggle;
    logic [1:0]  window_length;
    logic        gate;
    logic        window_accepted;
    logic        fd_busy;
    logic        fd_done;
    logic        landing;
    logic [15:0] window_count;
    logic [15:0] fd_count;
    logic        landed;

    logic        lock_start;
    logic        lock_busy;
    logic        lock_again;
    logic        timeout;
    logic        tick;

    logic        sequencer_reset;
    logic        sequencer_fd_request;
    logic [1:0]  sequencer_fd_length;
    logic        sequencer_lock_request;
    logic        sequencer_status_write;
    logic [3:0]  sequencer_state;
    logic        sequencer_fail;
    logic [3:0]  sequencer_reason;
    logic        sequencer_band_write;
    logic [4:0]  sequencer_band;
    logic        sequencer_icp_write;
    logic [2:0]  sequencer_icp;
    logic [1:0]  sequencer_hold;
    logic        sequencer_enable;
    logic        sequencer_fup;
    logic        sequencer_fdn;
    logic        sequencer_divider_request;
    logic        sequencer_busy;

    // reset synchronisers
    reset_synchroniser word_reset (.clk(clk_word), .rst_n, .rst_sync_n(word_rst_n));
    reset_synchroniser reference_reset (.clk(clk_ref), .rst_n, .rst_sync_n(reference_rst_n));

    // registers
    register_block registers (
        .clk(clk_word), .rst_n(word_rst_n),
        .bus_valid, .bus_write, .bus_address, .bus_wdata, .bus_rdata,
        .locked, .fd_busy, .fd_done, .prbs_sync, .lock_busy, .fd_count, .prbs_errors, .timeout,
        .sequencer_status_write, .sequencer_state, .sequencer_fail, .sequencer_reason,
        .sequencer_band_write, .sequencer_band, .sequencer_icp_write, .sequencer_icp,
        .sequencer_divider_request, .sequencer_busy,
        .soft_reset, .start, .fd_start, .lock_check, .fd_length(bus_length), .clear_errors, .status_write,
        .divider_toggle, .cal_fail_rise,
        .manual, .hold(manual_hold), .enable(manual_enable), .fup(manual_fup), .fdn(manual_fdn),
        .code, .band, .icp, .state, .cal_fail, .timeouts, .target, .hold_span
    );

    // data path
    deserialiser deserialiser (.clk(clk_word), .rst_n(word_rst_n), .din, .word);
    prbs_generator generator (.clk(clk_word), .rst_n(word_rst_n), .prbs_word);
    prbs_checker error_checker (
        .clk(clk_word), .rst_n(word_rst_n), .soft_reset, .clear_errors, .word,
        .errors(prbs_errors), .sync(prbs_sync), .sync_next, .clean_next
    );

    // window requests; the lock detector's own windows are normal ones
    assign lock_start = !soft_reset && (lock_check || sequencer_lock_request);
    assign fd_request = !soft_reset && (fd_start || lock_start || lock_again || sequencer_fd_request);
    assign fd_length = (lock_start || lock_again) ? 2'd0 : fd_start ? bus_length : sequencer_fd_length;

    // frequency detector
    frequency_word frequency_word (
        .clk(clk_word), .rst_n(word_rst_n), .soft_reset, .request(fd_request), .request_length(fd_length),
        .gate, .accepted(window_accepted), .request_toggle, .length(window_length), .busy(fd_busy),
        .done(fd_done), .landing, .counter(window_count), .fd_count, .landed
    );
    frequency_reference frequency_reference (
        .clk(clk_ref), .rst_n(reference_rst_n), .request_toggle, .length(window_length), .gate,
        .accepted(window_accepted)
    );

    // A start stops a running lock check, whose windows would otherwise hold the sequencer's back. So does the rise
    // of cal_fail, from a time-out or any other failure, because a check left running can lock once clk_ref returns.
    lock_detector lock_detector (
        .clk(clk_word), .rst_n(word_rst_n), .soft_reset, .start(lock_start), .stop(start || cal_fail_rise), .landing,
        .count(window_count), .target, .sync_next, .clean_next, .running(lock_busy), .locked,
        .again(lock_again)
    );

    // watchdog and divider reset
    watchdog_tick watchdog_tick (.clk(clk_ref), .rst_n(reference_rst_n), .tick);
    watchdog watchdog (
        .clk(clk_word), .rst_n(word_rst_n), .soft_reset, .restart(status_write || sequencer_status_write),
        .tick, .state, .cal_fail, .timeouts, .timeout
    );
    divider_reset divider_reset (
        .clk(clk_ref), .rst_n(reference_rst_n), .request_toggle(divider_toggle), .div_reset
    );

    // sequencer
    assign sequencer_reset = !word_rst_n || soft_reset;

    sequencer sequencer (
        .clk(clk_word), .reset(sequencer_reset), .start, .target, .hold_span, .cal_fail,
        .fd_request(sequencer_fd_request), .fd_length(sequencer_fd_length), .fd_done(landed), .fd_count,
        .lock_request(sequencer_lock_request), .locked,
        .status_write(sequencer_status_write), .state(sequencer_state), .fail(sequencer_fail),
        .reason(sequencer_reason),
        .band_write(sequencer_band_write), .band_value(sequencer_band),
        .icp_write(sequencer_icp_write), .icp_value(sequencer_icp),
        .divider_request(sequencer_divider_request),
        .hold(sequencer_hold), .enable(sequencer_enable), .fup(sequencer_fup), .fdn(sequencer_fdn),
        .busy(sequencer_busy)
    );

    // pins; the sequencer's side is forced idle while the word domain is in reset
    always_comb begin
        if (manual) begin
            hold = manual_hold;
            enable = manual_enable;
            fup = manual_fup;
            fdn = manual_fdn;
        end else if (!word_rst_n) begin
            hold = 2'd2;
            enable = 1'b0;
            fup = 1'b0;
            fdn = 1'b0;
        end else begin
            hold = sequencer_hold;
            enable = sequencer_enable;
            fup = sequencer_fup;
            fdn = sequencer_fdn;
        end
    end

endmodule
