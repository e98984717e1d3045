# sieslice datasheet

Pre-layout figures on ASAP7 from the schematic netlists, with every local net loaded by
0.15 fF. Each figure names the bench and corner that made it. Figures for the whole lane
are in the README's table of results. Corners: tt 0.70 V 25 °C; ss 0.665 V 100 °C, R and
C +15 %; ff 0.735 V 0 °C, R and C −15 %.

## Receiver input

The pad carries 150 fF of pad and ESD capacitance, the 50 Ω termination to VDD and eight
summer inputs. Each summer reaches the pad through a 16 + 16-fin transmission gate that
opens during offset calibration.

| capacitance at the pad | tt | ss | ff | bench |
|---|---|---|---|---|
| pad and ESD (× cfac) | 150 fF | 172.5 fF | 127.5 fF | design value |
| one summer, clock low | 2.54–2.84 fF | 2.27–2.47 fF | 2.90–3.32 fF | `benches/sampler_cap.sp` |
| one summer, clock high | 2.93–4.25 fF | 2.34–2.50 fF | 3.94–5.23 fF | `benches/sampler_cap.sp` |
| one summer, calibration (switch open) | 0.36 fF | 0.34 fF | 0.38 fF | `benches/sampler_cap.sp` |
| whole receiver beside the pad, four samplers evaluating | 29.5 fF | 26.5 fF | 30.5 fF | `pad` bench in the CI `signoff run` of commit 8ca8363 |

The summer figures were taken before the calibration shunt was widened from 2 to 16 fins
(see the design failures); the whole-receiver figure includes it. The review's budget is
60 fF at ss for the receiver beside the pad.

## Sampler

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| summer gain at the regeneration instant (±5 mV) | 4.46 | 4.13 | 4.76 | `benches/sampler_tb.sp` |
| regeneration instant after the sampling clock | 14 ps | 17.5 ps | 12 ps | `benches/sampler_tb.sp` |
| clock to settled latch, 5–10 mV input (DFE loop, ≤ 50 ps at ss) | 34.6 ps | 46.5 ps | 27.7 ps | `benches/sampler_tb.sp` |
| tap worth, codes 1 / 8 / 15 | 2.7 / 24.9 / 36.5 mV | 3.0 / 25.8 / 37.0 mV | | `benches/sampler_dfe.sp` |
| trim threshold, codes 0 / 31 / 63 | −68.2 / −0.4 / +51.6 mV | −70.6 / −0.6 / +55.4 mV | −65.6 / 0.0 / +50.4 mV | `benches/sampler_dfe.sp` |
| regeneration-pair offset over the summer gain, sigma (16 seeds) | 4.3 mV | 3.7 mV | | `benches/sampler_regen.sp` |
| power per sampler at 4 GHz | 39.6 µW | 36.5 µW | 44.4 µW | `benches/sampler_tb.sp` |

The trim's positive range at tt (+51.6 mV) is short of the ±60 mV the plan asked for at
tt; ±50 mV holds at ss.

## Clock path

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| interpolator step, mean | 5.66°/code | 5.64°/code | 5.66°/code | `benches/clock_tb.sp`, 64 codes |
| interpolator INL, best-fit line | 5.83° | 3.32° | 6.92° | `benches/clock_tb.sp`, 64 codes |
| interpolator DNL | −2.07 to +2.49° | −1.33 to +1.18° | −2.34 to +3.27° | `benches/clock_tb.sp` |
| phase spacing p0..p7, no mismatch | 31.25 ps ± 0.002 ps | same | same | `benches/clock_tb.sp` |
| worst spacing error, seeds 1–4 (10 mV sigma) | 1.77 ps | | | `benches/clock_tb.sp`, tt, code 0 |
| converter duty, no mismatch / seeds 1–4 | 49.9–50.1 % / 48.4–51.4 % | 49.7–49.9 % / | | `benches/clock_tb.sp` |
| phase rise / fall, 20–80 % | 13.3 / 13.0 ps | 19.5 / 17.9 ps | 9.7–10.0 ps | `benches/clock_tb.sp` |
| power: interpolators, converters, divider, buffers | 0.435, 0.054, 0.022, 0.082 mW | | | `benches/clock_power.sp`, code 0 |

The converter duty under mismatch misses the plan's 50 ± 1 %; it is open (design
failures).

The interpolator code c maps to units on the I pair nI and the pair polarities s0, s1:
quadrant 0 (codes 0–15) nI = 16 − n, s0 = 0, s1 = 0; quadrant 1 nI = n, s0 = 1, s1 = 0;
quadrant 2 nI = 16 − n, s0 = 1, s1 = 1; quadrant 3 nI = n, s0 = 0, s1 = 1, with n = c mod 16.
A pair's polarity changes only where its weight is zero.

## Driver and retimer

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| driver output impedance, high / low | 49.8 / 50.4 Ω | 59.4 / 59.5 Ω | 41.8 / 42.5 Ω | `benches/tx_tb.sp` |
| share that is the ideal resistor | 85–86 % | 83 % | 86–88 % | `benches/tx_tb.sp` |
| line mid-level against 0.75·VDD, DC | +0.08 mV | +2.08 mV | −0.54 mV | `benches/tx_tb.sp` |
| pad edge 20–80 % | 7.1 / 8.6 ps | 9.8 / 12.3 ps | 5.1 / 6.2 ps | `benches/tx_tb.sp` |
| driver and termination power at 16 Gb/s | 2.82 mW | 2.16 mW | 3.71 mW | `benches/tx_tb.sp` |
| flip-flop setup + clock to output | 20.5 ps | 25.9 ps | 17.5 ps | `benches/retime_tb.sp` |
| tightest retimer slack (demux hold) | 37.1 ps | 33.7 ps | 39.1 ps | `benches/retime_tb.sp` |
| retimer power | 0.10 mW | 0.10 mW | 0.14 mW | `benches/retime_tb.sp` |

The driver's impedance tracks the termination's 50 Ω × rfac (within +3.5 % and −1.8 %)
because at least 80 % of it is the resistor.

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
