* clock_tb: clock path at one interpolator code

* Set the corner and code
.param vdd=0.70 rfac=1.0 cfac=1.0 cwire=1.5e-16 mm_sigma=0 gbps=16
.param code=0 start=0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.option seed=1
.include ../build/netlist/pi_core.spice
.include ../build/netlist/pi_c2c.spice
.include ../build/netlist/div8ph.spice
.include ../build/netlist/clkbuf.spice
.include ../lane/clock_path.sp

* Decode the code
.param n={code-16*floor(code/16)} quad={floor(code/16)}
.param ni={(quad==0 || quad==2) ? 16-n : n}
.param sel0={(quad==1 || quad==2) ? 1 : 0} sel1={(quad>=2) ? 1 : 0}

* Drive the forwarded clock
* 0.2 Vpp a leg at 0.75*vdd: an SST clock lane into a vdd termination after 5 dB at 8 GHz.
.param cm={0.75*vdd} amp=0.1 fclk=8e9
Vdd vdd 0 {vdd}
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

* Place the clock path and its loads
Xclk i ib q qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 s0 s1
+ p0 p1 p2 p3 p4 p5 p6 p7 vdd vss clock_path
CL0 p0 0 {4e-15+cwire}
CL1 p1 0 {4e-15+cwire}
CL2 p2 0 {4e-15+cwire}
CL3 p3 0 {4e-15+cwire}
CL4 p4 0 {4e-15+cwire}
CL5 p5 0 {4e-15+cwire}
CL6 p6 0 {4e-15+cwire}
CL7 p7 0 {4e-15+cwire}

* Start the divider from a chosen state
* start = 0 holds 1100 in the four latches (a state of the running cycle);
* start = 1 holds 1010, which the running cycle never visits.
.param xa1={start==0 ? vdd : 0} xa2={start==0 ? 0 : vdd}
.ic v(xclk.xdiv.x0a)={vdd} v(xclk.xdiv.x0b)=0 v(xclk.d0)={vdd} v(xclk.d4)=0
.ic v(xclk.xdiv.x1a)={xa1} v(xclk.xdiv.x1b)={vdd-xa1} v(xclk.d1)={xa1} v(xclk.d5)={vdd-xa1}
.ic v(xclk.xdiv.x2a)={xa2} v(xclk.xdiv.x2b)={vdd-xa2} v(xclk.d2)={xa2} v(xclk.d6)={vdd-xa2}
.ic v(xclk.xdiv.x3a)=0 v(xclk.xdiv.x3b)={vdd} v(xclk.d3)=0 v(xclk.d7)={vdd}

.control
set num_threads=1
tran 0.5p 3.2n
if length(time) < 10
  echo "ERROR transient failed"
  quit 1
end
if time[length(time)-1] < 3.2n-1p
  echo "ERROR transient stopped early"
  quit 1
end
let vd = v(vdd)[0]
let th = 0.35*vd
let half = 0.5*vd
let lo = 0.2*vd
let hi = 0.8*vd
let cmv = 0.75*vd
let bad = 0

* Measure p0 against the I input
let ti = -1
meas tran ti when v(si)=$&cmv rise=1 td=2n
if ti < 0
  let bad = bad + 1
end
let acc = 0
let ref = -1
foreach e 1 2 3 4
  let tr = -1
  meas tran tr when v(p0)=$&th rise=$e td=2n
  if tr < 0
    let bad = bad + 1
  end
  let d = (tr - ti) - 125p*floor((tr - ti)/125p)
  if ref < 0
    let ref = d
  end
  if d - ref > 62.5p
    let d = d - 125p
  end
  if ref - d > 62.5p
    let d = d + 125p
  end
  let acc = acc + d
end
let ph = acc/4
let phdeg = ph/125p*360
echo "phase_ps = $&ph"
echo "phase_deg = $&phdeg"

* Measure spacing, duty and edges of each phase
let order = 1
let t0 = -1
meas tran t0 when v(p0)=$&th rise=1 td=2n
foreach k 0 1 2 3 4 5 6 7
  let tk = -1
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let a = -1
  let b = -1
  let c = -1
  let e = -1
  meas tran tk when v(p$k)=$&th rise=1 td=2n
  meas tran r1 when v(p$k)=$&half rise=1 td=2n
  meas tran f1 when v(p$k)=$&half fall=1 td=$&r1
  meas tran r2 when v(p$k)=$&half rise=1 td=$&f1
  meas tran a when v(p$k)=$&lo rise=1 td=2n
  meas tran b when v(p$k)=$&hi rise=1 td=$&a
  meas tran c when v(p$k)=$&hi fall=1 td=$&b
  meas tran e when v(p$k)=$&lo fall=1 td=$&c
  if tk < 0 | r1 < 0 | r2 < 0 | f1 < 0 | a < 0 | b < 0 | c < 0 | e < 0
    let bad = bad + 1
  end
  let off = (tk - t0) - 250p*floor((tk - t0)/250p)
  let duty = 100*(f1 - r1)/(r2 - r1)
  let trise = b - a
  let tfall = e - c
  echo "p$k offset_ps = $&off duty_pct = $&duty rise_ps = $&trise fall_ps = $&tfall"
  if abs(off - $k*31.25p) > 10p
    let order = 0
  end
end
echo "phase_order_ok = $&order"

* Measure the converter duty
foreach n ci cib cq cqb
  let r1 = -1
  let r2 = -1
  let f1 = -1
  meas tran r1 when v(xclk.$n)=$&half rise=1 td=2n
  meas tran f1 when v(xclk.$n)=$&half fall=1 td=$&r1
  meas tran r2 when v(xclk.$n)=$&half rise=1 td=$&f1
  if r1 < 0 | r2 < 0 | f1 < 0
    let bad = bad + 1
  end
  let duty = 100*(f1 - r1)/(r2 - r1)
  echo "$n duty_pct = $&duty"
end

* Average the supply power over four 4 GHz periods
let ivdd = 0
meas tran ivdd avg i(Vdd) from=2n to=3n
let pwr = -ivdd*vd
echo "power_w = $&pwr"
echo "failed_measurements = $&bad"
if bad > 0
  quit 1
end
.endc
.end
