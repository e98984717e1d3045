* clock_power: clock path supply power by block

* Run by `make deck-clock_power CORNER=C`: the runner puts the corner header
* and the leaf netlists ahead of this deck.
* Defaults: key=value on the command line overrides them.
.param mm_sigma=0
.param code=0 start=0

* Decode the code
.param n={code-16*floor(code/16)} quad={floor(code/16)}
.param ni={(quad==0 || quad==2) ? 16-n : n}
.param sel0={(quad==1 || quad==2) ? 1 : 0} sel1={(quad>=2) ? 1 : 0}

* Drive the forwarded clock
* 0.2 Vpp a leg at 0.75*vdd: an SST clock lane into a vdd termination after 5 dB at 8 GHz.
.param cm={0.75*vdd} amp=0.1 fclk=8e9
Vdd vdd 0 {vdd}
Vpi vdd_pi 0 {vdd}
Vcv vdd_cv 0 {vdd}
Vdv vdd_dv 0 {vdd}
Vbf vdd_bf 0 {vdd}
Vss vss 0 0
VI si 0 SIN({cm} {amp} {fclk} 0 0 0)
VIB sib 0 SIN({cm} {-amp} {fclk} 0 0 0)
VQ sq 0 SIN({cm} {amp} {fclk} 0 0 -90)
VQB sqb 0 SIN({cm} {-amp} {fclk} 0 0 -90)
RI si i 50
RIB sib ib 50
RQ sq q 50
RQB sqb qb 50
CI i 0 {150e-15*cfac}
CIB ib 0 {150e-15*cfac}
CQ q 0 {150e-15*cfac}
CQB qb 0 {150e-15*cfac}

* Apply the code
Vw0 w0 0 {(0<ni) ? vdd : 0}
Vw1 w1 0 {(1<ni) ? vdd : 0}
Vw2 w2 0 {(2<ni) ? vdd : 0}
Vw3 w3 0 {(3<ni) ? vdd : 0}
Vw4 w4 0 {(4<ni) ? vdd : 0}
Vw5 w5 0 {(5<ni) ? vdd : 0}
Vw6 w6 0 {(6<ni) ? vdd : 0}
Vw7 w7 0 {(7<ni) ? vdd : 0}
Vw8 w8 0 {(8<ni) ? vdd : 0}
Vw9 w9 0 {(9<ni) ? vdd : 0}
Vw10 w10 0 {(10<ni) ? vdd : 0}
Vw11 w11 0 {(11<ni) ? vdd : 0}
Vw12 w12 0 {(12<ni) ? vdd : 0}
Vw13 w13 0 {(13<ni) ? vdd : 0}
Vw14 w14 0 {(14<ni) ? vdd : 0}
Vw15 w15 0 {(15<ni) ? vdd : 0}
Vs0 s0 0 {sel0*vdd}
Vs1 s1 0 {sel1*vdd}

* Split the clock path supply by block
* The same netlist as lane/clock_path.sp with its supply split four ways.
Rbi vdd_pi bias_i {14e3*rfac}
Rbq vdd_pi bias_q {14e3*rfac}
Xpi_i i ib q qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 s0 s1
+ bias_i pi_ip pi_in vdd_pi vss pi_core
Xpi_q q qb ib i w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 s0 s1
+ bias_q pq_ip pq_in vdd_pi vss pi_core
Xc2c_i pi_ip pi_in ci cib vdd_cv vss pi_c2c
Xc2c_q pq_ip pq_in cq cqb vdd_cv vss pi_c2c
Xdiv ci cib cq cqb d0 d1 d2 d3 d4 d5 d6 d7 vdd_dv vss div8ph
Xbuf0 d0 p0 vdd_bf vss clkbuf
Xbuf1 d1 p1 vdd_bf vss clkbuf
Xbuf2 d2 p2 vdd_bf vss clkbuf
Xbuf3 d3 p3 vdd_bf vss clkbuf
Xbuf4 d4 p4 vdd_bf vss clkbuf
Xbuf5 d5 p5 vdd_bf vss clkbuf
Xbuf6 d6 p6 vdd_bf vss clkbuf
Xbuf7 d7 p7 vdd_bf vss clkbuf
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
CL0 p0 0 {4e-15+cwire}
CL1 p1 0 {4e-15+cwire}
CL2 p2 0 {4e-15+cwire}
CL3 p3 0 {4e-15+cwire}
CL4 p4 0 {4e-15+cwire}
CL5 p5 0 {4e-15+cwire}
CL6 p6 0 {4e-15+cwire}
CL7 p7 0 {4e-15+cwire}

.control
set num_threads=1
tran 0.5p 3n
if time[length(time)-1] < 3n-1p
  echo "ERROR transient stopped early"
  quit 1
end
let vd = v(vdd)[0]
let bad = 0

* Average each supply over four 4 GHz periods
foreach s Vpi Vcv Vdv Vbf
  let iavg = 1
  meas tran iavg avg i($s) from=2n to=3n
  if iavg > 0
    let bad = bad + 1
  end
  let pwr = -iavg*vd
  echo "{$s}_power_w = $&pwr"
end
echo "failed_measurements = $&bad"
if bad > 0
  quit 1
end
echo sieslice run complete
.endc
.end
