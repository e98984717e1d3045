"""Top level on a synthetic slice: calibration, its failures, tap forcing, a whole training"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import regmap
from drivers import PCLK_NS, Apb, SliceClocks
from pkg_fields import parameters
from slice_model import SyntheticSlice

P = parameters()
FLIPS = [20.3, 33.7, 40.5, 25.2, 31.6, 45.6, 12.4, 50.2]


def outputs(dut):
    trim = int(dut.trim.value)
    return {"cal": int(dut.cal.value), "pi_code": int(dut.pi_code.value), "dtap": int(dut.dtap.value),
            "etap": int(dut.etap.value), "trim": [(trim >> (6 * j)) & 63 for j in range(8)]}


class Bench:
    """Clocks, APB and the synthetic slice driving rx from the logic's outputs."""

    def __init__(self, dut, lane):
        self.dut, self.lane = dut, lane
        self.clocks = SliceClocks(dut.ck2, dut.wclk)
        cocotb.start_soon(Clock(dut.pclk, PCLK_NS, unit="ns").start())
        self.apb = Apb(dut)
        self.words = 0
        self.watchers = []
        dut.rx.value = 0

    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        cocotb.start_soon(self._record())
        cocotb.start_soon(self._drive())
        await Timer(100, unit="ns")

    async def _record(self):
        while True:
            await RisingEdge(self.dut.wclk)
            await ReadOnly()
            out = outputs(self.dut)
            self.lane.record(out)
            self.words += 1
            for watcher in self.watchers:
                watcher(out)

    async def _drive(self):
        stream = [0] * 64
        while True:
            await FallingEdge(self.dut.ck2)
            cycle = self.clocks.rising % 4
            if cycle == 0:
                data, edge = self.lane.word()
                stream = []
                for i in range(32):
                    stream += [(data >> i) & 1, (edge >> i) & 1]
            self.dut.rx.value = sum(bit << m for m, bit in enumerate(stream[16 * cycle:16 * cycle + 16]))

    async def status(self):
        word = await self.apb.read(regmap.address("status"))
        return {name: regmap.field("status", name, word) for name in regmap.registers()["status"][1]}

    async def finish(self, limit_us=40):
        """Polls status until the sequencer is idle again (bounded)."""
        for _ in range(int(limit_us * 1000 / 200)):
            await Timer(200, unit="ns")
            s = await self.status()
            if not s["busy"]:
                return s
        raise AssertionError(f"still busy after {limit_us} us")

    async def trims(self):
        low = await self.apb.read(regmap.address("trim_lo"))
        high = await self.apb.read(regmap.address("trim_hi"))
        return [((low if j < 4 else high) >> (8 * (j % 4))) & 63 for j in range(8)]

    async def took(self):
        return [await self.apb.read(regmap.address(f"step[{n}].took")) for n in range(5)]


@cocotb.test()
async def cal_converges(dut):
    """Calibration alone: every sampler ends within a code of its flip point, no failure."""
    bench = Bench(dut, SyntheticSlice(FLIPS))
    await bench.begin()
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1, cal_only=1))
    s = await bench.finish()
    trims = await bench.trims()
    took = await bench.took()
    mask = await bench.apb.read(regmap.address("cal_result"))
    dut._log.info(f"status {s}; trims {trims}; flips {FLIPS}; took {took[0]} word clocks ({took[0] * 2 / 1000:.3f} us)")
    assert s["state"] == P["ST_DONE"] and s["code"] == P["CODE_OK"] and s["cal_failed"] == 0 and mask == 0
    for trim, flip in zip(trims, FLIPS):
        assert abs(trim - flip) <= 1.0, f"trim {trim} for a flip at {flip}"
    assert took[0] <= 250, "calibration over its 0.5 us"


@cocotb.test()
async def cal_out_of_range(dut):
    """Two samplers beyond the trim range: the step times out, their mask bits and "calibration failed";
    they keep the trims they had (mid-scale from reset), the others take their calibrated codes (J4)."""
    flips = list(FLIPS)
    flips[3] = 70.0
    flips[6] = -6.0
    bench = Bench(dut, SyntheticSlice(flips))
    await bench.begin()
    await bench.apb.write(regmap.address("step[0].timeout"), 300)
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1, cal_only=1))
    s = await bench.finish()
    mask = await bench.apb.read(regmap.address("cal_result"))
    took = await bench.took()
    trims = await bench.trims()
    dut._log.info(f"status {s}; fail mask {mask:08b}; took {took[0]}; trims {trims}")
    assert s["state"] == P["ST_FAILED"] and s["code"] == P["CODE_CAL_FAILED"]
    assert s["failed_state"] == P["ST_CAL"] and s["cal_failed"] == 1
    assert mask == (1 << 3) | (1 << 6)
    assert took[0] == 300
    assert trims[3] == 32 and trims[6] == 32
    for j in (0, 1, 2, 4, 5, 7):
        assert abs(trims[j] - flips[j]) <= 1.0, f"trim {trims[j]} for a flip at {flips[j]}"


@cocotb.test()
async def cal_forces_taps_to_zero(dut):
    """Taps are zero while cal = 1 and come back afterwards (here from the forced codes)."""
    bench = Bench(dut, SyntheticSlice(FLIPS))
    await bench.begin()
    seen = {"cal_words": 0, "taps_in_cal": set()}

    def watch(out):
        if out["cal"]:
            seen["cal_words"] += 1
            seen["taps_in_cal"].add((out["dtap"], out["etap"]))

    bench.watchers.append(watch)
    await bench.apb.write(regmap.address("force_codes"), regmap.word("force_codes", pi_code=9, dtap=7, etap=11))
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", force=1))
    await Timer(100, unit="ns")
    before = outputs(dut)
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", force=1, cal_only=1, start=1))
    s = await bench.finish()
    await Timer(100, unit="ns")
    after = outputs(dut)
    dut._log.info(f"taps before {before['dtap']}/{before['etap']}, in {seen['cal_words']} calibration words "
                  f"{sorted(seen['taps_in_cal'])}, after {after['dtap']}/{after['etap']}; status {s}")
    assert (before["dtap"], before["etap"]) == (7, 11)
    assert seen["cal_words"] > 0 and seen["taps_in_cal"] == {(0, 0)}
    assert (after["dtap"], after["etap"]) == (7, 11)
    assert s["code"] == P["CODE_OK"]


@cocotb.test()
async def whole_training(dut):
    """Reset to PRBS7 lock on the synthetic slice: every step passes within 5000 word clocks,
    the code, tap and data trims where the slice puts them."""
    shift = (3, -2, 0, 4)
    lane = SyntheticSlice(FLIPS, shift=shift, centre=23, best_tap=6)
    bench = Bench(dut, lane)
    await bench.begin()
    codes = []
    bench.watchers.append(lambda out: codes.append(out["pi_code"]))
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1))
    s = await bench.finish()
    took = await bench.took()
    trims = await bench.trims()
    code_word = await bench.apb.read(regmap.address("codes"))
    pi_code = regmap.field("codes", "pi_code", code_word)
    dtap = regmap.field("codes", "dtap", code_word)
    tap_result = await bench.apb.read(regmap.address("tap_result"))
    centre = await bench.apb.read(regmap.address("centre"))
    spans = [(centre >> (8 * k)) & 63 for k in range(4)]
    total = sum(took)
    dut._log.info(f"status {s}; took {took} = {total} word clocks ({total * 2 / 1000:.2f} us)")
    dut._log.info(f"pi_code {pi_code} (eye centres 23 and 55), dtap {dtap} (best 6), eye codes "
                  f"{regmap.field('tap_result', 'eye_codes', tap_result)}; data trims {trims[0::2]} "
                  f"against {[round(FLIPS[2 * k] + shift[k], 1) for k in range(4)]}; spans {spans}")
    assert s["state"] == P["ST_DONE"] and s["code"] == P["CODE_OK"] and s["locked"] == 1
    assert total <= 5000
    assert abs((pi_code - 23 + 16) % 32 - 16) <= 1, "the code is off the eye centres, one UI apart"
    assert abs(dtap - 6) <= 1
    for k in range(4):
        assert abs(trims[2 * k] - (FLIPS[2 * k] + shift[k])) <= 1.5, f"D{k} trim {trims[2 * k]}"


async def stuck(dut, level):
    bench = Bench(dut, SyntheticSlice(FLIPS, stuck=level))
    await bench.begin()
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1))
    s = await bench.finish()
    dut._log.info(f"stuck at {level}: {s}")
    assert s["state"] == P["ST_FAILED"] and s["code"] == P["CODE_NO_TRANSITIONS"]
    assert s["failed_state"] == P["ST_CDR"] and s["locked"] == 0


@cocotb.test()
async def stuck_zero_fails(dut):
    """Stuck-0 data ends in "no transitions", never a lock."""
    await stuck(dut, 0)


@cocotb.test()
async def stuck_one_fails(dut):
    """Stuck-1 data ends in "no transitions", never a lock."""
    await stuck(dut, 1)


@cocotb.test()
async def recalibration_keeps_training(dut):
    """Calibration repeated after training (R4): taps at zero while cal = 1, then the taps
    as before, the code within the tracking loop's dither of a code, and the centred data
    trims as before, within a code."""
    shift = (3, -2, 0, 4)
    bench = Bench(dut, SyntheticSlice(FLIPS, shift=shift))
    await bench.begin()
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1))
    s = await bench.finish()
    assert s["state"] == P["ST_DONE"], f"training did not finish: {s}"
    trained = await bench.trims()
    codes = await bench.apb.read(regmap.address("codes"))
    taps_in_cal = set()
    bench.watchers.append(lambda out: taps_in_cal.add((out["dtap"], out["etap"])) if out["cal"] else None)
    await bench.apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1, cal_only=1))
    s = await bench.finish()
    again = await bench.trims()
    codes_again = await bench.apb.read(regmap.address("codes"))
    dut._log.info(f"trained trims {trained}, after calibration again {again}; taps in calibration "
                  f"{sorted(taps_in_cal)}; codes {codes:#06x} then {codes_again:#06x}; status {s}")
    assert s["state"] == P["ST_DONE"] and s["code"] == P["CODE_OK"]
    assert taps_in_cal == {(0, 0)}
    taps = [(regmap.field("codes", "dtap", c), regmap.field("codes", "etap", c)) for c in (codes, codes_again)]
    pi_codes = [regmap.field("codes", "pi_code", c) for c in (codes, codes_again)]
    assert taps[1] == taps[0]
    assert abs((pi_codes[1] - pi_codes[0] + 32) % 64 - 32) <= 1, f"interpolator code {pi_codes[0]} then {pi_codes[1]}"
    for j in range(8):
        assert abs(again[j] - trained[j]) <= 1, f"sampler {j}: {trained[j]} then {again[j]}"
