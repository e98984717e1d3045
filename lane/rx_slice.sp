* rx_slice: eight samplers, tap wiring, retiming and demux

* Sampler j runs on phase pj and resets on p(j+4), the complement.
* Even j are the data samplers D0..D3 (one UI apart), odd j the edge samplers
* E0..E3, half a UI after the data sampler before them.
* A data sampler takes its tap from the data latch one UI before it (j-2),
* an edge sampler from the data latch 1.5 UI before it (j-3).
* trJ_0..trJ_5 is sampler j's trim code, LSB first.

.subckt rx_slice pad ref cal p0 p1 p2 p3 p4 p5 p6 p7
+ dtap0 dtap1 dtap2 dtap3 etap0 etap1 etap2 etap3
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5
+ tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5
+ tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5
+ tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 tr7_0 tr7_1 tr7_2 tr7_3 tr7_4 tr7_5
+ rstb o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ck2
+ vdd_smp vdd_rt vss

* data samplers
xs0 pad ref cal p0 p4 q6 qb6 dtap0 dtap1 dtap2 dtap3
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 q0 qb0 vdd_smp vss rx_sampler
xs2 pad ref cal p2 p6 q0 qb0 dtap0 dtap1 dtap2 dtap3
+ tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 q2 qb2 vdd_smp vss rx_sampler
xs4 pad ref cal p4 p0 q2 qb2 dtap0 dtap1 dtap2 dtap3
+ tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 q4 qb4 vdd_smp vss rx_sampler
xs6 pad ref cal p6 p2 q4 qb4 dtap0 dtap1 dtap2 dtap3
+ tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 q6 qb6 vdd_smp vss rx_sampler

* edge samplers
xs1 pad ref cal p1 p5 q6 qb6 etap0 etap1 etap2 etap3
+ tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 q1 qb1 vdd_smp vss rx_sampler
xs3 pad ref cal p3 p7 q0 qb0 etap0 etap1 etap2 etap3
+ tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5 q3 qb3 vdd_smp vss rx_sampler
xs5 pad ref cal p5 p1 q2 qb2 etap0 etap1 etap2 etap3
+ tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 q5 qb5 vdd_smp vss rx_sampler
xs7 pad ref cal p7 p3 q4 qb4 etap0 etap1 etap2 etap3
+ tr7_0 tr7_1 tr7_2 tr7_3 tr7_4 tr7_5 q7 qb7 vdd_smp vss rx_sampler

* retime and demux
xrt q0 q1 q2 q3 q4 q5 q6 q7 p0 p1 p2 p3 p4 p5 p6 p7 rstb
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ck2 vdd_rt vss rx_retime

* reference decoupling: eight summers kick the reference on every edge
cref ref vss {1p*cfac}

* wire loads
cwq0 q0 vss {cwire}
cwq1 q1 vss {cwire}
cwq2 q2 vss {cwire}
cwq3 q3 vss {cwire}
cwq4 q4 vss {cwire}
cwq5 q5 vss {cwire}
cwq6 q6 vss {cwire}
cwq7 q7 vss {cwire}
cwqb0 qb0 vss {cwire}
cwqb1 qb1 vss {cwire}
cwqb2 qb2 vss {cwire}
cwqb3 qb3 vss {cwire}
cwqb4 qb4 vss {cwire}
cwqb5 qb5 vss {cwire}
cwqb6 qb6 vss {cwire}
cwqb7 qb7 vss {cwire}
.ends rx_slice
