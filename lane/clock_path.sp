* clock_path: interpolators to the eight 4 GHz phases

* Code c = 0..63: n = c mod 16, quadrant = c div 16. Units on the I pair, nI:
*   quadrant 0: 16 - n, s0 = 0, s1 = 0    quadrant 1: n, s0 = 1, s1 = 0
*   quadrant 2: 16 - n, s0 = 1, s1 = 1    quadrant 3: n, s0 = 0, s1 = 1
* wk = 1 for k < nI. Code 0 is all on I (0 deg), 16 all on Q (90 deg), 32 all on Ib,
* 48 all on Qb; each pair is swapped only at the code where it carries no current.
* The phase rises by 5.625 deg (1.95 ps) a code.

.subckt clock_path i ib q qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ s0 s1 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* Bias the tail mirrors
* 14 k from vdd sets 20 uA into each 1:1 mirror at tt.
Rbi vdd bias_i {14e3*rfac}
Rbq vdd bias_q {14e3*rfac}

* Interpolate I and Q
* PI_Q sees Q as its I input and Ib as its Q input, so it sits 90 deg after PI_I.
Xpi_i i ib q qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 s0 s1
+ bias_i pi_ip pi_in vdd vss pi_core
Xpi_q q qb ib i w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 s0 s1
+ bias_q pq_ip pq_in vdd vss pi_core

* Convert to rail
Xc2c_i pi_ip pi_in ci cib vdd vss pi_c2c
Xc2c_q pq_ip pq_in cq cqb vdd vss pi_c2c

* Divide by two
Xdiv ci cib cq cqb d0 d1 d2 d3 d4 d5 d6 d7 vdd vss div8ph

* Buffer the phases
Xbuf0 d0 p0 vdd vss clkbuf
Xbuf1 d1 p1 vdd vss clkbuf
Xbuf2 d2 p2 vdd vss clkbuf
Xbuf3 d3 p3 vdd vss clkbuf
Xbuf4 d4 p4 vdd vss clkbuf
Xbuf5 d5 p5 vdd vss clkbuf
Xbuf6 d6 p6 vdd vss clkbuf
Xbuf7 d7 p7 vdd vss clkbuf

* Load the local nets
Cw1 bias_i vss {cwire}
Cw2 bias_q vss {cwire}
Cw3 pi_ip vss {cwire}
Cw4 pi_in vss {cwire}
Cw5 pq_ip vss {cwire}
Cw6 pq_in vss {cwire}
Cw7 ci vss {cwire}
Cw8 cib vss {cwire}
Cw9 cq vss {cwire}
Cw10 cqb vss {cwire}
Cw11 d0 vss {cwire}
Cw12 d1 vss {cwire}
Cw13 d2 vss {cwire}
Cw14 d3 vss {cwire}
Cw15 d4 vss {cwire}
Cw16 d5 vss {cwire}
Cw17 d6 vss {cwire}
Cw18 d7 vss {cwire}
.ends clock_path
