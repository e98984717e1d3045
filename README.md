# sieslice

sieslice is die-to-die PHY IP for an accelerator chiplet: a 16 Gb/s single-ended
receive slice and its SST driver, across 25 mm of organic package, on ASAP7 at
0.70 V ±5 %, 0 to 100 °C. The receiver has a 50 Ω termination to VDD and eight
quarter-rate charge-steering samplers (four data, four edge), each with one DFE tap
and a 6-bit offset trim. A forwarded 8 GHz clock is rotated by two phase
interpolators that share one code, converted to CMOS, and divided into eight 4 GHz
phases. TSPC flip-flops retime the decisions and demultiplex them to sixteen bits
at 2 GHz.

```
 PRBS ─► tx_driver ─► 25 mm coupled package (5 dB at 8 GHz, FEXT −25 dB) ─► pad ─► rx_term (50 Ω to VDD)
         SST 50 Ω      40 Ω bump+via and 150 fF pad at each die              │
                       neighbour: own driver, supply, termination and PRBS  │
 vref 0.75·VDD ───────────────────────────────────────────────┐              │
                                                                ▼              ▼
                    rx_sampler ×8: pass switch ─► rx_summer (DFE tap, trim) ─► rx_regen ─► rx_srlatch
 8 GHz I Q Ib Qb ─► pi_core ×2 ─► pi_c2c ×2 ─► div8ph ─► clkbuf ×8 ─► p0..p7 (4 GHz)
                    rx_retime: clkbuf ×8, tspc_dff stages and div2_tspc ─► o0..o15 at 2 GHz (serial order)
```

Leaf cells are xschem schematics in `cells/` (netlisted by `cells/netlist.tcl`); the
levels above them are SPICE in `lane/`; the package model is `lane/pkg.sp`. The
benches are `benches/sieslice.tcl`, with Python for the numbers. The levels in
`lane/behav/` are the models the lane was first closed on; they are not part of the IP
and signoff never runs them.

## Results

Figures come from the schematic netlists (nothing is extracted on this kit), with
10 mV sigma threshold mismatch on every device from the header's fixed seed in the lane.
Each names the run that made it; the block figures are in the datasheet
(`doc/datasheet.md`). ngspice's devices are silent in transient, so a PRBS run proves
no error rate: it gives the bits it checked.

| figure | value | requirement | run |
|---|---|---|---|
| PRBS7 at 16 Gb/s, whole transistor lane | 0 errors in 128 checked bits at tt, ss and ff | 0 errors in ≥ 127 bits at every corner | `lane` bench in the CI `signoff run` of commit 8ca8363 (codes from its own search: interpolator 59 / 0 / 55 and tap 9 / 10 / 8 at tt / ss / ff) |
| summer eye at the regeneration instant | 291 mV tt, 196 mV ss, 348 mV ff | ≥ 40 mV at ss | same |
| energy per bit, tt | 0.246 pJ/bit: driver 0.026, termination 0.154, samplers 0.019, clock path 0.042, retimer 0.006 | ≤ 0.6 | same |
| pad mid-level against vref | +1.8 mV tt, +4.9 mV ss, +1.2 mV ff | | same |
| offset calibration, tt: trims / reversals in 4 dithering steps | 19, 0, 8, 41, 52, 12, 23, 21 / 0, 0, 0, 1, 0, 0, 0, 1 | every sampler reverses (design review, F2) | same; **not met** |
| return loss at the pad to 8 GHz | 13.36 dB tt, 11.69 dB ss, 14.19 dB ff | ≥ 10 dB | `pad` bench in the same run |
| receiver capacitance beside the pad | 29.5 fF tt, 26.5 fF ss, 30.5 fF ff | ≤ 60 fF at ss | same |
| stretch: PRBS7 at 20 Gb/s, tt | 0 errors in 128 bits, eye 225 mV | 0 errors | `lane` bench in the same run |
| stretch: wires doubled (cwire 0.3 fF) | ss: 0 errors, eye 237 mV, return loss 11.67 dB; tt: 0.2525 pJ/bit | 0 errors, ≥ 40 mV, ≥ 10 dB, ≤ 0.6 | same |
| stretch: return loss ≥ 12 dB | 11.69 dB at ss | ≥ 12 dB | same; **missed** |
| trace loss at 8 GHz (25 mm) | 4.99 dB | 5 dB | `python benches/channel.py report`, tt |
| FEXT at 8 GHz, trace | −24.98 dB | −25 dB | same |
| whole channel loss at 8 GHz (bumps, pads) | 5.51 dB | | same |

Not met or not built yet, each listed in `signoff/pending`: the interpolator, offset,
model and logic rows. The lane's own offset calibration does not yet null: after the
successive approximation, its four steps of one-code dithering give two reversals on one
sampler of the eight at ss and at ff and on none at tt, and sampler 1 ends at code 0
with its decision unchanged, beyond the trim range. The cause lies in the regeneration pair and SR latch (design failures,
`doc/failures.md`); the lane is error-free with these trims because its eye is wide.

The lane bench takes its codes from the model: it runs the blocks' small decks
(`characterise`), then `python -m model report`, and uses the interpolator code, the data
and edge tap codes and the neighbour's worst phase that it prints. One continuous run of
at most 15 ns of whole lane follows: the calibration through the real pass switch with the
line driven (successive approximation, then one-code dithering), and at a pause the
calibrated trims, the model's taps and the pass switch closed, then 128 checked bits of
PRBS7. The checker compares every data bit with the bits sent under one alignment shared
by the four data samplers and a fixed sign; the eye is the worst one minus the worst zero
at each bit's regeneration instant, at the summer output and at the regeneration pair's
input. The figures in the table above come from the earlier bench, whose codes came from
its own search.

The eye plot below is from a standalone `make lane` run at tt of commit d537a2e, before
the calibration's read-out and dithering changed (trims 15, 0, 12, 39, 56, 8, 19, 19;
eye 305 mV, 0 errors in 128 bits); it has not been redrawn since.

![eye at tt](doc/eye_tt.png)

## Set-up

```
make lane                    # the lane at tt: errors, eye, energy, and doc/eye_tt.png
make blocks                  # the blocks' characterisation at CORNER (default tt), then the model
make cases                   # the characterisation at tt, ss and ff into tests/cases/char_<corner>.json
make deck-tx_tb CORNER=ss    # one block bench (benches/tx_tb.sp) at one corner
make clock                   # the clock path in its lane load, with its phase spacings
make test                    # the tests
```

The block benches are plain ngspice decks in `benches/`. You run one with
`make deck-NAME CORNER=C`, or with `tclsh benches/sieslice.tcl deck benches/NAME.sp
--corner C [key=value ...]`. The runner takes the corner from
`signoff/sieslice.limits.toml`, as signoff would hand it to a bench, and builds the
run in `build/bench/NAME/C/`: the corner header, the leaf netlists, and the deck with
its `lane/` levels given by absolute path. It prints the deck's figures, the lines
`name = value` that the deck echoes. A key=value on the command line (or in
`DECK_ARGS`) becomes a `.param` after the circuit, so it wins over the deck's own
defaults. Each run reuses its folder, so you run one deck at one corner at a time.

When you write a deck, give it a title line and its circuit, and take vdd, rfac, cfac,
cwire, gbps and the temperature from the header: the runner refuses a deck that sets
them, includes anything but a `lane/` level, or loops over corners. End its control
section with `echo sieslice run complete`; a run whose log lacks that line, or
holds an error, fails.

### The blocks bench

`make blocks CORNER=ss` runs the small decks that characterise the blocks for the
peak-distortion model, side by side (`SIESLICE_WORKERS` of them at a time, default 4),
writes `char.json` in `build/bench/blocks/ss/` and then runs `python -m model report` on
it. Every deck starts from power-up, as the lane does, and is mismatch-free except the
clock path's mismatch seeds:

- pulses: the transistor driver, the package and the whole receiver with its clocks
  running. You get the victim's and the aggressor's single-bit pulses as the difference
  of a step run and a baseline run, taken at the pad against the reference (the summer
  input at DC; the sampler's own kickback on its gin node belongs to the summer's
  transfer). The step's tail past the full runs (0.8 ns) comes from the driver and
  package alone, offset to meet the full run. A run of the bits 1101 checks the sum of
  the pulses (superposition).
- summer: a pair of rx_samplers on one phase pair, each the other's tap input, each q on
  a retimer flop, input through 25 ohm onto a die pad. You get op - on at the
  regeneration instant for the interface's input levels, the threshold shift at each tap
  code, and the sampling window from input steps placed across it. The noise is stated
  from the summer's capacitances, not simulated; `noise_source` in `char.json` says how.
- clock path: p0's edge at code 0 and the eight spacings from the pulse baseline, the
  code-dependent part from the clock path alone (one 8 GHz period a code), and the
  spacings and converter duty of the receiver alone on mismatch seeds 1 to 4.

Each figure printed names its part: `pulse_*`, `gain_small`, `tap_*`, `aperture_*`,
`code_*`, `spacing_*`, `seed_*`; `blocks_wall_s` and `blocks_cpu_min` give the cost.

The cases in `tests/cases/` are from one `make cases` run with three workers on a machine
shared with other work (load about 8 on 8 cores):

| figure | tt | ss | ff |
|---|---|---|---|
| pulse cursor, mV (ps after launch) | 252.9 (251) | 223.5 (271) | 274.7 (238) |
| first post-cursor h1, mV | 41.3 | 43.7 | 29.9 |
| aggressor pulse peak, mV | -21.0 | 17.6 | -25.4 |
| zero / one level, mV | -168.0 / 175.0 | -155.7 / 166.1 | -177.6 / 183.8 |
| step within 1 mV after, ns | 2.48 | 2.12 | 2.97 |
| superposition error 1101, mV: anywhere / at sampling instants | 6.5 / 0.8 | 10.2 / 3.6 | 16.8 / 3.5 |
| summer gain at the origin | 6.18 | 5.16 | 6.54 |
| tap, mV a code | 2.31 | 2.40 | 2.38 |
| aperture after the clock, ps; window FWHM, ps | 6.5; 16.7 | 8.0; 21.6 | 5.4; 14.1 |
| noise, mV rms (stated) | 0.82 | 1.01 | 0.75 |
| code step, ps (INL, ps) | 1.951 (2.16) | 1.949 (1.31) | 1.950 (2.55) |
| phase spacings, ps, mismatch-free | 26.3-36.2 | 24.8-37.6 | 27.0-35.5 |
| worst edge sampler off its data midpoint, ps | 4.97 | 6.41 | 4.25 |
| converter duty over seeds 1-4, % | 48.2-50.6 | 47.3-50.4 | 48.2-50.6 |
| wall, s; CPU, min | 565; 26.9 | 465; 22.9 | 468; 21.4 |

The spacings show the unequal phase loads of the retimer and the 2 GHz divider (finding
G9). At ss the converter duty still moves 0.38 % a period at the end of the seed runs.
The pulse is derived from a rising step, and the driver's falling edge is not its mirror:
that is the superposition error on the edges.

`signoff` is a tool this project needs; it is on the project's machines. Only a last
line of SIGNOFF PASS from `signoff run signoff/sieslice.toml` is signed off; SIGNOFF
OPEN means every failure is on the list in `signoff/pending`.
