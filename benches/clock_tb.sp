* clock_tb: clock path in its lane load

* Run by `make clock` or `make deck-clock_tb CORNER=C`: the runner puts the
* corner header and the leaf netlists ahead of this deck.
* Defaults: key=value on the command line overrides them.
.param code=0 start=0 dtap=0 mm_sigma=0
.include lane/rx_sampler.sp
.include lane/rx_retime.sp
.include lane/rx_slice.sp
.include lane/clock_path.sp
* a 1 T shunt on every node: the fast corner's operating point is singular without it
.option rshunt=1e12

* Decode the code
.param n={code-16*floor(code/16)} quad={floor(code/16)}
.param ni={(quad==0 || quad==2) ? 16-n : n}
.param sel0={(quad==1 || quad==2) ? 1 : 0} sel1={(quad>=2) ? 1 : 0}

* Supplies: clock path, samplers and retimer apart
* The slice's operating point does not converge: the run starts at the rails
* (uic) from the divider state below, with every other node at 0 V.
Vdd vdd 0 {vdd}
Vsmp vdd_smp 0 {vdd}
Vrt vdd_rt 0 {vdd}
Vss vss 0 0

* Drive the forwarded clock
* 0.2 Vpp a leg at 0.75*vdd: an SST clock lane into a vdd termination after 5 dB at 8 GHz.
.param cm={0.75*vdd} amp=0.1 fclk=8e9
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

* Place the clock path
Xclk i ib q qb w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 s0 s1
+ p0 p1 p2 p3 p4 p5 p6 p7 vdd vss clock_path

* Load it with the slice, as in the lane
* The pad sits 50 mV above the reference, so every sampler decides a one and
* each clock pin sees a steady load; data taps at code dtap, edge taps at 0,
* trims at mid-scale (32).
Vpad pads 0 {0.75*vdd+0.05}
Rpad pads pad 50
Vref refs 0 {0.75*vdd}
Rref refs ref 50
Vcal cal 0 0
Vdt0 dtap0 0 {(dtap-2*floor(dtap/2)) * vdd}
Vdt1 dtap1 0 {(floor(dtap/2)-2*floor(dtap/4)) * vdd}
Vdt2 dtap2 0 {(floor(dtap/4)-2*floor(dtap/8)) * vdd}
Vdt3 dtap3 0 {(floor(dtap/8)-2*floor(dtap/16)) * vdd}
Vtrim tmid 0 {vdd}
Vrst rstb 0 pwl(0 0 200p 0 220p {vdd})
Xslice pad ref cal p0 p1 p2 p3 p4 p5 p6 p7
+ dtap0 dtap1 dtap2 dtap3 vss vss vss vss
+ vss vss vss vss vss tmid vss vss vss vss vss tmid
+ vss vss vss vss vss tmid vss vss vss vss vss tmid
+ vss vss vss vss vss tmid vss vss vss vss vss tmid
+ vss vss vss vss vss tmid vss vss vss vss vss tmid
+ rstb o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ck2
+ vdd_smp vdd_rt vss rx_slice

* Wire loads on the nets of this level, as in the lane
Cwpad pad 0 {cwire}
Cwref ref 0 {cwire}
Cwck2 ck2 0 {cwire}
Cwrst rstb 0 {cwire}
CL0 p0 0 {cwire}
CL1 p1 0 {cwire}
CL2 p2 0 {cwire}
CL3 p3 0 {cwire}
CL4 p4 0 {cwire}
CL5 p5 0 {cwire}
CL6 p6 0 {cwire}
CL7 p7 0 {cwire}
Co0 o0 0 {cwire}
Co1 o1 0 {cwire}
Co2 o2 0 {cwire}
Co3 o3 0 {cwire}
Co4 o4 0 {cwire}
Co5 o5 0 {cwire}
Co6 o6 0 {cwire}
Co7 o7 0 {cwire}
Co8 o8 0 {cwire}
Co9 o9 0 {cwire}
Co10 o10 0 {cwire}
Co11 o11 0 {cwire}
Co12 o12 0 {cwire}
Co13 o13 0 {cwire}
Co14 o14 0 {cwire}
Co15 o15 0 {cwire}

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
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p 3n 0 1p uic
if length(time) < 10
  echo "ERROR transient failed"
  quit 1
end
if time[length(time)-1] < 3n-1p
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
foreach e 1 2 3
  let tr = -1
  meas tran tr when v(p0)=$&half rise=$e td=2n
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
let ph = 1e12*acc/3
let phdeg = ph/125*360
echo "phase_ps = $&ph"
echo "phase_deg = $&phdeg"

* Measure duty and edges of each phase
foreach k 0 1 2 3 4 5 6 7
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let a = -1
  let b = -1
  let c = -1
  let e = -1
  meas tran r1 when v(p$k)=$&half rise=1 td=2n
  meas tran f1 when v(p$k)=$&half fall=1 td=$&r1
  meas tran r2 when v(p$k)=$&half rise=1 td=$&f1
  meas tran a when v(p$k)=$&lo rise=1 td=2n
  meas tran b when v(p$k)=$&hi rise=1 td=$&a
  meas tran c when v(p$k)=$&hi fall=1 td=$&b
  meas tran e when v(p$k)=$&lo fall=1 td=$&c
  if r1 < 0 | r2 < 0 | f1 < 0 | a < 0 | b < 0 | c < 0 | e < 0
    let bad = bad + 1
  end
  let duty = 100*(f1 - r1)/(r2 - r1)
  let trise = 1e12*(b - a)
  let tfall = 1e12*(e - c)
  echo "p{$k}_duty_pct = $&duty"
  echo "p{$k}_rise_ps = $&trise"
  echo "p{$k}_fall_ps = $&tfall"
end

* Measure the retimer's buffers in place: phase to its buffered copy
foreach k 3 5 7
  let tp = -1
  let tc = -1
  meas tran tp when v(p$k)=$&half rise=1 td=2n
  meas tran tc when v(xslice.xrt.c$k)=$&half rise=1 td=$&tp
  if tp < 0 | tc < 0
    let bad = bad + 1
  end
  let dbuf = 1e12*(tc - tp)
  echo "retime_buffer_p{$k}_delay_ps = $&dbuf"
end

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
  echo "{$n}_duty_pct = $&duty"
end

* Average the supply power over four 4 GHz periods
let iclk = 0
let ismp = 0
let irt = 0
meas tran iclk avg i(Vdd) from=2n to=3n
meas tran ismp avg i(Vsmp) from=2n to=3n
meas tran irt avg i(Vrt) from=2n to=3n
let pclk = -iclk*vd
let psmp = -ismp*vd
let prt = -irt*vd
echo "power_w = $&pclk"
echo "power_samplers_w = $&psmp"
echo "power_retime_w = $&prt"
echo "failed_measurements = $&bad"

* Phases for benches/phases.py
wrdata wave.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(ck2)
if bad > 0
  quit 1
end
echo sieslice run complete
.endc
.end
