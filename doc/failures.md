# Design failures

Each note gives what failed, its cause and its fix.

## Two-point AC sweep returned one point
A request for S-parameters at exactly two frequencies returned one row: in ngspice 45
`ac lin 2 f1 f2` yields only f1. The channel code now runs an even grid of three or more
points as one sweep and anything else point by point, and checks the row count and the
frequencies it got back.

## Pulse peak time jumped by 1.25 ps
The ladder's transient pulse and the FFT of its S21 agreed to 0.24 %, yet their peak
times differed by 1.25 ps: on a flat top the two curves differ by about 3e-4, so the
sample of the maximum jumps. The peak time is now a parabola fitted to the samples within
2 % of the peak, which gives 0.28 ps.

## Through-line FFT test failed at 2.5 %
A test that compared a through line's pulse with its FFT asked for 1 %; cutting the
spectrum at 200 GHz rings at the corners of the pulse's linear edges. The test now allows
3 % and checks the area and the centroid, which are what catch a factor of 2 or a shift.

## Bring-up models would not run in ngspice
The first bring-up lane stopped twice: an XSPICE inverter was given vector ports, which
it does not take, and every unused digital port was tied to one net called `nul`, so the
flip-flops' unused outputs fought on it. Unused digital ports are now `NULL`, and each
inverter has scalar ports.

## Short search runs reported every bit as an error
With eight words in a short run, fitting each output alone to the PRBS7 left several
offsets equally good, so the outputs never formed one word and the checker counted every
bit wrong. The checker now fits all eight data positions together for each base offset
(an assignment of outputs to positions) and keeps the best base.

## Operating point failed at the fast corner
At 7nm_FF, gmin and source stepping both failed on the flip-flop and driver benches, even
with only inverters and capacitors. With no shunt conductance the starting point is
singular; the cause was not isolated further. Every bench sets `rshunt=1e12` (1 TΩ on
each node), which loads nothing at these speeds.

## RVT flip-flop too slow at ss
The first TSPC flip-flop in RVT devices had 41 ps of setup plus clock-to-output at ss,
against 35 ps: the two-NMOS evaluation stack and two more stages when it captures a 0.
SLVT throughout gives 26 ps at ss. Its dynamic nodes leak about 7 nA a fin at 100 °C, a
few millivolts over 250 ps.

## Driver first cut over its power budget
The first driver took 3.37 mW at tt (0.83 mW in the driver itself) against 2.9 mW:
crowbar current through the large output pair and an oversized pre-driver. The last
pre-driver inverters are now skewed (fast off, slow on) and the chain smaller: 0.40 mW in
the driver, 2.82 mW with the termination, and the zero bit 0.2 ps short.

## First retiming plan missed its timing at ss
Retiming every sampler on its opposite phase and then all on p2 left 31.25 ps from the p1
launch of s5 to the p2 capture, less than the 35 ps of setup plus clock-to-output at ss
(found by working the timing, before simulation). The retimer now captures s0..s3 on p7
and s4..s7 on p3, divides on p5 and demultiplexes straight from that stage. Its worst
slack, demux hold at ss, is 33.7 ps.

## Setup sweep started inside the setup region
The flip-flop's setup sweep started 16 ps ahead of the clock at the source, already inside
the setup region at the pins at ss, so the reference clock-to-output read 33 ps and the
sum 36 ps. The sweep now starts 60 ps ahead.

## Parameters inside .if are not conditional
In ngspice 45, `.param` lines inside `.if` are not conditional: both branches apply and
the last one wins (`.include` inside `.if` does work). Corner values are ternary `.param`
expressions. Also, `set x = "$&v"` keeps the quotes, so `meas from=$x` then fails;
`set x = $&v` does not.

## Converter duty spreads under mismatch
With 10 mV sigma on every device, the CML-to-CMOS converter's duty spread to 48.4–51.4 %
over four seeds, against 50 ± 1 %; with mismatch off it holds 49.7–50.1 % at every code
and corner. The self-biased first stage clips, so its feedback resistor sets the output's
mean rather than its trip point, and a trip offset moves the duty directly. Swapping the
stage to RVT or LVT changed nothing, and a cross-coupled duty loop made the spread worse
(up to 5.5 % with a 1 MΩ self-bias), so it was taken out. Still open: the converter needs
an offset-tolerant duty corrector; the clock path's phase spacing stayed within 1.77 ps
over the same four seeds.

## Rise and fall times read negative
The first clock bench found the 20 % and 80 % crossings by fixed counts after a start
time; when that time fell inside an edge the two crossings came from different edges.
Each crossing is now searched after the previous one.

## PMOS devices refused by the netlister
The netlister stopped on PMOS devices named `P…`: on this kit every OSDI device must start
with N, so the netlister accepts only N, R, C and L elements. The devices are named `NP…`.

## Summer outputs collapsed to 0.1 V
The first summer pulled op and on down to 0.1 V: on this kit its output load was only
about 0.5 fF, so a 3 fF tail capacitor sank all the charge and pushed the pair into
triode. The summer was scaled up (a 48-fin pair) and Ct set against the simulated output
load.

## Summer gain stuck at 2 to 3 at ss
The evaluation kick on the input gate recovered slowly through a 2-fin pass switch. The
pass switch is a 16 + 16-fin transmission gate.

## Switched-tail trim could not be made binary
Each per-bit node carried 0.15 fF of wire, more than the small bits' capacitors. The trim
is a charge-injection capacitor DAC instead, with equal and opposite kicks on op and on.

## Trim code 32 gave a 27 mV output offset
The top bit's kick went through a 1-fin multiplexer and lagged at the regeneration
instant. The multiplexers are now 1, 1, 1, 1, 2 and 4 fins, with 4-fin kick drivers.

## Tap code 0 was worth −1.7 mV (tt) to −8 mV
The conducting tap device hung the floating tail on one output only. A cross-connected
dummy pair balances it; code 0 is now worth 0.06 to 0.15 mV.

## Tap code 1 was a pedestal of 2.5 steps
The tail node was emptied with the selected capacitors every cycle. Clock-gated per-bit
switches now reset only the capacitors.

## Tap code 15 reached only 28 mV
A 2-fin tap pair could not move the charge by the regeneration instant; it is 6 fins.

## ss gain fell to 3.95 with the dummy pair
The dummy pair added output capacitance. Ct went from 13 to 15 fF, and the trim
capacitors from 19 to 22 aF to win back the range.

## Regeneration-pair bench never flipped
In the bench for the regeneration pair alone, op and on settled after the pair's clock.
The bench now settles them first (bench only).

## Calibration read every sampler 70 mV low
The first lane calibration ended at trim code 0 on all eight samplers: in calibration the
summer's input gate was held at the reference by a 2-fin shunt switch, so the evaluation
kick on the gate recovered far more slowly than through the 16-fin pass switch in
operation, and every decision said 0 even at the lowest threshold. The block benches had
never run the sampler with cal high. The shunt and its always-off copy on the reference
side are now 16 + 16-fin transmission gates, as stiff as the pass switch.

## Lane operating point did not converge
With the transistor sampler in, the lane's DC operating point failed (gmin and source
stepping) at the reference node. Every lane run now starts from power-up: the IP's
supplies and the reference ramp up in 100 ps and the transient starts with `uic`.

## Calibration waveforms written in pairs
In the first whole CI run every lane bench stopped after calibration: the calibration's
own control section (pause, trim, resume) did not set `wr_singlescale`, so `wrdata`
wrote a time column beside every vector and the phase estimate refused the file. Every
control section of the lane deck now sets it.

## Pad capacitance deck failed at ss and ff
The pad bench's separate AC deck, with the clocks frozen, found no operating point at ss
and ff, so the bench stopped there. The receiver capacitance now comes from the clocked
S11 run itself, as the admittance at 2 GHz less the pad's 150 fF × cfac.

## Calibration decisions did not repeat
The calibration's reversal check found no reversal on any sampler at any corner. Runs of
the tt lane in calibration (outside the bench, seed as in the lane) separated the causes:

- Not the driven line. One sampler in calibration with the pad quiet and with PRBS7 of
  ±165 mV through 25 ohm gives the same summer output within 0.3 mV (sd over 18 cycles).
- Not drift at a fixed code. With the trims held, every sampler's summer output at the
  regeneration instant stays within 1.2 mV (sd) over 3 ns.
- The read. The bench read each latch at the pause instant, but the eight latches settle
  at eight instants of each cycle, so one or two were always mid-transition (readings of
  0.08 V and 0.11 V). The bench now copies each latch onto a hold capacitor while that
  sampler is in reset and reads the hold.
- The regeneration pair sees a delayed, history-dependent input. Its PMOS isolation
  switches pass the summer outputs at a common mode near 0.4 V, where they conduct
  poorly: sp and sn trail op and on by 50 to 70 mV as they fall, and the part of op − on
  that the trim kicks build late in the evaluation hardly reaches them. At the regeneration
  clock's mid-swing, sp − sn over op − on ranged from −0.27 to 1.27 across the eight
  samplers (two runs of the tt lane with trim codes held in turn), so the pair does not
  decide on op − on. At the same
  trim code a sampler's op − on differs by up to 8 mV from one visit to the next,
  following its own previous decision, and the pair's own offset (up to +10 mV at sp − sn
  on samplers 1 and 2) is large against that input. A sampler whose code dithers by one
  step therefore keeps its decision for several steps: in the lane at tt the dithering
  after the search reversed 0 or 1 times in 6 steps on each sampler (a run of the
  calibration alone with 6 dithering steps; the bench runs 4).
- Sampler 1's offset is beyond the trim: at code 0 its decision is still 0.

Fix: the regeneration pair now reaches the summer through transmission gates, the SR
latch's pull-ups are driven from inverted copies of sp and sn, and the trim kick drivers
are stronger (the notes below). In the lane's calibration alone (seed 1, commit 50c27ca)
every sampler reversed at least twice in four dithering steps at tt, ss and ff. The
offset bench over 32 instances is not built yet.

## Regeneration pair on the summer outputs was too slow
The first fix for the calibration put the clocked cross-coupled pair straight on op and on,
as in *Energy-Efficient CMOS Fiber-Wireless Communication System-on-a-Chip* (§4.3.2 C).
Clock to settled latch for a 5–10 mV input was then 55 ps at ss, against the 50 ps of the
DFE loop, and larger pairs, tails or latch drivers made it slower (55.4 to 58.6 ps). The
summer keeps steering charge after the regeneration clock and pulls op and on down to about
0.3 V at ss, where the NMOS pair has little gate drive on the summer's heavy output nodes.
A smaller tail capacitor lowers the gain below 4. The pair now sits on its own light nodes
behind transmission gates (3-fin PMOS and 2-fin NMOS), which pass the summer's 0.3–0.45 V
common mode, both halves opened together by matched clock chains.

## SR latch loaded the regeneration nodes with the held decision
The latch's pull-up gates sat on sp and sn with their drains on q and qb, so the load on sp
and sn depended on the previous decision. The pull-ups are now driven from inverted copies
of sp and sn. With the new pair and latch the previous decision moves a decision by at most
0.024 mV at the input (`make deck-sampler_history CORNER=ss`, commit 74697cf).

## Trim kick arrived late
The 4-fin trim kick driver rose over about 40 ps at tt, so op − on was still moving by up to
90 mV in the last 10 ps before the regeneration pair's gates opened, and the pair saw a
timing-dependent part of the kick. Samplers gave different decisions at one code. The kick
drivers are now 12 fins (rise) and 8 fins (fall).

## Tap worth fell to 1.9 mV a code
With the summer's tail raised from 15 to 18 fF for the gain at ss, tap code 15 reached only
29.1 mV at tt. The tap capacitors are now built on 0.33 fF units instead of 0.26 fF:
2.32 mV a code at tt and 2.47 mV at ss (`benches/sampler_dfe.sp`).

## Clock to settled latch over its budget at ss (closed by the sampler repair)
With the transmission-gate pair, clock to settled latch for a 5–10 mV input is 51.9 ps at
ss against the 50 ps of the DFE loop (`benches/sampler_tb.sp`, commit 50c27ca; it was
46.5 ps). The stronger trim kick drivers load the sampler's clocks, and the bench's clock
edge slowed from 9.5 to 10.8 ps. Still open: the lane's own errors and eye show whether
the loop closes.
The sampler repair closed it: 48.5 ps at ss with the sampler clocked through clkbuf in its
lane load (`make deck-sampler_tb` on commit 2206c79), from a quicker phase edge (13.6 ps
rise), a regeneration instant taken from the sampler's own clock, and the latch's pull-ups
gated straight from the regeneration nodes.

## The retimer and 2 GHz divider loaded three phases
The edge samplers E1 and E3 sat 3.4 ps (tt), 4.3 ps (ss) and 2.8 ps (ff) after the midpoint
of their data samplers in the clock bench with the slice as load and no mismatch. Four
flip-flops on p3 and on p7 and the divider on p5 hung directly on the sampler phases, and
the old clock bench loaded every phase with only 4 fF, so it showed 31.25 ± 0.002 ps. The
retimer now takes every phase through its own clkbuf and the clock bench loads the phases
with the slice: the spacings are 31.23–31.28 ps at every corner without mismatch.

## Edge offset under mismatch at tt (open)
With the lane's own mismatch (seed 1) the worst edge offset is 1.98 ps at tt at code 59,
against 1 ps, while ss and ff hold 0.93 and 0.34 ps (`phases` bench). Without mismatch it is
0.02 ps, so the load is not the cause: cq already sits 2.07 ps off the midpoint of ci and
cib at the converters' outputs. The error depends on the interpolator code (0.87 ps at code
0), so it comes from interpolator and converter mismatch, with the converters' duty spread
that is already open.

## Clock bench printed seconds under ps names
The clock bench's rise, fall and phase figures had no factor of 1e12. Fixed.

## Retimer bench phases arrived early
After the retimer took its clocks through buffers, the retimer bench's ideal 2 ps phase
edges no longer matched the lane's 19–25 ps edges through a clkbuf, which understated the
stage-1 hold slack. The bench now drives each phase pin through a clkbuf with 6 fF and leads
the pulses by the buffer's delay.

## Model's main cursor fell between samples
The model's closed-form test read 151.25 mV for a 150 mV eye: at 16 Gb/s the odd cursors of
a sharp test pulse land half-way between its 1 ps samples. The main cursor is now the
vertex of a parabola through the samples within 2 % of the peak, or the middle of a flat
top, and the test pulses have 2 ps flat tops.

## First model report took 105 s
Every refined lock point summed every pulse again. The repeating PRBS7 waveform is now a
table of shifted pulse copies, exact to 1 µV at the swept phases, and a report takes 9 to
13 s.

## Every mismatch seed drew the same values
The blocks bench's clock-path runs on seeds 1 to 4 gave identical spacings. ngspice keeps a
deck's first `.option seed`, and the corner header already sets `seed=1`. The seed line now
comes before the header.

## The code sweep lagged the code
After a code step the converter's edge kept moving by 0.5 to 1 ps over the next periods,
because the converter's self-bias follows the interpolator's amplitude. The code-to-time
table is the mean of a sweep up and a sweep down, and each run's first code is read
settled. The two sweeps still differ by up to 1.4 ps at tt.

## The converters' duty settles slowly from power-up
The converter duty reads 44 % 0.55 ns after power-up and 49.8 % at 1.15 ns (tt); at ss it
still moves by 0.38 % a period at 1.5 ns. The seed runs last 1.5 ns and print the duty's
change over their last period.

## Sweep runs switched the code on the converter's edge
Code-sweep runs that started at a code other than 0 changed the code at the instant of the
converter's edge. The switch instant now follows each run's first code.

## The summer input's kickback followed the level
At a data sampler's own gin node the step minus the baseline differed from the pad by up to
33 mV at that sampler's evaluation instants (tt, median 0.5 mV): its kickback depends on the
input level. The pulses are taken at the pad against the reference, and the summer's
transfer and aperture are measured from the pad too, so the kickback is inside the
summer's transfer.

## Superposition missed on the edges
A pulse made from a rising step missed a 1101 pattern by 6.5 to 16.8 mV on its transitions,
because the driver's falling edge is not the mirror of its rising edge. At the sampling
instants the error is 0.8 to 3.6 mV.

## Converter duty deducted twice from the margins
The model's first margins deducted the worst data-phase error over the mismatch seeds and,
beside it, the worst converter duty error over the same seeds. The seed spacings are
measured through the converters, so a duty error is already one of the phase errors it
moves: at ss the right margin read 0.148 UI with both and 0.202 UI with the phase term
alone (model on the tt, ss and ff characterisations of the lane bench runs at commit
66f9207). The duty error is printed and deducted once, through the phase term; a test
shows that a duty error with the same seed spacings leaves the margins where they were.

## Model's summer-output eye far above the lane's
On the model's codes the lane's eye at the summer output, pooled over the four data
samplers, is 133.9 / 125.2 / 129.5 mV at tt / ss / ff (per sampler 168 to 295 mV), while the
model gives 741 / 582 / 820 mV (lane runs of commit 66f9207): the model-match row fails by
365 to 533 %. Reading op − on in the tt lane around each bit's regeneration instant shows
the cause. op − on moves by 10 to 20 mV a picosecond there: the ones read 255–324 mV 10 ps
before the regeneration clock's mid-swing crossing, 69–220 mV at it and 13–101 mV 10 ps
after, while the zeros stay near −380 mV. The summer's output peaks before the regeneration
instant and then collapses toward the bottom rail, faster for ones, whose input side
discharges first, and the trained tap code (15 at tt) adds its late charge. The model maps
the input through the summer's transfer measured with a static input at tap code 0, which
holds neither the collapse at the lane's clock edges nor the tap's charge. That was
attempt 1 of 3.

Attempt 2 measured the summer's transfer at tap codes 8 and 15 after a one and after a
zero (trim 32), and the model read the tap's share of the output from it. The levels by
bit class then agreed on average at tt (model −213 / −462 / +251 / +85 mV for a zero after
a zero, a zero after a one, a one after a zero and a one after a one, against the lane's
−156 / −414 / +226 / +74 mV in the CI lane of commit 3c42670), but the eye still missed by
110 / 120 / 114 % at tt / ss / ff (model 282 / 276 / 277 mV). Cause: each sampler's
calibrated trim (13 to 42) moves its saturated levels by up to 150 mV (a zero after a zero
reads −96 mV at D1 and −263 mV at D3), and the model took every sampler at trim 32; it
also took the worst single sampler's eye where the checker pools the four.

Attempt 3 measures those transfers at trims 16 and 48 as well, each with its own offset
removed as calibration leaves it; the lane hands the model its data samplers' calibrated
trims, and the model's eye is the lowest one less the highest zero over the four samplers,
the checker's own definition. In a lane run at tt (commit 1085292) the model gives
129.9 mV against the lane's 133.84 mV: model_error_pct 2.94 %, with the lane still
error-free on the same codes. At ss and ff, from new summer runs and the CI lane data of
commit 3c42670, it gives 17.1 % and 0.9 %. What is left at ss: the model's ones after a
one sit 15 to 60 mV high, because the lane regenerates later after its clock crossing
than the summer deck (tt 18.7–20.3 against 18.1 ps, ss 23.3–25.6 against 22.2 ps) while
op − on for those bits falls about 13 mV a picosecond.

## Blocks bench stops at 20 Gb/s
The 20 Gb/s stretch row runs the lane bench at gbps = 20, and its characterisation stopped
twice in the summer decks (standalone runs at tt, commit 9d8b579 and after). The summer
runs ended 60 ps before the next cycle, which left the half-period sampler's last
regeneration instant outside the run at a 200 ps period; the end is now 0.24 of a 4 GHz
period, which is the same 60 ps at 16 Gb/s. The aperture decks then found no quiet step
back within their window at 20 Gb/s. The cause was the step back, 60 ps after a sampler's
clock edge: at a 200 ps period that is the instant of the other sampler's early reference
step, so the two steps cancelled at the input. The step back now comes 50 ps before the
other sampler's early step (60 ps after the edge at 16 Gb/s as before, 50 ps at 20 Gb/s).
The summer decks alone at tt and 20 Gb/s then gave their figures: gain 7.89, tap 2.11 mV a
code, aperture 6.85 ps, window 12.7 ps (standalone run of the five summer decks, commit
5e45930).

## Every seed of a hand deck drew the same mismatch
The sampler decks that loop over mismatch seeds with `setseed` drew the seed-1 values on
every pass once they took their corner from the header: with an `.option seed` anywhere in
a deck, ngspice 45 re-applies it at each `mc_source`. The deck runner now leaves the
header's seed line out of a deck that calls `setseed`, and refuses such a deck if it sets a
seed of its own.

## Summer trim deck found no operating point at ss
`make deck-sampler_dfe CORNER=ss` met a singular-matrix warning at the operating point of
its last code set, inside the bench's clock buffer; the old deck never checked its log.
The deck now carries the 1 TΩ shunt on every node that the other decks carry, and its
figures move by less than 0.0001 mV.

## Aperture steps too narrow at ss with doubled wires
With every wire load doubled at ss, the blocks bench stopped: its input steps, placed from
−14 to 20 ps around the expected aperture, reached only 0.82 of the output swing, so they
did not span the summer's window (`.ci/run` on a clean clone of commit 3c42670). The
doubled-wire rows are stretch rows, so signoff notes them as not measured. The steps now
run to 34 ps after the clock, and the blocks bench at ss with every wire doubled gives its
margins: 0.269 / 0.153 UI left / right (standalone run, `tclsh benches/sieslice.tcl blocks
--corner ss cwire=3e-16`, commit 2c58a80).

## Planted driver slip stopped the blocks bench at tt
With the driver's series resistor a decade small, the blocks bench's driver-and-package run
at tt stopped with "Timestep too small; time = 1.2e-08, timestep = 1.25e-24" and the slip
counted as not caught (`.ci/run` on a clean clone of commit 3c42670). The time is the run's
own end: ngspice 45 landed one rounding step short of tstop and then refused a step below
its minimum, with every point before it computed. The same deck finished here at 12 ns and
stopped the same way at 12.003 ns, so the end point, not the slip, decides it. The run-log
check now drops that one abort when its time is the deck's tstop and its step below
1e-21 s, says so on the bench's error output, and still fails every other abort.
The same stop hit the blocks bench at ss and 0 °C in `make crossed`; the light runs now also
end half a step off the 1 ps grid (12.0005 ns), where the last step is not below a rounding
step, and the rerun completed.

## Interpolator table did not close over the period
The first `pi` bench averaged the sweep up and the sweep down at codes 0 and 64 as well,
and its table closed to −1.05° at tt: at those codes one sweep is settled and the other
still lags the converter's self-bias. The ends now take the settled phase after the
warm-up, as the blocks bench's code table does, and the table closes to −0.11°. One period
a code reads the INL about 0.6° high against two periods a code (6.46° against 5.82° at
tt, every code within 0.75°), which the bench keeps for its CPU time.

## Converter duty outside 50 ± 1 % over mismatch seeds (open, three attempts)
Over seeds 1 to 4 in the receiver's real loads, the converter's duty is 48.2–50.6 % at tt,
47.3–50.4 % at ss and 48.2–50.6 % at ff (`make seeds`, circuits of commit 99f5a64), against
the plan's 50 ± 1 % (R3). Its first stage is an inverter whose trip point each seed's
threshold draws move, and the output follows that trip point.
- Attempt 1 biased each first-stage input from the opposite output's RC average. With the
  1-fin cross pair the tt seeds stopped toggling; with 2 fins one seed of four latched and
  the rest still moved 0.3–2 points a period at 1.5 ns. Through the other side the loop is
  non-inverting, so its common mode is positive feedback. Dropped.
- Attempt 2 biased the first stage from an inverted copy of its own output, the output
  stage inside the loop: 47.6–49.5 % at tt, still rising 0.2–0.3 points a period at
  1.5 ns. A passive loop compares one inverter's trip point against a rail-swing average
  and divides a trip offset by little more than the input amplitude over the swing. Dropped.
- Attempt 3 made the first stage a linear shunt-feedback stage (20 kΩ) and biased the
  output stage from its own output through 50 kΩ: 49.0–50.8 % at tt, 49.2–51.3 % at ss,
  48.7–50.6 % at ff, worst error 1.28 points against 2.69, and at ss the margins moved to
  0.321 / 0.206 UI (blocks at ss). But its output stage now sees a 0.3–0.47 V sine
  instead of a rail-swing edge, and the worst edge offset over the seeds grew from 1.22 /
  1.74 / 1.06 ps to 1.38 / 2.12 / 1.15 ps at tt / ss / ff, while the clock path drew 6.5 %
  more. It was not run in the lane and is not in the IP.
The IP keeps the first converter. The model deducts the measured worst data-phase error
over the seeds, with the duty inside it, and the margin rows hold at every corner. Closing
± 1 % needs a loop gain that neither a passive network nor an amplifier with a 10 mV sigma
offset gives at 0.7 V.

## Some samplers reverse only once while dithering with the line driven (open)
In the `offset` bench, with the line driven by PRBS7 and the pass switch open, 3 of 32
samplers at tt, 2 at ss and 5 at ff reversed only once in four dithering steps, although
their trimmed thresholds are 2 to 3 mV (offset bench runs of commits f97f4e9 and b3b8316).
The RTL's calibration would report them as failed. At ss, seed 1, sampler 4 moves up, up,
down, down with the line driven and up, down, up, down with the line held at 0.75 VDD, with
the same mismatch draws and codes: the line's data, coupling through the open pass switch,
moves the decision at one code by about one code's worth, and a majority of three does not
average it out (one sampler checked, at one corner). Still open: more decisions a step (a
majority over a whole PRBS period), more dithering steps for the same two reversals, or a
pass switch that isolates better, then this bench again. The lane's own calibration
reversed at least twice on all eight of its samplers at every corner.

## Lock point off the model's with the rails split (open)
With the driver's die at 0.665 V and the receiver's at 0.735 V (ss), the lane stays
error-free, but the line's mid-level sits 6.6 mV below vref and the lock point 2.72 ps from
the model's, over the project's 2.5 ps row; the other split gives +22.7 mV and 1.75 ps
(`make crossed`, `doc/crossed.md`). The model takes the mid-level at vref, so a shifted
mid-level moves the edge samplers' crossings where the model does not. Still open: the
model to carry the split, and the logic's centring step (vcentre).

## CI took 84 minutes against its hour
A whole `.ci/run` on a clean clone of commit 3ad3571 took 5065 s, 560 CPU-minutes on 8
cores. signoff runs eight bench jobs at a time in the order of the rows, so the machine was
full for most of the run and 560 CPU-minutes could not fit in 60. Every small deck ran at a
1 ps maximum step, where the truncation error would have allowed more. The small decks (the
blocks' and the lane's characterisation, pad, pi and offset) now run at 2 ps. Against 1 ps
at tt the blocks' margins moved by at most 0.011 UI, every untrimmed offset threshold of the
32 samplers stayed within the 0.5 mV resolution, the return loss moved by 0.002 dB, and the
INL at ss by 0.02°. A lane at tt and ss on 2 ps codes kept its codes, its errors (0) and its
eye (133.8 and 110.9 mV), with a model error of 5.1 and 12.8 % (runs of commit bfcef01 with
the step changed, outside CI). Those benches took 37 to 46 % less CPU time. The whole lane
stays at 1 ps, because at 2 ps it was no faster. The tests run on 8 workers.

## CI took 100 minutes once the flow joined
With the logic's flow in signoff's configuration a `.ci/run` on a clean clone of commit
18172dc took 100.5 min and about 690 CPU-minutes on 8 cores, against CI's budget of 50 min
and 350 CPU-minutes: three 16 Gb/s lanes of 55 to 59 CPU-minutes each (the vote-order run
11 to 12.5 of them), two whole lanes with every wire doubled (37 and 38), the flow (about
125 on 8 threads), and the offset bench at 24 to 29 a corner. The whole lane with every
wire doubled now runs as the recorded sweep `make wires2x` (the limits moved those three
rows out of CI), the vote-order run runs at ss alone, the flow runs on 3 threads with fewer
flops (Logic flow: CPU time over CI's budget), and the offset bench holds its time step by
windows (Offset bench over half its CPU share). Every bench prints `cpu_s`. The `.ci/run`
on a clean clone of commit 23075cf took 2445 s (40.8 min) and 306 CPU-minutes (18,052 s
user and 321 s system): the tests 38 s, signoff's spec check 2104 s, the four planted slips
271 s. The lanes are the longest chain: they finished 24 to 26 min in, each 29 to 36
CPU-minutes, while the same lane alone took 28.3 CPU-minutes with its vote-order run (the
working tree on commit be9a13f with the change, at ss), so the CPU a bench reports rises by
a fifth or more when eight benches share the cores.

## Small decks stopped on a small time step at 2 ps
At ff with R and C +15 % (`make crossed`, case offset_ff_rc_high), all four offset decks
stopped at 0.53 ns with "Timestep too small" at the summer's calibration node. The same deck
runs through at 1 ps and at 1.5 ps, and neither gear integration, a larger iteration limit
nor tighter tolerances helped at 2 ps. The first fix repeated such a run once at 1 ps. The
`.ci/run` on a clean clone of commit 18c84a6 then showed the same stop at the locked ff
corner, at 0.44 to 1.3 ns: the four offset decks, both pad decks and one summer aperture
deck of the lane's characterisation, all repeated at 1 ps, so offset at ff took 37.6
CPU-min against 20 to 25 at the other corners. A stopped run is now repeated at 1.5 ps,
then at 1 ps, each earlier log kept, and every bench prints `runs_repeated_finer`. At
1.5 ps an ff offset deck read every threshold within one 0.5 mV step of 1 ps, with the same
codes, at 70 % of its CPU time, and the pad at ff read 14.143 dB against 14.136 dB. An
abort at 1 ps still fails the bench.

## Logic: clock recovery lost lock in its own dither
The first lock test judged the code against a fixed reference, so the normal ±1 code
dither of the bang-bang loop (3 codes peak to peak) read as lost lock. Lock is now judged
against the loop's mean code (`unit_cdr_loop`, `logic` bench code range 2 codes).

## Logic: centring did not report samplers past the trim
The centring first searched 32 codes either way of the calibrated trim. With the rails
split by ±17.5 mV at ss an eye edge lay past that, the sampler was not reported beyond, and
the split-rail cases of the `logic` bench failed. The search now runs to both ends of the
trim range; both cases pass with every data threshold within 3.3 mV of its target.

## Logic: the tap search chose tap 0 at ff
With 8-word probes every tap's horizontal eye at ff was about 30 of 32 codes wide, and the
search kept the first, tap 0, whose timing eye was 3.8 ps narrower than the model's best
(tap 15). Equally wide eyes are now ranked by the errored bits at their edges: taps 9 / 8 /
11 at tt / ss / ff, each within 0.44 ps of the model's best eye (`logic` bench, commit
ac31d62). The probes still see roughly a 4e-3 error contour while the model ranks taps at
1e-12; longer probes need a longer tap-search time-out.

## Logic: Icarus could not read the register block
Icarus 13 rejects the unpacked structs of the PeakRDL register block. The reset test
therefore simulates the logic as Yosys elaborates it (read_slang, proc, no optimisation),
written out as Verilog; an unknown multiplexer select stays unknown there, so the test is
at least as strict as on the source. It fails on a planted unknown (the loop's code
register left out of reset, `tests/faults/logic_reset_unknown.patch`, in a copy).

## Lane on the RTL's codes: a sampler reversed once at ff
The first lane on the RTL's codes trained the RTL at the end of the successive
approximation and moved the interpolator from 0 to its code (57 at ff) for the dithering,
so that the clock path would settle before the switch. At ff sampler E0 then reversed only
once in its four dithering steps (7 of 8 samplers, own row `cal_reversals`), with the same
trims as before (a standalone `lane` run at ff of the tree before commit 9a1410c). With the pass switch open the line's data still reach the summer through
the switch, and where they fall against the sampling clock depends on the code. Two
calibrations of the ff lane deck in pipe mode, stopped at the switch, gave 8 of 8 at code 0
throughout and at code 25 throughout (a third, repeating the move to 57, was stopped before
it ended). The lane now calibrates at code 0, the RTL's reset code, as the logic
calibrates before its loop runs, and takes the RTL's code at the switch (a step of 4 to 7
codes at 16 Gb/s, since the loop locks nearest to where it starts).

## Lane on the RTL's codes: the model eye missed the centring at ff
The RTL's centring moves each data sampler's trim off its calibrated code (by 10 to 16
codes at ff). The model eye read each data sampler's transfer at its new trim with that
trim's own offset removed, as if the sampler were still nulled, and came out 25.8 % above
the lane's at ff (the same standalone run). In the `.ci/run` of commit 9a1410c it is 18.2 /
14.2 / 19.2 % at tt / ss / ff. The model now moves each data threshold by the difference of the summer's
thresholds at the two trims (`--calibrated-trims`).

## Lane model's trim step taken from the sampler deck
The bit-level lane model of the logic bench stepped its thresholds by 2.7 mV a code, the
sampler deck's trim step at the summer's own input. Its pulses and the summer's transfers
are referred to the pad, where the characterisation's thresholds at trims 16, 32 and 48
give 1.90 / 2.24 / 1.59 mV a code at tt / ss / ff, so the centring's shifts in the model
were up to 1.7 times those it makes in the transistors. The lane model now takes its step
from the characterisation and the sampler deck's 2.7 mV only for a file without it.

## R2 replay: a lead-in before the retimer's first output
The vote replay leads each segment in with the word before it, which at ff started before
the retimer's first output in the short R2 run. Only the lead-in word's last value reaches a
compared vote, so a lead-in that would start before the first output is now filled with
zeros.

## Logic: the loop's update missed the word clock by 3.0 ns at ss
In the logic's first pass through the stock ORFS flow, the loop's registers missed setup at
the slow corner after placement by up to 3.0 ns (−3003 ps at `loop.mean`, −2674 ps at
`loop.code`, −983 ps at `loop.integral`), and the calibration's codes by 0.26 ns. The loop
formed its whole update in the word clock after a window's last vote. The window's balance,
its sign, the clamped integral, the fraction's sum and carry, the step, the next code and the
mean's distance and update made one chain of 12- to 18-bit ripple adders and comparators,
about 5 ns at ss from a synchronised setting. In the calibration the majority (a popcount of
the word, an add and a compare) fed the dithered code, its range and the range's midpoint in
series. The loop now registers its decoded settings and runs the update in five stages after
the window's last word, one carry chain a stage, with the code and the integral one step
either way formed before the sign and the carry pick them. The code changes at the end of the
fifth stage and the next window starts there. No votes are summed meanwhile, so a window
takes 13 word clocks on the defaults instead of 8 and nothing else about the loop changes.
The calibration works out each sampler's step for either majority from its registers and
registers the mask of the decisions it takes with their count, so the majority only selects
and the steps keep their length. In a Verilator testbench kept outside the repository, the
old and the new loop, fed the same counted votes under random settings with freezes and stops,
agreed over 239,010 updates in three seeded runs, and the old and the new calibration agreed
word by word over 2.8 million word clocks in two. A freeze while an update is under way leaves
the code at the mean and the integral path as they were. After ORFS synthesis alone the worst
slack at ss is +586 ps in the loop and +627 ps in the calibration (−3610 and −400 ps before),
and after placement +473 and +490 ps (runs in a work folder of their own on the working tree
on commit 981b9e0, 2026-12-21). The word clock's worst paths after placement are now the PRBS7
checker's bit counter (−117 ps) and the tap search's tap (−102 ps), which had +10 and +107 ps
in the first run, and after clock-tree synthesis they stood at −44 and −58 ps. Both were then
cut: the PRBS7 checker's counters add each word's errors one word clock after the word, and the
tap search compares a tap's eye with the best so far in a word clock of its own. After global
routing the worst setup slack at ss was then +10.75 ps at 50 % utilisation and +22.56 ps at
40 % (`make flow`, working tree on commit 981b9e0, 2026-12-21).

## Sampler with its own wire loads doubled: the DFE loop's clock to latch at ss
With the sampler's own nets doubled (`make sampler-wires CORNER=ss`, working tree on
commit 981b9e0, 2026-12-21) the clock to a settled latch for a 5 to 10 mV input rose from
51.9 to 62.2 ps at ss, against the DFE loop's 50 ps. The regeneration pair fires from its
own delayed clock, three inverters of 2, 2 and 6 fins in `rx_regen`, and the doubled wire
on that chain moves the regeneration instant 3.9 ps later; the leaves' nets give 8.4 ps of
the 10.3 and the level's four nets 1.7 ps. The miss already stood at 1.9 ps on the nominal
load, where the lane is error-free on the trained codes. It is open: the clock drive and
the regeneration clock are repaired together with the clkbuf sizing of the next review
item (J6), and the figures are rerun then.

## Logic flow: CPU time over CI's budget
The logic's routed flow first missed setup after routing (−8.09 ps at ss, 1312 hold
buffers): the word registers took the stream on the ck2 edge that shifts it, and the word
clock's tree reaches them up to 178 ps after the retimer clock's reaches the deserialiser, so
they missed hold at the fast corner, and the hold buffers that mended that made the slow
corner's worst path. They now take the stream from a copy held over each
falling ck2 edge (`rtl/deser.sv`). That flow met every row, but it cost 124.6 CPU-minutes on
8 threads (26.8 min wall, 91 of them in detailed routing; working tree on commit c5603ac),
and CI, which must fit in 50 minutes and 350 CPU-minutes on 8 cores with the flow beside
seven other benches, needs it at 50 CPU-minutes or less (`.ci/run` of commit 18172dc:
100.5 min).

The register block carried half of the block's 2616 asynchronous-reset flops, each with a
tie cell on ASAP7: each of its 225 setting bits crossed to the word clock on two flops, and
the status was held twice, 292 bits on each side. The settings now cross on one flop a bit,
copied only on a word clock that takes an event launched on a pclk edge (an APB write, a
single pulse or a status request), three or four word clocks after that edge, while APB
writes change them only on pclk edges 10 ns apart; a single pulse reaches the logic with
the copy that it triggered, and the status requests keep refreshing the copy. The word-clock
side of the status snapshot lost its reset: pclk now skips the first pass after its own
reset, the only one with nothing to copy. After synthesis the block has 2112 asynchronous-reset
flops and 2465 flops in all (2616 and 2680 before). `make rtl-lint`, `make rtl-test` and
`make logic` (0 of 15 cases failing, slowest lock 2.857 µs as before) pass; the trained taps
and the single cases' lock times moved, as commands now reach the word clock one word clock
later.

Each run below is `signoff sim signoff/sieslice.toml flow --out /tmp/flowN` on the working tree
on commit be9a13f, 2026-12-22, on the 8 cores shared with other runs; CPU is the bench's
`cpu_s`, and the stage times come from the ORFS logs.

| run | change | threads | cells | hold buffers | router's violations after each pass | CPU-min | wall, min |
|---|---|---|---|---|---|---|---|
| 1 | none | 3 | 21,161 | 582 | 4006, 321, 123, 0 | 61.0 | 25.2 |
| 2 | the register change; routing to M5; a site of padding either side of each cell | 3 | 19,851 | 323 | 4105, 346, 168, 2, 0 | 53.1 | 22.6 |
| 3 | run 2 on 2 threads, stopped after the router's first pass | 2 | | 323 | 4105 | | |
| 4 | run 2 routed to M4, the clock on M3 and M4 | 3 | 19,832 | 327 | 4119, 326, 154, 1, 0 | about 52 | 22.5 |

| stage, wall min / CPU-min | run 1 | run 2 | run 3 | run 4 |
|---|---|---|---|---|
| synthesis | 0.6 / 0.6 | 0.7 / 0.7 | 0.6 / 0.6 | 0.6 / 0.7 |
| floorplan | 0.4 / 0.5 | 0.5 / 0.5 | 0.5 / 0.6 | 0.6 / 0.7 |
| placement | 1.9 / 2.8 | 2.2 / 3.4 | 2.6 / 3.8 | 2.3 / 3.7 |
| clock tree | 0.8 / 1.1 | 0.8 / 1.3 | 1.0 / 1.5 | 0.6 / 1.0 |
| global routing (its pin access) | 2.7 / 6.4 (4.2) | 1.0 / 1.9 (0.4) | 1.4 / 2.4 | 1.0 / 2.0 (0.4) |
| detailed routing (pin access; passes 1, 2, 3, 4) | 16.7 / 47.2 (3.8; 18.1, 17.7, 5.5, 1.3) | 15.3 / 42.8 (0.4; 15.6, 17.5, 6.8, 1.7) | pass 1: 9.3 / 18.4 | 14.7 / 41.1 (0.4; 15.5, 16.0, 6.0, 2.2) |
| fill and final report | 1.3 / 1.6 | 1.3 / 1.5 | | 1.6 / 1.9 |

On 3 threads the block cost 61.0 CPU-minutes (run 1, with the working tree's other changes)
against 124.6 on 8. In run 2 the padding and the register change took pin access from 8.0 to
0.8 CPU-minutes and the hold buffers from 582 to 323, and all five rows were met (setup
+75.06 ps at ss, hold +18.33 ps at ff). Run 3 routed run 2's block to the same first pass in
18.4 CPU-minutes on 2 threads against 15.6 on 3, so 3 threads stay. In run 4 the router's
passes cost the same on M2 to M4 as on M2 to M5; its rows were met too, but `flow/run.sh`,
edited while it ran, stopped before its corners step, which was run by hand, so its CPU time
is the stage logs' sum with run 2's remainder (0.9 CPU-minutes). The committed flow is run 2's
on 3 threads, at 53.1 CPU-minutes: the 50 are not reached. What remains is mostly the
detailed router's first two passes (about 33 CPU-minutes), each of which routes the whole
block: the second takes as long as the first, though it starts from a routed block. In the
`.ci/run` on a clean clone of commit 23075cf the flow took 30.7 min and 58.8 CPU-minutes
beside the other benches, every flow row met, and CI as a whole 40.8 min and 306
CPU-minutes. The flow's own 50 CPU-minutes stay open (`signoff/pending`, `ci.flow_cpu`).

## Logic: the centring took an end of the trim range as an eye edge
Where a data sampler's eye reached past an end of the trim range, the centring took that
end as the eye's edge, so the trim went to the middle of the range (both edges beyond) or
was pulled toward it (one beyond). In the CI run of commit 5fd3e06 the lane's data trims
ended at 31 31 31 31 at tt (calibrated 18 15 21 41) and 29 28 30 33 at ss (20 17 22 40),
each threshold 15 to 31 mV from its null (review item L1); on the `logic` bench's lane
model they ended at 31 31 31 31 at tt and ff and 31 31 30 31 at ss. For a sampler reported
beyond, both edges are now clipped to the shorter reach from its calibrated code before
the trim goes midway between them. The `logic` bench's data trims now stay at their
calibrated codes at every corner, and the unit tests that give the two CI results on the
old rule keep the calibrated trims.

## Training code: a long legal time-out outlasted the C code's wait
With the clock recovery's time-out at 1,000,000 word clocks (2 ms, a legal 20-bit value),
`sieslice_train` gave up after its fixed 20,000 status reads (about 1.4 ms at a 100 MHz APB)
and returned POLL_LIMIT_REACHED while the step could still pass. A retry was ignored by the
busy sequencer, and the code took the running training's busy flag for its own start and
returned OK. Each wait is now bounded in `wclk_alive` counts by the programmed time-outs
(the sum over the steps that run of each time-out plus one, and 16 counts for the status
snapshot's lag), and a start or new time-outs while the sequencer is busy return
SIESLICE_BUSY with nothing written. In `tests/test_fw.py` the long time-out now returns
STEP_FAILED with CODE_TIMEOUT after 62,515 polls, and the retry returns BUSY; built from the
old source, five of its six new cases fail (the sixth compares the codes' names).

## Offset bench over half its CPU share (open)
In the CI run of commit 18172dc the `offset` bench cost 24 to 29 CPU-minutes a corner, at
four corners, and CI must fit in 350 CPU-minutes, so the bench had to fall to half for the
same 32 samplers, figures and 0.5 mV resolution. A run of the tree at commit be9a13f at tt
took 10.82 CPU-minutes on a lightly loaded machine (2.61 to 2.85 a deck, 15.25 ns each), and
its seed-1 deck, run again beside the trials below, 3.20 CPU-minutes for 28,294 Newton
iterations and 8,672 time points. The 2 ps maximum step set nearly every point, and 55 % of
each 250 ps period is quiet: the eight samplers of a deck share one clock phase, and no
node moves faster than 10 mV/ps outside 0 to 0.22 and 0.5 to 0.72 of the period (a 0.5 ps
run at tt). The trials, each on the seed-1 deck at tt unless named (iterations against the
28,294; all working tree on commit be9a13f, 2026-12-22):

| trial | CPU-min a deck | iterations | figures against the 2 ps run |
|---|---|---|---|
| maximum step 3, 5 or 10 ps (trapezoidal or gear), 4.25 ns of the deck | — | — | stopped on "Timestep too small" at 0.07 to 0.79 ns |
| truncation error instead (chgtol 1e-16, 10 ps maximum), 4.25 ns | 0.74 for the 4.25 ns | 75 % | 2e-16 stopped at 0.54 ns; 1e-17 took more iterations than 2 ps |
| pacers: 2 ps in the evaluation window, 4 ps in the precharge window, 20 ps between, read at 0.6 | 2.60 | 77 % | seeds 1 to 3: codes, reversals, residual and untrimmed thresholds equal; 3 of 48 tap thresholds 1.0 mV off |
| the same with shorter searches and clock edges computed in the source (no breakpoints) | 1.74 | 68 % | seed 1 sampler 6: code 25 to 26; with 6 ps precharge 65 %, the same change |
| read kept at 0.8 with 2 ps for 20 ps after it | 2.35 | 78 % | seed 3 sampler 7: code 37 to 38 |
| gear integration | 2.77 | 89 % | tap thresholds up to 2.0 mV off; a code changed |
| 2 ps maximum step, read moved to 0.6 alone | 2.80 | — | two tap thresholds (seed 1, samplers 1 and 2) 1.0 mV lower, all else equal |
| 2 ps maximum step, shorter searches alone | 3.06 | — | every figure equal |
| 2.5 ps in the evaluation window | — | — | stopped at 0.54 ns |
| kept: 2 ps evaluation, 6 ps precharge, read at 0.6, shorter searches | 2.13 | 66 % | seed 1: codes and reversals equal; three tap thresholds 1.0 mV off |

The kept bench ran at tt in 9.43 CPU-minutes (269 s on 3 workers, on a machine shared with
other work), at ss in 10.52 (315 s), at ff in 10.18 (286 s) and at ss with every wire
doubled in 12.05 (384 s, one change of the searches' centring earlier). At ff, 2 ps in the
evaluation window and 6 ps in the precharge window stopped every deck at 0.40 to 0.53 ns,
and each was repeated at 1.5 ps; ff now paces 1.5 and 3 ps and needs no repeat, where the 2
ps bench repeated every ff deck. Against the 2 ps run at tt, 30 of 32 codes and 29 of 32
reversal counts were equal; for those 30 samplers the untrimmed and residual thresholds
stayed within the 0.5 mV resolution and the tap thresholds within 1.5 mV. The samplers that
moved dither across one code with the line driven (seed 3 sampler 7: 37 to 38, seed 4
sampler 3: 34 to 33, seed 4 sampler 5: one reversal to three). The 2 ps run is no better a
reference there: a 1 ps run of seeds 1, 3 and 4 differed from the 2 ps run in 4 of 24 codes
and 5 reversal counts, and from the kept bench in 4 codes and 4 counts; at seed 4 samplers
3 and 5 the kept bench and 1 ps agree. Of the figures in the README's block table only one
moved: the worst threshold at tap code 15 at tt is 7.5 mV against 7.75 (after trim 4.25 /
4.25 / 2.75 mV and before trim 28.15 / 27.95 / 27.65 mV at tt / ss / ff, as before). The
cause of what is left: ngspice stops on a small time step when the evaluation window's step
passes 2 ps (1.5 ps at ff), so the busy windows, where the 2 ps bench spent about 76 of its
142 points a period, take no longer steps (the kept bench spends 88 points a period), and
the calibration's 30 periods stay as the RTL's algorithm needs them. Still open: the bench
costs about two thirds of the 2 ps bench in Newton iterations, not half; at CI's load a
corner should cost about 16 to 19 CPU-minutes where it cost 24 to 29 (not yet run in CI).

## The lane at ss with the reference held at 0.525 V missed two rows
With the bench's reference held at 0.525 V instead of 0.75 vdd (`make crossed-vref`: runs of
commit 5bbca45 with the `vref=` override added, and again at commit dbd18be), the lane at ss
checked 134 bits with no error, but its eye fell to 145.7 mV, against 210.4 mV with the
reference at 0.75 vdd in the CI run of commit 23075cf, and it missed model_match (29.5 %
against 20 %) and lock_offset (3.7 ps against 2.5 ps); at ff it met both. The line's
mid-level sat 17.6 mV below the reference at ss and 29.0 mV above it at ff, and the RTL's
centring moved no data sampler off its calibrated trim at either corner: every data
sampler's eye is taller than the trim reaches, so the centring finds no edge and keeps the
calibrated null (Slice logic guide, Centring), and that offset stays in every data
threshold. Why the model's eye (188.6 mV) stays so far above the lane's, and why the lock
point moves at ss, has not been traced. Still open: a centring that sees the offset when the
eye is taller than the trim's reach (Review of the trained lane, J11). The figures are in
Crossed corners, "Reference held at a fixed voltage".

## Logic: output flops left the searches a stale word
Taking every control to the analog from a flop (so none can glitch while its decode settles)
delays each code and trim by one word clock. On the old defaults (`cdr_cfg.latency_words`
and `cal_cfg.settle_words` 5) the loop then counted, and every tap and centring probe read,
one word decided on the previous code; the trainings still passed, which hid it. The
defaults are now 6 for both, with `cdr_cfg.update_words` 9 so that a loop window still
counts three words of votes. The tap search's longest run on the defaults grew from 828 to
891 word clocks, so the five step time-outs went from 1000 to 950: 4750 word clocks in all,
within the 10 µs of the training row.

## Logic tests: the synthetic slice slipped two bits at its own wrap
`unit_top.whole_training` failed once the trainings ended at code 54 instead of 55: every
centring probe read errors and PRBS7 was unlocked at done. The synthetic slice of the
logic's unit tests folded the code's distance from its eye centre (23) into ±32 codes, so
the phase jumped by two UI between codes 54 and 55, while the interpolator turns at 63 to 0;
the checker, held in lock through the tap search, stayed aligned to the stream before the
jump. The slice now unwraps the code from word to word, as the lane model does, and the case
passes; it was a fault of the test's model, not of the logic.

## Mission mode: a lost-lock flag that came and went
As a live flag (`status.lost_lock` while the loop was out of lock), a loss during a
30 ps/µs drift showed for 31 word clocks only and four status reads 50 word clocks apart
missed it; and counted at every fall of the loop's lock flag, one excursion of the dither
past ±2 codes in 50 µs of slow drift at ss counted as a loss although the loop relocked
within eight updates. The flag and `mission.lost_locks` now count a loss only after 320 word
clocks out of lock in a row (longer than any relock after one excursion), and hold until the
next start or `ctrl.clear_errors`.

## Mission mode: a 20 ps ramp did not tell tracking from a held code
The first `mission_drift` case ramped the phase by 20 ps over 50 µs at ss. With the code
held (a scratch copy with `ctrl.hold_code` set) it was error-free too: at ss the model's
eye is wider than 20 ps either side of the trained centre. The case now ramps 40 ps, twice
the 20 ps asked and about twelve times the measured drift; a held code gives 15,824 errors
over it and the tracking loop none.

## Training code: the status reads zero after an APB reset
The status registers show the word-clock side's last snapshot, and an APB reset clears them
until the first one, some ten APB clocks later. A start written in that window would read
`status.runs` as 0 and could take the previous run's count, or its done, for its own. Every
call that decides on the status before writing now first waits for two `wclk_alive` counts.

## Training code tests: the hung-sequencer bound missed the last poll
`test_hung_sequencer_ends_at_its_time_outs` bounded the wait at the time-outs plus 88 word
clocks; with the time-outs at 1000 the wait ended at exactly 88, and at 950 it ended at 98.
A wait ends at the first status read after its count passes the bound, and one poll (a status
and a counter read, 16 word clocks in the test's register block) can carry it up to 15 past
that. The test now adds the last poll's own step; the C code is unchanged by it.

## Logic bench: a one-round calibration at 25 MHz did not show J3
Review finding J3 put the C code's fault at a 25 MHz APB. On this RTL the status handshake
takes three APB clocks (120 ns at 25 MHz), under the 144 ns a one-round calibration is busy,
so the old C code saw it busy and passed. The bench keeps the 25 MHz case and adds one at
10 MHz, where the old C code reported 3 of 4 such calibrations as time-outs.

## Lane at ss: the RTL's tap moved from 8 to 13 and the eye fell
In the `.ci/run` on a clean clone of commit c14b007 the lane at ss ran on tap 13, where the
run of commit 23075cf ran on tap 8: its pooled eye fell from 210.4 to 120.7 mV and the
model's eye ran 18.23 % above the lane's, against the row's 20 %, where it ran 9.59 %. Every
row held. The tap search picks the widest horizontal eye; over the upper tap codes that eye
is flat to within a code (review finding J10), so its choice follows small changes of its
probes, and the probes changed when the controls moved onto output flops and the searches'
wait grew to six word clocks. At ss taps 5 and 10 gave 27 codes and tap 15 gave 28, so the
fine search went to 15, 14 and 13 (logic bench, `train_ss`). The model's worst-case input
eye puts the tallest tap at 10 there, and tap 13 only 7 % below it; the lane's eye moved
far more than that. The whole lane with every wire doubled at ss (`make wires2x` on commit
c14b007) trained to tap 9 and read 205.5 mV, which shows the same sensitivity from the
other side. Still open: a tap choice that sees eye height, beside the model's own (J10).

## Summer outputs dragged to the tail's level
With an 18 fF tail capacitor, four to five times the output node, the outputs reached the
tail's level before the pair cut off: at ss both sat at 0.15 to 0.19 V at the regeneration
instant, the input pair in triode, and for a one op − on fell from its peak through the
regeneration window (review finding L2). Smaller capacitors alone did not hold op − on.
Hand variants of the sampler deck at ss (bench clock buffers) with the tail at 6 to 18 fF
and 0 to 4 fF more on each output moved op − on by 12 to 39 % for a one and 25 to 39 % for
a zero between 5 ps before and 5 ps after the instant. For a zero the reference side keeps
conducting near its threshold (its gate at vref, the tail near 0.2 V), so op − on grows
by 4 to 5 mV/ps at the instant whatever the capacitors. Three other attempts failed:
- a series switch in the tail path, opened by ck through three inverters, moved a zero's
  op − on by 52 to 153 %, since the pair's common source kept drawing charge after it
  opened;
- a high-threshold input pair (`nmos_sram`) gave 15 to 27 % for a one and 41 to 51 % for
  a zero;
- a regeneration instant 3.5 ps later gave 1.5 to 8 % and 25 to 27 %, with clock to
  settled latch at 56 to 64 ps.

The tail is now 10 fF, and a 4 fF kick capacitor from a delayed copy of ck lifts it by
about 0.1 V some 12 ps (ss) after ck, which cuts the pair off before the instant.

## Trim and tap grew with the lower gain
With the 10 fF tail and its kick the summer's gain fell from 4.8 to 3.4 at ss. The trim and
tap capacitors act on the outputs, so at the input they grew 1.4 to 2 times: the blocks
bench's two-sampler deck at trim 16 lost the decision it had set up for sampler b, whose
threshold passed the −80 mV set-up level, and tap code 15 reached 51 % of the main cursor
at tt. The trim units are now 11 aF (were 22 aF), the tap units 0.24 fF (were 0.33 fF), and
the deck sets sampler b up at ±120 mV.

## Latch output above VDD
The NMOS-only latch leaves its high side undriven in reset, and the next sampler's precharge
coupled q up to 0.88 V at ss on a 0.665 V supply through the tap pair it drives (review
finding L3). q and qb are now inverters on the latch's own nodes (lq, lqb), so the tap pair
hangs on a driven node. In the first cut lq then rose 46 to 56 mV over VDD at tt and ff:
the pull-up's gate (sn) rises at reset and couples into the floating high side through its
overlap. A 0.1 fF capacitor from the inverted input (snb) to lq cancels it; a MOS capacitor
there (drain on source) left a singular thermal node at the operating point. The pull-ups
are now gated by sp and sn directly, without the copies, so the inverters cost little of
the DFE loop.

## Phase edges slow and the tail clear overlapping evaluation
clkbuf's 4 + 5-fin output stage drove about 140 fins, so the phases rose in 29 to 31 ps at
ss in the lane, and the opposite phase fell 1.5 to 4.6 ps after ck rose, with tail clear and
evaluation on together (review findings J6 and L4). The output stage is now 12 + 12 fins. A
symmetric 3/4-fin first stage into a 10/12-fin output left a 1.5 to 3.7 ps overlap, and a
6/2-fin first stage left a 5 to 7 ps gap and slowed the rise to 14 ps (phases bench at ss,
the lane's mismatch seed). The 5/3-fin first stage gives the fall its lead: 12.4 to
13.1 ps rise and 8.5 to 8.8 ps fall at ss, the clear ending 1.7 ps before to 0.4 ps after
evaluation starts.

## Regeneration clocks from one phase
The pair's isolation (ckdb, from ck) and its tail (ckd, from ckb) were timed from two phases,
so the pair's instant carried the phase spacing's error (review finding L4). The first chain
from ck alone (ckd as the inverse of a three-stage ckdb) put the instant at 22 ps after ck
at ss and clock to settled latch at 56 to 64 ps. ckdb is now one 1-fin stage from ck and ckd
one stage more; the NMOS halves of the gates open first and the PMOS halves carry op − on
until ckd.

## Hold lost in the lane while the tap kept drawing charge
With the kick in place the sampler deck held op − on within 10 % at every corner, but the
lane, whose trained taps were 4 to 10, moved it by 15 to 39 % (lane runs on the tree before
the tap stop). The tap's own capacitors kept charging through the instant after the kick had
stopped the input pair, and at tap 15 after a zero they dragged the outputs' common mode to
0.28 V at ss and the gain to 2.0. A switch between the tap pair and its capacitors, opened
one stage after the kick, now stops the tap with the pair: at tap 15 after a zero the gain
is 2.9 and the common mode 0.32 V at ss (hand variants of the sampler deck).

## Regeneration pair's offset doubled
The latch's pull-ups now hang on sp and sn, with the auxiliary inverters at 3 / 2 fins, and
the pair's isolation opens from a 1-fin stage. Over 16 mismatch seeds at tt the pair and
latch offset at op − on is 20.8 mV σ (38 mV worst), against 10.3 mV before, about 6.3 mV at
the input over the summer's gain against the plan's 5 mV. Calibration trims it with the
rest. The pull-ups on sp and sn also load them by the held decision again: the previous
decision moves the threshold by about 0.5 mV at the input (`make deck-sampler_history` at
ss splits one level of its 0.5 mV grid), small beside the trim step and the summer's noise.
Open: the regeneration pair's offset budget.

