* sampler_history: does a decision follow the sampler's previous decision

* Run by `make deck-sampler_history CORNER=C`: the runner puts the corner header
* and the leaf netlists ahead of this deck.
.param mm_sigma=0
.param trimcode=31
.param vref={0.75*vdd}

.include lane/rx_sampler.sp

vsam vsam 0 {vdd}
vbench vbn 0 {vdd}
vss vss 0 0
vref ref 0 {vref}

* bench clock buffer: two inverters, as in sampler_tb.sp
.subckt bench_buf a y vdd vss nout=8
Np1 m a vdd vdd pmos_slvt l=20n nfin=4
Nn1 m a vss vss nmos_slvt l=20n nfin=4
Np2 y m vdd vdd pmos_slvt l=20n nfin={nout}
Nn2 y m vss vss nmos_slvt l=20n nfin={nout}
.ends bench_buf
vc0 c0s 0 pulse(0 {vdd} 180p 12p 12p 113p 250p)
vc0b c0bs 0 pulse({vdd} 0 180p 12p 12p 113p 250p)
rc0 c0s c0r 100
rc0b c0bs c0br 100
xc0 c0r ck vbn vss bench_buf nout=8
xc0b c0br ckb vbn vss bench_buf nout=3

* codes: cal off, tap code 0, trim from trimcode, previous data bit held at 0
vcal cal 0 0
vlo lo 0 0
vhi hi 0 {vdd}
vt0 t0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
vt1 t1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vt2 t2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
vt3 t3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
vt4 t4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
vt5 t5 0 {vdd*floor(trimcode/32)}

* pad: each small level x twice, once after +30 mV (a one) and once after -30 mV (a zero)
vin insrc 0 pwl(0 {vref+0.0000}
+ 382.5p {vref+0.0000} 392.5p {vref+0.0300} 632.5p {vref+0.0300} 642.5p {vref-0.0020}
+ 882.5p {vref-0.0020} 892.5p {vref-0.0300} 1132.5p {vref-0.0300} 1142.5p {vref-0.0020}
+ 1382.5p {vref-0.0020} 1392.5p {vref+0.0300} 1632.5p {vref+0.0300} 1642.5p {vref-0.0015}
+ 1882.5p {vref-0.0015} 1892.5p {vref-0.0300} 2132.5p {vref-0.0300} 2142.5p {vref-0.0015}
+ 2382.5p {vref-0.0015} 2392.5p {vref+0.0300} 2632.5p {vref+0.0300} 2642.5p {vref-0.0010}
+ 2882.5p {vref-0.0010} 2892.5p {vref-0.0300} 3132.5p {vref-0.0300} 3142.5p {vref-0.0010}
+ 3382.5p {vref-0.0010} 3392.5p {vref+0.0300} 3632.5p {vref+0.0300} 3642.5p {vref-0.0005}
+ 3882.5p {vref-0.0005} 3892.5p {vref-0.0300} 4132.5p {vref-0.0300} 4142.5p {vref-0.0005}
+ 4382.5p {vref-0.0005} 4392.5p {vref+0.0300} 4632.5p {vref+0.0300} 4642.5p {vref+0.0000}
+ 4882.5p {vref+0.0000} 4892.5p {vref-0.0300} 5132.5p {vref-0.0300} 5142.5p {vref+0.0000}
+ 5382.5p {vref+0.0000} 5392.5p {vref+0.0300} 5632.5p {vref+0.0300} 5642.5p {vref+0.0005}
+ 5882.5p {vref+0.0005} 5892.5p {vref-0.0300} 6132.5p {vref-0.0300} 6142.5p {vref+0.0005}
+ 6382.5p {vref+0.0005} 6392.5p {vref+0.0300} 6632.5p {vref+0.0300} 6642.5p {vref+0.0010}
+ 6882.5p {vref+0.0010} 6892.5p {vref-0.0300} 7132.5p {vref-0.0300} 7142.5p {vref+0.0010}
+ 7382.5p {vref+0.0010} 7392.5p {vref+0.0300} 7632.5p {vref+0.0300} 7642.5p {vref+0.0015}
+ 7882.5p {vref+0.0015} 7892.5p {vref-0.0300} 8132.5p {vref-0.0300} 8142.5p {vref+0.0015}
+ 8382.5p {vref+0.0015} 8392.5p {vref+0.0300} 8632.5p {vref+0.0300} 8642.5p {vref+0.0020}
+ 8882.5p {vref+0.0020} 8892.5p {vref-0.0300} 9132.5p {vref-0.0300} 9142.5p {vref+0.0020})
rin insrc in 50

x1 in ref cal ck ckb lo hi lo lo lo lo t0 t1 t2 t3 t4 t5 q qb vsam vss rx_sampler
cq q 0 {1.5f*cfac}
cqb qb 0 {1.5f*cfac}

.save v(vsam) v(ck) v(x1.xregen.ckd) v(x1.op) v(x1.on) v(q) v(qb)

.control
set num_threads=1
compose xs values (-2.0) (-1.5) (-1.0) (-0.5) 0.0 0.5 1.0 1.5 2.0
let nx = length(xs)
mc_source
tran 0.25p 9.450n
let vd = v(vsam)[0]
let vh = vd/2
set vh = $&vh
let nbad = 0
let nev = 37
let dif = vector(nev)
let dec = vector(nev)
let k = 0
while k < nev
  let ev = k + 1
  let tkd = -1
  let opk = -1
  let onk = -1
  let qd = -1
  let qbd = -1
  meas tran tkd when v(x1.xregen.ckd)=$vh rise=$&ev
  let tend = tkd + 100p
  meas tran opk find v(x1.op) at=$&tkd
  meas tran onk find v(x1.on) at=$&tkd
  meas tran qd find v(q) at=$&tend
  meas tran qbd find v(qb) at=$&tend
  if tkd < 0
    let nbad = nbad + 1
  end
  let dif[k] = opk - onk
  let dec[k] = qd - qbd
  let k = k + 1
end
* per small level: summer difference and decision after a one and after a zero
let shift = vector(nx)
let g = 1000*(dif[4*nx - 2] - dif[2])/(xs[nx - 1] - xs[0])
let nfollow = 0
let i = 0
while i < nx
  let a = 4*i + 2
  let b = 4*i + 4
  let x = xs[i]
  let d1 = 1000*dif[a]
  let d0 = 1000*dif[b]
  let q1 = dec[a]
  let q0 = dec[b]
  let shift[i] = (d1 - d0)/g
  if q1*q0 < 0
    let nfollow = nfollow + 1
  end
  set level = level{$&i}
  echo "{$level}_input_mV = $&x"
  echo "{$level}_after_one_op_on_mV = $&d1"
  echo "{$level}_after_one_q_qb = $&q1"
  echo "{$level}_after_zero_op_on_mV = $&d0"
  echo "{$level}_after_zero_q_qb = $&q0"
  let i = i + 1
end
let shmean = mean(shift)
let shworst = vecmax(abs(shift))
echo "gain_at_regeneration = $&g"
echo "history_shift_mean_mV = $&shmean"
echo "history_shift_worst_mV = $&shworst"
echo "split_decisions = $&nfollow"
echo "levels = $&nx"
echo "failed_measurements = $&nbad"
echo sieslice run complete
.endc
.end
