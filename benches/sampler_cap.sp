* sampler_cap: pad-side and clock-pin capacitance of one sampler at both clock levels

* Run by `make deck-sampler_cap CORNER=C`: the runner puts the corner header
* and the leaf netlists ahead of this deck.
.param mm_sigma=0
.param cklev=0 padlev=0.525 calv=0 padac=1 ckac=0 ckbac=0
.param vref={0.75*vdd}

* The FF models find no operating point for these decks without a shunt
* conductance; 1 Tohm on each node changes no figure below.
.options rshunt=1e12

.include lane/rx_sampler.sp

vsam vsam 0 {vdd}
vss vss 0 0
vref ref 0 {vref}
vck ck 0 dc {cklev*vdd} ac {ckac}
vckb ckb 0 dc {(1 - cklev)*vdd} ac {ckbac}
vcal cal 0 {calv*vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* The pad and clock pins are ideal sources here: their currents give the sampler's admittance.
vin in 0 dc {padlev} ac {padac}

x1 in ref cal ck ckb lo hi lo lo lo lo lo lo lo lo lo hi q qb vsam vss rx_sampler
cq q 0 {1.5f*cfac}
cqb qb 0 {1.5f*cfac}

.control
set num_threads=1
* the corner's supply, from the source that carries it
let vd = @vsam[dc]
let worst = 0
foreach cklev 0 1
  foreach padpct 50 75 100
    alterparam cklev=$cklev
    alterparam calv=0
    let pl = ($padpct/100)*vd
    alterparam padlev=$&pl
    mc_source
    ac lin 1 8e9 8e9
    let cpad = -1e15*imag(i(vin))/(2*pi*8e9)
    let cpadv = real(cpad)
    if cpadv > worst
      let worst = cpadv
    end
    echo "c_ck{$cklev}_pad{$padpct}_fF = $&cpadv"
  end
end
echo "worst_c_fF = $&worst"

* calibration: the pass switch is open
alterparam cklev=0
alterparam calv=1
mc_source
ac lin 1 8e9 8e9
let cpad = -1e15*imag(i(vin))/(2*pi*8e9)
let ccal = real(cpad)
echo "c_cal_fF = $&ccal"

* clock pins, for the clock buffers, at both clock levels
alterparam calv=0
alterparam padac=0
let pm = 0.75*vd
alterparam padlev=$&pm
foreach cklev 0 1
  alterparam cklev=$cklev
  alterparam ckac=1
  alterparam ckbac=0
  mc_source
  ac lin 1 4e9 4e9
  let cpinck = -1e15*imag(i(vck))/(2*pi*4e9)
  let cckv = real(cpinck)
  echo "ck_pin_ck{$cklev}_fF = $&cckv"
  alterparam ckac=0
  alterparam ckbac=1
  mc_source
  ac lin 1 4e9 4e9
  let cpinckb = -1e15*imag(i(vckb))/(2*pi*4e9)
  let cckbv = real(cpinckb)
  echo "ckb_pin_ck{$cklev}_fF = $&cckbv"
end
echo sieslice run complete
.endc
.end
