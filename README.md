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

You need these on your machine before the first command:

| tool | used for |
|---|---|
| ngspice 45, with the ASAP7 kit under `PDK_ROOT` (the benches load `$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi` and the kit's model cards) | every analog bench |
| xschem 3.4 | netlisting the leaf schematics in `cells/` |
| Tcl 8.6 (`tclsh`), GNU make, a C compiler | the bench scripts, the targets, the C training code |
| Python 3.11 | the model, the bench arithmetic, the tests (`make venv` puts `requirements.txt` into `.venv`) |
| Verilator 5, Icarus Verilog 13, Yosys with read_slang | the logic's lint, simulation and synthesis |
| OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and KLayout | the logic's flow on ASAP7 and its layout picture |
| `signoff` | the project's sign-off command |

`signoff` comes with the project's machines, as do the simulators, OpenROAD and the kit;
nothing in this repository wraps or replaces it. Only a last line of SIGNOFF PASS from
`signoff run signoff/sieslice.toml` is signed off. `.ci/run` checks that every tool is
there before it starts. Every simulation sets `num_threads=1` and runs one ngspice a core;
`SIESLICE_WORKERS` (default 4) sets how many a bench runs side by side. Start with
`make venv` and `make test`; then any target below. Every plot in `doc/` is written by the
make target named beside it.

| command | what you get | time on this machine (8 cores, shared) |
|---|---|---|
| `make venv`, `make test` | the Python packages; the netlists and every test, on 8 workers | about 1 min each |
| `make blocks CORNER=ss` | the blocks' characterisation and the model's codes and margins | about 4 min |
| `make lane CORNER=tt` | the whole transistor lane: calibration, the RTL's training, 128 checked bits, eye, energy, the model's figures, and `doc/eye_tt.png`; at ss also the vote-order run | about 18 min alone (28.3 CPU-minutes at ss with the vote-order run: `signoff sim ... lane --corner ss` on the working tree on commit be9a13f), 19 to 21 min beside the other benches (24.5 / 29.1 / 24.9 CPU-minutes at tt / ss / ff, the `.ci/run` of commit 705e83a) |
| `make deck-tx_tb CORNER=ss` | one block bench at one corner | seconds to 6 min |
| `make pi CORNER=ss` | the interpolator's phase over its 64 codes, INL and DNL | about 2.5 min |
| `make offset CORNER=ss` | 32 samplers calibrated, their thresholds before and after trim, and five samplers at forced trims with the tap on | 20 to 22 min beside the other benches on 4 workers (10.8 / 13.7 / 12.2 CPU-minutes at tt / ss / ff, the `.ci/run` of commit 705e83a) |
| `make sampler-wires CORNER=ss` | the sampler's benches with its own wire loads doubled (`doc/wires.md`) | about 44 min |
| `make wires2x WIRES2X_RUN="…" WIRES2X_SWEEP_RUN="…"` | the whole lane with every wire doubled at ss and tt side by side, then `doc/wires_table.md` beside a signoff run's values (`make wires2x-table` writes the table again) | about 17 min, 24 to 26 CPU-minutes a lane (`make wires2x` on a clean clone of commit c14b007) |
| `make seeds CORNER=ss` | the clock path over mismatch seeds 1–4: converter duty, spacings | about 2 min |
| `make logic` | the slice logic trained by the C code against the model of each corner, its lock points, aborts, resets, slow APB clocks and mission-mode drift, and the reset test | about 2 min (101 s wall, 116 CPU-seconds on the working tree on commit dbd18be) |
| `make trace` | one training at tt traced from the RTL's signals, into `doc/training_trace.png` | about 1 min |
| `make flow`, `make layout-png` | the logic through ORFS on ASAP7 with its slacks and violations; its routed layout into `doc/layout_logic.png` | about 23 min on 3 threads (53 CPU-minutes: `signoff sim ... flow`, run 2 in design failures); seconds |
| `make rtl-lint`, `make rtl-synth`, `make rtl-test` | the logic's lint (Verilator, Yosys), its synthesis, its cocotb unit tests and the Icarus reset test | 15 s to 3 min |
| `make regmap`, `make fw` | the register block, C header and `doc/registers.md` from `regmap/sieslice.rdl`; the C training code | seconds |
| `make bathtub`, `make channel` | `doc/bathtub_tt.png` from the model at tt; the package's loss and `doc/channel_loss.png` | seconds |
| `make crossed` | each block's bench once at the crossed corners, into `doc/crossed.md` | several hours |
| `make drift` | the model's lock code from `blocks` at tt over temperature and supply, the drift mission mode must follow, into its section of `doc/crossed.md` | about 20 min on 2 workers (five runs of 4 min, 7 to 8 CPU-minutes each) |
| `make crossed-vref` | the lane on the RTL's codes at ss and ff with the reference held at 0.525 V, into its section of `doc/crossed.md` | about 36 min on 2 workers (two lanes of 17.5 and 18.5 min, 31.4 and 26.2 CPU-minutes, one after the other; run side by side on commit dbd18be) |
| `.ci/run` | everything, then `signoff run` | 40.5 min and 290 CPU-minutes on commit 705e83a (8 cores, nothing else running) |

## Results

Figures come from the schematic netlists (nothing is extracted on this kit). The lane
carries 10 mV sigma threshold mismatch on every device from the header's fixed seed; the
blocks' small decks are mismatch-free except the clock path's seeds 1 to 4. ngspice's
devices are silent in transient, so a PRBS run proves no error rate: it gives the bits it
checked. An error rate or margin from the model is an estimate with 0.3 ps rms of random
jitter, the summer's stated voltage noise and the specification's 12 mV of residual
offset. Block figures are in the datasheet (`doc/datasheet.md`); the crossed corners are
in `doc/crossed.md`.

The figures in both tables are from the `.ci/run` on a clean clone of commit 705e83a (empty
HOME, 2026-12-23, 40.5 min and 290 CPU-minutes on 8 cores, exit 1 with SIGNOFF FAIL on the
lane's lock offset at tt, which `signoff/pending` did not yet hold), read from its bench logs
at each corner; `doc/rows.md` has every row at every corner from it. The
whole lane runs at a 1 ps maximum step and the other small decks at 2 ps; the offset bench
holds 2 ps (1.5 ps at ff) in each period's evaluation window and lets the step grow between
(the datasheet, Offsets over the mismatch set). The blocks' margins deduct the 2.5 ps lock
allowance on each side.

| figure | tt | ss | ff | requirement |
|---|---|---|---|---|
| PRBS7 at 16 Gb/s, whole transistor lane, on the RTL's codes | 0 errors in 134 bits | 0 in 134 | 0 in 129 | 0 errors in ≥ 127 bits |
| RTL's codes: interpolator / data tap / edge tap | 1 / 5 / 0 | 3 / 4 / 0 | 60 / 3 / 0 | |
| the model's own search: interpolator / data tap; neighbour's worst phase | 33 / 15; 0.125 UI | 35 / 15; 0.25 UI | 28 / 12; 0.125 UI | |
| RTL's calibration on the model against the lane's own trims | within 1 code | within 1 code | within 1 code | ≤ 1 code (own row) |
| data samplers' centring (D0–D3), codes from calibration | 0, 0, 0, 0 | 0, 0, 1, 0 | 0, 0, 0, 0 | |
| summer eye at the regeneration instant, four samplers pooled | 438.0 mV | 405.9 mV | 484.1 mV | ≥ 40 mV at ss |
| the same, each data sampler | 478–508 mV | 441–484 mV | 536–562 mV | |
| model's eye at the lane's codes and trims, against the lane's | 387.1 mV, 11.6 % off | 337.6 mV, 16.8 % off | 455.6 mV, 5.9 % off | within 20 % |
| eye at the regeneration pair's input (sp − sn) | 409.5 mV | 342.0 mV | 448.0 mV | |
| timing margin, left / right, at 1e-12 (model, `blocks`, the model's codes) | 0.321 / 0.244 UI | 0.289 / 0.155 UI | 0.327 / 0.268 UI | ≥ 0.15 UI each |
| the lane's own: at the RTL's codes, its phase error and lock offset taken | 0.344 / 0.282 UI | 0.217 / 0.262 UI | 0.330 / 0.329 UI | |
| lock point against the model's (edge votes) | 2.511 ps | 0.466 ps | 1.125 ps | ≤ 2.5 ps (own row); **not met** at tt |
| vote order through the RTL, 8 codes below / above (RTL, model: early − late) | not run | +18, +18 / −19, −19 | not run | one-sided, the model's sign (own row, at ss) |
| calibration: samplers reversing at least twice | 8 of 8 | 8 of 8 | 8 of 8 | every sampler (own row) |
| worst edge sampler off its data midpoint | 1.17 ps | 1.25 ps | 1.15 ps | ≤ 1 ps (own row); **not met** |
| summer's op − on over ±5 ps around the instant, mean one / zero | 7.1 / 6.0 % | 9.0 / 10.3 % | 6.5 / 4.6 % | ≤ 10 % (review L2); **not met** at ss |
| phase rise / fall at their worst, tail clear after evaluation starts | 10.3 / 7.2 ps, 0.10 ps | 13.8 / 9.1 ps, 0.43 ps | 8.6 / 6.3 ps, −0.09 ps | overlap ≤ 1 ps at ss (review L4) |
| latch nodes and outputs over VDD / under ground | 30.5 / 43.8 mV | 26.3 / 32.8 mV | 32.1 / 47.6 mV | ≤ 50 mV (review L3) |
| energy per bit | 0.242 pJ/bit | 0.194 pJ/bit | 0.309 pJ/bit | ≤ 0.6 pJ/bit at tt |
| pad mid-level against vref | +4.3 mV | +9.2 mV | +3.6 mV | |
| whole-lane transient of the bench: checked run, vote-order run | 14.925 ns | 14.925, 7.425 ns | 14.925 ns | ≤ 15 ns a run |

| block figure | tt | ss | ff | requirement | bench |
|---|---|---|---|---|---|
| interpolator INL, 64 codes, at the clock drive of the datasheet's Pins and ports | 6.46° | 4.63° | 7.62° | ≤ 15° at ss | `pi` |
| sampler offset after trim, worst of 32 | 4.25 mV | 4.75 mV | 3.25 mV | ≤ 12 mV | `offset` |
| the same at tap code 15 | 11.0 mV | 10.25 mV | 13.75 mV | | `offset` |
| sampler offset before trim, worst of 32 | 30.75 mV | 30.25 mV | 31.75 mV | reported | `offset` |
| tap code 15's reach, in % of the main cursor (needed) | 31.9 (15.9) | 39.2 (19.8) | 30.1 (12.3) | ≥ 30 (review J7) | `blocks` |
| clock to settled latch, 5–10 mV input | 36.1 ps | 48.5 ps | 28.6 ps | ≤ 50 ps at ss (review J6) | `blocks` |
| return loss up to 8 GHz | 13.38 dB | 11.75 dB | 14.26 dB | ≥ 10 dB | `pad` |

signoff runs the interpolator bench at ss alone; its tt and ff figures are standalone runs
at a 1 ps step named in the datasheet. The centring keeps each data sampler at its
calibrated null wherever its eye reaches past the trim range (review finding L1), so every
data threshold sits within a code of its null, and the pooled eye is the four samplers'
worst one against their worst zero at those nulls. Since the sampler repair (the
datasheet, Sampler) the eyes are about twice as tall as before (120.7 mV at ss on commit
c14b007), the RTL's tap search picks taps 3 to 5, and the model's eye runs below the lane's.
The same run met every doubled-wire row at ss (margins 0.283 / 0.154 UI, residual offset
5.25 mV, INL 5.11°, return loss 11.69 dB), missed the 12 dB return-loss stretch row at ss
(11.75 dB), and caught all four planted slips (the right margin at −0.104 / −0.188 /
−0.563 UI at tt / ss / ff, the INL at 32.95°, 14 logic tests failing, and the flow stopped
after its floorplan at −14.56 ns of setup slack). It did not measure the 20 Gb/s stretch
row: at that rate the blocks bench stops because the repaired summer's tap table does not
rise with the code (it was met before the repair, 0 errors in 135 bits). The whole lane with
every wire doubled was last swept on commit c14b007, before the repair (`make wires2x`,
the datasheet's Wire loads); it was not rerun on the repaired sampler.

Open figures stand in `signoff/pending`. The edge samplers sit up to 1.25 ps off their data
midpoints at ss in the lane's own mismatch, from interpolator and converter mismatch at the
trained code (0.02 to 0.07 ps without mismatch); the converter's duty over seeds misses the
plan's 50 ± 1 % after three attempts, and the model deducts the measured spread. The
logic's routed flow is judged in signoff's run like the lane (Slice logic).
Four planted slips are checked by signoff: the driver's series resistor a decade small
(`tests/faults/driver_resistor_decade.patch`, fails the right margin), one interpolator
unit ten times wide (`tests/faults/pi_unit_decade.patch`, fails the INL row at ss), the
phase detector's vote sign flipped (`tests/faults/logic_vote_sign.patch`, fails the logic's
tests), and the retimer's input budget given in percent in the flow's constraints
(`tests/faults/flow_budget_percent.patch`, fails the flow's setup row).

## Slice logic

The logic (`rtl/`, described in `doc/logic.md`) trains the slice: offset calibration with
the taps at zero, bang-bang clock recovery, the tap search with the loop frozen, the
data-driven centring and PRBS7 lock. The C code in `fw/` runs each step through the
registers alone. After training the slice stays in mission mode: the loop keeps running
around the trained centre, so the interpolator code follows drift with temperature and
supply, with a lost-lock flag and count. The `logic` bench trains it against the bit-level
model of each corner's committed characterisation: reset to PRBS7 lock in 3.097 / 2.817 /
2.977 µs at tt / ss / ff, 3.097 µs at the slowest case (row: ≤ 10 µs; on the defaults'
time-outs no training can take more than 9.5 µs from its start), calibration time-outs
reported with their masks, 200 of 200 seeded lock points locked within 323 word clocks, a
40 ps drift over 50 µs followed with no error, aborts and single resets that leave the
trims and the trained lane as they were, and 0 of 23 cases failing (the `logic` bench in
the `.ci/run` on a clean clone of commit c14b007; the datasheet lists every case). The C
code bounds each wait by the time-outs you programme, recognises its start by a run
counter, and refuses a start or new settings while the sequencer is busy (`doc/logic.md`,
Training code). The register map
is `doc/registers.md` (PeakRDL, `make regmap`), and `doc/training_trace.png` (`make trace`)
shows one training at tt against time.

The logic goes through the kit's stock OpenROAD flow on ASAP7 (`flow/`, the `flow` bench):
synthesis at the slow corner, timing repaired at the slow and the fast corner with a 5 %
derate, routed. The `flow` bench runs in signoff's configuration on 3 threads. It meets
setup by +73.4 / +156.4 ps and hold by +52.6 / +17.1 ps at the slow / fast corner, with no
routing, antenna or electrical violation, in 21,049 cells and 2661.2 µm² (the `.ci/run` on
a clean clone of commit c14b007; 27.3 min and 54.9 CPU-minutes beside the other benches in
the one of commit 705e83a;
alone, `signoff sim signoff/sieslice.toml flow` took 22.6 min and 53.1 CPU-minutes). The
datasheet's Logic layout gives its runs. `make layout-png` draws the routed block into
`doc/layout_logic.png`.

## How the lane gets its codes

The lane bench runs the whole transistor lane in one ngspice run in pipe mode, beside the
blocks' small decks and a Verilator build of the logic. The run starts from power-up at
the logic's reset codes (interpolator code 0, taps 0) and calibrates its eight samplers
through the real pass switch with the line driven: a successive approximation over the
six trim bits, then four steps of one-code dithering. Meanwhile the small decks
(`characterise codes`) measure the pulses at the summer input through the transistor
driver, package and receiver with its clocks running, the summer's transfer, tap worth and
aperture, its transfers after a one and after a zero at tap codes 8 and 15 and at trims 16,
32 and 48, and the clock path's code-to-time table. They skip the clock's mismatch seeds,
because the lane measures its own phases. `python -m model report --codes-only` then gives
the neighbour's worst phase of a sweep over one UI, and the model's own codes for
comparison.

The run pauses twice. After the successive approximation the aggressor moves to the
model's worst phase (the bench sources it at each phase of the sweep and selects one), and
the dithering follows. After the dithering `benches/rtl_codes.py` trains the RTL: the C
training code drives `sieslice_logic` in Verilator from reset through its APB port, against
the bit-level lane model of this run's small decks, with each model sampler's offset set so
that the lane's own calibrated trim nulls it. The RTL's interpolator code, data and edge tap
codes and all eight trims, with its centring of the data samplers, go into the run, the pass
switch closes, and 128 checked bits of PRBS7 follow. No search runs in transistors. The
bench prints the RTL's calibration trims against its own (row: within one code) and each
data sampler's centring shift. The checker compares every data bit with the bits sent under
one alignment shared by the four data samplers and a fixed sign (op − on > 0 is a one).
After the run the model gives its eye at the lane's codes and trims, each data threshold as
far off its calibrated null as the centring put it, and its margins at the RTL's codes with
the lane's own measured phase error deducted and its lock offset moving room between the
sides. The model is described in `doc/model.md`, the logic in `doc/logic.md`.

Beside the checked bits, at ss alone and at the nominal rate and wire load, a second run of
the whole lane (7.4 ns) starts from power-up on the trained trims and taps, samples 8 codes
below the trained code, then 8 codes above it. It runs at one corner because the vote order
is the logic's wiring of the retimer's outputs, which changes with the corner only if a
retimer delay slips a decision by a 2 GHz edge, and those delays are longest at ss. The sixteen retimer outputs at each 2 GHz edge of both
runs go through the RTL's own deserialiser and phase detector (`rtl/deser.sv` and
`rtl/bbpd.sv` in Icarus, `tb/vote_replay.sv`). The RTL's early and late counts must equal a
plain decode of the same words in every word, and either side of the trained code they must
be one-sided with the model's sign for the same code and bits, beyond what random votes
give (own row `r2_vote_order`). An edge sample one 4 GHz cycle late against its data fails
it, though the data check and a balanced vote would both pass (`tests/test_lane_check.py`).

The eye plot below is drawn by the checker (`--png`, as `make lane` does) from the tt lane
bench's waveforms (the `.ci/run` on a clean clone of commit 705e83a, redrawn from its run
folder): the pad over two UI, and op − on of the four data samplers from their sampling
clock. Since the sampler repair the tail kick stops the summer about 8 ps after the clock
at tt, so op − on stays flat through the regeneration instant, about 15 ps after it. Each
data threshold sits at its calibrated null.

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
OPEN means every failure is on the list in `signoff/pending`. `signoff run
signoff/sieslice.toml --release` judges the release bars, where nothing may be open: a row
on the pending list fails there. Its last run, on a second clean clone of commit 23075cf alone on
the 8 cores after that commit's `.ci/run` (2026-12-22, 34.6 min), ended SIGNOFF FAIL (exit 1):
spec 24 of 25 items passed, with `edge_offset` failing at 2.03 ps at ff against 1 ps, as in
CI, and faults 4 of 4 caught. The other rows in `signoff/pending` (the converter's duty, the
summer's noise, the split rails, the flow's and the offset bench's own CPU targets and the
open review findings) are the project's own and are not judged by it.
