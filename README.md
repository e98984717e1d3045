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
| `make lane CORNER=tt` | the whole transistor lane: calibration, the RTL's training, 128 checked bits, eye, energy, the model's figures, and `doc/eye_tt.png`; at ss also the vote-order run | about 18 min alone (28.3 CPU-minutes at ss with the vote-order run: `signoff sim ... lane --corner ss` on the working tree on commit be9a13f), 21 to 23 min beside the other benches (26.4 / 31.3 / 27.2 CPU-minutes at tt / ss / ff, the `.ci/run` of commit c14b007) |
| `make deck-tx_tb CORNER=ss` | one block bench at one corner | seconds to 6 min |
| `make pi CORNER=ss` | the interpolator's phase over its 64 codes, INL and DNL | about 2.5 min |
| `make offset CORNER=ss` | 32 samplers calibrated, their thresholds before and after trim | 4.5 to 5.5 min on 3 workers (9.4 to 10.5 CPU-minutes a corner) |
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
| `.ci/run` | everything, then `signoff run` | 42.2 min and 315 CPU-minutes on commit c14b007 (8 cores, nothing else running) |

## Results

Figures come from the schematic netlists (nothing is extracted on this kit). The lane
carries 10 mV sigma threshold mismatch on every device from the header's fixed seed; the
blocks' small decks are mismatch-free except the clock path's seeds 1 to 4. ngspice's
devices are silent in transient, so a PRBS run proves no error rate: it gives the bits it
checked. An error rate or margin from the model is an estimate with 0.3 ps rms of random
jitter, the summer's stated voltage noise and the specification's 12 mV of residual
offset. Block figures are in the datasheet (`doc/datasheet.md`); the crossed corners are
in `doc/crossed.md`.

The figures in both tables are from the `.ci/run` on a clean clone of commit c14b007 (empty
HOME, 2026-12-22, SIGNOFF OPEN, exit 0, 42.2 min and 315 CPU-minutes on 8 cores), read from
its bench logs at each corner; `doc/rows.md` has every row at every corner from it. The
whole lane runs at a 1 ps maximum step and the other small decks at 2 ps; the offset bench
holds 2 ps (1.5 ps at ff) in each period's evaluation window and lets the step grow between
(the datasheet, Offsets over the mismatch set). The blocks' margins deduct the 2.5 ps lock
allowance on each side.

| figure | tt | ss | ff | requirement |
|---|---|---|---|---|
| PRBS7 at 16 Gb/s, whole transistor lane, on the RTL's codes | 0 errors in 133 bits | 0 in 134 | 0 in 135 | 0 errors in ≥ 127 bits |
| RTL's codes: interpolator / data tap / edge tap | 59 / 9 / 0 | 59 / 13 / 0 | 57 / 10 / 0 | |
| the model's own search: interpolator / data tap; neighbour's worst phase | 28 / 15; 0.125 UI | 29 / 14; 0 UI | 25 / 15; 0.125 UI | |
| RTL's calibration on the model against the lane's own trims | within 1 code | within 1 code | within 1 code | ≤ 1 code (own row) |
| data samplers' centring (D0–D3), codes from calibration | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | |
| summer eye at the regeneration instant, four samplers pooled | 238.9 mV | 120.7 mV | 234.6 mV | ≥ 40 mV at ss |
| the same, each data sampler | 310–437 mV | 178–254 mV | 295–418 mV | |
| model's eye at the lane's codes and trims, against the lane's | 249.8 mV, 4.6 % off | 142.7 mV, 18.2 % off | 259.2 mV, 10.5 % off | within 20 % |
| eye at the regeneration pair's input (sp − sn) | 494.6 mV | 394.6 mV | 514.0 mV | |
| timing margin, left / right, at 1e-12 (model, `blocks`, the model's codes) | 0.310 / 0.231 UI | 0.273 / 0.180 UI | 0.298 / 0.249 UI | ≥ 0.15 UI each |
| the lane's own: at the RTL's codes, its phase error and lock offset taken | 0.261 / 0.312 UI | 0.248 / 0.265 UI | 0.315 / 0.273 UI | |
| lock point against the model's (edge votes) | −0.19 ps | +0.44 ps | +1.13 ps | ≤ 2.5 ps (own row) |
| vote order through the RTL, 8 codes below / above (RTL, model: early − late) | not run | +18, +18 / −19, −19 | not run | one-sided, the model's sign (own row, at ss) |
| calibration: samplers reversing at least twice | 8 of 8 | 8 of 8 | 8 of 8 | every sampler (own row) |
| worst edge sampler off its data midpoint | 1.89 ps | 1.80 ps | 2.02 ps | ≤ 1 ps (own row); **not met** |
| energy per bit | 0.241 pJ/bit | 0.193 pJ/bit | 0.307 pJ/bit | ≤ 0.6 pJ/bit at tt |
| pad mid-level against vref | +4.6 mV | +8.7 mV | +2.8 mV | |
| whole-lane transient of the bench: checked run, vote-order run | 14.925 ns | 14.925, 7.425 ns | 14.925 ns | ≤ 15 ns a run |

| block figure | tt | ss | ff | requirement | bench |
|---|---|---|---|---|---|
| interpolator INL, 64 codes | 6.46° | 4.70° | 7.62° | ≤ 15° at ss | `pi` |
| sampler offset after trim, worst of 32 | 4.25 mV | 4.25 mV | 2.75 mV | ≤ 12 mV | `offset` |
| the same at tap code 15 | 7.5 mV | 8.75 mV | 4.0 mV | | `offset` |
| sampler offset before trim, worst of 32 | 28.15 mV | 27.95 mV | 27.65 mV | reported | `offset` |
| return loss up to 8 GHz | 13.14 dB | 11.66 dB | 14.14 dB | ≥ 10 dB | `pad` |

signoff runs the interpolator bench at ss alone; its tt and ff figures are standalone runs
at a 1 ps step named in the datasheet. The centring keeps each data sampler at its
calibrated null wherever its eye reaches past the trim range (review finding L1), so every
data threshold sits within a code of its null, and the pooled eye is the four samplers'
worst one against their worst zero at those nulls. The ss eye is lower than in earlier runs
(120.7 mV, against 210.4 mV on commit 23075cf) because the RTL's tap search now picks tap 13
there instead of 8: it picks the widest horizontal eye, which is flat over the upper tap
codes, and its probes now wait one word clock more for the output flops (the datasheet, The
lane on the RTL's codes). The same run met the 20 Gb/s stretch row on the
RTL's codes (0 errors in 135 bits, eye 130.8 mV at tt) and every doubled-wire row at ss
(margins 0.267 / 0.153 UI, residual offset 6.25 mV, INL 5.21°, return loss 11.64 dB),
missed the 12 dB return-loss stretch row at ss (11.66 dB), and caught all four planted
slips (the right margin at −0.089 / −0.086 / −0.562 UI at tt / ss / ff, the INL at 32.94°,
13 logic tests failing, and the flow stopped after its floorplan at −14.56 ns of setup
slack). The whole lane with every wire doubled is the recorded sweep `make wires2x`
(0 errors in 136 bits, eye 205.5 mV and model match 10.97 % at ss on tap 9, 0.248 pJ/bit
at tt: `make wires2x` on a clean clone of commit c14b007, 17.2 min and 50.3 CPU-minutes;
the datasheet's Wire loads). At 20 Gb/s the
RTL's calibration on the model lands up to 5 codes from the lane's own: the summer's tap
table at that rate reads −9.8 mV at tap code 0 (the previous decision still moves the
threshold), so the model's samplers hold their last decision during calibration. The lane
itself calibrated every sampler and ran error-free.

Open figures stand in `signoff/pending`. The edge samplers sit up to 2 ps off their data
midpoints at ff in the lane's own mismatch, from interpolator and converter mismatch at the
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
a clean clone of commit c14b007: 31.3 min and 62.0 CPU-minutes beside the other benches;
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
bench's waveforms (the `.ci/run` on a clean clone of commit c14b007, redrawn from its run
folder): the pad over two UI, and op − on of the four data samplers from their sampling
clock. The ones peak about 7 ps after the clock and are falling fast at the regeneration
instant, about 19 ps after it, which is why the model reads the summer's transfers at the
lane's own tap code and trims (design failures). Each data threshold sits at its
calibrated null.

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
