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

## Calibration decisions do not repeat (open)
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

Fix, open for the offset milestone: isolation switches that pass the summer's low common
mode (NMOS or transmission gates), and an SR latch whose output does not couple back into
the regeneration nodes (the NMOS-only latch with auxiliary pull-downs that the
specification names); then the offset bench over 32 instances shows the residual.
