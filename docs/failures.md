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
