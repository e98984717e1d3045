* sampler_regen: offset of the regeneration pair and SR latch over mismatch seeds

* Run by `make deck-sampler_regen CORNER=C`: the runner puts the corner header
* and the leaf netlists ahead of this deck, without the header's seed, since
* the deck sets its own.
.param mm_sigma=0.01

vsam vsam 0 {vdd}
vbench vbn 0 {vdd}
vss vss 0 0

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
xc0 c0r ck vbn vss bench_buf nout=3
xc0b c0br ckb vbn vss bench_buf nout=2

* summer outputs: both fall 0.2 V from vdd in 12 ps, settled before ckd, differing by -48 to +48 mV in 4 mV steps
vop opsrc 0 pwl(0 {vdd} 186p {vdd} 198p {vdd-0.2} 320p {vdd-0.2} 330p {vdd}
+ 436p {vdd} 448p {vdd-0.2-0.0240} 570p {vdd-0.2-0.0240} 580p {vdd}
+ 686p {vdd} 698p {vdd-0.2-0.0220} 820p {vdd-0.2-0.0220} 830p {vdd}
+ 936p {vdd} 948p {vdd-0.2-0.0200} 1070p {vdd-0.2-0.0200} 1080p {vdd}
+ 1186p {vdd} 1198p {vdd-0.2-0.0180} 1320p {vdd-0.2-0.0180} 1330p {vdd}
+ 1436p {vdd} 1448p {vdd-0.2-0.0160} 1570p {vdd-0.2-0.0160} 1580p {vdd}
+ 1686p {vdd} 1698p {vdd-0.2-0.0140} 1820p {vdd-0.2-0.0140} 1830p {vdd}
+ 1936p {vdd} 1948p {vdd-0.2-0.0120} 2070p {vdd-0.2-0.0120} 2080p {vdd}
+ 2186p {vdd} 2198p {vdd-0.2-0.0100} 2320p {vdd-0.2-0.0100} 2330p {vdd}
+ 2436p {vdd} 2448p {vdd-0.2-0.0080} 2570p {vdd-0.2-0.0080} 2580p {vdd}
+ 2686p {vdd} 2698p {vdd-0.2-0.0060} 2820p {vdd-0.2-0.0060} 2830p {vdd}
+ 2936p {vdd} 2948p {vdd-0.2-0.0040} 3070p {vdd-0.2-0.0040} 3080p {vdd}
+ 3186p {vdd} 3198p {vdd-0.2-0.0020} 3320p {vdd-0.2-0.0020} 3330p {vdd}
+ 3436p {vdd} 3448p {vdd-0.2} 3570p {vdd-0.2} 3580p {vdd}
+ 3686p {vdd} 3698p {vdd-0.2+0.0020} 3820p {vdd-0.2+0.0020} 3830p {vdd}
+ 3936p {vdd} 3948p {vdd-0.2+0.0040} 4070p {vdd-0.2+0.0040} 4080p {vdd}
+ 4186p {vdd} 4198p {vdd-0.2+0.0060} 4320p {vdd-0.2+0.0060} 4330p {vdd}
+ 4436p {vdd} 4448p {vdd-0.2+0.0080} 4570p {vdd-0.2+0.0080} 4580p {vdd}
+ 4686p {vdd} 4698p {vdd-0.2+0.0100} 4820p {vdd-0.2+0.0100} 4830p {vdd}
+ 4936p {vdd} 4948p {vdd-0.2+0.0120} 5070p {vdd-0.2+0.0120} 5080p {vdd}
+ 5186p {vdd} 5198p {vdd-0.2+0.0140} 5320p {vdd-0.2+0.0140} 5330p {vdd}
+ 5436p {vdd} 5448p {vdd-0.2+0.0160} 5570p {vdd-0.2+0.0160} 5580p {vdd}
+ 5686p {vdd} 5698p {vdd-0.2+0.0180} 5820p {vdd-0.2+0.0180} 5830p {vdd}
+ 5936p {vdd} 5948p {vdd-0.2+0.0200} 6070p {vdd-0.2+0.0200} 6080p {vdd}
+ 6186p {vdd} 6198p {vdd-0.2+0.0220} 6320p {vdd-0.2+0.0220} 6330p {vdd}
+ 6436p {vdd} 6448p {vdd-0.2+0.0240} 6570p {vdd-0.2+0.0240} 6580p {vdd})
von onsrc 0 pwl(0 {vdd} 186p {vdd} 198p {vdd-0.2} 320p {vdd-0.2} 330p {vdd}
+ 436p {vdd} 448p {vdd-0.2+0.0240} 570p {vdd-0.2+0.0240} 580p {vdd}
+ 686p {vdd} 698p {vdd-0.2+0.0220} 820p {vdd-0.2+0.0220} 830p {vdd}
+ 936p {vdd} 948p {vdd-0.2+0.0200} 1070p {vdd-0.2+0.0200} 1080p {vdd}
+ 1186p {vdd} 1198p {vdd-0.2+0.0180} 1320p {vdd-0.2+0.0180} 1330p {vdd}
+ 1436p {vdd} 1448p {vdd-0.2+0.0160} 1570p {vdd-0.2+0.0160} 1580p {vdd}
+ 1686p {vdd} 1698p {vdd-0.2+0.0140} 1820p {vdd-0.2+0.0140} 1830p {vdd}
+ 1936p {vdd} 1948p {vdd-0.2+0.0120} 2070p {vdd-0.2+0.0120} 2080p {vdd}
+ 2186p {vdd} 2198p {vdd-0.2+0.0100} 2320p {vdd-0.2+0.0100} 2330p {vdd}
+ 2436p {vdd} 2448p {vdd-0.2+0.0080} 2570p {vdd-0.2+0.0080} 2580p {vdd}
+ 2686p {vdd} 2698p {vdd-0.2+0.0060} 2820p {vdd-0.2+0.0060} 2830p {vdd}
+ 2936p {vdd} 2948p {vdd-0.2+0.0040} 3070p {vdd-0.2+0.0040} 3080p {vdd}
+ 3186p {vdd} 3198p {vdd-0.2+0.0020} 3320p {vdd-0.2+0.0020} 3330p {vdd}
+ 3436p {vdd} 3448p {vdd-0.2} 3570p {vdd-0.2} 3580p {vdd}
+ 3686p {vdd} 3698p {vdd-0.2-0.0020} 3820p {vdd-0.2-0.0020} 3830p {vdd}
+ 3936p {vdd} 3948p {vdd-0.2-0.0040} 4070p {vdd-0.2-0.0040} 4080p {vdd}
+ 4186p {vdd} 4198p {vdd-0.2-0.0060} 4320p {vdd-0.2-0.0060} 4330p {vdd}
+ 4436p {vdd} 4448p {vdd-0.2-0.0080} 4570p {vdd-0.2-0.0080} 4580p {vdd}
+ 4686p {vdd} 4698p {vdd-0.2-0.0100} 4820p {vdd-0.2-0.0100} 4830p {vdd}
+ 4936p {vdd} 4948p {vdd-0.2-0.0120} 5070p {vdd-0.2-0.0120} 5080p {vdd}
+ 5186p {vdd} 5198p {vdd-0.2-0.0140} 5320p {vdd-0.2-0.0140} 5330p {vdd}
+ 5436p {vdd} 5448p {vdd-0.2-0.0160} 5570p {vdd-0.2-0.0160} 5580p {vdd}
+ 5686p {vdd} 5698p {vdd-0.2-0.0180} 5820p {vdd-0.2-0.0180} 5830p {vdd}
+ 5936p {vdd} 5948p {vdd-0.2-0.0200} 6070p {vdd-0.2-0.0200} 6080p {vdd}
+ 6186p {vdd} 6198p {vdd-0.2-0.0220} 6320p {vdd-0.2-0.0220} 6330p {vdd}
+ 6436p {vdd} 6448p {vdd-0.2-0.0240} 6570p {vdd-0.2-0.0240} 6580p {vdd})
rop opsrc op 500
ron onsrc on 500
cop op 0 {3f*cfac}
con on 0 {3f*cfac}

* regeneration pair and latch, their wire loads and the leaves' own multiplied
* by sampler_wire as in lane/rx_sampler.sp
.param sampler_wire=1
.subckt regen_latch op on ck ckb q qb vdd vss params: cwire={cwire*sampler_wire}
xr op on ck sp sn vdd vss rx_regen
xl sp sn q qb vdd vss rx_srlatch
csp sp 0 {cwire}
csn sn 0 {cwire}
.ends regen_latch
xrl op on ck ckb q qb vsam vss regen_latch
cq q 0 {1.5f*cfac}
cqb qb 0 {1.5f*cfac}

.save v(vsam) v(ck) v(q) v(qb)

.control
set num_threads=1
let ng = 25
let offs = vector(16)
let s = 0
while s < 16
  let sd = s + 1
  setseed $&sd
  mc_source
  tran 0.5p 6.6n
  let vd = v(vsam)[0]
  let vh = vd/2
  set vh = $&vh
  * threshold at the first flip of the rising sweep; a further flip is hysteresis
  let thr = 999
  let flips = 0
  let prev = 0
  let k = 0
  while k < ng
    let ev = k + 2
    let tck = -1
    let qd = -1
    let qbd = -1
    meas tran tck when v(ck)=$vh rise=$&ev
    let tend = tck + 110p
    meas tran qd find v(q) at=$&tend
    meas tran qbd find v(qb) at=$&tend
    let dk = qd - qbd
    if k > 0
      if dk*prev < 0
        let flips = flips + 1
        if flips = 1
          let thr = -48 + 4*k - 2
        end
      end
    end
    let prev = dk
    let k = k + 1
  end
  let offs[s] = thr
  echo "seed{$&sd}_offset_at_op_on_mV = $&thr"
  echo "seed{$&sd}_decision_flips = $&flips"
  let s = s + 1
end
let mu = mean(offs)
let sig = sqrt(mean((offs - mu)*(offs - mu))*16/15)
let worst = vecmax(abs(offs))
echo "mismatch_sigma_mV = 10"
echo "seeds = 16"
echo "mean_mV = $&mu"
echo "sigma_mV = $&sig"
echo "worst_mV = $&worst"
echo sieslice run complete
.endc
.end
