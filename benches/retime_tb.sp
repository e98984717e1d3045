* retime_tb: retiming and demux with known sampler decisions

* Run by `make deck-retime_tb CORNER=C`: the runner puts the corner header and
* the leaf netlists ahead of this deck.
* sdel (sampler decision after its phase) and pdel (phase buffer delay) are
* the stimulus of one corner: tt 40p 19p, ss 50p 26p, ff 40p 14p.  The
* Makefile passes the ss and ff values.
.param mm_sigma=0
.param ui={1/(gbps*1e9)}
.param sdel=40p pdel=19p

* The FF models find no operating point for these decks without a shunt
* conductance; 1 Tohm on each node changes no figure below.
.options rshunt=1e12

.include lane/rx_retime.sp

* supplies: retime apart from the bench drivers
vrt vdd 0 {vdd}
vbench vbn 0 {vdd}
vss vss 0 0

* bench buffers: phases (10 to 15 ps edges) and sampler latch outputs
.subckt bench_bufp a y vdd vss
Np1 m a vdd vdd pmos_slvt l=20n nfin=2
Nn1 m a vss vss nmos_slvt l=20n nfin=2
Np2 y m vdd vdd pmos_slvt l=20n nfin=3
Nn2 y m vss vss nmos_slvt l=20n nfin=3
.ends bench_bufp
.subckt bench_bufs a y vdd vss
Np1 m a vdd vdd pmos_slvt l=20n nfin=2
Nn1 m a vss vss nmos_slvt l=20n nfin=2
Np2 y m vdd vdd pmos_slvt l=20n nfin=1
Nn2 y m vss vss nmos_slvt l=20n nfin=1
.ends bench_bufs

* eight 4 GHz phases: ideal pulses through 100 ohm and the phase buffer
* 6 fF stands for the two samplers' clock pins on each phase: 18.8 ps 20-80
* edges at tt, as the clock bench measures them in the lane load.  The
* pulses lead by the buffer's delay (pdel), so each phase pin crosses
* mid-swing at its ideal time and the sampler decisions follow it by sdel.
vp0 pp0 0 pulse(0 {vdd} {200p+0*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp0 pp0 pr0 100
xbp0 pr0 p0 vbn vss clkbuf
csp0 p0 vss 6f
vp1 pp1 0 pulse(0 {vdd} {200p+0.5*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp1 pp1 pr1 100
xbp1 pr1 p1 vbn vss clkbuf
csp1 p1 vss 6f
vp2 pp2 0 pulse(0 {vdd} {200p+1*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp2 pp2 pr2 100
xbp2 pr2 p2 vbn vss clkbuf
csp2 p2 vss 6f
vp3 pp3 0 pulse(0 {vdd} {200p+1.5*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp3 pp3 pr3 100
xbp3 pr3 p3 vbn vss clkbuf
csp3 p3 vss 6f
vp4 pp4 0 pulse(0 {vdd} {200p+2*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp4 pp4 pr4 100
xbp4 pr4 p4 vbn vss clkbuf
csp4 p4 vss 6f
vp5 pp5 0 pulse(0 {vdd} {200p+2.5*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp5 pp5 pr5 100
xbp5 pr5 p5 vbn vss clkbuf
csp5 p5 vss 6f
vp6 pp6 0 pulse(0 {vdd} {200p+3*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp6 pp6 pr6 100
xbp6 pr6 p6 vbn vss clkbuf
csp6 p6 vss 6f
vp7 pp7 0 pulse(0 {vdd} {200p+3.5*ui-pdel} 2p 2p {2*ui-2p} {4*ui})
rp7 pp7 pr7 100
xbp7 pr7 p7 vbn vss clkbuf
csp7 p7 vss 6f

* sampler decisions: PRBS7 over the serial order, changing sdel after their phase
vs0 ss0 0 pwl(
+ 0 0 {200p+12*ui+sdel} 0 {200p+12*ui+sdel+10p} {vdd}
+ {200p+16*ui+sdel} {vdd} {200p+16*ui+sdel+10p} 0
+ {200p+20*ui+sdel} 0 {200p+20*ui+sdel+10p} {vdd}
+ {200p+24*ui+sdel} {vdd} {200p+24*ui+sdel+10p} 0
+ {200p+36*ui+sdel} 0 {200p+36*ui+sdel+10p} {vdd}
+ {200p+52*ui+sdel} {vdd} {200p+52*ui+sdel+10p} 0
+ {200p+60*ui+sdel} 0 {200p+60*ui+sdel+10p} {vdd}
+ {200p+64*ui+sdel} {vdd} {200p+64*ui+sdel+10p} 0
+ {200p+76*ui+sdel} 0 {200p+76*ui+sdel+10p} {vdd}
+ {200p+80*ui+sdel} {vdd} {200p+80*ui+sdel+10p} 0
+ {200p+84*ui+sdel} 0 {200p+84*ui+sdel+10p} {vdd}
+ {200p+92*ui+sdel} {vdd} {200p+92*ui+sdel+10p} 0)
rs0 ss0 sr0 100
xbs0 sr0 s0 vbn vss bench_bufs
vs1 ss1 0 pwl(
+ 0 {vdd} {200p+0.5*ui+sdel} {vdd} {200p+0.5*ui+sdel+10p} 0
+ {200p+12.5*ui+sdel} 0 {200p+12.5*ui+sdel+10p} {vdd}
+ {200p+16.5*ui+sdel} {vdd} {200p+16.5*ui+sdel+10p} 0
+ {200p+20.5*ui+sdel} 0 {200p+20.5*ui+sdel+10p} {vdd}
+ {200p+28.5*ui+sdel} {vdd} {200p+28.5*ui+sdel+10p} 0
+ {200p+36.5*ui+sdel} 0 {200p+36.5*ui+sdel+10p} {vdd}
+ {200p+48.5*ui+sdel} {vdd} {200p+48.5*ui+sdel+10p} 0
+ {200p+52.5*ui+sdel} 0 {200p+52.5*ui+sdel+10p} {vdd}
+ {200p+56.5*ui+sdel} {vdd} {200p+56.5*ui+sdel+10p} 0
+ {200p+60.5*ui+sdel} 0 {200p+60.5*ui+sdel+10p} {vdd}
+ {200p+64.5*ui+sdel} {vdd} {200p+64.5*ui+sdel+10p} 0
+ {200p+72.5*ui+sdel} 0 {200p+72.5*ui+sdel+10p} {vdd}
+ {200p+92.5*ui+sdel} {vdd} {200p+92.5*ui+sdel+10p} 0)
rs1 ss1 sr1 100
xbs1 sr1 s1 vbn vss bench_bufs
vs2 ss2 0 pwl(
+ 0 {vdd} {200p+1*ui+sdel} {vdd} {200p+1*ui+sdel+10p} 0
+ {200p+9*ui+sdel} 0 {200p+9*ui+sdel+10p} {vdd}
+ {200p+29*ui+sdel} {vdd} {200p+29*ui+sdel+10p} 0
+ {200p+33*ui+sdel} 0 {200p+33*ui+sdel+10p} {vdd}
+ {200p+37*ui+sdel} {vdd} {200p+37*ui+sdel+10p} 0
+ {200p+53*ui+sdel} 0 {200p+53*ui+sdel+10p} {vdd}
+ {200p+65*ui+sdel} {vdd} {200p+65*ui+sdel+10p} 0
+ {200p+77*ui+sdel} 0 {200p+77*ui+sdel+10p} {vdd}
+ {200p+81*ui+sdel} {vdd} {200p+81*ui+sdel+10p} 0
+ {200p+89*ui+sdel} 0 {200p+89*ui+sdel+10p} {vdd}
+ {200p+93*ui+sdel} {vdd} {200p+93*ui+sdel+10p} 0)
rs2 ss2 sr2 100
xbs2 sr2 s2 vbn vss bench_bufs
vs3 ss3 0 pwl(
+ 0 {vdd} {200p+1.5*ui+sdel} {vdd} {200p+1.5*ui+sdel+10p} 0
+ {200p+13.5*ui+sdel} 0 {200p+13.5*ui+sdel+10p} {vdd}
+ {200p+17.5*ui+sdel} {vdd} {200p+17.5*ui+sdel+10p} 0
+ {200p+25.5*ui+sdel} 0 {200p+25.5*ui+sdel+10p} {vdd}
+ {200p+29.5*ui+sdel} {vdd} {200p+29.5*ui+sdel+10p} 0
+ {200p+37.5*ui+sdel} 0 {200p+37.5*ui+sdel+10p} {vdd}
+ {200p+45.5*ui+sdel} {vdd} {200p+45.5*ui+sdel+10p} 0
+ {200p+49.5*ui+sdel} 0 {200p+49.5*ui+sdel+10p} {vdd}
+ {200p+57.5*ui+sdel} {vdd} {200p+57.5*ui+sdel+10p} 0
+ {200p+61.5*ui+sdel} 0 {200p+61.5*ui+sdel+10p} {vdd}
+ {200p+65.5*ui+sdel} {vdd} {200p+65.5*ui+sdel+10p} 0
+ {200p+69.5*ui+sdel} 0 {200p+69.5*ui+sdel+10p} {vdd}
+ {200p+77.5*ui+sdel} {vdd} {200p+77.5*ui+sdel+10p} 0
+ {200p+81.5*ui+sdel} 0 {200p+81.5*ui+sdel+10p} {vdd})
rs3 ss3 sr3 100
xbs3 sr3 s3 vbn vss bench_bufs
vs4 ss4 0 pwl(
+ 0 {vdd} {200p+2*ui+sdel} {vdd} {200p+2*ui+sdel+10p} 0
+ {200p+6*ui+sdel} 0 {200p+6*ui+sdel+10p} {vdd}
+ {200p+14*ui+sdel} {vdd} {200p+14*ui+sdel+10p} 0
+ {200p+18*ui+sdel} 0 {200p+18*ui+sdel+10p} {vdd}
+ {200p+34*ui+sdel} {vdd} {200p+34*ui+sdel+10p} 0
+ {200p+38*ui+sdel} 0 {200p+38*ui+sdel+10p} {vdd}
+ {200p+46*ui+sdel} {vdd} {200p+46*ui+sdel+10p} 0
+ {200p+58*ui+sdel} 0 {200p+58*ui+sdel+10p} {vdd}
+ {200p+66*ui+sdel} {vdd} {200p+66*ui+sdel+10p} 0
+ {200p+70*ui+sdel} 0 {200p+70*ui+sdel+10p} {vdd}
+ {200p+74*ui+sdel} {vdd} {200p+74*ui+sdel+10p} 0
+ {200p+82*ui+sdel} 0 {200p+82*ui+sdel+10p} {vdd}
+ {200p+86*ui+sdel} {vdd} {200p+86*ui+sdel+10p} 0
+ {200p+90*ui+sdel} 0 {200p+90*ui+sdel+10p} {vdd})
rs4 ss4 sr4 100
xbs4 sr4 s4 vbn vss bench_bufs
vs5 ss5 0 pwl(
+ 0 {vdd} {200p+2.5*ui+sdel} {vdd} {200p+2.5*ui+sdel+10p} 0
+ {200p+6.5*ui+sdel} 0 {200p+6.5*ui+sdel+10p} {vdd}
+ {200p+10.5*ui+sdel} {vdd} {200p+10.5*ui+sdel+10p} 0
+ {200p+18.5*ui+sdel} 0 {200p+18.5*ui+sdel+10p} {vdd}
+ {200p+22.5*ui+sdel} {vdd} {200p+22.5*ui+sdel+10p} 0
+ {200p+26.5*ui+sdel} 0 {200p+26.5*ui+sdel+10p} {vdd}
+ {200p+38.5*ui+sdel} {vdd} {200p+38.5*ui+sdel+10p} 0
+ {200p+42.5*ui+sdel} 0 {200p+42.5*ui+sdel+10p} {vdd}
+ {200p+54.5*ui+sdel} {vdd} {200p+54.5*ui+sdel+10p} 0
+ {200p+62.5*ui+sdel} 0 {200p+62.5*ui+sdel+10p} {vdd}
+ {200p+70.5*ui+sdel} {vdd} {200p+70.5*ui+sdel+10p} 0
+ {200p+78.5*ui+sdel} 0 {200p+78.5*ui+sdel+10p} {vdd}
+ {200p+82.5*ui+sdel} {vdd} {200p+82.5*ui+sdel+10p} 0
+ {200p+86.5*ui+sdel} 0 {200p+86.5*ui+sdel+10p} {vdd}
+ {200p+90.5*ui+sdel} {vdd} {200p+90.5*ui+sdel+10p} 0
+ {200p+94.5*ui+sdel} 0 {200p+94.5*ui+sdel+10p} {vdd})
rs5 ss5 sr5 100
xbs5 sr5 s5 vbn vss bench_bufs
vs6 ss6 0 pwl(
+ 0 {vdd} {200p+7*ui+sdel} {vdd} {200p+7*ui+sdel+10p} 0
+ {200p+15*ui+sdel} 0 {200p+15*ui+sdel+10p} {vdd}
+ {200p+19*ui+sdel} {vdd} {200p+19*ui+sdel+10p} 0
+ {200p+23*ui+sdel} 0 {200p+23*ui+sdel+10p} {vdd}
+ {200p+27*ui+sdel} {vdd} {200p+27*ui+sdel+10p} 0
+ {200p+31*ui+sdel} 0 {200p+31*ui+sdel+10p} {vdd}
+ {200p+35*ui+sdel} {vdd} {200p+35*ui+sdel+10p} 0
+ {200p+39*ui+sdel} 0 {200p+39*ui+sdel+10p} {vdd}
+ {200p+67*ui+sdel} {vdd} {200p+67*ui+sdel+10p} 0
+ {200p+91*ui+sdel} 0 {200p+91*ui+sdel+10p} {vdd}
+ {200p+95*ui+sdel} {vdd} {200p+95*ui+sdel+10p} 0)
rs6 ss6 sr6 100
xbs6 sr6 s6 vbn vss bench_bufs
vs7 ss7 0 pwl(
+ 0 {vdd} {200p+3.5*ui+sdel} {vdd} {200p+3.5*ui+sdel+10p} 0
+ {200p+27.5*ui+sdel} 0 {200p+27.5*ui+sdel+10p} {vdd}
+ {200p+31.5*ui+sdel} {vdd} {200p+31.5*ui+sdel+10p} 0
+ {200p+51.5*ui+sdel} 0 {200p+51.5*ui+sdel+10p} {vdd}
+ {200p+59.5*ui+sdel} {vdd} {200p+59.5*ui+sdel+10p} 0
+ {200p+75.5*ui+sdel} 0 {200p+75.5*ui+sdel+10p} {vdd}
+ {200p+79.5*ui+sdel} {vdd} {200p+79.5*ui+sdel+10p} 0
+ {200p+83.5*ui+sdel} 0 {200p+83.5*ui+sdel+10p} {vdd}
+ {200p+87.5*ui+sdel} {vdd} {200p+87.5*ui+sdel+10p} 0)
rs7 ss7 sr7 100
xbs7 sr7 s7 vbn vss bench_bufs

* reset, released halfway between two p5 edges
vrst rsts 0 pwl(0 0 {200p+12.5*ui} 0 {200p+12.5*ui+10p} {vdd})
rrst rsts rstr 1k
xbr rstr rstb vbn vss bench_bufs

* retime and demux, outputs loaded by the word logic
xrt s0 s1 s2 s3 s4 s5 s6 s7 p0 p1 p2 p3 p4 p5 p6 p7 rstb
+ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ck2 vdd vss rx_retime

* wire loads, and the word logic on the outputs
cwp0 p0 vss {cwire}
cws0 s0 vss {cwire}
cwp1 p1 vss {cwire}
cws1 s1 vss {cwire}
cwp2 p2 vss {cwire}
cws2 s2 vss {cwire}
cwp3 p3 vss {cwire}
cws3 s3 vss {cwire}
cwp4 p4 vss {cwire}
cws4 s4 vss {cwire}
cwp5 p5 vss {cwire}
cws5 s5 vss {cwire}
cwp6 p6 vss {cwire}
cws6 s6 vss {cwire}
cwp7 p7 vss {cwire}
cws7 s7 vss {cwire}
co0 o0 vss {1f+cwire}
co1 o1 vss {1f+cwire}
co2 o2 vss {1f+cwire}
co3 o3 vss {1f+cwire}
co4 o4 vss {1f+cwire}
co5 o5 vss {1f+cwire}
co6 o6 vss {1f+cwire}
co7 o7 vss {1f+cwire}
co8 o8 vss {1f+cwire}
co9 o9 vss {1f+cwire}
co10 o10 vss {1f+cwire}
co11 o11 vss {1f+cwire}
co12 o12 vss {1f+cwire}
co13 o13 vss {1f+cwire}
co14 o14 vss {1f+cwire}
co15 o15 vss {1f+cwire}
cck2 ck2 vss {2f+cwire}
cwrst rstb vss {cwire}
vui uinode 0 {ui}

* tspc_dff alone: setup sweep and hold sweep, one offset per clock edge
vck ckcs 0 pulse(0 {vdd} 290p 2p 2p 123p 250p)
rck ckcs ckcr 100
xbck ckcr ckc vbn vss bench_bufp
vsu dsus 0 pwl(
+ 0 0 740p 0 750p {vdd} 990p {vdd} 1000p 0 1284p 0 1294p {vdd} 1534p {vdd} 1544p 0
+ 1788p 0 1798p {vdd} 2038p {vdd} 2048p 0 2290p 0 2300p {vdd} 2540p {vdd} 2550p 0
+ 2791p 0 2801p {vdd} 3041p {vdd} 3051p 0 3292p 0 3302p {vdd} 3542p {vdd} 3552p 0
+ 3793p 0 3803p {vdd} 4043p {vdd} 4053p 0 4294p 0 4304p {vdd} 4544p {vdd} 4554p 0
+ 4795p 0 4805p {vdd} 5045p {vdd} 5055p 0 5296p 0 5306p {vdd} 5546p {vdd} 5556p 0
+ 5797p 0 5807p {vdd} 6047p {vdd} 6057p 0 6298p 0 6308p {vdd} 6548p {vdd} 6558p 0
+ 6799p 0 6809p {vdd} 7049p {vdd} 7059p 0 7300p 0 7310p {vdd} 7550p {vdd} 7560p 0)
rsu dsus dsur 100
xbsu dsur dsu vbn vss bench_bufs
vho dhos 0 pwl(
+ 0 0 816p 0 826p {vdd} 1066p {vdd} 1076p 0 1312p 0 1322p {vdd} 1562p {vdd} 1572p 0
+ 1810p 0 1820p {vdd} 2060p {vdd} 2070p 0 2308p 0 2318p {vdd} 2558p {vdd} 2568p 0
+ 2807p 0 2817p {vdd} 3057p {vdd} 3067p 0 3306p 0 3316p {vdd} 3556p {vdd} 3566p 0
+ 3805p 0 3815p {vdd} 4055p {vdd} 4065p 0 4304p 0 4314p {vdd} 4554p {vdd} 4564p 0
+ 4803p 0 4813p {vdd} 5053p {vdd} 5063p 0 5302p 0 5312p {vdd} 5552p {vdd} 5562p 0
+ 5801p 0 5811p {vdd} 6051p {vdd} 6061p 0 6300p 0 6310p {vdd} 6550p {vdd} 6560p 0
+ 6799p 0 6809p {vdd} 7049p {vdd} 7059p 0 7298p 0 7308p {vdd} 7548p {vdd} 7558p 0)
rho dhos dhor 100
xbho dhor dho vbn vss bench_bufs
xsu dsu ckc qsu vdd vss tspc_dff
xho dho ckc qho vdd vss tspc_dff
xld1 qsu ckc qsu2 vdd vss tspc_dff
xld2 qho ckc qho2 vdd vss tspc_dff
cwc ckc vss {cwire}
cwsu dsu vss {cwire}
cwho dho vss {cwire}
cwqs qsu vss {0.7f+cwire}
cwqh qho vss {0.7f+cwire}
cwq2 qsu2 vss {cwire}
cwq3 qho2 vss {cwire}

.control
set num_threads=1
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
tran 0.5p 8n 0 0.5p uic
let vh = v(vdd)[0]/2
let v20 = 0.4*vh
let v80 = 1.6*vh
set vh = $&vh
set v20 = $&v20
set v80 = $&v80

* bench edges at the phase and sampler pins
meas tran pr20 when v(p3)=$v20 rise=8
meas tran pr80 when v(p3)=$v80 rise=8
meas tran sr20 when v(s3)=$v20 rise=1 from=2n
meas tran sr80 when v(s3)=$v80 rise=1 from=2n
let pedge = 1e12*(pr80 - pr20)
let sedge = 1e12*(sr80 - sr20)
echo "phase_edge_20_80_ps = $&pedge"
echo "sampler_edge_20_80_ps = $&sedge"

* tspc_dff alone: clk-to-q at a long setup, then the setup that costs 10 %
let k = 1
let ok = 1
let tsu = 0
let cqr = 0
let cqf = 0
while k <= 28
  let tc = -1
  let td = -1
  let tq = -1
  let kc = k + 2
  meas tran tc when v(ckc)=$vh rise=$&kc
  meas tran td when v(dsu)=$vh cross=$&k
  meas tran tq when v(qsu)=$vh cross=1 from=$&tc
  let cq = tq - tc
  if k = 1
    let cqr = cq
  end
  if k = 2
    let cqf = cq
  end
  let nom = cqr
  if k - 2*floor(k/2) = 0
    let nom = cqf
  end
  if ok = 1
    if tq > tc
      if cq <= 1.1*nom
        let tsu = tc - td
      else
        let ok = 0
      end
    else
      let ok = 0
    end
  end
  let k = k + 1
end
let cqr_ps = 1e12*cqr
let cqf_ps = 1e12*cqf
let tsu_ps = 1e12*tsu
let sum_ps = tsu_ps + cqf_ps
if cqr > cqf
  let sum_ps = tsu_ps + cqr_ps
end
echo "dff_clk_to_q_rise_ps = $&cqr_ps"
echo "dff_clk_to_q_fall_ps = $&cqf_ps"
echo "dff_setup_ps = $&tsu_ps"
echo "dff_setup_plus_clk_to_q_ps = $&sum_ps"

* tspc_dff alone: the shortest hold that still captures the old value
let k = 1
let ok = 1
let tho = 1
while k <= 28
  let tc = -1
  let td = -1
  let kc = k + 2
  meas tran tc when v(ckc)=$vh rise=$&kc
  meas tran td when v(dho)=$vh cross=$&k
  let tb = tc - 15p
  let ta = tc + 60p
  meas tran vdb find v(dho) at=$&tb
  meas tran vqa find v(qho) at=$&ta
  if ok = 1
    if (vdb > vh) eq (vqa > vh)
      let tho = td - tc
    else
      let ok = 0
    end
  end
  let k = k + 1
end
let tho_ps = 1e12*tho
echo "dff_hold_ps = $&tho_ps"

* clock-to-output delays in place, from edges in the steady state
let per = 4*v(uinode)[0]
meas tran tp0 when v(p0)=$vh rise=10
meas tran tp3 when v(p3)=$vh rise=10
meas tran tp5 when v(p5)=$vh rise=10
meas tran tp7 when v(p7)=$vh rise=10
meas tran tc3 when v(xrt.c3)=$vh rise=10
meas tran tc7 when v(xrt.c7)=$vh rise=10
meas tran tck2 when v(ck2)=$vh rise=5
meas tran tck2b when v(xrt.ck2b)=$vh rise=5
let tdiv = tck2 - tp5 - per*floor((tck2 - tp5)/per)
let tdivb = tck2b - tp5 - per*floor((tck2b - tp5)/per)
let tdiv_ps = 1e12*tdiv
let tdivb_ps = 1e12*tdivb
echo "div_p5_to_ck2_ps = $&tdiv_ps"
echo "div_p5_to_ck2b_ps = $&tdivb_ps"
let tpin = tp3 - 200p - 1.5*per/4
let tpin_ps = 1e12*(tpin - per*floor(tpin/per + 0.5))
echo "phase_pin_late_ps = $&tpin_ps"
let tbuf3_ps = 1e12*(tc3 - tp3 - per*floor((tc3 - tp3)/per))
let tbuf7_ps = 1e12*(tc7 - tp7 - per*floor((tc7 - tp7)/per))
echo "buffer_p3_to_c3_ps = $&tbuf3_ps"
echo "buffer_p7_to_c7_ps = $&tbuf7_ps"

* divider held in reset: ck2 stays low through three p5 edges
let trst = 200p + 12*per/4
meas tran ck2rst max v(ck2) from=200p to=$&trst
let ck2rst_mv = 1000*ck2rst
echo "ck2_max_in_reset_mv = $&ck2rst_mv"

* windows around every capturing edge: setup (data settled to edge), hold (edge to next change)
let wsu1 = 1
let who1 = 1
let wsu2 = 1
let who2 = 1
let wsu3 = 1
let who3 = 1
let cqmax = 0
let nwin = 0
foreach j 0 1 2 3 4 5 6 7
  let tlaunch = tc7
  if $j >= 4
    let tlaunch = tc3
  end
  let tpj = -1
  let tsj = -1
  let trj = -1
  let tbj = -1
  meas tran tpj when v(p$j)=$vh rise=10
  let tfrom = tpj
  meas tran tsj when v(s$j)=$vh cross=1 from=$&tfrom
  let dsj = tsj - tpj - per*floor((tsj - tpj)/per)
  let w = tlaunch - tpj - dsj
  let w = w - per*floor(w/per)
  if w < wsu1
    let wsu1 = w
  end
  if per - w < who1
    let who1 = per - w
  end
  let tfrom = tlaunch
  meas tran trj when v(xrt.r$j)=$vh cross=1 from=$&tfrom
  let cq = trj - tlaunch - per*floor((trj - tlaunch)/per)
  if cq > cqmax
    let cqmax = cq
  end
  let w = tck2 - trj
  let w = w - per*floor(w/per)
  if w < wsu2
    let wsu2 = w
  end
  if per - w < who2
    let who2 = per - w
  end
  let w = tck2b - trj
  let w = w - per*floor(w/per)
  if w < wsu2
    let wsu2 = w
  end
  if per - w < who2
    let who2 = per - w
  end
  let tfrom = tck2b
  meas tran tbj when v(xrt.b$j)=$vh cross=1 from=$&tfrom
  let w = tck2 - tbj
  let w = w - 2*per*floor(w/(2*per))
  if w < wsu3
    let wsu3 = w
  end
  if 2*per - w < who3
    let who3 = 2*per - w
  end
  if tpj < 0 or tsj < 0 or trj < 0 or tbj < 0
    let nwin = nwin + 1
  end
end
let s1 = 1e12*(wsu1 - tsu)
let h1 = 1e12*(who1 - tho)
let s2 = 1e12*(wsu2 - tsu)
let h2 = 1e12*(who2 - tho)
let s3 = 1e12*(wsu3 - tsu)
let h3 = 1e12*(who3 - tho)
let cqmax_ps = 1e12*cqmax
echo "stage1_clk_to_q_max_ps = $&cqmax_ps"
echo "window_failed_measurements = $&nwin"
echo "stage1_setup_slack_ps = $&s1"
echo "stage1_hold_slack_ps = $&h1"
echo "demux_setup_slack_ps = $&s2"
echo "demux_hold_slack_ps = $&h2"
echo "realign_setup_slack_ps = $&s3"
echo "realign_hold_slack_ps = $&h3"

* every output against the pattern, three times in each 500 ps word
let nerr = 0
let nchk = 0
let nbad = 0
let e = 2
while e <= 9
  let tk = -1
  meas tran tk when v(ck2)=$vh rise=$&e
  if tk < 0
    let nbad = nbad + 1
  end
  let c = floor((tk - 200p - 2.5*per/4)/per)
  let m = 0
  while m < 16
    let n = (c - 2)*8 + m
    let idx = n - 127*floor(n/127)
    let expect = pat[idx]
    set mm = $&m
    foreach dt 100p 250p 450p
      let ts = tk + $dt
      let vo = -1
      meas tran vo find v(o$mm) at=$&ts
      let nchk = nchk + 1
      if (vo > vh) ne expect
        let nerr = nerr + 1
      end
      if vo < 0
        let nbad = nbad + 1
      end
    end
    let m = m + 1
  end
  let e = e + 1
end
echo "outputs_checked = $&nchk"
echo "wrong_outputs = $&nerr"
echo "failed_measurements = $&nbad"

* supply power over 16 cycles
let tw0 = 200p + 20*per/4
let tw1 = tw0 + 16*per
meas tran irt avg i(vrt) from=$&tw0 to=$&tw1
let prt = -1000*v(vdd)[0]*irt
echo "p_retime_mw = $&prt"
if nwin + nbad > 0
  echo "ERROR failed measurements"
  quit 1
end
echo sieslice run complete
.endc
.end
