# Peak-distortion model

The model in `model/` predicts the receiver's timing margins, its eye at the summer output
and the codes that the CDR and the tap search will settle on. It works on what the
`blocks` bench measures at one corner and writes into `char.json`: the victim and aggressor
pulses at the summer input, the summer's static transfer and tap table, and the clock
path's code-to-time table with its spacings over mismatch seeds. Error rates from the model
are estimates, and every figure it prints comes from the model.

## Running it

Run the commands from the repository root with the project's virtual environment.

```
python -m model report CHAR.json                               # codes, margins, eyes, budget
python -m model report CHAR.json --skew-steps 8 --png bathtub.png
python -m model eye CHAR.json --code 27 --tap 9 --skew 0.75    # eye at codes you choose
python -m model eye CHAR.json --code 27 --tap 9 --skew 0.75 --trims 18,15,21,41   # and trims
python -m model bathtub CHAR.json --png bathtub.png
python -m model report CHAR.json --codes-only                  # a file without clock seeds: codes, no margins
python -m model report CHAR.json --skew 0 --spacing-ps S0,...,S7 --lock-offset-ps -1.1   # a lane's own margins
python -m model report CHAR.json --skew 0.125 --code 59 --tap 10 --spacing-ps S0,...,S7 --lock-offset-ps -0.3
python -m model eye CHAR.json --code 59 --tap 10 --skew 0.125 --trims 29,27,31,32 --calibrated-trims 18,15,21,41
```

The lane bench's characterisation holds no clock mismatch seeds, so it asks for codes only
before its run. Its codes come from the RTL, not from the model's own search, so after the
run it gives the model the RTL's interpolator code and tap (`--code`, `--tap`, with the
aggressor phase it ran), its own eight phase spacings and its measured lock offset. The
model then reads the margins at those codes with the lane's phase error deducted and the
lock offset moving room from one side to the other (a lane that samples later than the
model has more room before its point). With `--code` and `--tap` the vote slope and
`lock_ps` are those of the model's lock at that tap.

Each command prints `name = value` lines and, for the report, comment lines starting with
`#` that state the assumptions. Progress goes to standard error. A missing, garbled or
inconsistent file stops the command with a message naming the key and a non-zero exit.

| figure | meaning |
|---|---|
| `pi_code` | interpolator code where the qualified edge votes balance |
| `dfe_tap` | tap code with the widest 1e-12 timing eye at its own lock code |
| `edge_tap` | edge samplers' tap code, left at its reset value 0 |
| `aggressor_skew_ui` | the aggressor phase of the sweep with the smallest margin |
| `margin_left_ui`, `margin_right_ui` | margin each side at an estimated 1e-12, worst of the lock code −1 and +1, clock spreads deducted |
| `model_eye_mv` | eye at the summer output on PRBS7 (data seed 0x7f, aggressor seed 0x35): the lowest one less the highest zero over the four data samplers, as the lane bench's `eye_mv`; `model_eye_dK_mv` is data sampler K's own |
| `pda_eye_mv`, `pda_eye_input_mv` | worst-case eye at the summer output and at its input at the same codes |
| `timing_eye_ui` | width of the 1e-12 timing eye at the lock code, before deductions |
| `budget_*_ps` | each budget term in ps per side (see below) |
| `vote_slope_per_ps` | slope of the mean qualified vote against time at the lock point (negative) |
| `lock_ps` | p0 time, in the code table's time base, where the votes balance |
| `skew_NNN_margin_ui`, `skew_NNN_pda_eye_mv` | the smaller margin and the PDA eye at each swept phase (NNN in thousandths of a UI) |

## What it computes

The summer input for victim bits b and aggressor bits a is the sum of their pulses,
`v(t) = zero_level + Σ b_k h(t − k·UI) + Σ a_k g(t − k·UI − skew·UI)`, where the pulses are
first weighted by the sampling aperture (a Gaussian with the file's `window_ps` as its full
width at half maximum). Data sampler Dk samples at p(2k) + `aperture_ps` and edge sampler Ek
at p(2k+1) + `aperture_ps`, with p0 taken from `code_ps` and the other phases from
`spacing_ps`. A sample is decided by the sign of the summer output, read from the summer
transfer at the input less the threshold. The DFE moves the threshold by `+tap_mv` after a
one and `−tap_mv` after a zero. An edge sampler takes its tap from the data decision 1.5 UI
before it.

The decisions use that threshold, but a data sampler's output level (op − on at the
regeneration instant) does not: the tap pair's charge and the trim's also move outputs that
the input pair has saturated, which a threshold shift on the code-0 transfer misses (it put
the model's eye at 4 to 6 times the lane's). The file therefore holds the transfer again at
tap codes 8 and 15 after a one and after a zero (`summer.previous`), and all of them at
trims 16, 32 and 48, each trim's offset removed as the lane's calibration (input at ref, taps
at 0) removes it. The model reads the tap's share of the output at the input from the
transfers after the previous decision, interpolated in the tap table between the measured
codes, and each data sampler's transfers at its trim, interpolated between the measured
trims. `python -m model eye CHAR.json ... --trims 18,15,21,41` takes the data samplers'
trims (D0..D3); without them every sampler is at 32. A file without `summer.previous` keeps
the threshold shift for the levels too.

A data sampler that the logic's centring moved off its calibrated code is no longer nulled:
its threshold sits τ(R) − τ(C) from its null, where R is the trim it runs at, C the one its
calibration found and τ the file's `summer.previous.offset_mv` (the mismatch-free summer's
threshold at each measured trim, linear between them and along the end segments beyond).
`--calibrated-trims` gives C; the model then moves each data sampler's threshold by that
much, in its decisions and in its output level, and prints the shifts
(`model_threshold_shift_dK_mv`). The same τ gives the bit-level lane model of the logic
bench its trim step, a line through the measured trims (1.90 / 2.24 / 1.59 mV a code at
tt / ss / ff in `tests/cases`), referred to the pad as the pulses are.

The bang-bang detector votes +1 (early) when an edge sample equals the data bit before it
and −1 (late) when it equals the bit after, only where the two data decisions differ. An
early vote asks for a higher code. The lock point is where the mean vote over the steady
PRBS7 falls through zero. Of the two such points in one rotation, the one nearest mid-range
is used. The tap search re-locks at every tap code and keeps the code with the widest timing
eye, the lower code on a tie.

The peak-distortion levels take the worst victim and aggressor pattern at each sampling
offset, with the first post-cursor reduced by the tap. The bathtub puts ones and zeros at
these levels, adds Gaussian voltage noise (`noise_mv_rms`) and moves the threshold by the
specification's 12 mV residual offset at its worse sign. It then spreads the result over
0.3 ps rms of random jitter. It is therefore an upper estimate of the error rate.

## Budget terms

| term | how it enters |
|---|---|
| `budget_rj_ps` | 0.3 ps rms jitter, inside the bathtub |
| `budget_noise_ps` | voltage noise, inside the bathtub, in volts |
| `budget_offset_ps` | 12 mV residual offset, applied in volts before the timing eye is read |
| `budget_dither_ps` | ±1 code of CDR dither: the margins are read at the lock code −1 and +1 through `code_ps`, so interpolator INL enters through the table |
| `budget_phase_ps` | worst data-phase error over the mismatch seeds, against the mean edge phase, deducted |
| `budget_duty_ps` | worst converter duty error over the seeds, as a share of the 8 GHz period; printed only, because the seed spacings are measured through the converters and already hold it |
| `budget_lock_ps` | the lock allowance, 2.5 ps, deducted on each side: the project's `lock_offset` row holds the lane's lock point within it of the model's; with a lane's measured offset, that offset instead, signed |

The first three are printed as the shift that each term alone causes in the edge of the
noise-free eye, on the worse side. The bathtub combines noise and jitter, so together they
cost less than the sum of their lines. The lock point's distance from the eye centre needs
no term, because the margins are measured from the lock point.

## Limits

The model assumes that the receiver is linear up to the summer input and that one summer
transfer, at the sampler's trim, serves all eight samplers. A sampler's mismatch enters only
as the offset that its trim cancels; the rest of it (the tap pair's own offset, a shifted
regeneration instant) is not in the file. The superposition check in the file (`superposition`)
is printed beside the figures. Split supply rails and a measured residual offset are not
part of the file, so the model carries the specification's 12 mV and no rail split. The
spacings over seeds are measured through the converters, so a converter's duty error
moves the phases that the spacings hold, and it is deducted once, inside the phase term.
