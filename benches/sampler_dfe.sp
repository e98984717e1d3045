* sampler_dfe: input-referred threshold against tap and trim codes

* Run by `make deck-sampler_dfe CORNER=C`: the runner puts the corner header
* and the leaf netlists ahead of this deck.
.param mm_sigma=0
.param tapcode=0 trimcode=32
.param vref={0.75*vdd}

* At ss, trim code 63, the operating point's gmin stepping met a singular matrix
* at the bench buffer without a shunt conductance; 1 Tohm on each node, as in
* sampler_cap.sp.
.options rshunt=1e12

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

* codes
vcal cal 0 0
vp0 p0 0 {vdd*(tapcode - 2*floor(tapcode/2))}
vp1 p1 0 {vdd*(floor(tapcode/2) - 2*floor(tapcode/4))}
vp2 p2 0 {vdd*(floor(tapcode/4) - 2*floor(tapcode/8))}
vp3 p3 0 {vdd*floor(tapcode/8)}
vt0 t0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
vt1 t1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
vt2 t2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
vt3 t3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
vt4 t4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
vt5 t5 0 {vdd*floor(trimcode/32)}

* pad levels: eleven steps with the previous bit at 0, then the same with it at 1
vin insrc 0 pwl(0 {vref+0.000} 382.5p {vref+0.000} 392.5p {vref-0.090}
+ 632.5p {vref-0.090} 642.5p {vref-0.060} 882.5p {vref-0.060} 892.5p {vref-0.040}
+ 1132.5p {vref-0.040} 1142.5p {vref-0.025} 1382.5p {vref-0.025} 1392.5p {vref-0.012}
+ 1632.5p {vref-0.012} 1642.5p {vref+0.000} 1882.5p {vref+0.000} 1892.5p {vref+0.012}
+ 2132.5p {vref+0.012} 2142.5p {vref+0.025} 2382.5p {vref+0.025} 2392.5p {vref+0.040}
+ 2632.5p {vref+0.040} 2642.5p {vref+0.060} 2882.5p {vref+0.060} 2892.5p {vref+0.090}
+ 3132.5p {vref+0.090} 3142.5p {vref-0.090} 3382.5p {vref-0.090} 3392.5p {vref-0.060}
+ 3632.5p {vref-0.060} 3642.5p {vref-0.040} 3882.5p {vref-0.040} 3892.5p {vref-0.025}
+ 4132.5p {vref-0.025} 4142.5p {vref-0.012} 4382.5p {vref-0.012} 4392.5p {vref+0.000}
+ 4632.5p {vref+0.000} 4642.5p {vref+0.012} 4882.5p {vref+0.012} 4892.5p {vref+0.025}
+ 5132.5p {vref+0.025} 5142.5p {vref+0.040} 5382.5p {vref+0.040} 5392.5p {vref+0.060}
+ 5632.5p {vref+0.060} 5642.5p {vref+0.090})
vdp dpsrc 0 pwl(0 0 3132.5p 0 3142.5p {vdd})
vdn dnsrc 0 pwl(0 {vdd} 3132.5p {vdd} 3142.5p 0)
rin insrc in 50
rdp dpsrc dp 100
rdn dnsrc dn 100
cdp dp 0 {0.5f*cfac}
cdn dn 0 {0.5f*cfac}

x1 in ref cal ck ckb dp dn p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 q qb vsam vss rx_sampler
cq q 0 {1.5f*cfac}
cqb qb 0 {1.5f*cfac}

.save v(vsam) v(ck) v(x1.xregen.ckd) v(x1.op) v(x1.on) v(q) v(qb)

.control
set num_threads=1
compose grid values (-90) (-60) (-40) (-25) (-12) 0 12 25 40 60 90
compose taps values 0 1 8 15 0 0 0 0
compose trims values 32 32 32 32 0 31 32 63
let nrun = length(taps)
let ng = length(grid)
let nbadall = 0
let run = 0
while run < nrun
  let tc = taps[run]
  let rc = trims[run]
  let run = run + 1
  set codes = tap{$&tc}_trim{$&rc}
  alterparam tapcode=$&tc
  alterparam trimcode=$&rc
  mc_source
  tran 0.25p 5.9n
  let vd = v(vsam)[0]
  let vh = vd/2
  set vh = $&vh
  let nbad = 0

  * summer difference at the regeneration instant and the decision, per evaluation
  let dif = vector(2*ng)
  let dec = vector(2*ng)
  let k = 0
  while k < 2*ng
    let ev = k + 2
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

  * threshold: where the difference crosses zero between grid steps, for each previous bit
  let thr = vector(2)
  let gth = vector(2)
  let flips = vector(2)
  let bb = 0
  while bb < 2
    let thr[bb] = 999
    let flips[bb] = 0
    let ii = 0
    while ii < ng - 1
      let d0 = dif[bb*ng + ii]
      let d1 = dif[bb*ng + ii + 1]
      if d0 < 0
        if d1 >= 0
          let ga = grid[ii]
          let gb = grid[ii + 1]
          let thr[bb] = ga - d0*(gb - ga)/(d1 - d0)
          let gth[bb] = (d1 - d0)/(gb - ga)*1000
        end
      end
      let c0 = dec[bb*ng + ii]
      let c1 = dec[bb*ng + ii + 1]
      if c0*c1 < 0
        let flips[bb] = flips[bb] + 1
      end
      let ii = ii + 1
    end
    let bb = bb + 1
  end
  let th0 = thr[0]
  let th1 = thr[1]
  let g0 = gth[0]
  let g1 = gth[1]
  let tapmv = (th1 - th0)/2
  let offmv = (th1 + th0)/2
  let nflip = flips[0] + flips[1]
  let nbadall = nbadall + nbad
  echo "{$codes}_threshold_prev0_mV = $&th0"
  echo "{$codes}_threshold_prev1_mV = $&th1"
  echo "{$codes}_tap_mV = $&tapmv"
  echo "{$codes}_offset_mV = $&offmv"
  echo "{$codes}_slope_prev0 = $&g0"
  echo "{$codes}_slope_prev1 = $&g1"
  echo "{$codes}_decision_flips = $&nflip"
end
echo "failed_measurements = $&nbadall"
echo sieslice run complete
.endc
.end
