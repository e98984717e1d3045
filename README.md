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

## Before you start

You need ngspice 45 with the ASAP7 models (OSDI BSIM-CMG) under `PDK_ROOT`, xschem 3.4,
Tcl 8.6, Python 3.11 and GNU make. `make venv` installs the Python packages named in
`requirements.txt` (numpy, scipy, matplotlib, pytest) into `.venv`. `signoff`, the
project's sign-off command, comes with the project's machines; nothing in this repository
wraps or replaces it. Every simulation sets `num_threads=1` and runs one ngspice a core;
`SIESLICE_WORKERS` (default 4) sets how many a bench runs side by side.

| command | what you get | time on this machine (8 cores, shared) |
|---|---|---|
| `make test` | the netlists and every test | about 1 min |
| `make blocks CORNER=ss` | the blocks' characterisation and the model's codes and margins | about 10 min |
| `make lane CORNER=tt` | the whole transistor lane: calibration, 128 checked bits, eye, energy, the model's figures | about 30 min |
| `make deck-tx_tb CORNER=ss` | one block bench at one corner | seconds to 6 min |
| `.ci/run` | everything, then `signoff run` | about an hour |

## Results

Figures come from the schematic netlists (nothing is extracted on this kit). The lane
carries 10 mV sigma threshold mismatch on every device from the header's fixed seed; the
blocks' small decks are mismatch-free except the clock path's seeds 1 to 4. ngspice's
devices are silent in transient, so a PRBS run proves no error rate: it gives the bits it
checked. An error rate or margin from the model is an estimate with 0.3 ps rms of random
jitter, the summer's stated voltage noise and the specification's 12 mV of residual
offset. Block figures are in the datasheet (`doc/datasheet.md`).

The lane figures are from standalone runs of the `lane` bench
(`tclsh benches/sieslice.tcl lane --corner C`) at commit 66f9207, the same command that
signoff runs; the margins are the model's (commit 5c454ce) on the characterisation those
runs made.

| figure | tt | ss | ff | requirement |
|---|---|---|---|---|
| PRBS7 at 16 Gb/s, whole transistor lane, on the model's codes | 0 errors in 132 bits | 0 in 135 | 0 in 136 | 0 errors in ≥ 127 bits |
| model's codes: interpolator / data tap / edge tap / neighbour's phase | 28 / 15 / 0 / 0 UI | 30 / 13 / 0 / 0 UI | 25 / 15 / 0 / 0.125 UI | |
| summer eye at the regeneration instant, four samplers pooled | 133.9 mV | 125.2 mV | 129.5 mV | ≥ 40 mV at ss |
| the same, each data sampler | 186–295 mV | 168–263 mV | 186–292 mV | |
| eye at the regeneration pair's input (sp − sn) | 468.6 mV | 402.3 mV | 486.1 mV | |
| timing margin, left / right, at 1e-12 (model) | 0.361 / 0.262 UI | 0.312 / 0.202 UI | 0.340 / 0.289 UI | ≥ 0.15 UI each |
| model's eye at the summer output against the lane's | 741 mV, 454 % off | 582 mV, 365 % off | 820 mV, 533 % off | within 20 %; **not met** |
| lock point against the model's (edge votes) | −1.10 ps | −1.42 ps | +0.45 ps | ≤ 2.5 ps (own row) |
| calibration: samplers reversing at least twice | 8 of 8 | 8 of 8 | 8 of 8 | every sampler (own row) |
| worst edge sampler off its data midpoint | 1.08 ps | 1.04 ps | 1.99 ps | ≤ 1 ps (own row); **not met** |
| energy per bit | 0.241 pJ/bit | 0.192 pJ/bit | 0.308 pJ/bit | ≤ 0.6 pJ/bit at tt |
| pad mid-level against vref | +4.1 mV | +8.3 mV | +2.7 mV | |
| whole-lane transient of the bench | 14.925 ns | 14.925 ns | 14.925 ns | ≤ 15 ns |

The tt energy splits into driver 0.026, termination 0.144, samplers 0.022, clock path
0.042 and retimer 0.006 pJ/bit. The return loss is from the `pad` bench in a whole `.ci/run` on a clean clone of commit
3c42670: 13.15 / 11.66 / 14.14 dB at tt / ss / ff (≥ 10 dB), with 27.2 / 26.1 / 29.9 fF of
receiver beside the pad, and 11.64 dB at ss with every wire load doubled; the 12 dB stretch
bar is missed at ss.

The 20 Gb/s stretch row is not measured: the blocks bench's summer decks stop at a 200 ps
clock period (design failures). The rows with every wire load doubled are run by signoff
and not repeated here.

Two figures are not met and stand in `signoff/pending`. The model's eye at the summer
output is far above the lane's: op − on changes by 10 to 20 mV a picosecond at the
regeneration instant, and at the trained tap code the tap's late charge pulls the ones
toward zero, which the model's static transfer, measured at tap code 0, does not hold.
The edge samplers sit up to 2 ps off their data midpoints in the lane's own mismatch,
from interpolator and converter mismatch at the trained code (0.02 to 0.07 ps without
mismatch). The interpolator, offset and logic rows are not built yet. The planted circuit slip
(`tests/faults/driver_resistor_decade.patch`, the driver's series resistor a decade small)
fails the right margin at ss, but at tt the blocks bench stops on it, which is no catch,
so it stands in `signoff/pending` as a listed miss.

## How the lane finds its codes

The lane bench takes its codes from the model. It runs the blocks' small decks
(`characterise`): the pulses at the summer input through the transistor driver, package
and receiver with its clocks running, the summer's transfer, tap worth and aperture, and
the clock path's code-to-time table and its spacings over mismatch seeds. Then
`python -m model report` gives the interpolator code where the qualified edge votes
balance, the tap code with the widest eye, and the neighbour's worst phase of a sweep over
one UI. One continuous run of at most 15 ns of whole lane follows: the calibration through
the real pass switch with the line driven (successive approximation, then one-code
dithering), and at a pause the calibrated trims, the model's taps and the pass switch
closed, then 128 checked bits of PRBS7. No search runs. The checker compares every data bit
with the bits sent under one alignment shared by the four data samplers and a fixed sign
(op − on > 0 is a one). The model is described in `doc/model.md`; the RTL training replaces
the model's codes in a later milestone.

The eye plot below is drawn by the checker (`--png`, as `make lane` does) from the tt lane
bench's waveforms in a `.ci/run` on a clean clone of commit 3c42670: the pad over two UI,
and op − on of the four data samplers from their sampling clock. The ones peak about 7 ps
after the clock and are falling fast at the regeneration instant, about 19 ps after it,
which is the model-match failure described above.

![eye at tt](doc/eye_tt.png)

## Set-up

```
make lane                    # the lane at tt: errors, eye, energy, and doc/eye_tt.png
make blocks                  # the blocks' characterisation at CORNER (default tt), then the model
make cases                   # the characterisation at tt, ss and ff into tests/cases/char_<corner>.json
make bathtub                 # the model's bathtub at tt from tests/cases/char_tt.json into doc/bathtub_tt.png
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
holds an error, fails. When your deck draws mismatch over seeds, set each seed with
`setseed N` before its `mc_source` and give the deck no `.option seed`: the runner then
leaves the header's `.option seed` out, because ngspice keeps a deck's first
`.option seed` over every `setseed`.

`signoff` is a tool this project needs; it is on the project's machines. Only a last
line of SIGNOFF PASS from `signoff run signoff/sieslice.toml` is signed off; SIGNOFF
OPEN means every failure is on the list in `signoff/pending`.
