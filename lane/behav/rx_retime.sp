* rx_retime, behavioural stand-in for bring-up

* Not part of the IP.  Stage 1 on p(j+4); stage 2 on p2 for j = 0..3 and on p5
* for j = 4..7; 2 GHz clock from p7; demux on both 2 GHz edges, the second
* half re-captured so all sixteen outputs change on ck2 rising.
.subckt rx_retime s0 s1 s2 s3 s4 s5 s6 s7 p0 p1 p2 p3 p4 p5 p6 p7 rstb
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ck2 vdd vss
aadc [s0 s1 s2 s3 s4 s5 s6 s7 p0 p1 p2 p3 p4 p5 p6 p7 rstb]
+ [d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 rd] rt_adc
a10 d0 c4 NULL NULL r10 NULL rt_ff
a11 d1 c5 NULL NULL r11 NULL rt_ff
a12 d2 c6 NULL NULL r12 NULL rt_ff
a13 d3 c7 NULL NULL r13 NULL rt_ff
a14 d4 c0 NULL NULL r14 NULL rt_ff
a15 d5 c1 NULL NULL r15 NULL rt_ff
a16 d6 c2 NULL NULL r16 NULL rt_ff
a17 d7 c3 NULL NULL r17 NULL rt_ff
a20 r10 c2 NULL NULL r20 NULL rt_ff
a21 r11 c2 NULL NULL r21 NULL rt_ff
a22 r12 c2 NULL NULL r22 NULL rt_ff
a23 r13 c2 NULL NULL r23 NULL rt_ff
a24 r14 c5 NULL NULL r24 NULL rt_ff
a25 r15 c5 NULL NULL r25 NULL rt_ff
a26 r16 c5 NULL NULL r26 NULL rt_ff
a27 r17 c5 NULL NULL r27 NULL rt_ff
ainv rd rs rt_inv
adiv k2b c7 rs NULL k2 k2b rt_ff
aa0 r20 k2 NULL NULL a0 NULL rt_ff
aa1 r21 k2 NULL NULL a1 NULL rt_ff
aa2 r22 k2 NULL NULL a2 NULL rt_ff
aa3 r23 k2 NULL NULL a3 NULL rt_ff
aa4 r24 k2 NULL NULL a4 NULL rt_ff
aa5 r25 k2 NULL NULL a5 NULL rt_ff
aa6 r26 k2 NULL NULL a6 NULL rt_ff
aa7 r27 k2 NULL NULL a7 NULL rt_ff
ab0 r20 k2b NULL NULL b0 NULL rt_ff
ab1 r21 k2b NULL NULL b1 NULL rt_ff
ab2 r22 k2b NULL NULL b2 NULL rt_ff
ab3 r23 k2b NULL NULL b3 NULL rt_ff
ab4 r24 k2b NULL NULL b4 NULL rt_ff
ab5 r25 k2b NULL NULL b5 NULL rt_ff
ab6 r26 k2b NULL NULL b6 NULL rt_ff
ab7 r27 k2b NULL NULL b7 NULL rt_ff
ac0 b0 k2 NULL NULL c0b NULL rt_ff
ac1 b1 k2 NULL NULL c1b NULL rt_ff
ac2 b2 k2 NULL NULL c2b NULL rt_ff
ac3 b3 k2 NULL NULL c3b NULL rt_ff
ac4 b4 k2 NULL NULL c4b NULL rt_ff
ac5 b5 k2 NULL NULL c5b NULL rt_ff
ac6 b6 k2 NULL NULL c6b NULL rt_ff
ac7 b7 k2 NULL NULL c7b NULL rt_ff
adac [a0 a1 a2 a3 a4 a5 a6 a7 c0b c1b c2b c3b c4b c5b c6b c7b k2]
+ [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ck2] rt_dac
.model rt_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model rt_ff d_dff(clk_delay=2e-11 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model rt_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model rt_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1e-11 t_fall=1e-11)
.ends rx_retime
