"""Resets and starts: crossings reset from both resets, the run counter"""

import os
import sys

import cocotb  # noqa: F401
from cocotb.triggers import ClockCycles, FallingEdge, Timer

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
from lane_model import offsets_from_trims  # noqa: E402
from test_logic import C, CASE_LIMIT_US, RANGE_LIMIT, WCLK_PS, Slice, corner_model, judge  # noqa: E402

# registers, typed in from regmap/sieslice.rdl
CTRL, STATUS, CAL_CFG, FORCE_CODES, FORCE_TRIM_LO, FORCE_TRIM_HI = 0x04, 0x08, 0x0C, 0x20, 0x24, 0x28
CDR_CFG, PRBS_CFG, STEP_TIMEOUT = 0x2C, 0x30, 0x40
SETTINGS = [CTRL, CAL_CFG, FORCE_CODES, FORCE_TRIM_LO, FORCE_TRIM_HI, CDR_CFG, PRBS_CFG] \
    + [STEP_TIMEOUT + 8 * n for n in range(5)]

# checks
RESET_WORDS = 5              # word clocks a reset is held
# The status shows a new snapshot only after the crossings leave reset and
# complete a handshake, some ten pclk cycles after a release.
SNAPSHOT_WORDS = 60
WATCH_WORDS = 520            # word clocks watched after a reset's release
APB_25MHZ_PS = 40000
APB_10MHZ_PS = 100000
ONE_ROUND_TRIMS = [28, 35, 30, 33, 26, 38, 31, 34]
ONE_ROUND_NOISE_MV = 0.2     # well below half a trim step, so that every decision is clean
CAL_PHASES = 4               # calibrations from done, one pclk cycle of delay apart


def one_round_words(cal_cfg):
    """Word clocks of a calibration that nulls every sampler in its first dithering round:
    six search steps and the round's dithering steps, each its settling words and one word
    of decisions (votes <= 8), and two to enter and leave; a second round adds a round's steps."""
    dither_steps = cal_cfg >> 8 & 0xF
    settle_words = cal_cfg >> 12 & 0xFF
    return (6 + dither_steps) * (settle_words + 1) + 2


def status_fields(word):
    return {"state": word & 0xF, "code": word >> 4 & 0xF, "busy": word >> 8 & 1, "done": word >> 9 & 1,
            "locked": word >> 10 & 1, "waiting": word >> 12 & 1, "tracking": word >> 13 & 1,
            "lost_lock": word >> 14 & 1, "runs": word >> 20 & 0xFF}


async def read_status(sim):
    return status_fields(await sim.apb.read(STATUS))


async def read_settings(sim):
    return {f"0x{address:02x}": await sim.apb.read(address) for address in SETTINGS}


async def hold_reset(sim, signal, words=RESET_WORDS):
    """An active-low reset held for some word clocks, asserted and released off every clock edge."""
    await FallingEdge(sim.dut.wclk)
    await Timer(130, unit="ps")
    signal.value = 0
    await ClockCycles(sim.dut.wclk, words)
    await Timer(370, unit="ps")
    signal.value = 1


async def trained(sim, checks):
    """A whole training by the C code from the slice's reset."""
    await sim.start()
    fw = sim.firmware()
    result = await sim.call(fw.train, False)
    sim.note_result(result, "trained")
    checks.append(("trained to done", result.error == 0 and result.state == C["ST_DONE"]))
    return fw, result


def watched_codes(sim, first):
    """Codes of the words from row first on."""
    return [row[1] for row in sim.rows[first:]]


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def slice_reset_alone(dut):
    """J2: the slice reset alone on a trained lane starts nothing; the register block keeps its settings."""
    sim = Slice(dut, corner_model("tt"), "slice_reset_alone")
    checks = []
    await trained(sim, checks)
    # settings that differ from their resets and change nothing while idle
    await sim.apb.write(FORCE_CODES, 9 | 3 << 8 | 1 << 12)
    await sim.apb.write(STEP_TIMEOUT + 8 * 4, 1200)
    before = await read_settings(sim)
    runs_before = (await read_status(sim))["runs"]

    await hold_reset(sim, dut.rst_n)
    first = len(sim.rows)
    await sim.words(SNAPSHOT_WORDS)
    after_reset = await read_status(sim)
    await sim.words(WATCH_WORDS)
    later = await read_status(sim)
    after = await read_settings(sim)
    codes = watched_codes(sim, first)
    calibrating = sum(c.cal for c in codes)
    sim.record.update({"runs_before": runs_before, "status_after_reset": after_reset, "status_later": later,
                       "settings_before": before, "settings_after": after, "watched_words": len(codes),
                       "calibration_words": calibrating})
    cocotb.log.info(f"{sim.name}: runs {runs_before} before the slice reset; after it {after_reset}; "
                    f"{len(codes)} words later {later}; {calibrating} calibration words")
    checks.append(("runs counted the training", runs_before == 1))
    checks.append(("runs 0 and idle after the reset", after_reset["runs"] == 0 and after_reset["state"] == C["ST_IDLE"]))
    checks.append((f"runs 0 and idle over {WATCH_WORDS} word clocks",
                   later["runs"] == 0 and later["state"] == C["ST_IDLE"] and later["busy"] == 0
                   and len(codes) >= WATCH_WORDS))
    checks.append(("no calibration word after the reset", calibrating == 0))
    checks.append(("register settings kept", after == before))
    checks.append(("no bus errors", not sim.bus_errors))
    sim.stop()
    judge(sim, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def apb_reset_alone(dut):
    """J2: the APB reset alone on a tracking lane starts nothing; the codes stay, the loop tracks on."""
    sim = Slice(dut, corner_model("tt"), "apb_reset_alone")
    checks = []
    await trained(sim, checks)
    status = await read_status(sim)
    checks.append(("tracking after training", status["tracking"] == 1))
    tracked = len(sim.rows)
    await sim.words(WATCH_WORDS)
    before = watched_codes(sim, tracked)

    await hold_reset(sim, dut.presetn, words=4 * sim.pclk_ps // WCLK_PS)
    first = len(sim.rows)
    await sim.words(SNAPSHOT_WORDS)
    after_reset = await read_status(sim)
    await sim.words(WATCH_WORDS)
    later = await read_status(sim)
    after = watched_codes(sim, first)

    pi_before = [c.pi_code for c in before]
    pi_after = [c.pi_code for c in after]
    held = {(c.dtap, c.etap, c.trims) for c in before + after}
    calibrating = sum(c.cal for c in after)
    low, high = min(pi_before), max(pi_before)
    sim.record.update({"status_before": status, "status_after_reset": after_reset, "status_later": later,
                       "pi_codes_before": sorted(set(pi_before)), "pi_codes_after": sorted(set(pi_after)),
                       "taps_and_trims": [list(h[:2]) + list(h[2]) for h in held], "watched_words": len(after),
                       "calibration_words": calibrating})
    cocotb.log.info(f"{sim.name}: before the APB reset {status}, codes {sorted(set(pi_before))}; after it "
                    f"{after_reset}; {len(after)} words later {later}, codes {sorted(set(pi_after))}; "
                    f"taps and trims {held}; {calibrating} calibration words")
    for name, s in (("after the reset", after_reset), (f"over {WATCH_WORDS} word clocks", later)):
        checks.append((f"runs 1, done and tracking {name}",
                       s["runs"] == 1 and s["state"] == C["ST_DONE"] and s["tracking"] == 1 and s["busy"] == 0))
    checks.append(("PRBS7 still locked", later["locked"] == 1))
    checks.append(("no calibration word after the reset", calibrating == 0 and len(after) >= WATCH_WORDS))
    checks.append(("taps and trims unchanged", len(held) == 1))
    checks.append((f"interpolator code within a code of its tracked range {low}..{high}, "
                   f"at most {RANGE_LIMIT} codes peak to peak",
                   low - 1 <= min(pi_after) and max(pi_after) <= high + 1
                   and max(pi_after) - min(pi_after) <= RANGE_LIMIT))
    checks.append(("no bus errors", not sim.bus_errors))
    sim.stop()
    judge(sim, checks)


async def one_round_cal(dut, name, pclk_ps):
    """A calibration that nulls every sampler in its first dithering round, from idle, then from
    done at each of CAL_PHASES phases (pclk cycles of delay) against the status snapshots; the C
    code must report each passed."""
    step = corner_model("tt").trim_mv_per_code
    # thresholds through zero half-way between trim t and t + 1: the dither reverses at every step
    offsets = offsets_from_trims(ONE_ROUND_TRIMS, step) - step / 2
    model = corner_model("tt", offsets_mv=offsets, noise_mv=ONE_ROUND_NOISE_MV)
    sim = Slice(dut, model, name, pclk_ps=pclk_ps)
    await sim.start()
    fw = sim.firmware()
    checks = []
    calls = []
    one_round = one_round_words(await sim.apb.read(CAL_CFG))
    sim.record["one_round_words"] = one_round
    for n in range(CAL_PHASES + 1):
        key = "from idle" if n == 0 else f"from done, {n - 1} pclk later"
        await ClockCycles(dut.pclk, max(n - 1, 0))
        result = await sim.call(fw.calibrate)
        entry = sim.note_result(result, f"calibration {n}")
        calls.append({"call": key, "error": entry["error_name"], "state": entry["state_name"],
                      "took_words": result.took[0], "runs": result.runs, "polls": result.polls})
        cocotb.log.info(f"{sim.name}: calibration {key}: {entry['error_name']}, took {result.took[0]} word clocks "
                        f"({entry['took_us'][0]} us), runs {result.runs}, {result.polls} polls")
        checks.append((f"calibration {key} passed", result.error == 0 and result.state == C["ST_DONE"]
                       and result.fail_mask == 0))
        checks.append((f"calibration {key} in one dithering round ({one_round} word clocks)",
                       0 < result.took[0] <= one_round))
        checks.append((f"calibration {key} trims", list(result.trim) == ONE_ROUND_TRIMS))
    sim.record["apb_clock_ps"] = sim.pclk_ps
    sim.record["calls"] = calls
    checks.append(("runs counted every start", [c["runs"] for c in calls] == list(range(1, CAL_PHASES + 2))))
    checks.append(("no bus errors", not sim.bus_errors))
    sim.stop()
    judge(sim, checks)


# J3: the calibration is busy for one_round_words (72 word clocks, 144 ns, on
# the default setup). The status snapshot's handshake takes three pclk
# cycles, 120 ns at 25 MHz, so there a status read always shows it busy; at
# 10 MHz the busy time can fall between two snapshots, and only the run
# counter shows that the start was taken.
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def one_round_cal_at_25mhz(dut):
    await one_round_cal(dut, "one_round_cal_at_25mhz", APB_25MHZ_PS)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def one_round_cal_at_10mhz(dut):
    await one_round_cal(dut, "one_round_cal_at_10mhz", APB_10MHZ_PS)
