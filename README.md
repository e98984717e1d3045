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
Tcl 8.6, Python 3.11, GNU make, a C compiler, Verilator 5, Icarus Verilog 13 and Yosys
with read_slang. `make venv` installs the Python packages named in
`requirements.txt` (numpy, scipy, matplotlib, pytest, PeakRDL, cocotb) into `.venv`. `signoff`, the
project's sign-off command, comes with the project's machines; nothing in this repository
wraps or replaces it. Every simulation sets `num_threads=1` and runs one ngspice a core;
`SIESLICE_WORKERS` (default 4) sets how many a bench runs side by side.

| command | what you get | time on this machine (8 cores, shared) |
|---|---|---|
| `make test` | the netlists and every test, on 8 workers | about 30 s |
| `make blocks CORNER=ss` | the blocks' characterisation and the model's codes and margins | about 4 min |
| `make lane CORNER=tt` | the whole transistor lane: calibration, 128 checked bits, eye, energy, the model's figures | about 27 min |
| `make deck-tx_tb CORNER=ss` | one block bench at one corner | seconds to 6 min |
| `make pi CORNER=ss` | the interpolator's phase over its 64 codes, INL and DNL | about 2.5 min |
| `make offset CORNER=ss` | 32 samplers calibrated, their thresholds before and after trim | 6 to 10 min |
| `make seeds CORNER=ss` | the clock path over mismatch seeds 1–4: converter duty, spacings | about 2 min |
| `make logic` | the slice logic trained by the C code against the model of each corner, and the reset test | about 90 s |
| `make rtl-lint`, `make rtl-synth`, `make rtl-test` | the logic's lint (Verilator, Yosys), its synthesis, its cocotb unit tests and the Icarus reset test | 15 s to 3 min |
| `make regmap`, `make fw` | the register block, C header and register table from `regmap/sieslice.rdl`; the C training code | seconds |
| `make crossed` | each block's bench once at the crossed corners, into `doc/crossed.md` | several hours |
| `.ci/run` | everything, then `signoff run` | 55 min (clean clone of commit 83d583f) |

## Results

Figures come from the schematic netlists (nothing is extracted on this kit). The lane
carries 10 mV sigma threshold mismatch on every device from the header's fixed seed; the
blocks' small decks are mismatch-free except the clock path's seeds 1 to 4. ngspice's
devices are silent in transient, so a PRBS run proves no error rate: it gives the bits it
checked. An error rate or margin from the model is an estimate with 0.3 ps rms of random
jitter, the summer's stated voltage noise and the specification's 12 mV of residual
offset. Block figures are in the datasheet (`doc/datasheet.md`); the crossed corners are
in `doc/crossed.md`.

The figures below are from one `.ci/run` on a clean clone of commit 18c84a6 (empty HOME,
SIGNOFF OPEN, exit 0, 66.5 min): the `lane`, `blocks`, `offset`, `pad` and `pi` benches
that signoff runs at each corner. The small decks run at a 2 ps maximum step and the whole
lane at 1 ps. The blocks' margins deduct the 2.5 ps lock allowance on each side.

| figure | tt | ss | ff | requirement |
|---|---|---|---|---|
| PRBS7 at 16 Gb/s, whole transistor lane, on the model's codes | 0 errors in 132 bits | 0 in 135 | 0 in 136 | 0 errors in ≥ 127 bits |
| model's codes: interpolator / data tap / edge tap / neighbour's phase | 28 / 15 / 0 / 0.125 UI | 29 / 14 / 0 / 0 UI | 25 / 15 / 0 / 0.125 UI | |
| summer eye at the regeneration instant, four samplers pooled | 133.8 mV | 110.9 mV | 129.5 mV | ≥ 40 mV at ss |
| the same, each data sampler | 186–292 mV | 153–250 mV | 186–292 mV | |
| model's eye at the lane's codes and trims, against the lane's | 127.0 mV, 5.1 % off | 125.0 mV, 12.8 % off | 129.4 mV, 0.1 % off | within 20 % |
| eye at the regeneration pair's input (sp − sn) | 468.8 mV | 392.3 mV | 486.1 mV | |
| timing margin, left / right, at 1e-12 (model) | 0.310 / 0.231 UI | 0.273 / 0.180 UI | 0.296 / 0.250 UI | ≥ 0.15 UI each |
| the lane's own: its phase error and lock offset taken instead | 0.327 / 0.288 UI | 0.305 / 0.236 UI | 0.334 / 0.258 UI | |
| lock point against the model's (edge votes) | −1.25 ps | −0.77 ps | +0.95 ps | ≤ 2.5 ps (own row) |
| calibration: samplers reversing at least twice | 8 of 8 | 8 of 8 | 8 of 8 | every sampler (own row) |
| worst edge sampler off its data midpoint | 1.08 ps | 0.97 ps | 1.99 ps | ≤ 1 ps (own row); **not met** |
| energy per bit | 0.241 pJ/bit | 0.193 pJ/bit | 0.308 pJ/bit | ≤ 0.6 pJ/bit at tt |
| pad mid-level against vref | +4.3 mV | +8.2 mV | +2.7 mV | |
| whole-lane transient of the bench | 14.925 ns | 14.925 ns | 14.925 ns | ≤ 15 ns |

| block figure | tt | ss | ff | requirement | bench |
|---|---|---|---|---|---|
| interpolator INL, 64 codes | 6.46° | 4.70° | 7.62° | ≤ 15° at ss | `pi` |
| sampler offset after trim, worst of 32 | 4.25 mV | 4.25 mV | 4.75 mV | ≤ 12 mV | `offset` |
| the same at tap code 15 | 7.75 mV | 8.75 mV | 4.0 mV | | `offset` |
| sampler offset before trim, worst of 32 | 28.2 mV | 28.0 mV | 27.7 mV | reported | `offset` |
| return loss up to 8 GHz | 13.14 dB | 11.66 dB | 14.14 dB | ≥ 10 dB | `pad` |

signoff runs the interpolator bench at ss alone; its tt and ff figures are standalone runs
at a 1 ps step named in the datasheet. The same run met the 20 Gb/s stretch row (0 errors
in 134 bits, eye 129.5 mV at tt) and every doubled-wire row at ss (0 errors in 135 bits,
eye 114.2 mV, margins 0.267 / 0.153 UI, residual offset 6.75 mV, INL 5.21°, return loss
11.64 dB; energy 0.248 pJ/bit at tt), missed the 12 dB return-loss stretch row at ss
(11.66 dB), and caught both planted slips (the right margin at −0.09 / −0.09 / −0.56 UI at
tt / ss / ff, and the INL at 32.94°).

Open figures stand in `signoff/pending`. The edge samplers sit up to 2 ps off their data
midpoints at ff in the lane's own mismatch, from interpolator and converter mismatch at the
trained code (0.02 to 0.07 ps without mismatch); the converter's duty over seeds misses the
plan's 50 ± 1 % after three attempts, and the model deducts the measured spread. The
lane does not yet run on the codes the RTL finds, and the logic's flow is not built yet.
Three planted slips are checked by signoff: the driver's series resistor a decade small
(`tests/faults/driver_resistor_decade.patch`, fails the right margin), one interpolator
unit ten times wide (`tests/faults/pi_unit_decade.patch`, fails the INL row at ss), and the
phase detector's vote sign flipped (`tests/faults/logic_vote_sign.patch`, fails the logic's
tests).

## Slice logic

The logic (`rtl/`, described in `doc/logic.md`) trains the slice: offset calibration with
the taps at zero, bang-bang clock recovery, the tap search with the loop frozen, the
data-driven centring and PRBS7 lock. The C code in `fw/` runs each step through the
registers alone. The `logic` bench trains it against the bit-level model of each corner's
committed characterisation: reset to PRBS7 lock in 2.677 µs at tt, ss and ff (row: ≤ 10 µs),
calibration time-outs reported with their masks, and 0 of 15 cases failing (`signoff sim
signoff/sieslice.toml logic` at commit ac31d62; the datasheet lists every case).

## How the lane finds its codes

The lane bench takes its codes from the model. It runs the blocks' small decks
(`characterise codes`): the pulses at the summer input through the transistor driver,
package and receiver with its clocks running, the summer's transfer, tap worth and
aperture, its transfers after a one and after a zero at tap codes 8 and 15, and the clock
path's code-to-time table. It skips the clock's mismatch seeds, because the lane measures
its own phases. The same transfers at trims 16 and 48, which only the model eye after the
run reads, run beside the whole lane. Then `python -m model report --codes-only` gives
the interpolator code where the qualified edge votes balance, the tap code with the widest
eye, and the neighbour's worst phase of a sweep over one UI. One continuous run of at most 15 ns of whole lane follows: the calibration through
the real pass switch with the line driven (successive approximation, then one-code
dithering), and at a pause the calibrated trims, the model's taps and the pass switch
closed, then 128 checked bits of PRBS7. No search runs. The checker compares every data bit
with the bits sent under one alignment shared by the four data samplers and a fixed sign
(op − on > 0 is a one). After the run the model gives its eye at the lane's codes and its
data samplers' calibrated trims, and its margins at the lane's codes with the lane's own
measured phase error deducted and its lock offset moving room between the sides. The model
is described in `doc/model.md`; the RTL training replaces the model's codes in a later
milestone.

The eye plot below is drawn by the checker (`--png`, as `make lane` does) from the tt lane
bench's waveforms in a `.ci/run` on a clean clone of commit 3c42670: the pad over two UI,
and op − on of the four data samplers from their sampling clock. The ones peak about 7 ps
after the clock and are falling fast at the regeneration instant, about 19 ps after it,
which is why the model reads the summer's transfers at the lane's own tap code and trims
(design failures).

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
