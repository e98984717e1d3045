* sampler_cap: pad-side and clock-pin capacitance of one sampler at both clock levels
.param corner=0 cklev=0 padlev=0.525 calv=0 padac=1 ckac=0 ckbac=0
.if (corner == 1)
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.elseif (corner == 2)
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.else
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.endif
.param vdd={corner == 1 ? 0.665 : corner == 2 ? 0.735 : 0.70}
.param rfac={corner == 1 ? 1.15 : corner == 2 ? 0.85 : 1.0}
.param cfac={corner == 1 ? 1.15 : corner == 2 ? 0.85 : 1.0}
.param cwire=1.5e-16 mm_sigma=0 gbps=16
.param vref={0.75*vdd}
.options temp={corner == 1 ? 100 : corner == 2 ? 0 : 25}

* The FF models find no operating point for these decks without a shunt
* conductance; 1 Tohm on each node changes no figure below.
.options rshunt=1e12

.include ../build/netlist/rx_summer.spice
.include ../build/netlist/rx_regen.spice
.include ../build/netlist/rx_srlatch.spice
.include ../lane/rx_sampler.sp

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
foreach corner 0 1 2
  let worst = 0
  foreach cklev 0 1
    foreach padfrac 0.5 0.75 1.0
      alterparam corner=$corner
      alterparam cklev=$cklev
      alterparam calv=0
      let vd = 0.70
      if $corner = 1
        let vd = 0.665
      end
      if $corner = 2
        let vd = 0.735
      end
      let pl = $padfrac*vd
      alterparam padlev=$&pl
      mc_source
      ac lin 1 8e9 8e9
      let cpad = -1e15*imag(i(vin))/(2*pi*8e9)
      let cpadv = real(cpad)
      if cpadv > worst
        let worst = cpadv
      end
      echo "sampler_cap corner=$corner ck=$cklev pad_V=$&pl cal=0 c_fF=$&cpadv"
    end
  end
  echo "sampler_cap corner=$corner worst_c_fF=$&worst"

  * calibration: the pass switch is open
  alterparam cklev=0
  alterparam calv=1
  mc_source
  ac lin 1 8e9 8e9
  let cpad = -1e15*imag(i(vin))/(2*pi*8e9)
  let ccal = real(cpad)
  echo "sampler_cap corner=$corner ck=0 cal=1 c_fF=$&ccal"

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
    set ckpin = $&cckv
    alterparam ckac=0
    alterparam ckbac=1
    mc_source
    ac lin 1 4e9 4e9
    let cpinckb = -1e15*imag(i(vckb))/(2*pi*4e9)
    let cckbv = real(cpinckb)
    echo "sampler_cap corner=$corner ck=$cklev ck_pin_fF=$ckpin ckb_pin_fF=$&cckbv"
  end
  alterparam ckbac=0
  alterparam padac=1
end
.endc
.end
