/* sieslice training */

#ifndef SIESLICE_FW_H
#define SIESLICE_FW_H

#include <stdint.h>

#include "sieslice_codes.h"

#ifdef __cplusplus
extern "C" {
#endif

#define SIESLICE_SAMPLERS      8u
#define SIESLICE_DATA_SAMPLERS 4u
#define SIESLICE_IDENT         0x51E50100u

/* default for stall_limit of struct sieslice_bus (0 selects it) */
#define SIESLICE_STALL_LIMIT   8u

/* results of the calls, apart from the sequencer's own status code */
enum sieslice_error {
    SIESLICE_OK = 0,
    SIESLICE_STEP_FAILED = 1,        /* the sequencer stopped a step: see state and code */
    SIESLICE_POLL_LIMIT_REACHED = 2, /* no answer within the wait's bound: the time-outs, or poll_limit reads */
    SIESLICE_WORD_CLOCK_STOPPED = 3, /* wclk_alive stood still for stall_limit reads */
    SIESLICE_BAD_IDENT = 4,          /* the identity register does not read SIESLICE_IDENT */
    SIESLICE_BAD_ARGUMENT = 5,
    SIESLICE_BUSY = 6                /* a training runs or waits for step_go: nothing written */
};

typedef uint32_t (*sieslice_read32_fn)(void *context, uint32_t address);
typedef void (*sieslice_write32_fn)(void *context, uint32_t address, uint32_t value);

/* register access, supplied by the integrator; addresses are byte offsets */
struct sieslice_bus {
    sieslice_read32_fn read32;
    sieslice_write32_fn write32;
    void *context;
    uint32_t poll_limit;   /* status reads one wait may take; 0: no limit but the time-outs */
    uint32_t stall_limit;  /* reads in a row with the word clock counter standing still */
};

struct sieslice_result {
    int32_t error;                 /* enum sieslice_error of the call */
    uint32_t state;                /* sequencer state at the end */
    uint32_t code;                 /* status code of the last step */
    uint32_t failed_state;         /* the step that failed, as its state */
    uint32_t cal_failed;
    uint32_t fail_mask;            /* samplers that did not calibrate, bit j in phase order */
    uint32_t locked;               /* PRBS7 checker locked */
    uint32_t took[SIESLICE_STEPS]; /* word clocks each step took */
    uint32_t trim[SIESLICE_SAMPLERS];
    uint32_t pi_code;
    uint32_t dtap;
    uint32_t etap;
    uint32_t eye_codes;            /* error-free interpolator codes at the chosen tap */
    uint32_t centre_code;
    uint32_t span[SIESLICE_DATA_SAMPLERS]; /* error-free trim codes of each data sampler */
    uint32_t bit_errors;
    uint32_t word_errors;
    uint32_t beyond;               /* data samplers whose eye edge lies beyond the trim, bit k for Dk */
    uint32_t polls;                /* status reads of the whole call */
    uint32_t steps_seen;           /* steps passed in step mode */
    uint32_t runs;                 /* accepted starts since the slice's reset, modulo 256 */
    uint32_t tracking;             /* mission mode: the loop tracks around the trained centre */
    uint32_t lost_lock;            /* mission mode: the loop lost lock since the last start or error clear */
    uint32_t lost_locks;           /* losses of lock while tracking since then, saturating at 255 */
    int32_t track_offset;          /* tap search centre minus the loop's lock code, in codes */
};

/* setups of calibration, clock recovery and the PRBS7 checker (Register map);
 * only the fields whose SIESLICE_SET_ bit is in set are written */
#define SIESLICE_SET_CAL_VOTES        (1u << 0)
#define SIESLICE_SET_CAL_REVERSALS    (1u << 1)
#define SIESLICE_SET_CAL_DITHER_STEPS (1u << 2)
#define SIESLICE_SET_CAL_SETTLE_WORDS (1u << 3)
#define SIESLICE_SET_UPDATE_WORDS     (1u << 4)
#define SIESLICE_SET_LATENCY_WORDS    (1u << 5)
#define SIESLICE_SET_INTEGRAL_SHIFT   (1u << 6)
#define SIESLICE_SET_LOCK_UPDATES     (1u << 7)
#define SIESLICE_SET_MIN_VOTES        (1u << 8)
#define SIESLICE_SET_LOCK_WORDS       (1u << 9)
#define SIESLICE_SET_PROBE_WORDS      (1u << 10)
#define SIESLICE_SET_ALL              0x7FFu

struct sieslice_setup {
    uint32_t set;                  /* SIESLICE_SET_ bits of the fields to write */
    uint32_t cal_votes;            /* cal_cfg */
    uint32_t cal_reversals;
    uint32_t cal_dither_steps;
    uint32_t cal_settle_words;
    uint32_t update_words;         /* cdr_cfg */
    uint32_t latency_words;
    uint32_t integral_shift;
    uint32_t lock_updates;
    uint32_t min_votes;
    uint32_t lock_words;           /* prbs_cfg */
    uint32_t probe_words;
};

/* codes and trims that ctrl.force drives instead of the trained ones */
struct sieslice_forced {
    uint32_t pi_code;
    uint32_t dtap;
    uint32_t etap;
    uint32_t trim[SIESLICE_SAMPLERS];  /* in phase order D0 E0 D1 E1 ... */
};

/* the identity register */
int sieslice_check(const struct sieslice_bus *bus);

/* time-outs of the five steps in word clocks; a zero keeps the register as it is.
 * Each wait for the sequencer lasts as long as they allow (Slice logic, Training code). */
int sieslice_set_timeouts(const struct sieslice_bus *bus, const uint32_t words[SIESLICE_STEPS]);

/* a whole training from reset state, one step at a time when step_mode is set */
int sieslice_train(const struct sieslice_bus *bus, int step_mode, struct sieslice_result *result);

/* step by step: start in step mode or not, wait for a step to end (waiting,
 * done or failed), let the sequencer go on to the next step */
int sieslice_begin(const struct sieslice_bus *bus, int step_mode, struct sieslice_result *result);
int sieslice_wait_step(const struct sieslice_bus *bus, struct sieslice_result *result);
int sieslice_step_go(const struct sieslice_bus *bus, struct sieslice_result *result);

/* A training or a calibration clears ctrl.force and keeps ctrl.hold_code.
 * It is recognised as started when status.runs differs from its value
 * before the start, however short its steps. */

/* offset calibration alone; the taps keep their codes */
int sieslice_calibrate(const struct sieslice_bus *bus, struct sieslice_result *result);

/* every result register into result, without starting anything */
int sieslice_read_result(const struct sieslice_bus *bus, struct sieslice_result *result);

/* the PRBS7 error counters, cleared first when clear is set */
int sieslice_errors(const struct sieslice_bus *bus, int clear, struct sieslice_result *result);

/* The three calls below write only while the sequencer is not busy and
 * return SIESLICE_BUSY otherwise, with nothing written. Each keeps the other
 * ctrl levels and waits, bounded, until its setting has reached the word
 * clock domain. A field out of its register's range is SIESLICE_BAD_ARGUMENT,
 * with nothing written. */

/* the fields of setup named in setup->set; the others keep their values */
int sieslice_configure(const struct sieslice_bus *bus, const struct sieslice_setup *setup);

/* the forced codes and trims, then ctrl.force set; NULL clears ctrl.force alone */
int sieslice_force(const struct sieslice_bus *bus, const struct sieslice_forced *forced);

/* ctrl.hold_code: set, the interpolator code stays where training left it;
 * clear, the loop tracks after a training (mission mode) */
int sieslice_hold(const struct sieslice_bus *bus, int hold);

#ifdef __cplusplus
}
#endif

#endif
