* rx_retime: sampler retiming and 1:2 demux to 2 GHz

* Bit map. Cycle c is the 4 GHz period whose p5 edge makes the ck2 rising
* edge (through div2_tspc). Each output is the decision that sampler j
* took at p_j of the cycle given.
* Even j are data (D0..D3), odd j edges (E0..E3). Read o0 to o15 in order
* and you have the serial stream, oldest first, 31.25 ps apart.
*
*   output   sampler   cycle        output   sampler   cycle
*   o0       s0 (D0)   c-2          o8       s0 (D0)   c-1
*   o1       s1 (E0)   c-2          o9       s1 (E0)   c-1
*   o2       s2 (D1)   c-2          o10      s2 (D1)   c-1
*   o3       s3 (E1)   c-2          o11      s3 (E1)   c-1
*   o4       s4 (D2)   c-2          o12      s4 (D2)   c-1
*   o5       s5 (E2)   c-2          o13      s5 (E2)   c-1
*   o6       s6 (D3)   c-2          o14      s6 (D3)   c-1
*   o7       s7 (E3)   c-2          o15      s7 (E3)   c-1

* Timing. s_j is valid from p_j + 50 ps to p_j + 290 ps. Stage 1 takes
* s0..s3 on c7 and s4..s7 on c3, the retimer's own buffered copies of p7
* and p3: 125 to 219 ps after the sampler's phase plus the buffer delay
* (16 ps at tt, 22 ps at ss), so every sampler has at least 49 ps on each
* side of its capturing edge.
* The two groups then change 125 ps apart, and the demux samples both on
* ck2 and ck2b, which the divider makes from c5: 62 ps after the c3 launch
* and 62 ps before the next c7 launch, both moved later by the divider
* delay (23 to 35 ps), so the hold side of the c7 group is the tight one:
* 32.7 ps of slack at ss (benches/retime_tb.sp).
* The early half (captured on ck2b) is taken again on ck2, so all sixteen
* outputs leave flops clocked by ck2.

* Clock loads. Each phase drives one clkbuf here and nothing else, so the
* eight phases carry equal loads; the flops and the divider hang on the
* buffers' outputs. A buffer's output load does not reach its input: four
* flops against none moved the input crossing by under 0.001 ps (tt), so
* the five unused buffers need no dummy load.

.subckt rx_retime s0 s1 s2 s3 s4 s5 s6 s7 p0 p1 p2 p3 p4 p5 p6 p7 rstb
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ck2 vdd vss

* clock buffers: one a phase
xbuf0 p0 c0 vdd vss clkbuf
xbuf1 p1 c1 vdd vss clkbuf
xbuf2 p2 c2 vdd vss clkbuf
xbuf3 p3 c3 vdd vss clkbuf
xbuf4 p4 c4 vdd vss clkbuf
xbuf5 p5 c5 vdd vss clkbuf
xbuf6 p6 c6 vdd vss clkbuf
xbuf7 p7 c7 vdd vss clkbuf

* stage 1: into the c7 and c3 domains
xr0 s0 c7 r0 vdd vss tspc_dff
xr1 s1 c7 r1 vdd vss tspc_dff
xr2 s2 c7 r2 vdd vss tspc_dff
xr3 s3 c7 r3 vdd vss tspc_dff
xr4 s4 c3 r4 vdd vss tspc_dff
xr5 s5 c3 r5 vdd vss tspc_dff
xr6 s6 c3 r6 vdd vss tspc_dff
xr7 s7 c3 r7 vdd vss tspc_dff

* 2 GHz clock
xdiv c5 rstb ck2 ck2b vdd vss div2_tspc

* demux: late half on ck2
xa0 r0 ck2 o8 vdd vss tspc_dff
xa1 r1 ck2 o9 vdd vss tspc_dff
xa2 r2 ck2 o10 vdd vss tspc_dff
xa3 r3 ck2 o11 vdd vss tspc_dff
xa4 r4 ck2 o12 vdd vss tspc_dff
xa5 r5 ck2 o13 vdd vss tspc_dff
xa6 r6 ck2 o14 vdd vss tspc_dff
xa7 r7 ck2 o15 vdd vss tspc_dff

* demux: early half on ck2b, then again on ck2
xb0 r0 ck2b b0 vdd vss tspc_dff
xb1 r1 ck2b b1 vdd vss tspc_dff
xb2 r2 ck2b b2 vdd vss tspc_dff
xb3 r3 ck2b b3 vdd vss tspc_dff
xb4 r4 ck2b b4 vdd vss tspc_dff
xb5 r5 ck2b b5 vdd vss tspc_dff
xb6 r6 ck2b b6 vdd vss tspc_dff
xb7 r7 ck2b b7 vdd vss tspc_dff
xc0 b0 ck2 o0 vdd vss tspc_dff
xc1 b1 ck2 o1 vdd vss tspc_dff
xc2 b2 ck2 o2 vdd vss tspc_dff
xc3 b3 ck2 o3 vdd vss tspc_dff
xc4 b4 ck2 o4 vdd vss tspc_dff
xc5 b5 ck2 o5 vdd vss tspc_dff
xc6 b6 ck2 o6 vdd vss tspc_dff
xc7 b7 ck2 o7 vdd vss tspc_dff

* wire loads
cwc0 c0 vss {cwire}
cwc1 c1 vss {cwire}
cwc2 c2 vss {cwire}
cwc3 c3 vss {cwire}
cwc4 c4 vss {cwire}
cwc5 c5 vss {cwire}
cwc6 c6 vss {cwire}
cwc7 c7 vss {cwire}
cwr0 r0 vss {cwire}
cwr1 r1 vss {cwire}
cwr2 r2 vss {cwire}
cwr3 r3 vss {cwire}
cwr4 r4 vss {cwire}
cwr5 r5 vss {cwire}
cwr6 r6 vss {cwire}
cwr7 r7 vss {cwire}
cwb0 b0 vss {cwire}
cwb1 b1 vss {cwire}
cwb2 b2 vss {cwire}
cwb3 b3 vss {cwire}
cwb4 b4 vss {cwire}
cwb5 b5 vss {cwire}
cwb6 b6 vss {cwire}
cwb7 b7 vss {cwire}
cwck2b ck2b vss {cwire}
.ends rx_retime
