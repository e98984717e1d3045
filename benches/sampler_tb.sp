* sampler_tb: decisions, gain, clock to q and supply current of one sampler

* Run by `make deck-sampler_tb CORNER=C`: the runner puts the corner header
* and the leaf netlists ahead of this deck; benches/sampler_check.py then
* measures the clocks, the summer's hold and levels and the latch's rails on
* the waveforms it writes (wave.txt, waves.txt, plan.txt).
.param mm_sigma=0
.param vref={0.75*vdd}

* Trim code 31 nulls the systematic offset at every corner (sampler_dfe.sp).
.param trimcode=31

.include lane/rx_sampler.sp

* supplies: sampler, its two phases' clock buffers, the rest of the bench apart
vsam vsam 0 {vdd}
vclk vclk 0 {vdd}
vbench vbn 0 {vdd}
vss vss 0 0
vref ref 0 {vref}

* Clocks as in the lane: a copy of div8ph's output stage drives clkbuf, whose
* output carries one sampler's ck, the opposite sampler's ckb, the retimer's
* clkbuf and the wire.  The divider's transmission gates are 2-fin inverters
* from bench edges here.  At ss, with the cells of commit ea1ca6c, ck rose in
* 30.0 ps and fell in 25.6 ps (20-80) against 29.5 and 25.4 ps in the clock
* path's own bench, whose latch nodes had 9.2 / 8.7 ps edges.
* clock_drivers_uW is the supply of the two phase buffers on vclk.
.subckt div_copy s sb d db vdd vss
* latch nodes xb (drives d) and xa (drives db), gates as 2-fin inverters
Ngbp xb s vdd vdd pmos_lvt l=20n nfin=2
Ngbn xb s vss vss nmos_lvt l=20n nfin=2
Ngap xa sb vdd vdd pmos_lvt l=20n nfin=2
Ngan xa sb vss vss nmos_lvt l=20n nfin=2
* keepers and output stage as in div8ph
Nkap xb xa vdd vdd pmos_rvt l=20n nfin=1
Nkan xb xa vss vss nmos_rvt l=20n nfin=1
Nkbp xa xb vdd vdd pmos_rvt l=20n nfin=1
Nkbn xa xb vss vss nmos_rvt l=20n nfin=1
Nop d xb vdd vdd pmos_lvt l=20n nfin=3
Non d xb vss vss nmos_lvt l=20n nfin=2
Nobp db xa vdd vdd pmos_lvt l=20n nfin=3
Nobn db xa vss vss nmos_lvt l=20n nfin=2
* the next latch's transmission gate on each output, off at these edges
Ntdn d vss vss vss nmos_lvt l=20n nfin=2
Ntdp d vdd vss vdd pmos_lvt l=20n nfin=2
Ntbn db vss vss vss nmos_lvt l=20n nfin=2
Ntbp db vdd vss vdd pmos_lvt l=20n nfin=2
Cwxa xa vss {cwire}
Cwxb xb vss {cwire}
Cwd d vss {cwire}
Cwdb db vss {cwire}
.ends div_copy

* phase 0 (ck) and 4 (ckb) for the sampler under test, phase 2 (ck2) and 6
* (ckb2), one UI later, for the sampler it feeds
vs0 s0 0 pulse(0 {vdd} 165p 10p 10p 115p 250p)
vs4 s4 0 pulse({vdd} 0 165p 10p 10p 115p 250p)
vs2 s2 0 pulse(0 {vdd} 227.5p 10p 10p 115p 250p)
vs6 s6 0 pulse({vdd} 0 227.5p 10p 10p 115p 250p)
xd04 s0 s4 d0 d4 vbn vss div_copy
xd26 s2 s6 d2 d6 vbn vss div_copy
xb0 d0 ck vclk vss clkbuf
xb4 d4 ckb vclk vss clkbuf
xb2 d2 ck2 vbn vss clkbuf
xb6 d6 ckb2 vbn vss clkbuf
* the retimer's buffers: their outputs carry nothing on these phases
xr0 ck c0 vbn vss clkbuf
xr4 ckb c4 vbn vss clkbuf
xr2 ck2 c2 vbn vss clkbuf
xr6 ckb2 c6 vbn vss clkbuf
cwck ck 0 {cwire}
cwckb ckb 0 {cwire}
cwck2 ck2 0 {cwire}
cwckb2 ckb2 0 {cwire}

* static controls: cal off, tap code 0, trim code from trimcode
vcal cal 0 0
vtap tap 0 0
vt0 t0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
vt1 t1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vt2 t2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
vt3 t3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
vt4 t4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
vt5 t5 0 {vdd*floor(trimcode/32)}
vtap15 tap15 0 {vdd}

* preceding decision held at 0
vdp dp 0 0
vdn dn 0 {vdd}

* pad: one level per evaluation, 10 ps edges, through 50 ohm
vin insrc 0 pwl(0 {vref+0.000} 382.5p {vref+0.000} 392.5p {vref+0.005}
+ 632.5p {vref+0.005} 642.5p {vref-0.005} 882.5p {vref-0.005} 892.5p {vref+0.005}
+ 1132.5p {vref+0.005} 1142.5p {vref-0.005} 1382.5p {vref-0.005} 1392.5p {vref+0.010}
+ 1632.5p {vref+0.010} 1642.5p {vref-0.010} 1882.5p {vref-0.010} 1892.5p {vref+0.100}
+ 2132.5p {vref+0.100} 2142.5p {vref-0.100} 2382.5p {vref-0.100} 2392.5p {vref+0.100}
+ 2632.5p {vref+0.100} 2642.5p {vref-0.100} 2882.5p {vref-0.100} 2892.5p {vref+0.005}
+ 3132.5p {vref+0.005} 3142.5p {vref-0.100} 3382.5p {vref-0.100} 3392.5p {vref+0.100}
+ 3632.5p {vref+0.100} 3642.5p {vref-0.005} 3882.5p {vref-0.005} 3892.5p {vref+0.005}
+ 4132.5p {vref+0.005} 4142.5p {vref+0.005} 4382.5p {vref+0.005} 4392.5p {vref-0.005}
+ 4632.5p {vref-0.005} 4642.5p {vref-0.005})
rin insrc in 50

* sampler under test
x1 in ref cal ck ckb dp dn tap tap tap tap t0 t1 t2 t3 t4 t5 q qb vsam vss rx_sampler

* load: the next sampler's tap pair (code 15), a retiming flip-flop input and wire
x2 ref ref cal ck2 ckb2 q qb tap15 tap15 tap15 tap15 t0 t1 t2 t3 t4 t5 q2 qb2 vbn vss
+ rx_sampler

* The samplers that reset on these phases (phases 4 and 6: ckb on ck, ckb2
* on ck2), 50 mV above the reference as in the clock path's bench: a
* balanced sampler starts at its metastable point, and its operating point
* was singular.
vdum dum 0 {vref+0.05}
x3 dum ref cal ckb ck dp dn tap tap tap tap t0 t1 t2 t3 t4 t5 q3 qb3 vbn vss rx_sampler
x4 dum ref cal ckb2 ck2 dp dn tap tap tap tap t0 t1 t2 t3 t4 t5 q4 qb4 vbn vss rx_sampler
cq q 0 {1f*cfac}
cqb qb 0 {1f*cfac}
cwq q 0 {cwire}
cwqb qb 0 {cwire}
cq2 q2 0 {1f*cfac}
cqb2 qb2 0 {1f*cfac}
cq3 q3 0 {1f*cfac}
cqb3 qb3 0 {1f*cfac}
cq4 q4 0 {1f*cfac}
cqb4 qb4 0 {1f*cfac}

* the latch rail check takes q, qb and the latch's own nodes lq, lqb
.save v(vsam) v(ck) v(ckb) v(ck2) v(ckb2) v(x1.xregen.ckd) v(x1.op) v(x1.on) v(q) v(qb)
+ v(x1.xlatch.lq) v(x1.xlatch.lqb) v(in) i(vsam) i(vclk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
compose lev values 0 5 (-5) 5 (-5) 10 (-10) 100 (-100) 100 (-100) 5 (-100) 100 (-5) 5 5 (-5) (-5)
let ncyc = length(lev)
mc_source
* A 0.5 ps step: against 0.25 ps at ss the figures moved by at most 0.01 ps,
* 0.003 of gain, 0.01 mV and 0.04 points of hold, for 89 s instead of 156 s
* with the lane's clock loads (the cells of commit ea1ca6c).
tran 0.5p 4.95n
let vd = v(vsam)[0]

* waveforms, their names, the supply and each evaluation's input for
* benches/sampler_check.py
wrdata wave.txt v(ck) v(ckb) v(ck2) v(ckb2) v(x1.xregen.ckd) v(x1.op) v(x1.on) v(q) v(qb) v(x1.xlatch.lq) v(x1.xlatch.lqb) v(in)
echo ck > waves.txt
echo ckb >> waves.txt
echo ck2 >> waves.txt
echo ckb2 >> waves.txt
echo x1.xregen.ckd >> waves.txt
echo x1.op >> waves.txt
echo x1.on >> waves.txt
echo q >> waves.txt
echo qb >> waves.txt
echo x1.xlatch.lq >> waves.txt
echo x1.xlatch.lqb >> waves.txt
echo in >> waves.txt
echo "vdd_v = $&vd" > plan.txt
echo levels_mv >> plan.txt
let k = 0
while k < ncyc
  let lk = lev[k]
  echo $&lk >> plan.txt
  let k = k + 1
end

let vh = vd/2
let v90 = 0.9*vd
let v10 = 0.1*vd
let v20 = 0.2*vd
let v80 = 0.8*vd
set vh = $&vh
set v90 = $&v90
set v10 = $&v10
set v20 = $&v20
set v80 = $&v80
let nbad = 0

* clock edge at the sampler pin
let ck20 = -1
let ck80 = -1
meas tran ck20 when v(ck)=$v20 rise=3
meas tran ck80 when v(ck)=$v80 rise=3
let ckedge = 1e12*(ck80 - ck20)

* per evaluation: summer difference at the regeneration instant, decision, clock to q
let dif = vector(ncyc)
let dec = vector(ncyc)
let tckq = vector(ncyc)
let tdly = vector(ncyc)
let k = 1
while k <= ncyc
  let idx = k - 1
  let tck = -1
  let tkd = -1
  meas tran tck when v(ck)=$vh rise=$&k
  meas tran tkd when v(x1.xregen.ckd)=$vh rise=$&k
  if tkd < tck
    let nbad = nbad + 1
  end
  let tdly[idx] = 1e12*(tkd - tck)
  let tend = tck + 120p
  let opk = -1
  let onk = -1
  let qd = -1
  let qbd = -1
  meas tran opk find v(x1.op) at=$&tkd
  meas tran onk find v(x1.on) at=$&tkd
  meas tran qd find v(q) at=$&tend
  meas tran qbd find v(qb) at=$&tend
  let dif[idx] = opk - onk
  let dec[idx] = qd - qbd
  let tckq[idx] = 0
  if k > 1
    if dec[idx]*dec[idx-1] < 0
      let trise = -1
      let tfall = -1
      if dec[idx] > 0
        meas tran trise when v(q)=$v90 rise=1 from=$&tck
        meas tran tfall when v(qb)=$v10 fall=1 from=$&tck
      else
        meas tran trise when v(qb)=$v90 rise=1 from=$&tck
        meas tran tfall when v(q)=$v10 fall=1 from=$&tck
      end
      if trise < tck
        let nbad = nbad + 1
      end
      if tfall < tck
        let nbad = nbad + 1
      end
      let tckq[idx] = 1e12*(max(trise, tfall) - tck)
    end
  end
  let k = k + 1
end

* decisions against the sign of the input
let wrong = 0
let k = 1
while k < ncyc
  let lk = lev[k]
  if lk*dec[k] <= 0
    let wrong = wrong + 1
    echo "wrong decision at evaluation $&k, input $&lk mV"
  end
  let k = k + 1
end

* gain from the +/-5 mV pairs (evaluations 1 to 4) and the +/-10 mV pair (5, 6)
let gain5 = (dif[1] - dif[2] + dif[3] - dif[4])/0.020
let gain10 = (dif[5] - dif[6])/0.020
let offout = 1000*(dif[1] + dif[2] + dif[3] + dif[4])/4

* clock to settled q: 100 mV inputs, and 5 to 10 mV inputs including one after -100 mV
let ckq100 = max(tckq[7], max(tckq[8], max(tckq[9], max(tckq[10], max(tckq[12], tckq[13])))))
let ckq5 = max(tckq[2], max(tckq[3], max(tckq[4], max(tckq[5], max(tckq[6], max(tckq[11], max(tckq[14], max(tckq[15], tckq[17]))))))))

* supply current over 16 evaluations (4 ns)
let isam = 0
let iclk = 0
meas tran isam avg i(vsam) from=0.9n to=4.9n
meas tran iclk avg i(vclk) from=0.9n to=4.9n
let psam = -1e6*isam*vd
let pclk = -1e6*iclk*vd

let tinst = tdly[1]
let nchecked = ncyc - 1
echo "clock_edge_20_80_ps = $&ckedge"
echo "regen_instant_ps = $&tinst"
echo "gain_5mV = $&gain5"
echo "gain_10mV = $&gain10"
echo "output_offset_mV = $&offout"
echo "wrong_decisions = $&wrong"
echo "decisions_checked = $&nchecked"
echo "ck_to_q90_100mV_ps = $&ckq100"
echo "ck_to_q90_5_10mV_ps = $&ckq5"
echo "sampler_uW = $&psam"
echo "clock_drivers_uW = $&pclk"
echo "failed_measurements = $&nbad"
echo sieslice run complete
.endc
.end
