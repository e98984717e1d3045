v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_srlatch: NMOS-only SR latch with auxiliary pull-downs} -400 -300 0 0 0.4 0.4 {}
T {A falling sn pulls qb down through its inverter and q up through two; sp does the reverse.} -400 -260 0 0 0.25 0.25 {}
T {In reset sp and sn are high, the pull-ups and pull-downs are off and the NMOS pair holds the decision.} -400 -230 0 0 0.25 0.25 {}
T {sp and sn are the regeneration nodes: they drive only the two auxiliary inverters, whose load does not depend on q, so the held decision does not load one side.} -400 -200 0 0 0.25 0.25 {}
C {ipin.sym} -400 20 0 1 {name=p1 lab=sp}
C {ipin.sym} -400 60 0 1 {name=p2 lab=sn}
C {opin.sym} -400 100 0 0 {name=p3 lab=q}
C {opin.sym} -400 140 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 180 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 220 0 1 {name=p6 lab=vss}
T {auxiliary inverters} -40 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 0 0 0 {name=Nspp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=spb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=2: switches near mid-supply, below the dip of sp in evaluation} -40 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=Nspn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=spb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=sp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {nfin=2: as its partner} -40 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 400 0 0 {name=Nsnp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=snb}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {nfin=2: as its partner} -40 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=Nsnn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=snb}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {nfin=2: as its partner} -40 645 0 0 0.2 0.2 {}
T {set and reset} 860 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 900 0 0 0 {name=Nupq model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=q}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=snd}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vdd}
T {nfin=6: drives q into the next tap pair, its dummy and the retiming flip-flop} 860 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 200 0 0 {name=Nupqb model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=spd}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=vdd}
T {nfin=6: as its partner} 860 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 400 0 0 {name=Ndnq model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 370 0 1 {name=l25 lab=q}
C {lab_pin.sym} 880 400 0 0 {name=l26 lab=spb}
C {lab_pin.sym} 920 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l28 lab=vss}
T {nfin=4: auxiliary pull-down, beats the hold pair} 860 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 600 0 0 {name=Ndnqb model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 570 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=snb}
C {lab_pin.sym} 920 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l32 lab=vss}
T {nfin=4: as its partner} 860 645 0 0 0.2 0.2 {}
T {hold} 1760 -90 0 0 0.3 0.3 {}
C {sym/nfet.sym} 1800 0 0 0 {name=Nholdq model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l33 lab=q}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 1820 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l36 lab=vss}
T {nfin=1: keeps the low side through reset, weak enough to overturn} 1760 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 200 0 0 {name=Nholdqb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 170 0 1 {name=l37 lab=qb}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1820 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l40 lab=vss}
T {nfin=1: as its partner} 1760 245 0 0 0.2 0.2 {}
T {pull-up drivers} 2620 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 2660 0 0 0 {name=Nspdp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2680 -30 0 1 {name=l101 lab=spd}
C {lab_pin.sym} 2640 0 0 0 {name=l102 lab=spb}
C {lab_pin.sym} 2680 30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2680 0 0 1 {name=l104 lab=vdd}
T {nfin=2: a copy of sp for the pull-up, so q never loads sp} 2620 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2660 200 0 0 {name=Nspdn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2680 170 0 1 {name=l105 lab=spd}
C {lab_pin.sym} 2640 200 0 0 {name=l106 lab=spb}
C {lab_pin.sym} 2680 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2680 200 0 1 {name=l108 lab=vss}
T {nfin=2: as its partner} 2620 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2660 400 0 0 {name=Nsndp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2680 370 0 1 {name=l109 lab=snd}
C {lab_pin.sym} 2640 400 0 0 {name=l110 lab=snb}
C {lab_pin.sym} 2680 430 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2680 400 0 1 {name=l112 lab=vdd}
T {nfin=2: a copy of sn for the pull-up} 2620 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2660 600 0 0 {name=Nsndn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2680 570 0 1 {name=l113 lab=snd}
C {lab_pin.sym} 2640 600 0 0 {name=l114 lab=snb}
C {lab_pin.sym} 2680 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2680 600 0 1 {name=l116 lab=vss}
T {nfin=2: as its partner} 2620 645 0 0 0.2 0.2 {}
