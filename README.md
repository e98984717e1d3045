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

The codes of the lane run come from the bench's own search, not from the logic: it
calibrates the eight samplers through the real pass switch with a successive
approximation and one-code dithering, estimates the interpolator step and the DFE tap
from the calibration run's pad waveform, and tries the two codes either side of the
estimate with the neighbour at half a UI and aligned. The RTL training will replace this
search.

The eye plot below is from a standalone `make lane` run at tt of commit d537a2e, before
the calibration's read-out and dithering changed (trims 15, 0, 12, 39, 56, 8, 19, 19;
eye 305 mV, 0 errors in 128 bits); it has not been redrawn since.

![eye at tt](doc/eye_tt.png)

## Set-up

```
make lane                    # the lane at tt: errors, eye, energy, and doc/eye_tt.png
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

`signoff` is a tool this project needs; it is on the project's machines. Only a last
line of SIGNOFF PASS from `signoff run signoff/sieslice.toml` is signed off; SIGNOFF
OPEN means every failure is on the list in `signoff/pending`.
