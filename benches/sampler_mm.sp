* sampler_mm: untrimmed offset of one sampler over mismatch seeds

* Run by `make deck-sampler_mm CORNER=C`: the runner puts the corner header
* and the leaf netlists ahead of this deck, without the header's seed, since
* the deck sets its own.
.param mm_sigma=0.01
.param mc=0 ms=1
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

* trim at code 32, tap code 0, previous bit 0
vcal cal 0 0
vlo lo 0 0
vhi hi 0 {vdd}

* pad levels: eleven steps around mc, spread by ms (1 = -60 to +60 mV)
vin insrc 0 pwl(0 {vref+mc+ms*0.000} 382.5p {vref+mc+ms*0.000} 392.5p {vref+mc+ms*-0.060}
+ 632.5p {vref+mc+ms*-0.060} 642.5p {vref+mc+ms*-0.040}
+ 882.5p {vref+mc+ms*-0.040} 892.5p {vref+mc+ms*-0.025}
+ 1132.5p {vref+mc+ms*-0.025} 1142.5p {vref+mc+ms*-0.015}
+ 1382.5p {vref+mc+ms*-0.015} 1392.5p {vref+mc+ms*-0.007}
+ 1632.5p {vref+mc+ms*-0.007} 1642.5p {vref+mc+ms*0.000}
+ 1882.5p {vref+mc+ms*0.000} 1892.5p {vref+mc+ms*0.007}
+ 2132.5p {vref+mc+ms*0.007} 2142.5p {vref+mc+ms*0.015}
+ 2382.5p {vref+mc+ms*0.015} 2392.5p {vref+mc+ms*0.025}
+ 2632.5p {vref+mc+ms*0.025} 2642.5p {vref+mc+ms*0.040}
+ 2882.5p {vref+mc+ms*0.040} 2892.5p {vref+mc+ms*0.060})
rin insrc in 50

x1 in ref cal ck ckb lo hi lo lo lo lo lo lo lo lo lo hi q qb vsam vss rx_sampler
cq q 0 {1.5f*cfac}
cqb qb 0 {1.5f*cfac}

.save v(vsam) v(ck) v(x1.xregen.ckd) v(x1.op) v(x1.on) v(q) v(qb)

.control
set num_threads=1
compose grid values (-60) (-40) (-25) (-15) (-7) 0 7 15 25 40 60
let ng = length(grid)
let offs = vector(4)
let nbadall = 0
foreach seed 1 2 3 4
  * first a coarse scan, then a fine one across the step it found
  let center = 0
  let scale = 1
  let pass = 0
  while pass < 2
    * setseed N followed by mc_source draws the same values as .option seed=N
    setseed $seed
    alterparam mc=$&center
    alterparam ms=$&scale
    mc_source
    tran 0.25p 3.2n
    let vd = v(vsam)[0]
    let vh = vd/2
    set vh = $&vh
    let nbad = 0
    let dif = vector(ng)
    let dec = vector(ng)
    let k = 0
    while k < ng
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

    * decision step and the zero of the summer difference, in mV at the pad
    let tdec = 999
    let tlo = 0
    let thi = 0
    let tsum = 999
    let ii = 0
    while ii < ng - 1
      let ga = 1000*center + scale*grid[ii]
      let gb = 1000*center + scale*grid[ii + 1]
      let d0 = dif[ii]
      let d1 = dif[ii + 1]
      if d0 < 0
        if d1 >= 0
          let tsum = ga - d0*(gb - ga)/(d1 - d0)
        end
      end
      let c0 = dec[ii]
      let c1 = dec[ii + 1]
      if c0 < 0
        if c1 > 0
          let tdec = (ga + gb)/2
          let tlo = ga
          let thi = gb
        end
      end
      let ii = ii + 1
    end
    let center = tdec/1000
    let scale = (thi - tlo)/100
    let pass = pass + 1
  end
  let res = (thi - tlo)/2
  let offs[$seed - 1] = tdec
  let nbadall = nbadall + nbad
  echo "seed{$seed}_untrimmed_offset_mV = $&tdec"
  echo "seed{$seed}_resolution_mV = $&res"
  echo "seed{$seed}_summer_zero_mV = $&tsum"
end
let worst = vecmax(abs(offs))
echo "mismatch_sigma_mV = 10"
echo "seeds = 4"
echo "worst_untrimmed_offset_mV = $&worst"
echo "failed_measurements = $&nbadall"
echo sieslice run complete
.endc
.end
