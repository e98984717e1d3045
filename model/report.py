"""Codes, margins and eyes over the aggressor sweep"""

from dataclasses import dataclass

import numpy as np

from . import budget
from .cdr import Trainer, tap_search
from .lane import AGGRESSOR_SEED, PRBS7_PERIOD, prbs7
from .pda import BER_TARGET, OFFSET_MV, RJ_PS_RMS, PeakDistortion

SKEW_STEPS = 8     # plan (R1): the aggressor's phase over one UI
EDGE_TAP = 0       # edge samplers keep their reset tap code


@dataclass
class PhaseResult:
    skew_ui: float
    tap: int
    code: int
    lock_ps: float
    margins: budget.Margins
    pda_eye_mv: float
    pda_eye_input_mv: float
    trainer: Trainer


def pda_eyes(lane, tap, skew_ui, code):
    """Worst-case eye of the four data samplers at a code: summer output and input."""
    s = lane.sampler_offsets(lane.char.code_time(code))
    peak = PeakDistortion(lane, tap, skew_ui, s=s)
    return float(peak.eye_output().min()), float(peak.eye_input().min())


def evaluate_phase(lane, skew_ui, spacings=None, lock_offset_ps=None, codes=None):
    """One aggressor phase: the model's own codes, or codes given as (interpolator code, tap)."""
    trainer = Trainer(lane, skew_ui)
    if codes is None:
        choice = tap_search(trainer, lane.char.sigma_v, EDGE_TAP)
        code, tap, lock_ps = choice.lock.code, choice.tap, choice.lock.lock_ps
    else:
        code, tap = codes
        lock_ps = trainer.lock(tap, EDGE_TAP).lock_ps
    peak = PeakDistortion(lane, tap, skew_ui)
    if spacings is None and not lane.char.spreads:
        # codes only: the mismatch-free spacings deduct nothing, the same at every phase
        spacings = lane.char.spacing
    margins = budget.margins(lane, peak, code, lane.char.sigma_v, spacings, lock_offset_ps)
    output, inner = pda_eyes(lane, tap, skew_ui, code)
    return PhaseResult(skew_ui=skew_ui, tap=tap, code=code, lock_ps=lock_ps,
                       margins=margins, pda_eye_mv=output, pda_eye_input_mv=inner, trainer=trainer)


def worst_phase(results):
    """The phase with the smallest margin on either side; ties go to the smaller PDA eye."""
    return min(results, key=lambda r: (min(r.margins.left_ui, r.margins.right_ui), r.pda_eye_mv))


def evaluate(lane, skew_steps=SKEW_STEPS, progress=None, skews=None, spacings=None, lock_offset_ps=None,
             codes=None):
    results = []
    for skew in ([step / skew_steps for step in range(skew_steps)] if skews is None else skews):
        results.append(evaluate_phase(lane, skew, spacings, lock_offset_ps, codes))
        if progress:
            progress(f"aggressor at {skew:.3f} UI: tap {results[-1].tap}, code {results[-1].code}")
    return worst_phase(results), results


def report_lines(lane, skew_steps=SKEW_STEPS, progress=None, skews=None, spacings=None, lock_offset_ps=None,
                 codes=None):
    """The report; skews, spacings, a lock offset and codes given by a lane narrow it to that lane."""
    worst, results = evaluate(lane, skew_steps, progress, skews, spacings, lock_offset_ps, codes)
    char = lane.char
    with_margins = char.spreads or spacings is not None
    a = prbs7(PRBS7_PERIOD, AGGRESSOR_SEED)
    model_eye, _ = lane.eye(worst.code, worst.tap, EDGE_TAP, worst.skew_ui, a=a)
    lock = worst.trainer.lock(worst.tap, EDGE_TAP)
    slope = worst.trainer.vote_slope(lock, worst.tap, EDGE_TAP)
    terms = worst.margins.budget
    lines = [
        "# sieslice model: peak distortion on the characterisation's pulses"
        + (f" (corner {char.corner})" if char.corner else ""),
        f"# error rates are estimates: worst-case victim and aggressor patterns, Gaussian voltage noise "
        f"{char.sigma_v:g} mV rms at the summer input, {RJ_PS_RMS:g} ps rms random jitter, "
        f"residual offset {OFFSET_MV:g} mV at its worse sign",
        "# margins at the lock code -1 and +1 (worst), data-phase error deducted (the converter duty is inside it), "
        + ("the lock allowance deducted each side; " if lock_offset_ps is None else
           "shifted by the lane's measured lock offset; ")
        + "budget terms in ps per side, rj and noise inside the bathtub, offset in volts",
        f"pi_code = {worst.code}",
        f"dfe_tap = {worst.tap}",
        f"edge_tap = {EDGE_TAP}",
        f"aggressor_skew_ui = {worst.skew_ui:.3f}",
        f"margin_left_ui = {worst.margins.left_ui:.3f}",
        f"margin_right_ui = {worst.margins.right_ui:.3f}",
        f"model_eye_mv = {model_eye:.1f}",
        f"pda_eye_mv = {worst.pda_eye_mv:.1f}",
        f"pda_eye_input_mv = {worst.pda_eye_input_mv:.1f}",
        f"timing_eye_ui = {worst.margins.width_ps / lane.UI:.3f}",
        f"budget_rj_ps = {terms.rj_ps:.2f}",
        f"budget_noise_ps = {terms.noise_ps:.2f}",
        f"budget_offset_ps = {terms.offset_ps:.2f}",
        f"budget_dither_ps = {terms.dither_ps:.2f}",
        f"budget_phase_ps = {terms.phase_ps:.2f}",
        f"budget_duty_ps = {terms.duty_ps:.2f}",
        f"budget_lock_ps = {terms.lock_ps:.2f}",
        f"vote_slope_per_ps = {slope:.4f}",
        f"lock_ps = {lock.lock_ps:.2f}",
        f"ber_target = {BER_TARGET:g}",
        f"noise_mv_rms = {char.sigma_v:g}",
        f"rj_ps_rms = {RJ_PS_RMS:g}",
        f"offset_mv = {OFFSET_MV:g}",
    ]
    if codes is not None:
        lines.insert(3, f"# codes given: interpolator code {codes[0]} and tap {codes[1]}, not the model's own search; "
                        "the vote slope and lock_ps are the model's lock at that tap")
    if char.previous is None:
        lines.insert(3, "# model_eye_mv reads the summer's transfer at tap code 0 and trim 32: the file holds no "
                        "transfers after a one and a zero (the lane bench's model eye reads them)")
    if worst.margins.width_ps < 0:
        lines.insert(3, "# the estimated 1e-12 timing eye is closed at the lock code")
    if np.isfinite(char.superposition_error):
        lines.append(f"superposition_error_mv = {char.superposition_error:g}")
    for r in results:
        tag = f"{round(1000 * r.skew_ui):03d}"
        lines.append(f"skew_{tag}_margin_ui = {min(r.margins.left_ui, r.margins.right_ui):.3f}")
        lines.append(f"skew_{tag}_pda_eye_mv = {r.pda_eye_mv:.1f}")
    if not with_margins:
        # codes only: no clock spreads, so nothing of the margins is printed
        lines = [line for line in lines if not line.startswith(
            ("margin_", "budget_phase", "budget_duty", "budget_lock", "# margins"))]
        lines = [line if not (line.startswith("skew_") and "_margin_ui" in line) else
                 line.replace("_margin_ui", "_margin_before_spreads_ui") for line in lines]
        lines.insert(2, "# codes only: the file holds no clock mismatch seeds, so no margins are read")
    return lines, worst, results
