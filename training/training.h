#ifndef TRAINING_H
#define TRAINING_H

#include <stdint.h>

/* registers */
#define REG_CONTROL 0x0
#define REG_CTLE 0x1
#define REG_BAND 0x2
#define REG_ICP 0x3
#define REG_STATUS 0x4
#define REG_FD_COUNT 0x5
#define REG_PRBS_ERRORS 0x6
#define REG_TIMEOUTS 0x7
#define REG_TARGET 0x8
#define REG_HOLD_SPAN 0x9

/* control */
#define CONTROL_SOFT_RESET (1u << 0)
#define CONTROL_DIV_RESET (1u << 1)
#define CONTROL_START (1u << 2)
#define CONTROL_MANUAL (1u << 3)
#define CONTROL_HOLD(level) (((uint16_t)(level) & 0x3u) << 4)
#define CONTROL_ENABLE (1u << 6)
#define CONTROL_FUP (1u << 7)
#define CONTROL_FDN (1u << 8)
#define CONTROL_FD_START (1u << 9)
#define CONTROL_LENGTH(length) (((uint16_t)(length) & 0x3u) << 10)
#define CONTROL_LENGTH_MASK (0x3u << 10)
#define CONTROL_LOCK_CHECK (1u << 12)

#define HOLD_RELEASE 0
#define HOLD_LOW 1
#define HOLD_MIDDLE 2
#define HOLD_HIGH 3

#define WINDOW_NORMAL 0
#define WINDOW_QUARTER 1
#define WINDOW_DOUBLE 2

/* status */
#define STATUS_STATE_MASK 0xFu
#define STATUS_LOCKED (1u << 4)
#define STATUS_CAL_FAIL (1u << 5)
#define STATUS_REASON_SHIFT 6
#define STATUS_REASON_MASK (0xFu << 6)
#define STATUS_FD_BUSY (1u << 10)
#define STATUS_FD_DONE (1u << 11)
#define STATUS_PRBS_SYNC (1u << 12)
#define STATUS_LOCK_BUSY (1u << 13)
#define STATUS_REFUSED (1u << 14)

enum training_state {
    STATE_IDLE = 0,
    STATE_RESET = 1,
    STATE_BAND_SEARCH = 2,
    STATE_KVCO = 3,
    STATE_FREQUENCY_PUMP = 4,
    STATE_PULL_IN = 5,
    STATE_LOCK_CHECK = 6,
    STATE_SWEEP = 7,
    STATE_DONE = 8,
    STATE_FAILED = 9
};

/* a time-out in a state gives reason 8 + state */
enum training_reason {
    REASON_NONE = 0,
    REASON_ABOVE_TOP_BAND = 1,
    REASON_BELOW_BOTTOM_BAND = 2,
    REASON_OUTSIDE_TUNING = 3,
    REASON_KVCO_NOT_POSITIVE = 4,
    REASON_PUMP_NOT_EXACT = 5,
    REASON_NO_REFERENCE = 6,
    REASON_TIMEOUT = 8
};

struct training_bus {
    uint16_t (*read)(uint8_t address);
    void (*write)(uint8_t address, uint16_t value);
    void (*wait)(uint32_t word_cycles);
};

/* unit current of each icp code in amperes */
extern const double training_icp_current_a[8];
extern const double training_nominal_product;

/* icp code whose design current brings I * KVCO nearest the nominal product, ties to the lower code; the sequencer
   in rtl/ and every bench that picks a code follow this rule */
int training_icp_code(double kvco_hz_per_v);

/* Runs reset, acquisition, the lock check and the CTLE sweep; returns 0 when locked, else the reason code.
   hold_span_mv is the characterised span from hold low to hold high in millivolts. */
int training_run(const struct training_bus *bus, uint16_t target_count, uint16_t hold_span_mv,
                 uint16_t timeout_scale, uint32_t sweep_words);

#endif
