* tx_tb: SST driver into the receiver termination

* Run by `make deck-tx_tb CORNER=C`: the runner puts the corner header and the
* leaf netlists ahead of this deck.
.param mm_sigma=0
.param ui={1/(gbps*1e9)}

* The FF models find no operating point for these decks without a shunt
* conductance; 1 Tohm on each node changes no figure below.
.options rshunt=1e12

.include lane/tx_path.sp

* supplies: driver, termination and bench kept apart for the power split
vdrv vdd 0 {vdd}
vterm vtt 0 {vdd}
vbench vbn 0 {vdd}
vss vss 0 0

* bench serializer: PRBS7 at gbps through 100 ohm and two inverters
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=16
Nn y a vss vss nmos_slvt l=20n nfin=16
.ends bench_inv
vdin dsrc 0 dc 0 pwl(
+ 0 0 {1*ui} 0 {1*ui+10p} {vdd} {8*ui} {vdd} {8*ui+10p} 0 {14*ui} 0 {14*ui+10p} {vdd}
+ {15*ui} {vdd} {15*ui+10p} 0 {20*ui} 0 {20*ui+10p} {vdd} {22*ui} {vdd} {22*ui+10p} 0
+ {26*ui} 0 {26*ui+10p} {vdd} {27*ui} {vdd} {27*ui+10p} 0 {28*ui} 0 {28*ui+10p} {vdd}
+ {29*ui} {vdd} {29*ui+10p} 0 {32*ui} 0 {32*ui+10p} {vdd} {36*ui} {vdd} {36*ui+10p} 0
+ {38*ui} 0 {38*ui+10p} {vdd} {39*ui} {vdd} {39*ui+10p} 0 {42*ui} 0 {42*ui+10p} {vdd}
+ {43*ui} {vdd} {43*ui+10p} 0 {44*ui} 0 {44*ui+10p} {vdd} {46*ui} {vdd} {46*ui+10p} 0
+ {48*ui} 0 {48*ui+10p} {vdd} {51*ui} {vdd} {51*ui+10p} 0 {52*ui} 0 {52*ui+10p} {vdd}
+ {53*ui} {vdd} {53*ui+10p} 0 {54*ui} 0 {54*ui+10p} {vdd} {55*ui} {vdd} {55*ui+10p} 0
+ {57*ui} 0 {57*ui+10p} {vdd} {62*ui} {vdd} {62*ui+10p} 0 {63*ui} 0 {63*ui+10p} {vdd}
+ {64*ui} {vdd} {64*ui+10p} 0 {68*ui} 0 {68*ui+10p} {vdd} {71*ui} {vdd} {71*ui+10p} 0
+ {74*ui} 0 {74*ui+10p} {vdd} {75*ui} {vdd} {75*ui+10p} 0 {77*ui} 0 {77*ui+10p} {vdd}
+ {78*ui} {vdd} {78*ui+10p} 0 {80*ui} 0 {80*ui+10p} {vdd} {82*ui} {vdd} {82*ui+10p} 0
+ {83*ui} 0 {83*ui+10p} {vdd} {85*ui} {vdd} {85*ui+10p} 0 {86*ui} 0 {86*ui+10p} {vdd}
+ {87*ui} {vdd} {87*ui+10p} 0 {88*ui} 0 {88*ui+10p} {vdd} {90*ui} {vdd} {90*ui+10p} 0
+ {91*ui} 0 {91*ui+10p} {vdd} {95*ui} {vdd} {95*ui+10p} 0 {96*ui} 0 {96*ui+10p} {vdd}
+ {98*ui} {vdd} {98*ui+10p} 0 {101*ui} 0 {101*ui+10p} {vdd} {103*ui} {vdd} {103*ui+10p} 0
+ {104*ui} 0 {104*ui+10p} {vdd} {105*ui} {vdd} {105*ui+10p} 0 {107*ui} 0 {107*ui+10p} {vdd}
+ {108*ui} {vdd} {108*ui+10p} 0 {109*ui} 0 {109*ui+10p} {vdd} {112*ui} {vdd} {112*ui+10p} 0
+ {113*ui} 0 {113*ui+10p} {vdd} {116*ui} {vdd} {116*ui+10p} 0 {118*ui} 0 {118*ui+10p} {vdd}
+ {120*ui} {vdd} {120*ui+10p} 0 {122*ui} 0 {122*ui+10p} {vdd} {123*ui} {vdd} {123*ui+10p} 0
+ {124*ui} 0 {124*ui+10p} {vdd} {125*ui} {vdd} {125*ui+10p} 0 {126*ui} 0 {126*ui+10p} {vdd}
+ {127*ui} {vdd} {127*ui+10p} 0 {128*ui} 0 {128*ui+10p} {vdd} {135*ui} {vdd} {135*ui+10p} 0
+ )
rdin dsrc d0 100
xb1 d0 d1 vbn vss bench_inv
xb2 d1 din vbn vss bench_inv
ven esrc 0 dc {vdd}
ren esrc en 1k

* driver, pad and termination
xtx din en pad vdd vss tx_path
cpad pad vss {150f*cfac}
xterm pad vtt vss rx_term
itest vss pad dc 0
cw1 din vss {cwire}
cw2 en vss {cwire}
cw3 pad vss {cwire}
vui uinode 0 {ui}

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = $&vsup

* output impedance: pad voltage against the current pushed into the driver
alter vdin dc=$vsup
dc itest -200u 200u 200u
let iin = -i(vterm) + vector(3)*200u - 200u
let vhigh = v(pad)[1]
let zhigh = (v(pad)[2] - v(pad)[0])/(iin[2] - iin[0])
let shigh = 100*(v(pad)[2] - v(xtx.xdrv.x)[2] - v(pad)[0] + v(xtx.xdrv.x)[0])/(v(pad)[2] - v(pad)[0])
set shigh = $&shigh
set vhigh = $&vhigh
set zhigh = $&zhigh
alter vdin dc=0
dc itest -200u 200u 200u
let iin = -i(vterm) + vector(3)*200u - 200u
let vlow = v(pad)[1]
let zlow = (v(pad)[2] - v(pad)[0])/(iin[2] - iin[0])
let slow = 100*(v(pad)[2] - v(xtx.xdrv.x)[2] - v(pad)[0] + v(xtx.xdrv.x)[0])/(v(pad)[2] - v(pad)[0])
set slow = $&slow
set vlow = $&vlow
set zlow = $&zlow
alter ven dc=0
dc itest -20u 20u 20u
let iin = -i(vterm) + vector(3)*20u - 20u
let voff = v(pad)[1]
let zoff = (v(pad)[2] - v(pad)[0])/(iin[2] - iin[0])
set voff = $&voff
set zoff = $&zoff
alter ven dc=$vsup

* share of the ideal resistor, line mid-level against 0.75 vdd
let mid = 1000*(($vhigh + $vlow)/2 - 0.75*$vsup)
echo "zhigh_ohm = $zhigh"
echo "zlow_ohm = $zlow"
echo "share_high_pct = $shigh"
echo "share_low_pct = $slow"
echo "vhigh = $vhigh"
echo "vlow = $vlow"
echo "mid_minus_vref_mv = $&mid"
echo "zoff_ohm = $zoff"
echo "voff = $voff"

* 16 Gb/s PRBS7: power over one whole period, edges after the longest runs
let ui = v(uinode)
let tstop = 139*ui
let t0 = 8*ui
let t1 = 135*ui
let trise = 14*ui
let tfall = 135*ui
let v20 = $vlow + 0.2*($vhigh - $vlow)
let v80 = $vlow + 0.8*($vhigh - $vlow)
set tstop = $&tstop
set t0 = $&t0
set t1 = $&t1
set trise = $&trise
set tfall = $&tfall
let vmid = $vsup/2
let vcross = ($vhigh + $vlow)/2
set vmid = $&vmid
set vcross = $&vcross
set v20 = $&v20
set v80 = $&v80
tran 0.5p $tstop
meas tran idrv avg i(vdrv) from=$t0 to=$t1
meas tran iterm avg i(vterm) from=$t0 to=$t1
meas tran tr20 when v(pad)=$v20 rise=1 from=$trise
meas tran tr80 when v(pad)=$v80 rise=1 from=$trise
meas tran tf80 when v(pad)=$v80 fall=1 from=$tfall
meas tran tf20 when v(pad)=$v20 fall=1 from=$tfall
meas tran tdr when v(din)=$vmid rise=1 from=$trise
meas tran tpr when v(pad)=$vcross rise=1 from=$trise
meas tran tdf when v(din)=$vmid fall=1 from=$tfall
meas tran tpf when v(pad)=$vcross fall=1 from=$tfall
let pdrv = -1000*$vsup*idrv
let pterm = -1000*$vsup*iterm
let ptot = pdrv + pterm
let rise = 1e12*(tr80 - tr20)
let fall = 1e12*(tf20 - tf80)
let dlyr = 1e12*(tpr - tdr)
let dlyf = 1e12*(tpf - tdf)
let dcd = dlyf - dlyr
echo "rise_20_80_ps = $&rise"
echo "fall_80_20_ps = $&fall"
echo "delay_rise_ps = $&dlyr"
echo "delay_fall_ps = $&dlyf"
echo "pulse_shrink_of_0_ps = $&dcd"
echo "p_driver_mw = $&pdrv"
echo "p_term_mw = $&pterm"
echo "p_total_mw = $&ptot"
echo sieslice run complete
.endc
.end
