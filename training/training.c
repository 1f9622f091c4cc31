#include "training.h"

#include <math.h>
#include <stdlib.h>

/* pump unit current of each icp code, (8 + n)/8 of 3.25 uA as circuits/charge_pump.sp sizes it */
const double training_icp_current_a[8] = {
    3.25000e-6, 3.65625e-6, 4.06250e-6, 4.46875e-6, 4.87500e-6, 5.28125e-6, 5.68750e-6, 6.09375e-6
};

/* I * KVCO of the loop's design point, 10 uA at 1.5 GHz/V */
const double training_nominal_product = 15.0e3;

#define BANDS 32
#define CODES 8
#define REFERENCE_HZ 156.25e6
#define WINDOW_CYCLES 180.0
#define DIVISION 8.0

/* a band tunes up to about 5% from the middle hold to the window's end, so the search gives up on the top or bottom
   band only beyond 6% (35 counts); a target inside that span is left to the kvco step's hold readings */
#define EDGE_COUNTS 35
#define BAND_SETTLE_WORDS 16
#define HOLD_SETTLE_WORDS 32
#define PUMP_SETTLE_WORDS 16
#define POLL_WORDS 16
#define PULL_IN_WORDS 200
#define CODE_SETTLE_WORDS 64

/* A window lands within 720 reference cycles and the crossings (a double window behind one that was running), or
   3470 words at the top band's 1.342 ns at ff, so a measurement gives up after 8192 words, as the sequencer does,
   and blames the reference. */
#define SILENT_WORDS 8192
#define WINDOW_POLLS ((SILENT_WORDS + POLL_WORDS) / (POLL_WORDS + 1))

/* watchdog of the lock check, whose tick runs on clk_ref */
#define LOCK_CHECK_BASE 12
#define TICK_CYCLES 64
#define WORDS_PER_REFERENCE_CYCLE 5

/* The corners' pump rates lie between about 18 and 45 words of pulse a double count, so the first pulse takes 32 a
   count and later ones the pump's own secant, kept within a factor of 4 of it. Three double windows fit the lock
   budget of 20 us. */
#define PROBE_WORDS 32
#define PAST_COUNTS 1.5
#define PUMP_DOUBLES 3
#define MAX_PULSE_WORDS 1024

struct lane {
    const struct training_bus *bus;
    uint16_t control;
    uint16_t timeout_scale;
    enum training_state state;
    int hold_low_count;
    int hold_high_count;
    int hold_span_mv;
};

/* the rise of cal_fail also stops a running lock check, which could lock once the reference returns */
static int fail(struct lane *lane, int reason)
{
    lane->bus->write(REG_STATUS, (uint16_t)(STATE_FAILED | STATUS_CAL_FAIL | ((unsigned)reason << STATUS_REASON_SHIFT)));
    return reason;
}

static int check(struct lane *lane)
{
    uint16_t status = lane->bus->read(REG_STATUS);
    if (status & STATUS_CAL_FAIL)
        return (status & STATUS_REASON_MASK) >> STATUS_REASON_SHIFT;
    return 0;
}

static void enter(struct lane *lane, enum training_state state)
{
    lane->state = state;
    lane->bus->write(REG_STATUS, (uint16_t)state);
}

static void set_control(struct lane *lane, uint16_t value)
{
    lane->control = value;
    lane->bus->write(REG_CONTROL, value);
}

/* polls until the status bit rises, or the logic or the poll limit ends the step */
static int poll(struct lane *lane, uint16_t bit, uint32_t polls)
{
    for (uint32_t k = 0; k < polls; ++k) {
        lane->bus->wait(POLL_WORDS);
        uint16_t status = lane->bus->read(REG_STATUS);
        if (status & STATUS_CAL_FAIL)
            return (status & STATUS_REASON_MASK) >> STATUS_REASON_SHIFT;
        if (status & bit)
            return 0;
    }
    return fail(lane, REASON_NO_REFERENCE);
}

/* Twice the lock check's time-out in words at the top band's rate, past which the watchdog can only have kept still
   because its tick has stopped with the reference. */
static uint32_t lock_check_polls(uint16_t timeout_scale)
{
    uint32_t ticks = (uint32_t)LOCK_CHECK_BASE * timeout_scale / 8;
    if (ticks == 0)
        ticks = 1;
    uint32_t words = 2 * (ticks + 1) * TICK_CYCLES * WORDS_PER_REFERENCE_CYCLE;
    return (words + POLL_WORDS) / (POLL_WORDS + 1);
}

static int measure(struct lane *lane, unsigned length, int *count)
{
    lane->control = (uint16_t)((lane->control & ~CONTROL_LENGTH_MASK) | CONTROL_LENGTH(length));
    lane->bus->write(REG_CONTROL, (uint16_t)(lane->control | CONTROL_FD_START));
    int result = poll(lane, STATUS_FD_DONE, WINDOW_POLLS);
    if (result)
        return result;
    *count = lane->bus->read(REG_FD_COUNT);
    return 0;
}

/* gives a pulse of up to MAX_PULSE_WORDS and returns its signed length */
static long pulse(struct lane *lane, long words)
{
    uint16_t pump = words > 0 ? CONTROL_FUP : CONTROL_FDN;
    long length = labs(words);
    if (length > MAX_PULSE_WORDS)
        length = MAX_PULSE_WORDS;

    /* the write that ends the pulse takes one word itself */
    lane->bus->write(REG_CONTROL, (uint16_t)(lane->control | pump));
    if (length > 1)
        lane->bus->wait((uint32_t)(length - 1));
    lane->bus->write(REG_CONTROL, lane->control);
    return words > 0 ? length : -length;
}

/* reset */
static int reset(struct lane *lane, uint16_t target, uint16_t timeout_scale)
{
    lane->bus->write(REG_CONTROL, CONTROL_SOFT_RESET);
    lane->bus->write(REG_TIMEOUTS, timeout_scale);
    lane->bus->write(REG_TARGET, target);
    lane->bus->write(REG_HOLD_SPAN, (uint16_t)lane->hold_span_mv);
    enter(lane, STATE_RESET);
    set_control(lane, CONTROL_MANUAL | CONTROL_HOLD(HOLD_MIDDLE));
    lane->bus->write(REG_CONTROL, (uint16_t)(lane->control | CONTROL_DIV_RESET));
    lane->bus->wait(HOLD_SETTLE_WORDS);
    return check(lane);
}

/* band search */
static int band_search(struct lane *lane, int target, int *found, int *middle_count)
{
    int full[BANDS];
    int band = 0;
    int result;

    enter(lane, STATE_BAND_SEARCH);
    for (int k = 0; k < BANDS; ++k)
        full[k] = -1;

    /* binary, with quarter windows for the first three steps */
    for (int step = 0; step < 5; ++step) {
        int probe = band | (16 >> step);
        int count;
        lane->bus->write(REG_BAND, (uint16_t)probe);
        lane->bus->wait(BAND_SETTLE_WORDS);
        if (step < 3) {
            if ((result = measure(lane, WINDOW_QUARTER, &count)))
                return result;
            count *= 4;
        } else {
            if ((result = measure(lane, WINDOW_NORMAL, &count)))
                return result;
            full[probe] = count;
        }
        if (count <= target)
            band = probe;
    }

    /* a sixth window where a candidate has no full reading, band 0 at the bottom end among them */
    int missing = -1;
    if (full[band] < 0)
        missing = band;
    else if (band < BANDS - 1 && full[band + 1] < 0)
        missing = band + 1;
    if (missing >= 0) {
        lane->bus->write(REG_BAND, (uint16_t)missing);
        lane->bus->wait(BAND_SETTLE_WORDS);
        if ((result = measure(lane, WINDOW_NORMAL, &full[missing])))
            return result;
    }

    /* A quarter window can keep a band whose count lies up to 4 above the target, where the band below can be
       nearer, or set one aside up to 3 below it, where the band above can be, so that band is read as well. */
    int beyond = -1;
    if (band > 0 && full[band] > target)
        beyond = band - 1;
    else if (band < BANDS - 2 && full[band + 1] <= target)
        beyond = band + 2;
    if (beyond >= 0) {
        lane->bus->write(REG_BAND, (uint16_t)beyond);
        lane->bus->wait(BAND_SETTLE_WORDS);
        if ((result = measure(lane, WINDOW_NORMAL, &full[beyond])))
            return result;
    }

    /* nearest band, ties to the lower */
    int nearest = beyond >= 0 && beyond == band - 1 ? beyond : band;
    if (abs(full[band] - target) < abs(full[nearest] - target))
        nearest = band;
    if (band < BANDS - 1 && abs(full[band + 1] - target) < abs(full[nearest] - target))
        nearest = band + 1;
    if (beyond >= 0 && beyond == band + 2 && abs(full[beyond] - target) < abs(full[nearest] - target))
        nearest = beyond;
    band = nearest;
    if (band == BANDS - 1 && full[band] + EDGE_COUNTS < target)
        return fail(lane, REASON_ABOVE_TOP_BAND);
    if (band == 0 && full[band] > target + EDGE_COUNTS)
        return fail(lane, REASON_BELOW_BOTTOM_BAND);

    lane->bus->write(REG_BAND, (uint16_t)band);
    lane->bus->wait(BAND_SETTLE_WORDS);
    *found = band;
    *middle_count = full[band];
    return check(lane);
}

/* I * KVCO nearest the nominal product, ties to the lower code */
int training_icp_code(double kvco_hz_per_v)
{
    int best = 0;
    for (int code = 1; code < CODES; ++code) {
        double distance = fabs(training_icp_current_a[code] * kvco_hz_per_v - training_nominal_product);
        if (distance < fabs(training_icp_current_a[best] * kvco_hz_per_v - training_nominal_product))
            best = code;
    }
    return best;
}

/* kvco at hold low and high, and the icp code */
static int kvco(struct lane *lane, int band, int target, double *kvco_hz_per_v, int *icp)
{
    int low, high, result;

    enter(lane, STATE_KVCO);
    set_control(lane, CONTROL_MANUAL | CONTROL_HOLD(HOLD_LOW));
    lane->bus->wait(HOLD_SETTLE_WORDS);
    if ((result = measure(lane, WINDOW_NORMAL, &low)))
        return result;
    set_control(lane, CONTROL_MANUAL | CONTROL_HOLD(HOLD_HIGH));
    lane->bus->wait(HOLD_SETTLE_WORDS);
    if ((result = measure(lane, WINDOW_NORMAL, &high)))
        return result;

    lane->hold_low_count = low;
    lane->hold_high_count = high;
    if (high <= low)
        return fail(lane, REASON_KVCO_NOT_POSITIVE);
    /* the window reaches past the hold levels, by about a quarter of their span at the low supply */
    int reach = (high - low) / 4;
    if (target > high + reach)
        return fail(lane, band == BANDS - 1 ? REASON_ABOVE_TOP_BAND : REASON_OUTSIDE_TUNING);
    if (target < low - reach)
        return fail(lane, band == 0 ? REASON_BELOW_BOTTOM_BAND : REASON_OUTSIDE_TUNING);

    double hz_per_count = DIVISION * REFERENCE_HZ / WINDOW_CYCLES;
    *kvco_hz_per_v = (high - low) * hz_per_count / (1e-3 * lane->hold_span_mv);

    int best = training_icp_code(*kvco_hz_per_v);
    lane->bus->write(REG_ICP, (uint16_t)best);
    *icp = best;
    return check(lane);
}

/* The pump finds the root of the frequency error, in double counts, over its position, the words of pulse given
   since the start. The first pulse takes PROBE_WORDS a count. Each later one takes the secant of the latest reading
   against an anchor, the reading before the last pulse whose difference from the latest exceeds their quantisation
   together; until the readings resolve the travel, the anchor stays and the rate is kept. Each pulse aims
   PAST_COUNTS past the root, so that the double window after it reads either exactly the target or the other side
   of it. Two double readings of opposite sign bound the root, and the pump ends at the regula falsi point between
   them, where the error lies within one count of a double window, as after an exact reading. A lower reading above
   an upper one means that the pump moves the frequency the wrong way, which fails as a pump without an exact
   reading.
   The pump starts from the middle hold, whose count the band search has read, because it lies within half a band
   step of the target and the hold high would take a pulse of over a microsecond, unless the target lies past the
   hold high or low reading, where it starts from that hold. */
static int frequency_pump(struct lane *lane, int target, int start_hold, int start_count)
{
    double rate = PROBE_WORDS;
    int reading = 2 * (start_count - target), spread = 2;
    int previous_reading = 0, previous_spread = 0, has_previous = 0;
    long position = 0, previous_position = 0;
    int lower_reading = 0, upper_reading = 0, has_lower = 0, has_upper = 0;
    long lower_position = 0, upper_position = 0;
    int result;

    enter(lane, STATE_FREQUENCY_PUMP);
    set_control(lane, CONTROL_MANUAL | CONTROL_HOLD(start_hold));
    lane->bus->wait(HOLD_SETTLE_WORDS);
    set_control(lane, CONTROL_MANUAL | CONTROL_HOLD(HOLD_RELEASE));
    lane->bus->wait(HOLD_SETTLE_WORDS);

    for (int window = 0; window < PUMP_DOUBLES; ++window) {
        /* secant */
        int resolved = has_previous && position != previous_position
                       && abs(reading - previous_reading) > spread + previous_spread;
        if (resolved) {
            double slope = (double)(position - previous_position) / (double)(reading - previous_reading);
            if (slope > 0.0)
                rate = fmin(fmax(slope, PROBE_WORDS / 4.0), 4.0 * PROBE_WORDS);
        }

        /* aim half a count past the root */
        double past = reading > 0 ? reading + PAST_COUNTS : reading < 0 ? reading - PAST_COUNTS : 0.0;
        long goal = position - lround(past * rate);
        if (goal != position) {
            if (!has_previous || resolved) {
                previous_position = position;
                previous_reading = reading;
                previous_spread = spread;
                has_previous = 1;
            }
            position += pulse(lane, goal - position);
            lane->bus->wait(PUMP_SETTLE_WORDS);
        }

        int count;
        if ((result = measure(lane, WINDOW_DOUBLE, &count)))
            return result;
        reading = count - 2 * target;
        spread = 1;
        if (reading == 0)
            return check(lane);

        /* bracket */
        if (reading < 0) {
            lower_position = position;
            lower_reading = reading;
            has_lower = 1;
        } else {
            upper_position = position;
            upper_reading = reading;
            has_upper = 1;
        }
        if (has_lower && has_upper) {
            if (upper_position <= lower_position)
                return fail(lane, REASON_PUMP_NOT_EXACT);
            goal = lower_position + lround((double)-lower_reading * (double)(upper_position - lower_position)
                                           / (double)(upper_reading - lower_reading));
            if (goal != position) {
                pulse(lane, goal - position);
                lane->bus->wait(PUMP_SETTLE_WORDS);
            }
            return check(lane);
        }
    }
    return fail(lane, REASON_PUMP_NOT_EXACT);
}

/* hand-off and lock check */
static int hand_off(struct lane *lane)
{
    enter(lane, STATE_PULL_IN);
    set_control(lane, CONTROL_MANUAL | CONTROL_HOLD(HOLD_RELEASE) | CONTROL_ENABLE);
    lane->bus->wait(PULL_IN_WORDS);
    return check(lane);
}

static int lock_check(struct lane *lane)
{
    enter(lane, STATE_LOCK_CHECK);
    lane->bus->write(REG_CONTROL, (uint16_t)(lane->control | CONTROL_LOCK_CHECK));
    return poll(lane, STATUS_LOCKED, lock_check_polls(lane->timeout_scale));
}

/* CTLE sweep: fewest errors, then the widest run of such codes, then the code nearest its middle */
static int sweep(struct lane *lane, uint32_t words, int *chosen)
{
    unsigned errors[CODES];
    int result;

    enter(lane, STATE_SWEEP);
    for (int code = 0; code < CODES; ++code) {
        lane->bus->write(REG_CTLE, (uint16_t)code);
        lane->bus->wait(CODE_SETTLE_WORDS);
        lane->bus->write(REG_PRBS_ERRORS, 0);
        lane->bus->wait(words);
        errors[code] = lane->bus->read(REG_PRBS_ERRORS);
        if ((result = check(lane)))
            return result;
    }

    unsigned fewest = errors[0];
    for (int code = 1; code < CODES; ++code)
        if (errors[code] < fewest)
            fewest = errors[code];

    int best = -1, best_run = 0, best_margin = 0;
    for (int code = 0; code < CODES; ++code) {
        if (errors[code] != fewest)
            continue;
        int left = 0, right = 0;
        while (code - left - 1 >= 0 && errors[code - left - 1] == fewest)
            ++left;
        while (code + right + 1 < CODES && errors[code + right + 1] == fewest)
            ++right;
        int run = left + right + 1;
        int margin = left < right ? left : right;
        if (best < 0 || run > best_run || (run == best_run && margin > best_margin)) {
            best = code;
            best_run = run;
            best_margin = margin;
        }
    }
    lane->bus->write(REG_CTLE, (uint16_t)best);
    lane->bus->wait(CODE_SETTLE_WORDS);
    *chosen = best;
    return 0;
}

int training_run(const struct training_bus *bus, uint16_t target_count, uint16_t hold_span_mv,
                 uint16_t timeout_scale, uint32_t sweep_words)
{
    struct lane lane = {bus, 0, timeout_scale, STATE_IDLE, 0, 0, hold_span_mv};
    int band, icp, middle_count, code, result;
    double kvco_hz_per_v;

    if ((result = reset(&lane, target_count, timeout_scale)))
        return result;
    if ((result = band_search(&lane, target_count, &band, &middle_count)))
        return result;
    if ((result = kvco(&lane, band, target_count, &kvco_hz_per_v, &icp)))
        return result;
    /* a target past a hold reading starts the pump from that hold, which lies nearer than the middle */
    int start_hold = HOLD_MIDDLE, start_count = middle_count;
    if (target_count > lane.hold_high_count) {
        start_hold = HOLD_HIGH;
        start_count = lane.hold_high_count;
    } else if (target_count < lane.hold_low_count) {
        start_hold = HOLD_LOW;
        start_count = lane.hold_low_count;
    }
    if ((result = frequency_pump(&lane, target_count, start_hold, start_count)))
        return result;
    if ((result = hand_off(&lane)))
        return result;
    if ((result = lock_check(&lane)))
        return result;
    if ((result = sweep(&lane, sweep_words, &code)))
        return result;
    if ((result = lock_check(&lane)))
        return result;
    enter(&lane, STATE_DONE);
    return 0;
}
