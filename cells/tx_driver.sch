v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SST driver, 50 ohm, with pre-driver} -400 -260 0 0 0.4 0.4 {}
T {en = 0 turns both output devices off and leaves the pad to the termination} -400 -220 0 0 0.25 0.25 {}
T {slvt output devices: their on-resistance moves least over the corners (+34 % at ss, -19 % at ff)} -400 -190 0 0 0.25 0.25 {}
T {against the +-15 % of the resistor, so the low level stays within 2 mV of its tracking value} -400 -160 0 0 0.25 0.25 {}
C {ipin.sym} -400 20 0 1 {name=p1 lab=din}
C {ipin.sym} -400 60 0 1 {name=p2 lab=en}
C {iopin.sym} -400 100 0 1 {name=p3 lab=pad}
C {iopin.sym} -400 140 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 180 0 1 {name=p5 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=1: enable is static} -40 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=N2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {nfin=1: as its partner} -40 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=u}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=din}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {nfin=3: NAND, din side} 360 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 200 0 0 {name=N4 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=u}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vdd}
T {nfin=3: NAND, enable side} 360 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 400 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 370 0 1 {name=l17 lab=u}
C {lab_pin.sym} 380 400 0 0 {name=l18 lab=din}
C {lab_pin.sym} 420 430 0 1 {name=l19 lab=m1}
C {lab_pin.sym} 420 400 0 1 {name=l20 lab=vss}
T {nfin=3: stacked pair, din at the output for speed} 360 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 600 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=m1}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=vss}
T {nfin=3: as its partner} 360 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=m2}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=din}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {nfin=6: NOR stack, twice the NAND fins} 760 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 200 0 0 {name=N8 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=v}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=m2}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=vdd}
T {nfin=6: as its partner} 760 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 400 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=v}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=din}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
T {nfin=2: NOR, din side} 760 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 600 0 0 {name=N10 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 820 570 0 1 {name=l37 lab=v}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 820 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l40 lab=vss}
T {nfin=2: NOR, enable side} 760 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 0 0 0 {name=N11 model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=u1}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=u}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vdd}
T {nfin=14: fan-out about 4 per stage} 1160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 200 0 0 {name=N12 model=nmos_slvt l=20n nfin=14}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=u1}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=u}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=vss}
T {nfin=14: as its partner} 1160 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 400 0 0 {name=N13 model=pmos_slvt l=20n nfin=14}
C {lab_pin.sym} 1220 370 0 1 {name=l49 lab=v1}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=v}
C {lab_pin.sym} 1220 430 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l52 lab=vdd}
T {nfin=14: fan-out about 4 per stage} 1160 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 600 0 0 {name=N14 model=nmos_slvt l=20n nfin=14}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=v1}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=v}
C {lab_pin.sym} 1220 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l56 lab=vss}
T {nfin=14: as its partner} 1160 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 0 0 0 {name=N15 model=pmos_slvt l=20n nfin=70}
C {lab_pin.sym} 1620 -30 0 1 {name=l57 lab=gp}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=u1}
C {lab_pin.sym} 1620 30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=vdd}
T {nfin=70: turns the pull-up off fast (about 50 fF of gate)} 1560 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 200 0 0 {name=N16 model=nmos_slvt l=20n nfin=30}
C {lab_pin.sym} 1620 170 0 1 {name=l61 lab=gp}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=u1}
C {lab_pin.sym} 1620 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l64 lab=vss}
T {nfin=30: turns it on slowly, so the output pair never conducts together} 1560 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 400 0 0 {name=N17 model=pmos_slvt l=20n nfin=25}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=gn}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=v1}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vdd}
T {nfin=25: turns the pull-down on slowly, same reason} 1560 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 600 0 0 {name=N18 model=nmos_slvt l=20n nfin=70}
C {lab_pin.sym} 1620 570 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 1580 600 0 0 {name=l70 lab=v1}
C {lab_pin.sym} 1620 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l72 lab=vss}
T {nfin=70: turns the pull-down off fast (about 35 fF of gate)} 1560 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 0 0 0 {name=N19 model=pmos_slvt l=20n nfin=960}
C {lab_pin.sym} 2020 -30 0 1 {name=l73 lab=x}
C {lab_pin.sym} 1980 0 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 2020 30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l76 lab=vdd}
T {nfin=960: about 7 ohm at the high level, the rest of 50 ohm is the resistor} 1960 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 200 0 0 {name=N20 model=nmos_slvt l=20n nfin=720}
C {lab_pin.sym} 2020 170 0 1 {name=l77 lab=x}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 2020 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l80 lab=vss}
T {nfin=720: about 7 ohm at the low level, sets the mid-level} 1960 245 0 0 0.2 0.2 {}
C {res.sym} 2000 400 0 0 {name=R1 value="\{43*rfac\}" m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l81 lab=x}
C {lab_pin.sym} 2000 430 0 0 {name=l82 lab=pad}
T {43 ohm x rfac: over 80 % of the output impedance, tracks the termination} 1960 445 0 0 0.2 0.2 {}
