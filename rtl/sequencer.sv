module sequencer #(
    parameter int BAND_SETTLE_WORDS = 16,
    parameter int HOLD_SETTLE_WORDS = 32,
    parameter int PUMP_SETTLE_WORDS = 16,
    parameter int PULL_IN_WORDS = 200,
    // beyond the top or bottom band's middle count, past what a band tunes (about 5%), as training.c
    parameter int EDGE_COUNTS = 35,
    // double windows of the frequency pump, and its first rate in words of pulse a double count, as training.c
    parameter int PUMP_DOUBLES = 3,
    parameter int PROBE_WORDS = 32,
    parameter int MAX_PULSE_WORDS = 1024,
    // training.c's nominal I x KVCO (15e3) in units of (8 + icp) x (high - low) counts a millivolt of hold span,
    // times 1024, from its icp table (3.25 uA x (8 + icp) / 8) and the normal window:
    // 1024 x 15e3 x 8 x 1e-3 / (3.25e-6 x 6.944e6) = 5444.53, which is 8.6e-5 high as 5445
    parameter int ICP_PER_MV = 5445,
    // The longest legitimate wait for a landing is a double window queued behind a double window that software
    // started, 720 reference cycles and the crossings (4.63 us), or 3470 words at the top band's 1.342 ns at ff.
    // 8192 words is 2.4 times that and ends a run without clk_ref 11 to 20 us after its last landing.
    parameter int SILENT_WORDS = 8192
) (
    input  logic        clk, reset,
    input  logic        start,
    input  logic [15:0] target,
    input  logic [15:0] hold_span,
    input  logic        cal_fail,
    output logic        fd_request,
    output logic [1:0]  fd_length,
    input  logic        fd_done,
    input  logic [15:0] fd_count,
    output logic        lock_request,
    input  logic        locked,
    output logic        status_write,
    output logic [3:0]  state,
    output logic        fail,
    output logic [3:0]  reason,
    output logic        band_write, output logic [4:0] band_value,
    output logic        icp_write,  output logic [2:0] icp_value,
    output logic        divider_request,
    output logic [1:0]  hold,
    output logic        enable, fup, fdn,
    output logic        busy);

    localparam logic [3:0] STATE_RESET = 4'd1, STATE_BAND_SEARCH = 4'd2, STATE_KVCO = 4'd3,
                           STATE_FREQUENCY_PUMP = 4'd4, STATE_PULL_IN = 4'd5, STATE_LOCK_CHECK = 4'd6,
                           STATE_DONE = 4'd8, STATE_FAILED = 4'd9;
    localparam logic [3:0] REASON_ABOVE_TOP_BAND = 4'd1, REASON_BELOW_BOTTOM_BAND = 4'd2,
                           REASON_OUTSIDE_TUNING = 4'd3, REASON_KVCO_NOT_POSITIVE = 4'd4,
                           REASON_PUMP_NOT_EXACT = 4'd5, REASON_NO_REFERENCE = 4'd6;
    localparam logic [1:0] HOLD_RELEASE = 2'd0, HOLD_LOW = 2'd1, HOLD_MIDDLE = 2'd2, HOLD_HIGH = 2'd3;
    localparam logic [1:0] WINDOW_NORMAL = 2'd0, WINDOW_QUARTER = 2'd1, WINDOW_DOUBLE = 2'd2;

    // the widths below hold for readings clamped to 255 double counts, pulses of up to 8191 words and a hold span of
    // up to 1023 mV
    localparam int POSITION_BITS = 20;
    localparam int GOAL_BITS = POSITION_BITS + 2;
    localparam logic signed [18:0] READING_LIMIT = 19'sd255;
    localparam int DIVIDE_BITS = 28;
    localparam int DIVISOR_BITS = 20;
    localparam logic [5:0] MULTIPLY_STEPS = 6'd10;
    localparam int PRODUCT_BITS = 26;
    // rates in words a double count x 16, kept within a factor of 4 of the first
    localparam logic [15:0] PROBE_RATE = 16'(16 * PROBE_WORDS);
    localparam logic [15:0] LEAST_RATE = 16'(4 * PROBE_WORDS);
    localparam logic [15:0] MOST_RATE = 16'(64 * PROBE_WORDS);
    // A window counted after its request lands at least 4 edges more than its count after the request, because the
    // toggle and the gate each cross two flops. A window counted from before the request gives 1 or less.
    localparam logic [16:0] OWN_WINDOW_EDGES = 17'd4;

    typedef enum logic [5:0] {
        IDLE, WAIT, MEASURE, MULTIPLY, DIVIDE,
        RESET_ENTER,
        BAND_ENTER, BAND_PROBE, BAND_MEASURE, BAND_RESULT, BAND_MISSING, BAND_MISSING_MEASURE, BAND_FILL,
        BAND_BEYOND, BAND_BEYOND_MEASURE, BAND_BEYOND_FILL, BAND_SIZE, BAND_PICK, BAND_EDGE, BAND_CHOOSE,
        KVCO_ENTER, KVCO_LOW_MEASURE, KVCO_LOW, KVCO_HIGH_MEASURE, KVCO_COMPARE, KVCO_CHECK,
        ICP_NOMINAL, ICP_DISTANCE, ICP_SEARCH, ICP_WRITE,
        PUMP_ENTER, PUMP_RELEASE, PUMP_START, PUMP_READ, PUMP_CHECK, PUMP_BRACKET, PUMP_BOUND, PUMP_SLOPE,
        PUMP_SECANT, PUMP_RATE, PUMP_AIM, PUMP_PROPORTIONAL, PUMP_STEP, PUMP_PULSE, PUMP_WINDOW,
        PUMP_FALSI, PUMP_FALSI_DIVIDE, PUMP_FALSI_GOAL, PUMP_MOVE,
        HAND_OFF, LOCK_ENTER, LOCK_WAIT, DONE, FAILED
    } step_t;

    step_t step, resume;
    logic [15:0] wait_count;
    logic [1:0] window_length;
    logic requested, outstanding;
    logic [15:0] request_age;
    logic [15:0] count;
    logic cal_fail_last;
    logic [$clog2(SILENT_WORDS)-1:0] silent;
    logic gave_up;

    // band search
    logic [2:0] search_step;
    logic [4:0] band;
    logic [4:0] probe_three, probe_four;
    logic [15:0] count_three, count_four;
    logic [15:0] lower_count, upper_count, beyond_count;
    logic missing_upper;
    logic beyond_below, beyond_above;
    logic [15:0] lower_size, upper_size, beyond_size;
    logic [4:0] chosen;
    logic [15:0] chosen_count;
    logic above_top, below_bottom;
    logic [15:0] start_count;

    // kvco and icp
    logic [15:0] low_count, high_count, span_counts;
    logic [13:0] span_quarter;
    assign span_quarter = 14'((count - low_count) >> 2);
    logic not_positive, above_tuning, below_tuning;
    logic [2:0] code, best_code;
    logic [15:0] product;
    logic [PRODUCT_BITS-1:0] nominal, distance, best_distance;

    // shift-add multiplier and restoring divider, sharing dividend
    logic [DIVIDE_BITS-1:0] dividend, multiplicand;
    logic [DIVISOR_BITS-1:0] divisor, remainder;
    logic [9:0] multiplier;
    logic [5:0] divide_count;

    // frequency pump: positions in words of pulse, readings in double counts, rate in words a count x 16
    logic signed [POSITION_BITS-1:0] position, lower_position, upper_position, previous_position, bracket_span;
    logic signed [POSITION_BITS-1:0] travel;
    logic signed [GOAL_BITS-1:0] goal, move;
    logic signed [18:0] difference;
    logic exact;
    logic signed [9:0] reading, lower_reading, upper_reading, previous_reading, change;
    logic has_lower, has_upper, has_previous, resolved;
    logic [1:0] spread, previous_spread;
    logic [15:0] rate;
    logic [2:0] tries;
    logic double_window;
    logic final_move;
    logic [13:0] pulse_count, pulse_length;

    // own window
    logic own_window;
    assign own_window = {1'b0, fd_count} + OWN_WINDOW_EDGES <= {1'b0, request_age};

    // band search lookups
    logic [4:0] band_above, band_below, band_beyond;
    logic lower_known, upper_known;
    logic [15:0] lower_lookup, upper_lookup;
    logic [17:0] probe_value;

    assign band_above = band + 5'd1;
    assign band_below = band - 5'd1;
    assign band_beyond = band + 5'd2;
    assign lower_known = band == probe_three || band == probe_four;
    assign upper_known = band == 5'd31 || band_above == probe_three || band_above == probe_four;
    assign lower_lookup = band == probe_four ? count_four : count_three;
    assign upper_lookup = band_above == probe_four ? count_four : count_three;
    assign probe_value = search_step < 3'd3 ? {count, 2'b00} : {2'b00, count};

    logic lower_above_target, upper_below_target;
    assign lower_above_target = band != 5'd0 && lower_count > target;
    assign upper_below_target = !lower_above_target && band < 5'd30 && upper_count <= target;

    function automatic logic [15:0] magnitude(input logic [15:0] left, input logic [15:0] right);
        return left >= right ? left - right : right - left;
    endfunction

    // icp: distance of (8 + code) x (high - low) x 1024 from the nominal product of the hold span
    logic [PRODUCT_BITS-1:0] scaled_product, product_distance;
    logic [11:0] span_limited;
    assign span_limited = span_counts[15:12] != 0 ? 12'hFFF : span_counts[11:0];
    assign scaled_product = {product, 10'b0};
    assign product_distance = scaled_product >= nominal ? scaled_product - nominal : nominal - scaled_product;

    // pump readings, clamped
    logic signed [18:0] wide_reading;
    logic signed [9:0] clamped_reading;
    logic exact_count;
    assign wide_reading = double_window ? $signed({3'b000, count}) - $signed({2'b00, target, 1'b0})
                                        : $signed({2'b00, count, 1'b0}) - $signed({2'b00, target, 1'b0});
    assign clamped_reading = difference > READING_LIMIT ? 10'(READING_LIMIT)
                           : difference < -READING_LIMIT ? 10'(-READING_LIMIT) : 10'(difference);
    assign exact_count = double_window && count == {target[14:0], 1'b0} && !target[15];

    // pump aim: half a count past the root at the rate, or regula falsi between two double readings
    logic [7:0] reading_size, lower_size_reading;
    logic [9:0] reading_gap, change_size, travel_limit;
    logic [15:0] travel_size;
    logic [13:0] pulse_words;
    localparam logic signed [GOAL_BITS-1:0] MAX_MOVE = GOAL_BITS'(MAX_PULSE_WORDS);

    assign reading_size = reading < 0 ? 8'(-reading) : 8'(reading);
    assign lower_size_reading = 8'(-lower_reading);
    assign reading_gap = 10'(upper_reading - lower_reading);
    assign change_size = change < 0 ? 10'(-change) : 10'(change);
    assign travel_size = travel < 0 ? 16'(-travel) : 16'(travel);
    assign travel_limit = 10'(spread) + 10'(previous_spread);
    assign pulse_words = move > MAX_MOVE ? 14'(MAX_PULSE_WORDS) : move < -MAX_MOVE ? 14'(MAX_PULSE_WORDS)
                       : move < 0 ? 14'(-move) : 14'(move);

    // restoring divider step
    logic [DIVISOR_BITS:0] trial;
    assign trial = {remainder, dividend[DIVIDE_BITS-1]} - {1'b0, divisor};

    // words since a window landed, counted while a step waits on one
    assign gave_up = silent == $bits(silent)'(SILENT_WORDS - 1);

    // a time-out, or software, ends the run with the pins idle
    logic stop;
    assign stop = cal_fail && !cal_fail_last && step != IDLE;

    always_ff @(posedge clk) begin
        fd_request <= 1'b0;
        lock_request <= 1'b0;
        status_write <= 1'b0;
        band_write <= 1'b0;
        icp_write <= 1'b0;
        divider_request <= 1'b0;
        cal_fail_last <= cal_fail;
        if (fd_done) outstanding <= 1'b0;
        if (fd_done || (step != MEASURE && step != LOCK_WAIT)) silent <= '0;
        else silent <= silent + 1'b1;

        case (step)
            IDLE: ;

            WAIT: begin
                wait_count <= wait_count - 16'd1;
                if (wait_count <= 16'd1) step <= resume;
            end

            // One window at a time, since the detector cannot queue a second request. A landing is taken only
            // if its window was counted after the request, because a window of software or of the lock
            // detector that was running at the request can land first.
            MEASURE: begin
                if (request_age != 16'hFFFF) request_age <= request_age + 16'd1;
                if (!requested) begin
                    if (!outstanding) begin
                        fd_request <= 1'b1;
                        fd_length <= window_length;
                        outstanding <= 1'b1;
                        requested <= 1'b1;
                        request_age <= '0;
                    end
                end else if (fd_done && own_window) begin
                    count <= fd_count;
                    requested <= 1'b0;
                    step <= resume;
                end
                if (gave_up && !fd_done) begin
                    reason <= REASON_NO_REFERENCE;
                    requested <= 1'b0;
                    step <= FAILED;
                end
            end

            MULTIPLY: begin
                if (multiplier[0]) dividend <= dividend + multiplicand;
                multiplicand <= {multiplicand[DIVIDE_BITS-2:0], 1'b0};
                multiplier <= {1'b0, multiplier[9:1]};
                divide_count <= divide_count - 6'd1;
                if (divide_count == 6'd1) step <= resume;
            end

            DIVIDE: begin
                if (trial[DIVISOR_BITS]) begin
                    remainder <= {remainder[DIVISOR_BITS-2:0], dividend[DIVIDE_BITS-1]};
                    dividend <= {dividend[DIVIDE_BITS-2:0], 1'b0};
                end else begin
                    remainder <= trial[DIVISOR_BITS-1:0];
                    dividend <= {dividend[DIVIDE_BITS-2:0], 1'b1};
                end
                divide_count <= divide_count - 6'd1;
                if (divide_count == 6'd1) step <= resume;
            end

            // reset; div_reset stops clk_word for four reference cycles inside the wait
            RESET_ENTER: begin
                status_write <= 1'b1;
                state <= STATE_RESET;
                fail <= 1'b0;
                reason <= '0;
                divider_request <= 1'b1;
                hold <= HOLD_MIDDLE;
                wait_count <= 16'(HOLD_SETTLE_WORDS);
                step <= WAIT;
                resume <= BAND_ENTER;
            end

            // band search
            BAND_ENTER: begin
                status_write <= 1'b1;
                state <= STATE_BAND_SEARCH;
                search_step <= '0;
                band <= '0;
                step <= BAND_PROBE;
            end
            BAND_PROBE: begin
                band_write <= 1'b1;
                band_value <= band | (5'd16 >> search_step);
                window_length <= search_step < 3'd3 ? WINDOW_QUARTER : WINDOW_NORMAL;
                wait_count <= 16'(BAND_SETTLE_WORDS);
                step <= WAIT;
                resume <= BAND_MEASURE;
            end
            BAND_MEASURE: begin
                step <= MEASURE;
                resume <= BAND_RESULT;
            end
            BAND_RESULT: begin
                if (search_step == 3'd3) begin
                    probe_three <= band_value;
                    count_three <= count;
                end
                if (search_step == 3'd4) begin
                    probe_four <= band_value;
                    count_four <= count;
                end
                if (probe_value <= {2'b00, target}) band <= band_value;
                search_step <= search_step + 3'd1;
                if (search_step == 3'd4) step <= BAND_MISSING;
                else step <= BAND_PROBE;
            end
            BAND_MISSING: begin
                lower_count <= lower_lookup;
                upper_count <= upper_lookup;
                missing_upper <= lower_known;
                if (!lower_known || !upper_known) begin
                    band_write <= 1'b1;
                    band_value <= lower_known ? band_above : band;
                    window_length <= WINDOW_NORMAL;
                    wait_count <= 16'(BAND_SETTLE_WORDS);
                    step <= WAIT;
                    resume <= BAND_MISSING_MEASURE;
                end else begin
                    step <= BAND_BEYOND;
                end
            end
            BAND_MISSING_MEASURE: begin
                step <= MEASURE;
                resume <= BAND_FILL;
            end
            BAND_FILL: begin
                if (missing_upper) upper_count <= count;
                else lower_count <= count;
                step <= BAND_BEYOND;
            end
            // A quarter window can keep a band up to 4 counts above the target or set one aside up to 3 below it,
            // so the band beyond such a candidate is read too, as training.c does.
            BAND_BEYOND: begin
                beyond_below <= lower_above_target;
                beyond_above <= upper_below_target;
                if (lower_above_target || upper_below_target) begin
                    band_write <= 1'b1;
                    band_value <= lower_above_target ? band_below : band_beyond;
                    window_length <= WINDOW_NORMAL;
                    wait_count <= 16'(BAND_SETTLE_WORDS);
                    step <= WAIT;
                    resume <= BAND_BEYOND_MEASURE;
                end else begin
                    step <= BAND_SIZE;
                end
            end
            BAND_BEYOND_MEASURE: begin
                step <= MEASURE;
                resume <= BAND_BEYOND_FILL;
            end
            BAND_BEYOND_FILL: begin
                beyond_count <= count;
                step <= BAND_SIZE;
            end
            BAND_SIZE: begin
                lower_size <= magnitude(lower_count, target);
                upper_size <= magnitude(upper_count, target);
                beyond_size <= magnitude(beyond_count, target);
                step <= BAND_PICK;
            end
            // nearest the target, ties to the lower band
            BAND_PICK: begin
                if (beyond_below && beyond_size <= lower_size && (band == 5'd31 || beyond_size <= upper_size)) begin
                    chosen <= band_below;
                    chosen_count <= beyond_count;
                end else if (band != 5'd31 && upper_size < lower_size
                             && (beyond_below ? upper_size < beyond_size : 1'b1)
                             && (beyond_above ? upper_size <= beyond_size : 1'b1)) begin
                    chosen <= band_above;
                    chosen_count <= upper_count;
                end else if (beyond_above && beyond_size < lower_size && beyond_size < upper_size) begin
                    chosen <= band_beyond;
                    chosen_count <= beyond_count;
                end else begin
                    chosen <= band;
                    chosen_count <= lower_count;
                end
                step <= BAND_EDGE;
            end
            BAND_EDGE: begin
                above_top <= chosen == 5'd31 && {1'b0, chosen_count} + 17'(EDGE_COUNTS) < {1'b0, target};
                below_bottom <= chosen == 5'd0 && {1'b0, chosen_count} > {1'b0, target} + 17'(EDGE_COUNTS);
                step <= BAND_CHOOSE;
            end
            BAND_CHOOSE: begin
                if (above_top) begin
                    reason <= REASON_ABOVE_TOP_BAND;
                    step <= FAILED;
                end else if (below_bottom) begin
                    reason <= REASON_BELOW_BOTTOM_BAND;
                    step <= FAILED;
                end else begin
                    band <= chosen;
                    start_count <= chosen_count;
                    band_write <= 1'b1;
                    band_value <= chosen;
                    wait_count <= 16'(BAND_SETTLE_WORDS);
                    step <= WAIT;
                    resume <= KVCO_ENTER;
                end
            end

            // kvco at hold low and high
            KVCO_ENTER: begin
                status_write <= 1'b1;
                state <= STATE_KVCO;
                hold <= HOLD_LOW;
                window_length <= WINDOW_NORMAL;
                wait_count <= 16'(HOLD_SETTLE_WORDS);
                step <= WAIT;
                resume <= KVCO_LOW_MEASURE;
            end
            KVCO_LOW_MEASURE: begin
                step <= MEASURE;
                resume <= KVCO_LOW;
            end
            KVCO_LOW: begin
                low_count <= count;
                hold <= HOLD_HIGH;
                wait_count <= 16'(HOLD_SETTLE_WORDS);
                step <= WAIT;
                resume <= KVCO_HIGH_MEASURE;
            end
            KVCO_HIGH_MEASURE: begin
                step <= MEASURE;
                resume <= KVCO_COMPARE;
            end
            KVCO_COMPARE: begin
                not_positive <= count <= low_count;
                // the window reaches past the hold levels, by about a quarter of their span, as training.c
                above_tuning <= {1'b0, target} > {1'b0, count} + {3'b000, span_quarter};
                below_tuning <= {1'b0, target} + {3'b000, span_quarter} < {1'b0, low_count};
                high_count <= count;
                span_counts <= count - low_count;
                step <= KVCO_CHECK;
            end
            KVCO_CHECK: begin
                if (not_positive || above_tuning || below_tuning) begin
                    step <= FAILED;
                    if (not_positive) reason <= REASON_KVCO_NOT_POSITIVE;
                    else if (above_tuning)
                        reason <= band == 5'd31 ? REASON_ABOVE_TOP_BAND : REASON_OUTSIDE_TUNING;
                    else reason <= band == 5'd0 ? REASON_BELOW_BOTTOM_BAND : REASON_OUTSIDE_TUNING;
                end else begin
                    dividend <= '0;
                    multiplicand <= DIVIDE_BITS'(ICP_PER_MV);
                    multiplier <= hold_span[15:10] != 0 ? 10'h3FF : hold_span[9:0];
                    divide_count <= MULTIPLY_STEPS;
                    step <= MULTIPLY;
                    resume <= ICP_NOMINAL;
                end
            end

            // I x KVCO nearest the nominal product, ties to the lower code
            ICP_NOMINAL: begin
                nominal <= PRODUCT_BITS'(dividend);
                product <= {1'b0, span_limited, 3'b000};
                code <= '0;
                step <= ICP_DISTANCE;
            end
            ICP_DISTANCE: begin
                distance <= product_distance;
                step <= ICP_SEARCH;
            end
            ICP_SEARCH: begin
                if (code == 3'd0 || distance < best_distance) begin
                    best_code <= code;
                    best_distance <= distance;
                end
                product <= product + {4'd0, span_limited};
                code <= code + 3'd1;
                if (code == 3'd7) step <= ICP_WRITE;
                else step <= ICP_DISTANCE;
            end
            ICP_WRITE: begin
                icp_write <= 1'b1;
                icp_value <= best_code;
                step <= PUMP_ENTER;
            end

            // frequency pump from the middle hold, or from the hold whose reading the target lies past, released
            // before the first pulse
            PUMP_ENTER: begin
                rate <= PROBE_RATE;
                status_write <= 1'b1;
                state <= STATE_FREQUENCY_PUMP;
                if (target > high_count) begin
                    hold <= HOLD_HIGH;
                    start_count <= high_count;
                end else if (target < low_count) begin
                    hold <= HOLD_LOW;
                    start_count <= low_count;
                end else begin
                    hold <= HOLD_MIDDLE;
                end
                wait_count <= 16'(HOLD_SETTLE_WORDS);
                step <= WAIT;
                resume <= PUMP_RELEASE;
            end
            PUMP_RELEASE: begin
                hold <= HOLD_RELEASE;
                wait_count <= 16'(HOLD_SETTLE_WORDS);
                step <= WAIT;
                resume <= PUMP_START;
            end
            // the starting hold's reading is the first, taken as a normal window
            PUMP_START: begin
                count <= start_count;
                double_window <= 1'b0;
                position <= '0;
                has_lower <= 1'b0;
                has_upper <= 1'b0;
                has_previous <= 1'b0;
                tries <= '0;
                step <= PUMP_READ;
            end
            PUMP_READ: begin
                difference <= wide_reading;
                exact <= exact_count;
                step <= PUMP_CHECK;
            end
            PUMP_CHECK: begin
                reading <= clamped_reading;
                spread <= double_window ? 2'd1 : 2'd2;
                if (exact) step <= HAND_OFF;
                else if (double_window) step <= PUMP_BRACKET;
                else step <= PUMP_SLOPE;
            end

            // a nonzero double reading bounds the root on one side, exactly, in words of pulse
            PUMP_BRACKET: begin
                if (reading < 0) begin
                    lower_position <= position;
                    lower_reading <= reading;
                    has_lower <= 1'b1;
                end else begin
                    upper_position <= position;
                    upper_reading <= reading;
                    has_upper <= 1'b1;
                end
                step <= PUMP_BOUND;
            end
            // two readings of opposite sign end the pump between them, and a pump that moves the frequency the wrong
            // way, or has used its windows, fails
            PUMP_BOUND: begin
                bracket_span <= upper_position - lower_position;
                if (has_lower && has_upper) begin
                    if (upper_position <= lower_position) begin
                        reason <= REASON_PUMP_NOT_EXACT;
                        step <= FAILED;
                    end else begin
                        step <= PUMP_FALSI;
                    end
                end else if (tries >= 3'(PUMP_DOUBLES)) begin
                    reason <= REASON_PUMP_NOT_EXACT;
                    step <= FAILED;
                end else begin
                    step <= PUMP_SLOPE;
                end
            end

            // secant against the anchor, the last reading that resolved the travel before it, as training.c
            PUMP_SLOPE: begin
                travel <= position - previous_position;
                change <= reading - previous_reading;
                step <= PUMP_SECANT;
            end
            PUMP_SECANT: begin
                resolved <= has_previous && travel != 0 && change_size > travel_limit;
                if (has_previous && travel != 0 && change_size > travel_limit && (travel < 0) == (change < 0)) begin
                    dividend <= DIVIDE_BITS'({travel_size, 4'b0000});
                    divisor <= DIVISOR_BITS'(change_size);
                    remainder <= '0;
                    divide_count <= 6'(DIVIDE_BITS);
                    step <= DIVIDE;
                    resume <= PUMP_RATE;
                end else begin
                    step <= PUMP_AIM;
                end
            end
            PUMP_RATE: begin
                rate <= dividend < DIVIDE_BITS'(LEAST_RATE) ? LEAST_RATE
                      : dividend > DIVIDE_BITS'(MOST_RATE) ? MOST_RATE : dividend[15:0];
                step <= PUMP_AIM;
            end

            // (|reading| + 1.5) x rate / 16 words, rounded, from the multiplier started at 16
            PUMP_AIM: begin
                final_move <= 1'b0;
                if (reading == 0) begin
                    step <= PUMP_WINDOW;
                end else begin
                    dividend <= DIVIDE_BITS'(16);
                    multiplicand <= DIVIDE_BITS'(rate);
                    multiplier <= {1'b0, reading_size, 1'b1} + 10'd2;
                    divide_count <= MULTIPLY_STEPS;
                    step <= MULTIPLY;
                    resume <= PUMP_PROPORTIONAL;
                end
            end
            PUMP_PROPORTIONAL: begin
                move <= reading > 0 ? -$signed({1'b0, dividend[GOAL_BITS+3:5]})
                                    : $signed({1'b0, dividend[GOAL_BITS+3:5]});
                step <= PUMP_STEP;
            end
            PUMP_STEP: begin
                if (pulse_words != 0) begin
                    if (!has_previous || resolved) begin
                        previous_position <= position;
                        previous_reading <= reading;
                        previous_spread <= spread;
                        has_previous <= 1'b1;
                    end
                    fup <= move > 0;
                    fdn <= move < 0;
                    pulse_count <= pulse_words;
                    pulse_length <= pulse_words;
                    step <= PUMP_PULSE;
                end else if (final_move) begin
                    step <= HAND_OFF;
                end else begin
                    step <= PUMP_WINDOW;
                end
            end
            PUMP_PULSE: begin
                pulse_count <= pulse_count - 14'd1;
                if (pulse_count == 14'd1) begin
                    fup <= 1'b0;
                    fdn <= 1'b0;
                    position <= fdn ? position - POSITION_BITS'(pulse_length)
                                    : position + POSITION_BITS'(pulse_length);
                    wait_count <= 16'(PUMP_SETTLE_WORDS);
                    step <= WAIT;
                    if (final_move) resume <= HAND_OFF;
                    else resume <= PUMP_WINDOW;
                end
            end
            PUMP_WINDOW: begin
                window_length <= WINDOW_DOUBLE;
                double_window <= 1'b1;
                tries <= tries + 3'd1;
                step <= MEASURE;
                resume <= PUMP_READ;
            end

            // regula falsi between the bracket's ends, (-lower x span + gap / 2) / gap
            PUMP_FALSI: begin
                final_move <= 1'b1;
                dividend <= DIVIDE_BITS'(reading_gap >> 1);
                multiplicand <= DIVIDE_BITS'($unsigned(bracket_span));
                multiplier <= {2'b00, lower_size_reading};
                divide_count <= MULTIPLY_STEPS;
                step <= MULTIPLY;
                resume <= PUMP_FALSI_DIVIDE;
            end
            PUMP_FALSI_DIVIDE: begin
                divisor <= DIVISOR_BITS'(reading_gap);
                remainder <= '0;
                divide_count <= 6'(DIVIDE_BITS);
                step <= DIVIDE;
                resume <= PUMP_FALSI_GOAL;
            end
            PUMP_FALSI_GOAL: begin
                goal <= GOAL_BITS'(lower_position) + GOAL_BITS'($signed({1'b0, dividend[POSITION_BITS-2:0]}));
                step <= PUMP_MOVE;
            end
            PUMP_MOVE: begin
                move <= goal - GOAL_BITS'(position);
                step <= PUMP_STEP;
            end

            // hand-off and lock check
            HAND_OFF: begin
                status_write <= 1'b1;
                state <= STATE_PULL_IN;
                hold <= HOLD_RELEASE;
                enable <= 1'b1;
                wait_count <= 16'(PULL_IN_WORDS);
                step <= WAIT;
                resume <= LOCK_ENTER;
            end
            LOCK_ENTER: begin
                status_write <= 1'b1;
                state <= STATE_LOCK_CHECK;
                lock_request <= 1'b1;
                // locked clears one edge after the request, so it is read from the third edge on
                wait_count <= 16'd2;
                step <= WAIT;
                resume <= LOCK_WAIT;
            end
            LOCK_WAIT: begin
                if (locked) begin
                    status_write <= 1'b1;
                    state <= STATE_DONE;
                    busy <= 1'b0;
                    step <= DONE;
                end else if (gave_up && !fd_done) begin
                    reason <= REASON_NO_REFERENCE;
                    step <= FAILED;
                end
            end
            DONE: ;

            FAILED: begin
                status_write <= 1'b1;
                state <= STATE_FAILED;
                fail <= 1'b1;
                hold <= HOLD_MIDDLE;
                enable <= 1'b0;
                busy <= 1'b0;
                step <= IDLE;
            end

            default: step <= IDLE;
        endcase

        // A reset, a start or a stop takes the control flops only. The data flops have no reset, which keeps the
        // reset's fan-out small, because every run writes them before it reads them.
        if (reset) begin
            step <= IDLE;
            silent <= '0;
            requested <= 1'b0;
            outstanding <= 1'b0;
            cal_fail_last <= 1'b0;
            fd_request <= 1'b0;
            lock_request <= 1'b0;
            status_write <= 1'b0;
            band_write <= 1'b0;
            icp_write <= 1'b0;
            divider_request <= 1'b0;
            fd_length <= WINDOW_NORMAL;
            state <= '0;
            fail <= 1'b0;
            reason <= '0;
            band_value <= 5'd16;
            icp_value <= 3'd4;
            hold <= HOLD_MIDDLE;
            enable <= 1'b0;
            fup <= 1'b0;
            fdn <= 1'b0;
            busy <= 1'b0;
        end else if (start || stop) begin
            if (start) step <= RESET_ENTER;
            else step <= IDLE;
            requested <= 1'b0;
            outstanding <= outstanding && !fd_done;
            fd_request <= 1'b0;
            lock_request <= 1'b0;
            status_write <= 1'b0;
            band_write <= 1'b0;
            icp_write <= 1'b0;
            divider_request <= 1'b0;
            hold <= HOLD_MIDDLE;
            enable <= 1'b0;
            fup <= 1'b0;
            fdn <= 1'b0;
            busy <= start;
        end
    end

endmodule
