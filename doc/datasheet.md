# sieslice datasheet

Pre-layout figures on ASAP7 from the schematic netlists, with every local net loaded by
0.15 fF. Each figure names the bench and corner that made it. A bench named
`make deck-NAME` is the deck `benches/NAME.sp`: you rerun its figure at a corner with
`make deck-NAME CORNER=tt` (or ss, ff), which prints the deck's figures. Figures for the
whole lane are in the README's table of results. Corners: tt 0.70 V 25 °C; ss 0.665 V 100 °C, R and
C +15 %; ff 0.735 V 0 °C, R and C −15 %.

## Every row at every corner

The table below is every row of the specification and of the project's own, its limit and
its worst figure at each corner, as `signoff run` measured them; stretch rows print and
gate nothing. It is `doc/rows.md`, written by `benches/rows_table.py` from signoff's
`spec/values.csv`, and names its run.

Copied from `doc/rows.md`:

Run: the .ci/run on a clean clone of commit 705e83a.

| row | name | limit | tt | ss | ff | other conditions | status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 16 Gb/s through the channel, trained codes, transistors (first milestone) | `prbs7_typical` | ≤ 0 errors | 0.0 |  |  |  | met |
| PRBS7 at 16 Gb/s through the channel, trained codes, transistors | `prbs7_every_corner` | ≤ 0 errors | 0.0 | 0.0 | 0.0 |  | met |
| bits compared by the PRBS7 checker after lock, all four data samplers | `prbs7_bits_checked` | ≥ 127 bits | 134.0 | 134.0 | 129.0 |  | met |
| worst setup slack of the logic after routing, at the flow's slow corner | `flow_setup_slack` | ≥ 0 ns | 0.0756 |  |  |  | met |
| worst hold slack of the logic after routing, at the flow's fast corner | `flow_hold_slack` | ≥ 0 ns | 0.0187 |  |  |  | met |
| worst setup slack of the logic after routing, at the flow's fast corner | `flow_setup_slack_fast` | ≥ 0 ns | 0.1564 |  |  |  | met |
| worst hold slack of the logic after routing, at the flow's slow corner | `flow_hold_slack_slow` | ≥ 0 ns | 0.0471 |  |  |  | met |
| routing and design-rule violations of the logic's layout | `flow_violations` | ≤ 0 violations | 0.0 |  |  |  | met |
| PRBS7 at 20 Gb/s, trained codes, transistors | `prbs7_20g` | ≤ 0 errors |  |  |  |  | not measured in this run |
| eye height at the summer output, differential, DFE on, transistors | `eye_height_slow` | ≥ 40 mV |  | 405.86 |  |  | met |
| return loss at the receiver pad, 50 ohm reference, worst up to 8 GHz, transistors | `return_loss` | ≥ 10 dB | 13.38 | 11.748 | 14.258 |  | met |
| interpolator INL over the 64 codes of one 8 GHz period, transistors | `pi_inl_slow` | ≤ 15 deg |  | 4.631 |  |  | met |
| sampler offset after trim, worst over the mismatch set, transistors | `offset_residual` | ≤ 12 mV | 4.25 | 4.75 | 3.25 |  | met |
| sampler instances in the mismatch set (10 mV sigma threshold per device, fixed seeds) | `offset_samples` | ≥ 32 samplers | 32.0 | 32.0 | 32.0 |  | met |
| energy per bit from the IP's own supplies: driver, termination, receiver and clock path from the interpolators on, transistors | `energy_typical` | ≤ 0.6 pJ/bit | 0.2416 |  |  |  | met |
| timing margin before the trained sampling point at 1e-12, model | `margin_left` | ≥ 0.15 UI | 0.321 | 0.289 | 0.327 |  | met |
| timing margin after the trained sampling point at 1e-12, model | `margin_right` | ≥ 0.15 UI | 0.244 | 0.155 | 0.268 |  | met |
| model eye height against the transistor eye at the summer output, same pattern | `model_match` | ≤ 20 % | 11.62 | 16.82 | 5.88 |  | met |
| training from reset to PRBS lock by the hardware sequencer, slowest case, model | `training_lock` | ≤ 10 us | 3.097 |  |  |  | met |
| a failing offset calibration times out and its failure is reported in the status register, model | `cal_timeout_reported` | ≥ 1 flag | 1.0 |  |  |  | met |
| failing RTL and training tests that are not on the list of known misses | `logic_failures` | ≤ 0 tests | 0.0 |  |  |  | met |
| return loss at the receiver pad up to 8 GHz, stretch bar | `return_loss_12` | ≥ 12 dB | 13.38 | 11.748 | 14.258 |  | **not met** (stretch) |
| sampler offset before trim, worst over the mismatch set (reported) | `offset_untrimmed` | none mV | 30.75 | 30.25 | 31.75 |  | met (stretch) |
| return loss at the receiver pad, every wire load doubled | `return_loss_wires2x` | ≥ 10 dB |  |  |  | 11.693 (ss, cwire = 3e-16) | met (stretch) |
| interpolator INL at the slow corner, every wire load doubled | `pi_inl_wires2x` | ≤ 15 deg |  |  |  | 5.1138 (ss, cwire = 3e-16) | met (stretch) |
| sampler offset after trim, every wire load doubled | `offset_residual_wires2x` | ≤ 12 mV |  |  |  | 5.25 (ss, cwire = 3e-16) | met (stretch) |
| timing margin before the trained point, every wire load doubled, model | `margin_left_wires2x` | ≥ 0.15 UI |  |  |  | 0.283 (ss, cwire = 3e-16) | met (stretch) |
| timing margin after the trained point, every wire load doubled, model | `margin_right_wires2x` | ≥ 0.15 UI |  |  |  | 0.154 (ss, cwire = 3e-16) | met (stretch) |
| samplers whose trim reverses at least twice while dithering by one code in the lane's own calibration | `cal_reversals` | ≥ 8 samplers | 8.0 | 8.0 | 8.0 |  | met |
| worst edge sampler's offset from the midpoint of its data samplers, in the lane's load and mismatch | `edge_offset` | ≤ 1 ps | 1.1679 | 1.252 | 1.1499 |  | **not met** |
| lane's lock point against the model's: qualified edge votes turned into time by the model's slope | `lock_offset` | ≤ 2.5 ps | 2.511 | 0.466 | 1.125 |  | **not met** |
| largest difference between the RTL's calibration trims on the lane model seeded with the lane's own calibration and that calibration's trims | `rtl_cal_match` | ≤ 1 codes | 1.0 | 1.0 | 1.0 |  | met |
| the lane's words through the RTL's deserialiser and phase detector: the RTL's votes equal a plain decode in every word, and 8 codes either side of the trained code they are one-sided with the model's sign | `r2_vote_order` | ≥ 1 flag |  | 1.0 |  |  | met |

## Energy

The lane bench integrates each supply's charge over the checked bits and divides by the
bits. The driver's supply is counted at its own rail.

| part | tt | ss | ff |
|---|---|---|---|
| driver (vdd_tx) | 0.0254 pJ/bit | 0.0256 pJ/bit | 0.0241 pJ/bit |
| termination (vterm) | 0.1446 | 0.1093 | 0.1906 |
| eight samplers (vdd_smp) | 0.0215 | 0.0194 | 0.0249 |
| clock path (interpolators, converters, divider, buffers) | 0.0425 | 0.0328 | 0.0595 |
| retimer (vdd_rt) | 0.0076 | 0.0065 | 0.0102 |
| total (row: ≤ 0.6 pJ/bit at tt) | 0.2416 | 0.1936 | 0.3094 |

These are the `lane` bench's figures in the `.ci/run` on a clean clone of commit 705e83a,
over the checked bits on the RTL's codes. The termination's DC current to VDD through the
50 Ω is most of it, and it follows the supply and the resistor's spread over the corners.

## Eyes

The eye at tt below is drawn by the lane checker from the lane bench's waveforms (`make
lane`, which writes `doc/eye_tt.png`); the README names its run. The model's bathtub is under
Model's characterisation, the channel's loss under Package model.

![eye at tt](eye_tt.png)

## Wire loads

Every local net carries `cwire`, 0.15 fF; `doc/wires.md` explains the model, how you double
the sampler's own nets alone (`make sampler-wires`) and its figures at ss. The table below
is every binding figure whose stretch row reruns it with every wire doubled, at 0.15 and at
0.3 fF, and how far it moved. The whole lane with every wire doubled is a recorded sweep
rather than a row of CI: `make wires2x` runs the lane at ss and tt with `cwire = 3e-16` and
puts its errors, bits checked, eye and model match at ss and its energy at tt beside the
binding rows' values. The table is `doc/wires_table.md`, written by `benches/wire_table.py`
from signoff's `spec/values.csv` and the sweep's lane outputs, and names the run of each
figure. Both its runs are from before the sampler repair and were not redone on the repaired
sampler. The `.ci/run` on a clean clone of commit 705e83a, after it, met every doubled-wire
row at ss: margins 0.283 / 0.154 UI, residual offset 5.25 mV, INL 5.11°, return loss
11.69 dB; with every wire doubled the sampler deck in `blocks` gives clock to settled latch
56.3 ps at ss, over the DFE loop's 50 ps.

Copied from `doc/wires_table.md`:

Run at the nominal load and of the doubled rows: the .ci/run on a clean clone of commit c14b007, 2026-12-22.

Run of the whole lane with every wire doubled (the sweep): make wires2x on a clean clone of commit c14b007, 2026-12-22.

| figure | binding / doubled row | corner | at 0.15 fF | at 0.3 fF | change | unit | limit at the doubled load | verdict | doubled figure's run |
|---|---|---|---|---|---|---|---|---|---|
| `pad.rl_db` | return_loss / return_loss_wires2x | ss | 11.661 | 11.636 | -0.025 | dB | ≥ 10 | met | the .ci/run on a clean clone of commit c14b007, 2026-12-22 |
| `pi.inl_deg` | pi_inl_slow / pi_inl_wires2x | ss | 4.7012 | 5.2075 | +0.5063 | deg | ≤ 15 | met | the .ci/run on a clean clone of commit c14b007, 2026-12-22 |
| `offset.residual_mv` | offset_residual / offset_residual_wires2x | ss | 4.25 | 6.25 | +2 | mV | ≤ 12 | met | the .ci/run on a clean clone of commit c14b007, 2026-12-22 |
| `blocks.margin_left_ui` | margin_left / margin_left_wires2x | ss | 0.273 | 0.267 | -0.006 | UI | ≥ 0.15 | met | the .ci/run on a clean clone of commit c14b007, 2026-12-22 |
| `blocks.margin_right_ui` | margin_right / margin_right_wires2x | ss | 0.18 | 0.153 | -0.027 | UI | ≥ 0.15 | met | the .ci/run on a clean clone of commit c14b007, 2026-12-22 |
| `lane.errors` | prbs7_every_corner / the sweep | ss | 0.0 | 0 | +0 | errors | ≤ 0 (the binding bar, reported) | met | make wires2x on a clean clone of commit c14b007, 2026-12-22 |
| `lane.bits_checked` | prbs7_bits_checked / the sweep | ss | 134.0 | 136 | +2 | bits | ≥ 127 (the binding bar, reported) | met | make wires2x on a clean clone of commit c14b007, 2026-12-22 |
| `lane.eye_mv` | eye_height_slow / the sweep | ss | 120.7 | 205.46 | +84.76 | mV | ≥ 40 (the binding bar, reported) | met | make wires2x on a clean clone of commit c14b007, 2026-12-22 |
| `lane.model_error_pct` | model_match / the sweep | ss | 18.23 | 10.97 | -7.26 | % | ≤ 20 (the binding bar, reported) | met | make wires2x on a clean clone of commit c14b007, 2026-12-22 |
| `lane.energy_pj_bit` | energy_typical / the sweep | tt | 0.2405 | 0.2482 | +0.0077 | pJ/bit | ≤ 0.6 (the binding bar, reported) | met | make wires2x on a clean clone of commit c14b007, 2026-12-22 |

The eye at ss rose, not fell, with every wire doubled because the RTL's tap search chose
another tap there: 9 at 0.3 fF (interpolator code 55) against 13 at 0.15 fF (code 59).
The tap search picks the widest horizontal eye, which is flat over the upper tap codes, and
the doubled load moved its probes (the lane on the RTL's codes, below; design failures).
The change in that row is the tap's, not the wires'.

## Pins and ports

The slice is delivered as the SPICE levels in `lane/` over the leaf schematics in `cells/`,
and the logic as SystemVerilog in `rtl/`. The analog pins of the receive slice
(`rx_slice`), the clock path (`clock_path`) and the driver (`tx_path`) are:

| pin | block | dir | what it is |
|---|---|---|---|
| pad | rx_slice | in | the receiver pad, with its 150 fF and the 50 Ω termination to VDD (rx_term) |
| ref | rx_slice | in | the reference, 0.75·VDD (0.525 V at 0.70 V) from the bench |
| cal | rx_slice | in | opens the eight pass switches and puts every summer input on ref |
| p0..p7 | rx_slice | in | the eight 4 GHz phases from clock_path, 31.25 ps apart |
| dtap0..3, etap0..3 | rx_slice | in | tap codes of the data and edge samplers, LSB first |
| trJ_0..trJ_5 | rx_slice | in | trim code of sampler J (J in phase order D0 E0 D1 E1 ...), LSB first |
| rstb | rx_slice | in | the retimer's divider reset, active low |
| o0..o15 | rx_slice | out | the retimed decisions at 2 GHz, serial order (Output bit map) |
| ck2 | rx_slice | out | the 2 GHz clock that launches o0..o15 |
| i, ib, q, qb | clock_path | in | the forwarded 8 GHz clock, quadrature. Every figure is taken with a 0.10 V sine on each phase around 0.75·VDD, through 50 Ω, with the 150 fF pad at each pin. |
| w0..w15, s0, s1 | clock_path | in | the interpolator code as unit weights and quadrant signs (Clock path) |
| din, en | tx_path | in | the driver's data and enable |
| pad | tx_path | out | the driver's pad, SST 50 Ω |

The logic's ports (`sieslice_logic`) are in `doc/logic.md`: the sixteen retimer outputs and
ck2 in, the word clock wclk (ck2 / 4), cal, the interpolator code, both tap codes and the 48
trim bits out, and APB4 on its own clock.

## Supplies and operating conditions

| supply | feeds | nominal |
|---|---|---|
| vdd_tx | the driver | VDD |
| vterm | the termination to VDD | VDD |
| vdd_smp | the eight samplers | VDD |
| vdd (clock_path) | interpolators, converters, divider, clock buffers | VDD |
| vdd_rt | the retimer and its eight clock buffers | VDD |
| vss | ground of every block | 0 V |

VDD is 0.70 V ±5 % and the junction 0 to 100 °C. The corners are tt (0.70 V, 25 °C), ss
(0.665 V, 100 °C, R and C +15 %) and ff (0.735 V, 0 °C, R and C −15 %), on the kit's
BSIM-CMG models. Resistors and capacitors are ideal and carry their ±15 % spread in the
corners; every local net carries 0.15 fF of wire (Wire loads). Mismatch is a 10 mV σ
threshold offset on every device from a fixed seed. The logic runs at 500 MHz (word clock),
2 GHz (ck2) and an APB clock of up to 100 MHz.

## Receiver input

The pad carries 150 fF of pad and ESD capacitance, the 50 Ω termination to VDD and eight
summer inputs. Each summer reaches the pad through a 16 + 16-fin transmission gate that
opens during offset calibration.

| capacitance at the pad | tt | ss | ff | bench |
|---|---|---|---|---|
| pad and ESD (× cfac) | 150 fF | 172.5 fF | 127.5 fF | design value |
| one summer, clock low | 2.83–3.09 fF | 2.49–2.67 fF | 3.21–3.59 fF | `make deck-sampler_cap`, commit 1cf761e |
| one summer, clock high | 3.17–4.53 fF | 2.56–2.71 fF | 4.21–5.54 fF | same |
| one summer, calibration (switch open) | 0.36 fF | 0.34 fF | 0.38 fF | same |
| whole receiver beside the pad, four samplers evaluating | 27.2 fF | 26.1 fF | 29.9 fF | `pad` bench in a `.ci/run` on a clean clone of commit 3c42670 |

The summer figures include the calibration shunt widened from 2 to 16 fins (see the
design failures); the earlier figures, taken before it, were 0.2 to 0.3 fF lower. The range runs over the pad at
0.5, 0.75 and 1.0 VDD. The review's budget is 60 fF at ss for the receiver beside the pad.

## Sampler

Each sampler is a charge-steering summer with one DFE tap and a 6-bit trim capacitor DAC,
a clocked CMOS regeneration pair behind transmission gates, and an NMOS-only SR latch with
auxiliary pull-downs. The summer's 10 fF tail carries a 3.5 fF kick capacitor driven from a
delayed copy of the sampling clock. About 10 ps after the clock (ss) the kick lifts the tail
by about 0.1 V, which cuts the input pair off before the regeneration instant, so op − on
holds while the pair decides and neither output falls to the tail's level. The pair's
isolation and its tail are both timed from the sampler's own clock, one and two inverter
stages after it. The latch's outputs q and qb are inverters on its own nodes, so the next
sampler's tap pair hangs on a driven node and stays within the rails.

The figures below are from `make deck-NAME` on the tree of commit 2206c79. Since the repair,
`make deck-sampler_tb` clocks the sampler and the one it feeds through `clkbuf`, each phase
in its lane load (one sampler's ck, the opposite sampler's ckb, a retimer buffer) and driven
by a copy of the divider's output stage. Mismatch is off except in the two rows over seeds.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| summer gain at the regeneration instant (±5 mV) | 3.65 | 3.38 | 3.58 | `make deck-sampler_tb` |
| regeneration instant after the sampling clock | 15.3 ps | 19.8 ps | 12.6 ps | same |
| clock to settled latch, 5–10 mV input (DFE loop, ≤ 50 ps at ss) | 36.1 ps | 48.5 ps | 28.6 ps | same |
| the phase at the sampler's pin, rise / fall, 20–80 % | 10.2 / 7.4 ps | 13.6 / 8.8 ps | 8.5 / 7.0 ps | same |
| tail clear still on after evaluation starts (≤ 1 ps at ss) | −0.21 ps | −0.80 ps | 0.16 ps | same |
| op − on over ±5 ps around the instant, one / zero (≤ 10 %) | 3.8 / 4.9 % | 2.1 / 8.0 % | 8.8 / 3.8 % | same |
| lower of op and on at the instant, inputs within 10 mV (≥ 0.40 V at ss) | 0.509 V | 0.441 V | 0.565 V | same |
| latch nodes and outputs over VDD / under ground (≤ 50 mV) | 24.9 / 30.8 mV | 20.2 / 21.6 mV | 28.0 / 37.2 mV | same |
| previous decision's effect on a decision, input-referred | | 0.25 mV worst | | `make deck-sampler_history` |
| regeneration pair and latch offset at op − on, 16 seeds: mean / σ / worst | −3.25 / 20.8 / 38 mV | | | `make deck-sampler_regen` |
| untrimmed offset of one sampler, worst of 4 seeds | 29.5 mV | | | `make deck-sampler_mm` |
| power per sampler at 4 GHz | 46.3 µW | 42.5 µW | 53.4 µW | `make deck-sampler_tb` |

The 0.40 V floor at ss is where the regeneration pair's NMOS devices keep 0.1 V of gate
drive over their threshold, with the input pair's drains above its tail. For a full-swing one
the lower output reaches 0.32 / 0.29 / 0.36 V at tt / ss / ff, which is the decision the
pair then regenerates. The hold is taken on ±100 mV inputs; the lane takes it on the mean of
its own ones and zeros (Every row at every corner). The regeneration pair's offset, now
6.3 mV σ at the input over the gain, is above the plan's 5 mV and trimmed with the rest;
the previous decision moves the pair's own threshold by about 0.5 mV at the input, so at two
levels of the history deck's 0.5 mV grid the two histories decided apart. The tap's and the
trim's reach at each corner are in the model's characterisation below: code 15 cancels
31.9 / 39.2 / 30.1 % of the main cursor at tt / ss / ff (`tap_reach_pct`, at least 30).

### Offsets over the mismatch set

The `offset` bench calibrates 32 samplers (mismatch seeds 1 to 4, eight samplers a deck,
σ 10 mV on every device's threshold) as the RTL will: the line driven by PRBS7 and the pass
switch open, a successive approximation on the trim from a majority of three decisions,
then four dithering steps. It then finds each threshold by a binary search on its own
input through 25 Ω onto a die pad, to a 0.5 mV bracket (±0.25 mV), one decision a step: a
noise-free transient decides the same way twice. At a tap code the threshold is searched
after a one and after a zero: their mid-point is the tap pair's own offset (H3), half
their distance the tap's worth. Every sampler in a deck runs on one ideal clock phase
through its own buffers, with its previous decision from bench sources. The bench reads
each decision, and sets the next levels and trims, 0.6 of a period after the rising clock
edge, while the SR latch holds and the summer precharges. The eight samplers of a deck
move together, so each period has two busy windows, after the rising and after the falling
edge; the bench holds the time step at 2 ps in the first and 6 ps in the second (1.5 and
3 ps at ff, where longer steps stop ngspice) and lets it grow to 20 ps between them. A
second tap code is searched around the first code's thresholds scaled to it.

| figure | tt | ss | ff | ss, every wire load doubled |
|---|---|---|---|---|
| worst offset before trim (σ) | 30.75 mV (14.87) | 30.25 mV (15.02) | 31.75 mV (15.02) | 29.75 mV (14.90) |
| worst threshold after trim, taps at 0 (row: ≤ 12 mV) | 4.25 mV | 4.75 mV | 3.25 mV | 5.25 mV |
| worst threshold at tap code 15 | 11.0 mV | 10.25 mV | 13.75 mV | 9.5 mV |
| worst threshold at the model's tap code | 11.0 mV | 9.97 mV | 13.75 mV | 9.27 mV |
| worst tap pair's own offset, code 15 | 10.75 mV | 8.0 mV | 12.5 mV | 8.75 mV |
| tap worth at code 15 | 2.215 mV a code | 2.173 mV a code | 2.391 mV a code | 2.230 mV a code |
| samplers reversing at least twice while dithering | 26 of 32 | 32 of 32 | 24 of 32 | 32 of 32 |
| calibrated trim codes | 22–44 | 22–44 | 22–45 | 21–47 |
| forced trims 8 / 16 / 48 / 56, threshold at tap 0 | −88.75 / −44.75 / +38.75 / +55.75 mV | −85.25 / −45.25 / +41.25 / +58.75 mV | −76.25 / −41.25 / +37.25 / +53.25 mV | −70.75 / −39.25 / +37.25 / +52.25 mV |
| forced trims: tap 15 mid-point less tap 0, worst found; trims past the ±256 mV bracket | 3.5 mV; 8 and 16 | 18.75 mV (trim 16); 8 | 4.0 mV; 8 and 16 | 14.75 mV (trim 16); 8 |
| CPU time (wall time in CI) | 10.8 min (19.5 min) | 13.7 min (21.8 min) | 12.2 min (20.6 min) | 12.8 min (5.6 min) |

These are the `offset` bench's figures in the `.ci/run` on a clean clone of commit 705e83a,
after the sampler repair. The forced deck runs five mismatch-free samplers at trims 8, 16,
32, 48 and 56 with the line at the reference, and searches each threshold after a one and
after a zero at tap 15 (and the model's tap) within ±256 mV. Past the bracket means that
after a zero no input within 256 mV of the reference gives a zero: at low trims the tap
after a zero and the trim both pull on down, and the summer's largest zero (its compressed
negative side) no longer outweighs them. The lane's data samplers sit at trims 20 to 39.
No deck fell back to a finer step. Before the repair (the `.ci/run` on a clean clone of
commit 23075cf) the worst offsets were 28.15 / 27.95 / 27.65 mV before trim and 4.25 / 4.25 /
2.75 mV after it at tt / ss / ff. How they compare with the bench at a 2 ps maximum step throughout is below; a few samplers
reverse once only with the line driven (design failures). At a 2 ps maximum step throughout, before the
windows, a corner cost 24 to 29 CPU-minutes in the `.ci/run` on a clean clone of commit
18172dc, and every ff deck stopped on a small time step and ran again at a finer one.
`make crossed` ran the bench at four crossed corners, every residual 3.25 to 4.75 mV
(`doc/crossed.md`, on the 2 ps bench).

With its step held by windows the bench gave these figures in standalone runs of the
working tree on commit be9a13f (`tclsh benches/sieslice.tcl offset --corner C` on 3
workers, 2026-12-22):

| figure | tt | ss | ff |
|---|---|---|---|
| worst offset before trim (σ) | 28.15 mV (13.34) | 27.95 mV (13.34) | 27.65 mV (13.37) |
| worst threshold after trim, taps at 0 (row: ≤ 12 mV) | 4.25 mV | 4.25 mV | 2.75 mV |
| worst threshold at tap code 15 | 7.5 mV | 8.75 mV | 4.0 mV |
| worst threshold at the model's tap code (15 / 14 / 15) | 7.5 mV | 8.6 mV | 4.0 mV |
| worst tap pair's own offset, code 15 | 5.75 mV | 6.0 mV | 6.25 mV |
| tap worth at code 15 | 1.884 mV a code | 2.042 mV a code | 1.882 mV a code |
| samplers reversing at least twice while dithering | 30 of 32 | 30 of 32 | 26 of 32 |
| calibrated trim codes | 20–43 | 21–41 | 19–44 |
| CPU time (wall time) | 9.43 min (269 s) | 10.52 min (315 s) | 10.18 min (286 s) |

The same tree with the 2 ps maximum step took 10.82 CPU-minutes at tt on a lighter-loaded
machine; its seed-1 deck took 3.20 CPU-minutes and 28,294 Newton iterations, and the same
deck with these windows 2.13 and 18,710, run in the same hour. Against that run, 30 of the
32 calibrated codes and 29 reversal counts were equal; for those samplers the untrimmed and
trimmed thresholds stayed within the 0.5 mV resolution and the tap thresholds within 1.5
mV. The two codes that moved (seed 3 sampler 7 and seed 4 sampler 3, each by one) and a
third sampler's reversals belong to samplers that dither across a code with the line
driven, and a 1 ps run of seeds 1, 3 and 4 differs from the 2 ps run in 4 of their 24 codes
(design failures). Reading at 0.6 instead of 0.8 of a period alone moved two tap thresholds
by 1.0 mV at 2 ps. With every wire load doubled at ss (cwire = 3e-16) the bench ran through
in 12.05 CPU-minutes: worst offset 28.15 mV before trim, 6.25 mV after trim and 8.0 mV at
tap code 15, 31 of 32 samplers reversing at least twice. That run centred the untrimmed
search and the second tap code's searches as the bench did before its last change; at tt
that change moved 4 of the 32 untrimmed thresholds by one 0.5 mV step and nothing else.

## Clock path

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| interpolator step, mean | 5.66°/code | 5.64°/code | 5.66°/code | `benches/clock_tb.sp` in its earlier form with 4 fF phase loads, 64 codes; not rerun in the lane load |
| interpolator INL, best-fit line | 5.83° | 3.32° | 6.92° | same |
| interpolator DNL | −2.07 to +2.49° | −1.33 to +1.18° | −2.34 to +3.27° | same |
| phase spacing p0..p7 in the lane load, no mismatch | 31.23–31.28 ps | 31.23–31.27 ps | 31.23–31.26 ps | `make clock CORNER=C` (`benches/clock_tb.sp`), code 0 |
| edge sampler offset from its data midpoint, worst, no mismatch | 0.018 ps | 0.017 ps | 0.009 ps | same |
| phase spacing in the whole lane, mismatch seed 1 / none | 27.70–33.25 / 31.22–31.29 ps | 28.99–33.15 / 31.15–31.34 ps | 30.29–32.11 / 31.22–31.28 ps | `phases` bench, codes 59 / 0 / 55, taps 9 / 10 / 8 |
| edge offsets E0..E3 in the whole lane, mismatch seed 1 | +1.98, −0.03, +1.85, +0.67 ps | +0.92, −0.03, +0.75, +0.93 ps | +0.25, −0.21, +0.17, +0.34 ps | same |
| worst edge offset in the whole lane, no mismatch | 0.022 ps | 0.072 ps | 0.016 ps | same |
| worst spacing error, seeds 1–4 (10 mV sigma) | 1.77 ps | | | `benches/clock_tb.sp` in its earlier form with 4 fF phase loads, tt, code 0 (before the lane load) |
| converter duty, no mismatch / seeds 1–4 | 49.9–50.1 % / 48.4–51.4 % | 49.7–49.9 % / | | same |
| converter duty in the lane load, no mismatch | 49.88–49.91 % | 49.69 % | 49.86–49.89 % | `make clock`, code 0 |
| phase rise / fall, 20–80 %, in the lane load, worst of p0–p7 | 10.3 / 7.2 ps | 13.8 / 9.1 ps | 8.6 / 6.3 ps | `lane` in the `.ci/run` on a clean clone of commit 705e83a (after the clkbuf resize; `make clock` gave 18.7 / 16.6, 25.2 / 20.8 and 15.6 / 14.6 ps before it) |
| power: interpolators, converters, divider, buffers | 0.435, 0.054, 0.022, 0.082 mW | | | `make deck-clock_power`, code 0 |

The converter duty under mismatch misses the plan's 50 ± 1 %; it is open after three
attempts (design failures).

The `pi` bench times p0's rising edge at sampler D0's clock pin against the forwarded
clock's I leg at its source, over the 64 codes, at the clock drive given in Pins and ports,
with the clock path in its real load (D0, D2 and the retimer's buffers on p0 and p4) and
mismatch seed 1. A larger clock amplitude gives a larger INL. It sweeps up and down in
two decks side by side, one code a 8 GHz period, and takes their mean; one period a code
reads the INL about 0.6° high against two (tt). `make seeds CORNER=C` runs the receiver
alone over seeds 1 to 4 and prints each seed's converter duty, spacings and edge offsets.

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| interpolator INL over 64 codes, best-fit line (row: ≤ 15° at ss) | 6.46° (2.24 ps) | 4.72° (1.64 ps); 4.70° (1.63 ps) at 2 ps | 7.62° (2.64 ps) | `pi` bench (`signoff sim signoff/sieslice.toml pi`), commits 2bd4e6f / 0601c57 / 4effc8e at a 1 ps step; ss at 2 ps in a `.ci/run` of commit 18c84a6 |
| the same, every wire load doubled | 6.50° | 5.23°; 5.21° at 2 ps | 7.30° | same |
| interpolator DNL, largest | 3.28° | 3.15° | 4.09° | same |
| mean step, monotonic | 5.62°, yes | 5.62°, yes | 5.63°, yes | same |
| converter duty, seeds 1–4 | 48.2–50.6 % | 47.3–50.4 % | 48.2–50.6 % | `make seeds`, circuits of commit 99f5a64 |
| phase spacing, seeds 1–4 | 29.14–32.99 ps | 28.13–33.23 ps | 29.39–33.01 ps | same |
| worst edge offset, seeds 1–4 | 1.22 ps | 1.74 ps | 1.06 ps | same |

The planted slip `tests/faults/pi_unit_decade.patch` (one interpolator unit's I-side device
at 30 fins for 3) reads 32.98° at ss in the same bench.

Every phase carries the same load: the two samplers' clock pins (one sampler's ck, the
opposite one's ckb) and one clkbuf input in the retimer, which clocks the retimer's
flops and its 2 GHz divider from its own copy of the phase. `make clock CORNER=tt` runs
`benches/clock_tb.sp` with the slice itself on the phases and prints the spacings and
edge offsets (`benches/phases.py`); `tclsh benches/sieslice.tcl phases --corner tt
code=59 dtap=9` prints them from a 1.5 ns whole-lane run with the lane's own mismatch
seed, and the `lane` bench prints them from its checked run (figures of commit 7b369e7).
Without mismatch the edge offsets stay under 0.1 ps at every corner. With the lane's
mismatch they reach 1.98 ps at tt: the converters' outputs already carry 2.07 ps of it
(cq against the midpoint of ci and cib; cib rises 2.8 ps before half a period after ci),
the divider's outputs 1.90 ps, and the buffers add up to 0.6 ps (0.8 ps at ss). At code
0 the same lane at tt gives 0.87 ps, 0.91 ps of it at the converters: the error moves
with the interpolator code. It is the interpolators' and converters' mismatch (the
converters' duty error is open), not the load. The retimer's eight buffers draw 0.027 mW
at tt (`make clock`, steady data) and take 0.004 mW off the clock path's own supply,
whose phases no longer drive the flops: 0.0015 pJ/bit more at 16 Gb/s.

The interpolator code c maps to units on the I pair nI and the pair polarities s0, s1:
quadrant 0 (codes 0–15) nI = 16 − n, s0 = 0, s1 = 0; quadrant 1 nI = n, s0 = 1, s1 = 0;
quadrant 2 nI = 16 − n, s0 = 1, s1 = 1; quadrant 3 nI = n, s0 = 0, s1 = 1, with n = c mod 16.
A pair's polarity changes only where its weight is zero.

## Driver and retimer

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| driver output impedance, high / low | 49.8 / 50.4 Ω | 59.4 / 59.5 Ω | 41.8 / 42.5 Ω | `make deck-tx_tb` |
| share that is the ideal resistor | 85–86 % | 83 % | 86–88 % | `make deck-tx_tb` |
| line mid-level against 0.75·VDD, DC | +0.08 mV | +2.08 mV | −0.54 mV | `make deck-tx_tb` |
| pad edge 20–80 % | 7.1 / 8.6 ps | 9.8 / 12.3 ps | 5.1 / 6.2 ps | `make deck-tx_tb` |
| driver and termination power at 16 Gb/s | 2.82 mW | 2.16 mW | 3.71 mW | `make deck-tx_tb` |
| flip-flop setup + clock to output | 20.5 ps | 25.9 ps | 17.5 ps | `make deck-retime_tb` |
| retimer's clock buffer delay, p3 to c3 | 16.1 ps | 21.8 ps | 12.8 ps | `make deck-retime_tb` |
| stage 1 setup / hold slack | 84.1 / 56.8 ps | 77.7 / 63.2 ps | 82.6 / 58.2 ps | `make deck-retime_tb` |
| tightest retimer slack (demux hold) | 36.3 ps | 32.7 ps | 38.4 ps | `make deck-retime_tb` |
| retimer power, its eight clock buffers included | 0.13 mW | 0.12 mW | 0.18 mW | `make deck-retime_tb` |

The driver's impedance tracks the termination's 50 Ω × rfac (within +3.5 % and −1.8 %)
because at least 80 % of it is the resistor.

## Model's characterisation

The blocks bench (`make blocks CORNER=C`) measures what the peak-distortion model needs at
a corner in small decks that run side by side, mismatch-free except the clock path's
mismatch seeds 1 to 4, and writes `char.json`; the model is described in `model.md`. The
pulses are the difference of a step run and a baseline run through the transistor driver,
the package and the whole receiver with its clocks running, taken at the pad against the
reference. The summer's transfer, tap worth and aperture come from a pair of samplers on
one phase pair, input through 25 Ω. The noise is stated from the summer's capacitances
and evaluation window, not simulated. The figures below are from the three files that one
`make cases` run wrote into `tests/cases/` on the circuits of commit 66f9207 (unchanged since).
The files in `tests/cases/` were written again by `make cases` on the same circuits
(between commits 52a43f0 and 8c578c3), now with the summer's transfers after a decision
and at trims 16 and 48 and with wider aperture steps; this table was not redrawn from them,
and the model's margins from them are in the README. After the sampler repair `make cases`
wrote them again on commit 2206c79: the summer's tap worth is 3.04 / 3.27 / 3.16 mV a code
at tt / ss / ff (code 15 at 40.3 / 43.3 / 41.5 mV), its aperture 2.7 / 4.4 / 1.6 ps after the
clock with a 8.0 / 11.3 / 6.4 ps window, and its stated noise 1.01 / 1.25 / 0.91 mV rms; the
rest of this table is from before the repair.

| figure | tt | ss | ff |
|---|---|---|---|
| pulse main cursor (after launch) | 252.8 mV (250 ps) | 223.3 mV (272 ps) | 274.6 mV (238 ps) |
| first post-cursor h1 | 41.8 mV | 42.7 mV | 30.8 mV |
| neighbour's pulse peak at the victim's summer input | −20.8 mV | +17.5 mV | −25.4 mV |
| zero / one level against the reference | −168.0 / +175.0 mV | −155.7 / +166.1 mV | −177.6 / +183.8 mV |
| step response within 1 mV after | 2.48 ns | 2.12 ns | 2.97 ns |
| bits 1101 against the sum of their pulses, worst | 6.5 mV | 10.0 mV | 16.7 mV |
| summer gain at the origin, at the regeneration instant | 7.84 | 6.31 | 8.88 |
| tap worth | 2.28 mV a code | 2.36 mV a code | 2.34 mV a code |
| aperture after the clock / window (FWHM) | 6.9 / 11.2 ps | 8.0 / 14.5 ps | 5.6 / 10.8 ps |
| stated input noise | 0.77 mV rms | 0.96 mV rms | 0.69 mV rms |
| interpolator step / INL through the table | 1.951 / 2.16 ps | 1.949 / 1.31 ps | 1.950 / 2.55 ps |
| phase spacings, no mismatch | 31.23–31.25 ps | 31.07–31.24 ps | 31.24–31.25 ps |
| converter duty over seeds 1–4 | 48.2–50.6 % | 47.3–50.4 % | 48.2–50.6 % |

The superposition error is largest on the transitions, because the driver's falling edge
is not the mirror of its rising edge; at the sampling instants it is 0.8 to 3.6 mV. The
converter duty spread is open (design failures). `make bathtub` draws the model's bathtub
at tt from `tests/cases/char_tt.json`:

![bathtub at tt](bathtub_tt.png)

## Output bit map

The sixteen 2 GHz outputs o0..o15 change together after the rising edge of ck2. Read in
order they are the serial stream, oldest first, 31.25 ps apart: even outputs are data
(D0..D3), odd outputs the edges between them. Cycle c is the 4 GHz period whose p5 edge
makes the ck2 edge.

| outputs | sampler | decision taken in |
|---|---|---|
| o0..o7 | sampler m (p_m) | cycle c − 2 |
| o8..o15 | sampler m − 8 | cycle c − 1 |

## Package model

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| trace loss at 8 GHz (25 mm) | 4.99 dB | 5.69 dB | 4.24 dB | `python benches/channel.py report` |
| whole channel loss (bumps, pads) | 5.51 dB | 6.41 dB | 4.55 dB | same |
| FEXT at 8 GHz, trace | −24.98 dB | −25.21 dB | −24.72 dB | same |
| transient pulse against the FFT of S21 | 0.24 % | 0.19 % | 0.29 % | same |

![channel loss](channel_loss.png)

## Logic, registers and training code

The slice logic (`rtl/`, SystemVerilog on the 500 MHz word clock, APB4 on its own clock) is
described in `doc/logic.md`: its ports, clock crossings, the training sequence with each
step's time-out and status code, and the register defaults. PeakRDL writes the register
block, the C header and the register table (`doc/registers.md`, the full map with offsets and
reset values) from `regmap/sieslice.rdl`.

The defaults fit the 10 µs of training, so a training from reset needs only `ctrl.start`.
You set the fields below while the sequencer is idle (`status.busy` = 0), because they reach
the word clock through a pair of flops a bit. They keep their values through a reset of the
slice (`rst_n`).

| register | fields you set | what for |
|---|---|---|
| `ctrl` | `start`, `step_mode`, `step_go`, `abort`, `cal_only`, `force`, `clear_errors`, `hold_code` | start a training or a calibration alone, stop after each step and go on, stop a training (the slice keeps its codes and trims), drive the forced codes, clear the error counters and the lost-lock flag, hold the interpolator code instead of tracking after training |
| `cal_cfg` | `votes`, `reversals`, `dither_steps`, `settle_words` | calibration's majority, its pass rule and its wait after a trim change |
| `cdr_cfg` | `update_words`, `latency_words`, `integral_shift`, `lock_updates`, `min_votes` | the loop's window, the latency it waits, its integral gain, its lock rule and the votes a window needs |
| `prbs_cfg` | `lock_words`, `probe_words` | clean words for PRBS7 lock, words a tap or centring probe counts |
| `step[n].timeout` | `words` | each step's time-out, 950 word clocks (1.9 µs) by default: five of them end within 9.5 µs of the start |
| `force_codes`, `force_trim_lo`, `force_trim_hi` | codes and trims | what the slice gets with `ctrl.force` set (calibration still sets its own taps and trims) |

During and after a training you read the fields below. A read returns one coherent
snapshot of the word-clock side.

| register | fields you read | what they tell you |
|---|---|---|
| `status` | `state`, `code`, `busy`, `done`, `locked`, `waiting`, `cal_failed`, `failed_state`, `runs`, `tracking`, `lost_lock` | the sequencer's state, the status code and the failing state when it stops, PRBS7 lock, in step mode that it waits for `ctrl.step_go`, the accepted starts (modulo 256), and in mission mode that the loop tracks and whether it lost lock since the last start or clear |
| `mission` | `lost_locks`, `offset` | losses of lock while tracking (saturating), and the tap search's offset from the loop's lock code that mission mode adds |
| `cal_result` | `fail_mask` | samplers that calibration could not null (bit k in phase order D0 E0 D1 E1 ...) |
| `trim_lo`, `trim_hi` | `trim0` to `trim7` | the trims the slice holds, calibrated and, for the data samplers, centred |
| `codes` | `pi_code`, `dtap`, `etap` | the interpolator and tap codes the slice holds |
| `step[n].took` | `words` | word clocks each step took in the last run |
| `votes` | `balance`, `count` | early − late and the qualified votes of the loop's last window |
| `prbs_errors` | `errors`, `words` | errored bits and words since the last clear or the end of training, saturating at 65535 |
| `tap_result`, `centre` | `eye_codes`, `centre_code`, `span0` to `span3` | the eye's width and centre in interpolator codes at the chosen tap, and each data sampler's error-free trim codes |
| `centre_flags` | `beyond` | data samplers whose eye edge lies past an end of the trim range |
| `id`, `wclk_alive` | `ident`, `count` | 0x51E50100, and a count that stands still when the word clock stops |

After a training the slice is in mission mode: the clock recovery loop keeps running, so
the interpolator code follows the drift of the clock's phase with temperature and supply,
with the tap search's offset from the loop's lock point kept as a fixed term and the taps
and trims held; in lock the code dithers by one either way of the trained centre (the CDR
dither in the timing budget). A loss of lock (the loop out of lock for 320 word clocks in a
row) sets `status.lost_lock` and counts in `mission.lost_locks`. `doc/logic.md`, Mission
mode, has the details.

The training table in `doc/logic.md` gives each step's state, time-out, status code and its
length in one training at tt. That training is traced in `doc/training_trace.png` (`make
trace`): the interpolator code, the votes, the tap codes, the eight trims, the sequencer's
state and the lock flags against time.

The C training code (`fw/`, C99) reaches the logic only through `read32(context,
byte_address)` and `write32(context, byte_address, value)`, which you supply in `struct
sieslice_bus`. Every wait reads the status and `wclk_alive` registers in turn, so no call
can hang, and each wait is bounded in `wclk_alive` counts by the time-outs programmed in
`step[n].timeout`, so the code waits as long as the sequencer may run whatever your APB
clock (the bounds are in `doc/logic.md`, Training code). Before each start pulse the code
writes the control levels alone and waits for four `wclk_alive` counts, and it knows its
start was taken when `status.runs` (a count of accepted starts) changes, however short the
step. A start, new time-outs or new settings (`sieslice_configure`, `sieslice_force`,
`sieslice_hold`) while the sequencer is busy are refused, with nothing written.

| call | returns |
|---|---|
| `sieslice_train`, `sieslice_calibrate`, `sieslice_begin`, `sieslice_wait_step`, `sieslice_step_go` | 0 OK, 1 STEP_FAILED (read state, code and fail_mask), 2 POLL_LIMIT_REACHED (past the time-outs' bound, or your own `poll_limit`), 3 WORD_CLOCK_STOPPED (`wclk_alive` still for 8 reads), 4 BAD_IDENT (nothing written), 5 BAD_ARGUMENT, 6 BUSY (a start while a step runs or waits; nothing written) |
| `sieslice_read_result`, `sieslice_errors`, `sieslice_set_timeouts`, `sieslice_configure`, `sieslice_force`, `sieslice_hold`, `sieslice_check` | the same codes |

The `logic` bench (`make logic`, about 110 s on two cores) runs the C code on the RTL in
Verilator against the bit-level lane model of each corner's committed characterisation
(`tests/cases`), and against small synthetic lanes of its own for the lock points, then the
reset test in Icarus. Figures from its run in the `.ci/run` on a clean clone of commit
c14b007 (23 cases, none failing, 110 s wall and 2.1 CPU-minutes):

| case | result |
|---|---|
| training from reset to PRBS7 lock at tt / ss / ff | 3.097 / 2.817 / 2.977 µs (row: ≤ 10 µs), no errors after lock; at tt calibration 0.200, clock recovery 0.310, tap search 1.782, centring 0.342, PRBS7 lock 0.046 µs |
| chosen tap against the model's | 8 / 13 / 5; each tap's timing eye within one interpolator code of the model's best tap (the test's bound) |
| code range in lock | 2 codes peak to peak over 2000 word clocks |
| 200 seeded lock points, on and between codes, 1 code σ of vote jitter | 200 locked within the 950-word time-out, the slowest in 323 word clocks (0.646 µs) |
| mission mode: the phase drifts 40 ps over 50 µs after training at ss | the code followed by −38.49 ps; 0 errors in 800,000 bits, no loss of lock |
| mission mode: 30 ps/µs for 2 µs | lost lock shown and counted; error-free after relock |
| calibration aborted at each of word clocks 1 to 40, or timed out there | trims and taps as before the calibration, all 80 |
| a slice reset alone, an APB reset alone, after a training | no start counted; the APB reset leaves the lane trained and tracking |
| a calibration that nulls in one round at a 25 and a 10 MHz APB clock | reported as passed, five of each |
| one and two samplers beyond the trim | calibration timed out, "calibration failed", masks 0x08 and 0x18 |
| stuck-0 and stuck-1 data | "no transitions" in clock recovery, never a lock |
| calibration repeated after training | taps at 0 throughout, trims within one code of the trained ones |
| rails split by ±17.5 mV at ss; tap pair offsets ±12 / ±8 mV | error-free; every data threshold within 5.4 mV of its target after centring (the test's bound), the target keeping the calibrated null where an eye edge lies past the trim range |
| word clock stopped | the C code returned "word clock stopped" (1.35 µs simulated in the case) |
| reset (Icarus) | no unknown output after an asynchronous reset |

### The lane on the RTL's codes

The `lane` bench trains the RTL at a pause of its whole-lane run, after the lane's own
calibration, against the bit-level model of its own small decks with each model sampler
nulled at the lane's calibrated trim, and runs its checked bits on every code and trim the
RTL ends with. The lane model takes its trim step from the characterisation's summer
thresholds at trims 16, 32 and 48. Figures from the `.ci/run` on a clean clone of commit c14b007:

| figure | tt | ss | ff |
|---|---|---|---|
| RTL's interpolator / data tap / edge tap code | 59 / 9 / 0 | 59 / 13 / 0 | 57 / 10 / 0 |
| reset to PRBS7 lock on that model | 3.097 µs | 2.857 µs | 2.977 µs |
| trim step of the lane model | 1.905 mV a code | 2.235 mV a code | 1.595 mV a code |
| RTL's calibration against the lane's trims, worst | 1 code | 1 | 1 |
| data samplers' centring from calibration (D0–D3) | 0, 0, 0, 0 codes | 0, 0, 0, 0 | 0, 0, 0, 0 |
| checked bits on these codes | 0 errors in 133 | 0 in 134 | 0 in 135 |
| pooled eye, each data sampler's eye | 238.9 mV; 310–437 mV | 120.7 mV; 178–254 mV | 234.6 mV; 295–418 mV |
| model's eye at these codes against the lane's | 4.58 % above | 18.23 % | 10.50 % |

The interpolator code is the tap search's centre of the horizontal eye (`tap_result.centre_code`),
where mission mode starts tracking; the lane runs on it as a fixed code, and in mission
mode the code dithers by one either way of it. It lies one UI from the model's own lock
code (28 / 29 / 25), because the loop locks nearest to its reset code 0.

The tap search picks the widest horizontal eye, and the horizontal eye is flat over the
upper tap codes (review finding J10), so its choice moves within that flat stretch with
small changes of the probes. Since the controls reach the slice from flops, one word clock
later, and the searches wait six word clocks instead of five (`doc/logic.md`, Latency),
the tap at ss went from 8 (the `.ci/run` of commit 23075cf) to 13: the pooled eye at ss fell
from 210.4 to 120.7 mV and the model's eye now runs 18.23 % above the lane's, against the
row's 20 %, where it ran 9.59 %. The rows hold; the tap search does not see eye height. Every data sampler's eye is taller than the trim reaches on both sides, so the
centring finds no edge and keeps each trim at its calibrated code, the sampler's null
(review finding L1; `doc/logic.md`, Centring). Before that change the centring set such a
trim midway in the range, 15 to 31 mV from the null: the pooled eye read 298.9 mV at ss
there, against 210.4 mV at the nulls, because the pooled eye is the worst one against the
worst zero of four samplers whose levels then sat apart.

The vote order through the RTL is checked at ss (`r2_vote_order`), where the retimer's
delays are longest. A second whole-lane run from power-up on the trained trims and taps
samples 8 codes below and then 8 codes above the trained code. Its words and the checked
run's go through `rtl/deser.sv` and `rtl/bbpd.sv`. In every word the RTL's counts equal a
plain decode, and the balance (early − late, one word each side) is +18 / −19, equal to the
model's for the same code and bits.

## Logic layout

The logic goes through the kit's stock OpenROAD flow (ORFS) on ASAP7 by one script,
`flow/run.sh`, with the design settings in `flow/config.mk` and the constraints in
`flow/constraint.sdc` (ps and fF). Synthesis maps to the slow corner's libraries; the flow
repairs timing at the slow and the fast corner together, with a 5 % derate early and late,
20 ps of setup and 10 ps of hold uncertainty and 20 ps of repair margin each way, then
routes on M2 to M5, with a site of padding either side of each cell, and fills, on 3 threads
(`SIESLICE_FLOW_CORES`). `flow/corners.tcl` times the routed block at each corner from its
own parasitics. The `flow` bench (`make flow`, `benches/flow.py`) runs it and prints each
corner's setup and hold slack, the violations (the router's DRC count, antenna nets, and
slew, capacitance and fanout violations from the flow's final report) and its CPU time
(`cpu_s`, its own and the flow's); it fails on a report it cannot read. It is in signoff's
configuration, which judges its five rows in every CI run. `flow/run.sh` stops after the
floorplan when the floorplan's own worst setup slack is below −125 ps (a quarter of ck2's
period), since the flow's repair moves the slack by tens of picoseconds: the bench then
prints that slack alone, and the rows fail. The planted slip
`tests/faults/flow_budget_percent.patch` (the retimer's input budget written as 30, a
percent, where the constraints take the fraction 0.3) stops there at −14,555 ps in 85 s and
87 CPU-seconds (a copy of the working tree, 1 thread).

The clocks are ck2 at 2 GHz, wclk at 500 MHz (rising with ck2) and pclk at 100 MHz. The
crossings between pclk and the slice's clocks go through two flops, a handshake, or (the
settings) one flop copied only three or four word clocks after a pclk edge that launched an
event; all keep a bound of one word clock with no hold check. The retimer's outputs arrive
30 % of a ck2 period after its edge, the codes and trims must reach the analog 20 % of a
word clock before the next edge, and APB has 20 % of its period each side. Both resets are
asynchronous and not timed from their ports.

| run | RTL | floorplan | after clock-tree synthesis | after global routing | detailed routing |
|---|---|---|---|---|---|
| 1 | commit 981b9e0 | 50 %, density 0.60, 4 threads | −3003 ps setup at ss after placement (`loop.mean`) | repair did not converge; stopped | not reached |
| 2 | loop and calibration pipelined | the same | +43.4 ps setup; hold repaired with 1363 buffers | +10.75 ps setup | 4440, 439 and 230 violations after passes 1 to 3, stopped 40 min into routing |
| 3 | and the PRBS7 counters and tap search cut | 40 %, density 0.45, 8 threads | +44.4 ps setup; 1312 hold buffers | +22.56 ps setup | 4313 and 344 violations after passes 1 and 2, then 0; −8.09 ps setup at ss after routing |
| 4 | and the deserialiser's word taken from a register on ck2's falling edge | the same | +25.48 ps setup; 604 hold buffers | +24.02 ps setup | 3843, 340, 104, 8, 4 and 4 violations after passes 1 to 6, then 0 |
| 5 | and the settings on one flop a bit, the word-clock status snapshot without reset | the same, a site of padding either side of each cell, routing to M5, 3 threads | +28.05 ps setup; 320 hold buffers | +7.60 ps setup | 4105, 346, 168 and 2 violations after passes 1 to 4, then 0 |
| 6 | and the controls to the analog from flops, mission mode, the run counter, the crossings reset from both resets | the same | 355 hold buffers (slack not read) | not read | 4175, 379, 142 and 1 violations after passes 1 to 4, then 0 |

The slacks are the flow's own worst over both corners, from its reports, on the working tree
on commit 981b9e0 (runs 1 and 2), the tree committed as 5539442 (run 3) and the working tree
on commit c5603ac with the deserialiser's change (run 4, `signoff sim signoff/sieslice.toml
flow`) and the working tree on commit be9a13f with the register change (run 5, the same
command on 3 threads), 2026-12-21 and 22. In runs 1 to 3 most of the hold buffers sat on
the deserialiser's ck2-to-wclk transfer: the word clock's tree reaches its 2600 registers up to 178 ps after the
retimer clock's reaches the deserialiser, so the word registers, clocked on the edge that
also shifts the stream, missed hold by that much at the fast corner, and the buffers that
mended it left the slow corner's worst setup path (−8.09 ps in run 3). The word registers
now take the stream from a copy held over ck2's falling edge, with half a ck2 period either
side of the word clock's edge. The words are the same four ck2 cycles as before: the
deserialiser's unit test, the lane's vote-replay tests and the logic bench (lock at 2.877 /
2.797 / 2.877 µs, 0 of 15 cases failing) pass as they did (design failures). The settings'
single flop and the snapshot without reset took the block's asynchronous-reset flops, each
with a tie cell, from 2616 to 2112, and the padding took the routers' pin access from 8.0 to
0.8 CPU-minutes. In the fifth run the block has 16,628 cells
after synthesis and 19,851 after repair; in the sixth, the flow bench in the `.ci/run` on a
clean clone of commit c14b007, 21,049 after repair.

The sixth run's figures, from the bench's own reports:

| figure | value | row |
|---|---|---|
| worst setup slack, slow corner | +73.4 ps | ≥ 0, met |
| worst hold slack, fast corner | +17.1 ps | ≥ 0, met |
| worst setup slack, fast corner | +156.4 ps | ≥ 0, met |
| worst hold slack, slow corner | +52.6 ps | ≥ 0, met |
| routing DRC, antenna nets, slew, capacitance and fanout violations | 0, 0, 0, 0, 0 | 0, met |
| cells, area, utilisation | 21,049; 2661.2 µm²; 43.9 % | |
| wall time, CPU time | 31.3 min on 3 threads beside the other benches; 62.0 CPU-minutes, 50.8 of them in detailed routing | CI's share is 50 CPU-minutes: not met |

The fifth run, `signoff sim signoff/sieslice.toml flow` with `SIESLICE_FLOW_CORES=3` on the
working tree on commit be9a13f, alone, cost 53.1 CPU-minutes (run 2 of the flow's CPU note
in design failures); the fourth, on 8 threads and commit c5603ac, 124.6 CPU-minutes for
nearly the same block.

![routed logic](layout_logic.png)

`make layout-png` draws the routed block's routing layers M2 (blue), M3 (red), M4 (green),
M5 (amber), M6 (cyan) and M7 (violet) from the flow bench's GDS into `doc/layout_logic.png`;
`make layout-png FLOW_RESULTS=DIR` draws another run's. The picture above is the sixth run's:
its signals stop at M5, so M6 holds only the power grid's stripes and M7 is empty.

## Known limits

The figures above are from the schematic netlists with modelled wire loads: nothing analog
is drawn on this kit. What the slice does not meet, or meets only in part, is listed below;
`signoff/pending` holds the same list as the sign-off reads it.

| limit | what you see | where it stands |
|---|---|---|
| edge sampler placement | the worst edge sampler sits 1.17 / 1.25 / 1.15 ps at tt / ss / ff from the midpoint of its data samplers in the lane's own mismatch (the `.ci/run` of commit 705e83a), against the plan's 1 ps | unmet; interpolator and converter mismatch at the trained code (0.02 to 0.07 ps without mismatch) |
| converter duty over mismatch seeds | 47.3 to 50.6 % over seeds 1 to 4, against 50 ± 1 % | unmet after three attempts; the model deducts the measured phase error |
| return loss, stretch | 11.66 dB at ss against the 12 dB stretch row (the 10 dB row is met) | stretch miss |
| summer noise | stated from the summer's capacitances and evaluation window, not simulated | open (R5) |
| split rails | the model does not carry a split between the driver's and the receiver's rails, so the RTL's centring, trained on the model, does not see it | open (G5); the lane itself is error-free both ways |
| model match | the model's eye runs 11.6 / 16.8 / 5.9 % below the lane's at tt / ss / ff, against 20 %, read at the regeneration clock's mid-swing rather than where the regeneration pair decides | met; the reading instant is open (review item L5) |
| tap choice | the tap search picks the widest horizontal eye, which is flat over the upper tap codes, so it cannot tell the tallest; since the sampler repair it picks taps 5 / 4 / 3 at tt / ss / ff and the lane's eye is 438.0 / 405.9 / 484.1 mV | met (row: ≥ 40 mV); the model's side is open (review item J10) |
| fixed reference | with the reference held at the specification's 0.525 V the lane is error-free at ss and ff, but the centring cannot see the line's mid-level 17.6 / 29.0 mV off it while the eye is taller than the trim reaches, and at ss the lane then misses model_match and lock_offset at that crossing | open (review item J11; Crossed corners) |
| CI cost | a whole `.ci/run` takes 40.5 min and 290 CPU-minutes on 8 cores (commit 705e83a), within 50 min and 350 CPU-minutes; the flow costs 54.9 CPU-minutes in it against its own 50, and the offset bench 10.8 to 13.7 CPU-minutes a corner against half its former 9.7 to 13.3 | met for CI as a whole; the flow's and the offset bench's own targets open (design failures) |
| regeneration pair's offset | 20.8 mV σ at op − on over 16 seeds at tt (about 6.3 mV at the input), against the plan's 5 mV at the input; the previous decision moves a decision's threshold by about 0.5 mV | trimmed by calibration with the rest; open (design failures) |
| summer hold in the lane | op − on of the lane's mean zero moves 10.28 % over ±5 ps around the instant at ss (its mean one 9.04 %), against 10 %; 7.1 / 6.0 % at tt and 6.5 / 4.6 % at ff, and at most 8.8 % at every corner in the sampler deck (the `.ci/run` of commit 705e83a) | unmet after three recorded attempts and the tail kick (design failures) |
| lock point | the lane's lock point sits 2.511 ps from the model's at tt, against 2.5 ps (0.47 / 1.13 ps at ss / ff) | unmet since the sampler repair; not attempted yet |
| 20 Gb/s stretch | the blocks bench stops at 20 Gb/s because the repaired summer's tap table does not rise with the code there, so the 20 Gb/s lane is not measured | stretch row not measured; not attempted yet |
