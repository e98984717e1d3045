/* sieslice training */

#include <assert.h>
#include <stddef.h>
#include <string.h>

/* The generated header asserts its packing with C11's static_assert; C99
 * has the keyword _Static_assert only as a compiler extension, so name it. */
#ifndef static_assert
#define static_assert _Static_assert
#endif

#include "sieslice_regs.h"
#include "sieslice_fw.h"

#define ADDRESS(field) ((uint32_t)offsetof(sieslice_regs_t, field))
#define STEP_ADDRESS(n, field) (ADDRESS(step) + (uint32_t)((n) * sizeof(sieslice_regs__step_t)) \
                                + (uint32_t)offsetof(sieslice_regs__step_t, field))
#define FIELD(value, reg, name) \
    (((value) & SIESLICE_REGS__##reg##__##name##_bm) >> SIESLICE_REGS__##reg##__##name##_bp)
#define FIELD_TOP(reg, name) (SIESLICE_REGS__##reg##__##name##_bm >> SIESLICE_REGS__##reg##__##name##_bp)
#define PUT(value, reg, name, field) \
    (((value) & ~(uint32_t)SIESLICE_REGS__##reg##__##name##_bm) \
     | (((uint32_t)(field) << SIESLICE_REGS__##reg##__##name##_bp) & SIESLICE_REGS__##reg##__##name##_bm))

/* the ctrl levels; the other fields are single pulses, written as 0 but to send one */
#define LEVELS (SIESLICE_REGS__CTRL__STEP_MODE_bm | SIESLICE_REGS__CTRL__FORCE_bm \
                | SIESLICE_REGS__CTRL__CAL_ONLY_bm | SIESLICE_REGS__CTRL__HOLD_CODE_bm)

/* word clock counts to let a setting cross into the word clock domain */
#define SETTLE_COUNTS 4u

/* The waits are bounded in wclk_alive counts, not in reads, so that they last
 * as long as the sequencer may at any APB clock. A count is one status
 * snapshot, which crosses a two-flop synchroniser each way: it takes at least
 * one word clock, so a bound in counts is never shorter than in word clocks. */

/* counts for a start or step_go pulse to reach the sequencer and the status to show it */
#define PULSE_COUNTS 16u
/* counts before a status read that decides a write: the status is a snapshot,
 * which reads zero (idle, no runs) from an APB reset until the first one */
#define FRESH_COUNTS 2u
/* counts a step may show busy past its time-out: the snapshot's lag */
#define SLACK_COUNTS 16u

/* status reads with the word clock counter beside each */
struct poller {
    const struct sieslice_bus *bus;
    uint32_t poll_limit;   /* 0: none but the counts */
    uint32_t stall_limit;
    uint32_t alive;
    uint32_t stalls;
    uint32_t polls;
};

typedef int (*condition_fn)(uint32_t status, uint32_t before);

static uint32_t read32(const struct sieslice_bus *bus, uint32_t address)
{
    return bus->read32(bus->context, address);
}

static void write32(const struct sieslice_bus *bus, uint32_t address, uint32_t value)
{
    bus->write32(bus->context, address, value);
}

static int bus_valid(const struct sieslice_bus *bus)
{
    return bus != NULL && bus->read32 != NULL && bus->write32 != NULL;
}

static void poller_start(struct poller *p, const struct sieslice_bus *bus)
{
    p->bus = bus;
    p->poll_limit = bus->poll_limit;
    p->stall_limit = bus->stall_limit ? bus->stall_limit : SIESLICE_STALL_LIMIT;
    p->alive = 0;
    p->stalls = 0;
    p->polls = 0;
}

/* each wait counts from its own first look at the word clock counter */
static void poller_mark(struct poller *p)
{
    p->alive = FIELD(read32(p->bus, ADDRESS(wclk_alive)), WCLK_ALIVE, COUNT);
    p->stalls = 0;
}

/* one look at the word clock counter: an error once it has stood still too long */
static int word_clock_moves(struct poller *p, uint32_t *advanced)
{
    uint32_t alive = FIELD(read32(p->bus, ADDRESS(wclk_alive)), WCLK_ALIVE, COUNT);
    uint32_t step = (alive - p->alive) & SIESLICE_REGS__WCLK_ALIVE__COUNT_bm;

    *advanced = step;
    if (step == 0) {
        p->stalls++;
        if (p->stalls >= p->stall_limit)
            return SIESLICE_WORD_CLOCK_STOPPED;
    } else {
        p->stalls = 0;
        p->alive = alive;
    }
    return SIESLICE_OK;
}

/* reads a wait of counts may take: the integrator's limit, else those in which
 * the counter must pass counts or stand still for stall_limit reads */
static uint32_t read_limit(const struct poller *p, uint32_t counts)
{
    uint64_t reads = ((uint64_t)counts + 2u) * p->stall_limit;

    if (p->poll_limit != 0)
        return p->poll_limit;
    return reads > UINT32_MAX ? UINT32_MAX : (uint32_t)reads;
}

/* poll the status until reached() holds, for at most counts word clock counts */
static int wait_status(struct poller *p, condition_fn reached, uint32_t before, uint32_t counts,
                       uint32_t *status)
{
    uint32_t reads = read_limit(p, counts);
    uint32_t total = 0;
    uint32_t n;

    poller_mark(p);
    for (n = 0; n < reads; n++) {
        uint32_t advanced;
        int error;

        *status = read32(p->bus, ADDRESS(status));
        p->polls++;
        if (reached(*status, before))
            return SIESLICE_OK;
        if (total > counts)
            break;
        error = word_clock_moves(p, &advanced);
        if (error != SIESLICE_OK)
            return error;
        total += advanced;
    }
    return SIESLICE_POLL_LIMIT_REACHED;
}

/* wait until the word clock counter has advanced by counts */
static int wait_counts(struct poller *p, uint32_t counts)
{
    uint32_t reads = read_limit(p, counts);
    uint32_t total = 0;
    uint32_t n;

    poller_mark(p);
    for (n = 0; n < reads; n++) {
        uint32_t advanced;
        int error = word_clock_moves(p, &advanced);

        p->polls++;
        if (error != SIESLICE_OK)
            return error;
        total += advanced;
        if (total >= counts)
            return SIESLICE_OK;
    }
    return SIESLICE_POLL_LIMIT_REACHED;
}

/* a status snapshot taken after this call began */
static int fresh_status(struct poller *p, uint32_t *status)
{
    int error = wait_counts(p, FRESH_COUNTS);

    if (error == SIESLICE_OK)
        *status = read32(p->bus, ADDRESS(status));
    return error;
}

/* counts the sequencer may run: each step's time-out and its last word clock,
 * summed over the first steps, or the longest of them */
static uint32_t steps_counts(const struct sieslice_bus *bus, uint32_t steps, int summed)
{
    uint32_t counts = 0;
    uint32_t n;

    for (n = 0; n < steps; n++) {
        uint32_t words = FIELD(read32(bus, STEP_ADDRESS(n, timeout)), STEP__TIMEOUT, WORDS) + 1u;

        if (summed)
            counts += words;
        else if (words > counts)
            counts = words;
    }
    return counts + SLACK_COUNTS;
}

/* one single pulse, the ctrl levels as they are */
static void write_pulse(const struct sieslice_bus *bus, uint32_t pulse)
{
    write32(bus, ADDRESS(ctrl), (read32(bus, ADDRESS(ctrl)) & LEVELS) | pulse);
}

static int busy(uint32_t status)
{
    return FIELD(status, STATUS, BUSY) != 0;
}

static uint32_t state_of(uint32_t status)
{
    return FIELD(status, STATUS, STATE);
}

static uint32_t runs_of(uint32_t status)
{
    return FIELD(status, STATUS, RUNS);
}

/* Started: the run counter stepped. A step may end before the first status
 * read (J3), so neither busy nor a changed state tells it. */
static int started(uint32_t status, uint32_t before)
{
    return runs_of(status) != before;
}

static int finished(uint32_t status, uint32_t before)
{
    (void)before;
    return FIELD(status, STATUS, DONE) || state_of(status) == SIESLICE_ST_FAILED;
}

static int stopped_or_waiting(uint32_t status, uint32_t before)
{
    return finished(status, before) || FIELD(status, STATUS, WAITING);
}

static int going_on(uint32_t status, uint32_t before)
{
    return !FIELD(status, STATUS, WAITING) || state_of(status) != before;
}

int sieslice_check(const struct sieslice_bus *bus)
{
    if (!bus_valid(bus))
        return SIESLICE_BAD_ARGUMENT;
    if (read32(bus, ADDRESS(id)) != SIESLICE_IDENT)
        return SIESLICE_BAD_IDENT;
    return SIESLICE_OK;
}

int sieslice_set_timeouts(const struct sieslice_bus *bus, const uint32_t words[SIESLICE_STEPS])
{
    struct poller p;
    uint32_t status;
    uint32_t n;
    int error;

    if (!bus_valid(bus) || words == NULL)
        return SIESLICE_BAD_ARGUMENT;
    for (n = 0; n < SIESLICE_STEPS; n++) {
        if (words[n] > SIESLICE_REGS__STEP__TIMEOUT__WORDS_bm)
            return SIESLICE_BAD_ARGUMENT;
    }
    /* a running training's waits are bounded by the time-outs it started with */
    poller_start(&p, bus);
    error = fresh_status(&p, &status);
    if (error != SIESLICE_OK)
        return error;
    if (busy(status))
        return SIESLICE_BUSY;
    for (n = 0; n < SIESLICE_STEPS; n++) {
        if (words[n] != 0)
            write32(bus, STEP_ADDRESS(n, timeout), words[n]);
    }
    return SIESLICE_OK;
}

int sieslice_read_result(const struct sieslice_bus *bus, struct sieslice_result *result)
{
    uint32_t value;
    uint32_t n;

    if (!bus_valid(bus) || result == NULL)
        return SIESLICE_BAD_ARGUMENT;

    /* sequencer */
    value = read32(bus, ADDRESS(status));
    result->state = state_of(value);
    result->code = FIELD(value, STATUS, CODE);
    result->failed_state = FIELD(value, STATUS, FAILED_STATE);
    result->cal_failed = FIELD(value, STATUS, CAL_FAILED);
    result->locked = FIELD(value, STATUS, LOCKED);
    result->runs = runs_of(value);
    result->tracking = FIELD(value, STATUS, TRACKING);
    result->lost_lock = FIELD(value, STATUS, LOST_LOCK);
    result->fail_mask = FIELD(read32(bus, ADDRESS(cal_result)), CAL_RESULT, FAIL_MASK);
    for (n = 0; n < SIESLICE_STEPS; n++)
        result->took[n] = FIELD(read32(bus, STEP_ADDRESS(n, took)), STEP__TOOK, WORDS);

    /* trims */
    value = read32(bus, ADDRESS(trim_lo));
    result->trim[0] = FIELD(value, TRIM_LO, TRIM0);
    result->trim[1] = FIELD(value, TRIM_LO, TRIM1);
    result->trim[2] = FIELD(value, TRIM_LO, TRIM2);
    result->trim[3] = FIELD(value, TRIM_LO, TRIM3);
    value = read32(bus, ADDRESS(trim_hi));
    result->trim[4] = FIELD(value, TRIM_HI, TRIM4);
    result->trim[5] = FIELD(value, TRIM_HI, TRIM5);
    result->trim[6] = FIELD(value, TRIM_HI, TRIM6);
    result->trim[7] = FIELD(value, TRIM_HI, TRIM7);

    /* codes and searches */
    value = read32(bus, ADDRESS(codes));
    result->pi_code = FIELD(value, CODES, PI_CODE);
    result->dtap = FIELD(value, CODES, DTAP);
    result->etap = FIELD(value, CODES, ETAP);
    value = read32(bus, ADDRESS(tap_result));
    result->eye_codes = FIELD(value, TAP_RESULT, EYE_CODES);
    result->centre_code = FIELD(value, TAP_RESULT, CENTRE_CODE);
    value = read32(bus, ADDRESS(centre));
    result->span[0] = FIELD(value, CENTRE, SPAN0);
    result->span[1] = FIELD(value, CENTRE, SPAN1);
    result->span[2] = FIELD(value, CENTRE, SPAN2);
    result->span[3] = FIELD(value, CENTRE, SPAN3);
    result->beyond = FIELD(read32(bus, ADDRESS(centre_flags)), CENTRE_FLAGS, BEYOND);

    /* mission mode */
    value = read32(bus, ADDRESS(mission));
    result->lost_locks = FIELD(value, MISSION, LOST_LOCKS);
    /* two's complement, as wide as the field */
    n = FIELD(value, MISSION, OFFSET);
    result->track_offset = (int32_t)n;
    if (n > FIELD_TOP(MISSION, OFFSET) / 2u)
        result->track_offset -= (int32_t)FIELD_TOP(MISSION, OFFSET) + 1;

    /* checker */
    value = read32(bus, ADDRESS(prbs_errors));
    result->bit_errors = FIELD(value, PRBS_ERRORS, ERRORS);
    result->word_errors = FIELD(value, PRBS_ERRORS, WORDS);
    return SIESLICE_OK;
}

/* levels, then the start pulse, then the start seen by the run counter;
 * *levels gains ctrl.hold_code as it stands */
static int begin(struct poller *p, uint32_t *levels, struct sieslice_result *result)
{
    uint32_t status;
    uint32_t before;
    int error;

    memset(result, 0, sizeof(*result));
    error = sieslice_check(p->bus);
    if (error != SIESLICE_OK)
        return error;

    /* A busy sequencer ignores a start, and its busy flag would pass for
     * this start's; new levels would also change the run under way. */
    error = fresh_status(p, &status);
    if (error != SIESLICE_OK)
        return error;
    if (busy(status))
        return SIESLICE_BUSY;
    before = runs_of(status);
    *levels |= read32(p->bus, ADDRESS(ctrl)) & SIESLICE_REGS__CTRL__HOLD_CODE_bm;

    /* levels first, so that they are settled when the start pulse arrives */
    write32(p->bus, ADDRESS(ctrl), *levels);
    error = wait_counts(p, SETTLE_COUNTS);
    if (error != SIESLICE_OK)
        return error;
    write32(p->bus, ADDRESS(ctrl), *levels | SIESLICE_REGS__CTRL__START_bm);
    return wait_status(p, started, before, PULSE_COUNTS, &status);
}

/* results, and the call's outcome from them */
static int finish(struct poller *p, int error, int waiting_passes, struct sieslice_result *result)
{
    uint32_t polls = result->polls + p->polls;
    uint32_t steps_seen = result->steps_seen;

    sieslice_read_result(p->bus, result);
    result->polls = polls;
    result->steps_seen = steps_seen;
    if (error == SIESLICE_OK && result->state == SIESLICE_ST_FAILED)
        error = SIESLICE_STEP_FAILED;
    if (error == SIESLICE_OK && result->state != SIESLICE_ST_DONE && !waiting_passes)
        error = SIESLICE_STEP_FAILED;
    result->error = error;
    return error;
}

int sieslice_begin(const struct sieslice_bus *bus, int step_mode, struct sieslice_result *result)
{
    struct poller p;
    uint32_t levels = step_mode ? SIESLICE_REGS__CTRL__STEP_MODE_bm : 0u;
    int error;

    if (!bus_valid(bus) || result == NULL)
        return SIESLICE_BAD_ARGUMENT;
    poller_start(&p, bus);
    error = begin(&p, &levels, result);
    if (error == SIESLICE_BAD_IDENT) {
        result->error = error;
        return error;
    }
    return finish(&p, error, 1, result);
}

int sieslice_wait_step(const struct sieslice_bus *bus, struct sieslice_result *result)
{
    struct poller p;
    uint32_t status;
    uint32_t levels;
    uint32_t counts;
    int error;

    if (!bus_valid(bus) || result == NULL)
        return SIESLICE_BAD_ARGUMENT;
    poller_start(&p, bus);
    levels = read32(bus, ADDRESS(ctrl));
    counts = steps_counts(bus, (levels & SIESLICE_REGS__CTRL__CAL_ONLY_bm) ? 1u : SIESLICE_STEPS,
                          !(levels & SIESLICE_REGS__CTRL__STEP_MODE_bm));
    error = wait_status(&p, stopped_or_waiting, 0, counts, &status);
    if (error == SIESLICE_OK && FIELD(status, STATUS, WAITING))
        result->steps_seen++;
    return finish(&p, error, 1, result);
}

int sieslice_step_go(const struct sieslice_bus *bus, struct sieslice_result *result)
{
    struct poller p;
    uint32_t status;
    int error;

    if (!bus_valid(bus) || result == NULL)
        return SIESLICE_BAD_ARGUMENT;
    poller_start(&p, bus);
    status = read32(bus, ADDRESS(status));
    if (!FIELD(status, STATUS, WAITING))
        return finish(&p, SIESLICE_BAD_ARGUMENT, 1, result);
    write_pulse(bus, SIESLICE_REGS__CTRL__STEP_GO_bm);
    error = wait_status(&p, going_on, state_of(status), PULSE_COUNTS, &status);
    return finish(&p, error, 1, result);
}

/* start the sequencer with the given control levels and follow it to its end */
static int run(const struct sieslice_bus *bus, uint32_t levels, struct sieslice_result *result)
{
    struct poller p;
    uint32_t steps = (levels & SIESLICE_REGS__CTRL__CAL_ONLY_bm) ? 1u : SIESLICE_STEPS;
    uint32_t counts;
    uint32_t status = 0;
    uint32_t n;
    int error;

    poller_start(&p, bus);
    error = begin(&p, &levels, result);
    if (error == SIESLICE_BAD_IDENT) {
        result->error = error;
        return error;
    }

    /* whole sequence, or step by step, each wait as long as its time-outs */
    if (error == SIESLICE_OK && !(levels & SIESLICE_REGS__CTRL__STEP_MODE_bm)) {
        error = wait_status(&p, finished, 0, steps_counts(bus, steps, 1), &status);
    } else if (error == SIESLICE_OK) {
        counts = steps_counts(bus, steps, 0);
        for (n = 0; n <= SIESLICE_STEPS; n++) {
            error = wait_status(&p, stopped_or_waiting, 0, counts, &status);
            if (error != SIESLICE_OK || finished(status, 0))
                break;
            result->steps_seen++;
            write32(bus, ADDRESS(ctrl), levels | SIESLICE_REGS__CTRL__STEP_GO_bm);
            error = wait_status(&p, going_on, state_of(status), PULSE_COUNTS, &status);
            if (error != SIESLICE_OK)
                break;
        }
        if (error == SIESLICE_OK && !finished(status, 0))
            error = SIESLICE_POLL_LIMIT_REACHED;
    }
    return finish(&p, error, 0, result);
}

int sieslice_train(const struct sieslice_bus *bus, int step_mode, struct sieslice_result *result)
{
    if (!bus_valid(bus) || result == NULL)
        return SIESLICE_BAD_ARGUMENT;
    return run(bus, step_mode ? SIESLICE_REGS__CTRL__STEP_MODE_bm : 0u, result);
}

int sieslice_calibrate(const struct sieslice_bus *bus, struct sieslice_result *result)
{
    if (!bus_valid(bus) || result == NULL)
        return SIESLICE_BAD_ARGUMENT;
    return run(bus, SIESLICE_REGS__CTRL__CAL_ONLY_bm, result);
}

int sieslice_errors(const struct sieslice_bus *bus, int clear, struct sieslice_result *result)
{
    struct poller p;
    uint32_t value;
    int error = SIESLICE_OK;

    if (!bus_valid(bus) || result == NULL)
        return SIESLICE_BAD_ARGUMENT;
    poller_start(&p, bus);
    if (clear) {
        write_pulse(bus, SIESLICE_REGS__CTRL__CLEAR_ERRORS_bm);
        error = wait_counts(&p, SETTLE_COUNTS);
    }
    value = read32(bus, ADDRESS(prbs_errors));
    result->bit_errors = FIELD(value, PRBS_ERRORS, ERRORS);
    result->word_errors = FIELD(value, PRBS_ERRORS, WORDS);
    result->locked = FIELD(read32(bus, ADDRESS(status)), STATUS, LOCKED);
    result->polls = p.polls;
    result->error = error;
    return error;
}

/* the sequencer not busy, else SIESLICE_BUSY; settings written on a running
 * training would change it under way */
static int idle(const struct sieslice_bus *bus)
{
    struct poller p;
    uint32_t status;
    int error = sieslice_check(bus);

    if (error != SIESLICE_OK)
        return error;
    poller_start(&p, bus);
    error = fresh_status(&p, &status);
    if (error != SIESLICE_OK)
        return error;
    return busy(status) ? SIESLICE_BUSY : SIESLICE_OK;
}

/* written settings reach the word clock domain */
static int settle(const struct sieslice_bus *bus)
{
    struct poller p;

    poller_start(&p, bus);
    return wait_counts(&p, SETTLE_COUNTS);
}

/* ctrl with one level changed, the other levels kept, no pulse */
static void write_level(const struct sieslice_bus *bus, uint32_t level, int on)
{
    uint32_t levels = read32(bus, ADDRESS(ctrl)) & LEVELS;

    write32(bus, ADDRESS(ctrl), on ? (levels | level) : (levels & ~level));
}

/* the fields of struct sieslice_setup: their SIESLICE_SET_ bit, register and place */
struct setup_field {
    uint32_t bit;
    uint32_t reg;          /* index into setup_registers */
    uint32_t mask;
    uint32_t shift;
    size_t member;
};

#define SETUP_FIELD(bit, index, reg, name, member) \
    {bit, index, SIESLICE_REGS__##reg##__##name##_bm, SIESLICE_REGS__##reg##__##name##_bp, \
     offsetof(struct sieslice_setup, member)}

static const struct setup_field setup_fields[] = {
    SETUP_FIELD(SIESLICE_SET_CAL_VOTES, 0, CAL_CFG, VOTES, cal_votes),
    SETUP_FIELD(SIESLICE_SET_CAL_REVERSALS, 0, CAL_CFG, REVERSALS, cal_reversals),
    SETUP_FIELD(SIESLICE_SET_CAL_DITHER_STEPS, 0, CAL_CFG, DITHER_STEPS, cal_dither_steps),
    SETUP_FIELD(SIESLICE_SET_CAL_SETTLE_WORDS, 0, CAL_CFG, SETTLE_WORDS, cal_settle_words),
    SETUP_FIELD(SIESLICE_SET_UPDATE_WORDS, 1, CDR_CFG, UPDATE_WORDS, update_words),
    SETUP_FIELD(SIESLICE_SET_LATENCY_WORDS, 1, CDR_CFG, LATENCY_WORDS, latency_words),
    SETUP_FIELD(SIESLICE_SET_INTEGRAL_SHIFT, 1, CDR_CFG, INTEGRAL_SHIFT, integral_shift),
    SETUP_FIELD(SIESLICE_SET_LOCK_UPDATES, 1, CDR_CFG, LOCK_UPDATES, lock_updates),
    SETUP_FIELD(SIESLICE_SET_MIN_VOTES, 1, CDR_CFG, MIN_VOTES, min_votes),
    SETUP_FIELD(SIESLICE_SET_LOCK_WORDS, 2, PRBS_CFG, LOCK_WORDS, lock_words),
    SETUP_FIELD(SIESLICE_SET_PROBE_WORDS, 2, PRBS_CFG, PROBE_WORDS, probe_words),
};

#define SETUP_FIELDS (sizeof(setup_fields) / sizeof(setup_fields[0]))
#define SETUP_REGISTERS 3u

static uint32_t setup_value(const struct sieslice_setup *setup, const struct setup_field *field)
{
    return *(const uint32_t *)((const char *)setup + field->member);
}

int sieslice_configure(const struct sieslice_bus *bus, const struct sieslice_setup *setup)
{
    const uint32_t setup_registers[SETUP_REGISTERS] = {ADDRESS(cal_cfg), ADDRESS(cdr_cfg), ADDRESS(prbs_cfg)};
    uint32_t n;
    uint32_t r;
    int error;

    if (!bus_valid(bus) || setup == NULL || (setup->set & ~SIESLICE_SET_ALL) != 0)
        return SIESLICE_BAD_ARGUMENT;

    /* every named field in range before anything is written */
    for (n = 0; n < SETUP_FIELDS; n++) {
        const struct setup_field *field = &setup_fields[n];

        if ((setup->set & field->bit) && setup_value(setup, field) > (field->mask >> field->shift))
            return SIESLICE_BAD_ARGUMENT;
    }
    error = idle(bus);
    if (error != SIESLICE_OK)
        return error;

    /* each register with a named field: the others as they are */
    for (r = 0; r < SETUP_REGISTERS; r++) {
        uint32_t value = 0;
        int named = 0;

        for (n = 0; n < SETUP_FIELDS; n++) {
            const struct setup_field *field = &setup_fields[n];

            if (field->reg != r || !(setup->set & field->bit))
                continue;
            if (!named)
                value = read32(bus, setup_registers[r]);
            named = 1;
            value = (value & ~field->mask) | ((setup_value(setup, field) << field->shift) & field->mask);
        }
        if (named)
            write32(bus, setup_registers[r], value);
    }
    return setup->set ? settle(bus) : SIESLICE_OK;
}

int sieslice_force(const struct sieslice_bus *bus, const struct sieslice_forced *forced)
{
    uint32_t value;
    uint32_t j;
    int error;

    if (!bus_valid(bus))
        return SIESLICE_BAD_ARGUMENT;
    if (forced != NULL) {
        if (forced->pi_code > FIELD_TOP(FORCE_CODES, PI_CODE) || forced->dtap > FIELD_TOP(FORCE_CODES, DTAP)
            || forced->etap > FIELD_TOP(FORCE_CODES, ETAP))
            return SIESLICE_BAD_ARGUMENT;
        for (j = 0; j < SIESLICE_SAMPLERS; j++) {
            if (forced->trim[j] > FIELD_TOP(FORCE_TRIM_LO, TRIM0))
                return SIESLICE_BAD_ARGUMENT;
        }
    }
    error = idle(bus);
    if (error != SIESLICE_OK)
        return error;

    /* codes and trims before the level that selects them */
    if (forced != NULL) {
        value = PUT(0u, FORCE_CODES, PI_CODE, forced->pi_code);
        value = PUT(value, FORCE_CODES, DTAP, forced->dtap);
        write32(bus, ADDRESS(force_codes), PUT(value, FORCE_CODES, ETAP, forced->etap));
        value = PUT(0u, FORCE_TRIM_LO, TRIM0, forced->trim[0]);
        value = PUT(value, FORCE_TRIM_LO, TRIM1, forced->trim[1]);
        value = PUT(value, FORCE_TRIM_LO, TRIM2, forced->trim[2]);
        write32(bus, ADDRESS(force_trim_lo), PUT(value, FORCE_TRIM_LO, TRIM3, forced->trim[3]));
        value = PUT(0u, FORCE_TRIM_HI, TRIM4, forced->trim[4]);
        value = PUT(value, FORCE_TRIM_HI, TRIM5, forced->trim[5]);
        value = PUT(value, FORCE_TRIM_HI, TRIM6, forced->trim[6]);
        write32(bus, ADDRESS(force_trim_hi), PUT(value, FORCE_TRIM_HI, TRIM7, forced->trim[7]));
    }
    write_level(bus, SIESLICE_REGS__CTRL__FORCE_bm, forced != NULL);
    return settle(bus);
}

int sieslice_hold(const struct sieslice_bus *bus, int hold)
{
    int error;

    if (!bus_valid(bus))
        return SIESLICE_BAD_ARGUMENT;
    error = idle(bus);
    if (error != SIESLICE_OK)
        return error;
    write_level(bus, SIESLICE_REGS__CTRL__HOLD_CODE_bm, hold != 0);
    return settle(bus);
}
