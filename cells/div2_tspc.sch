v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-two with reset} -400 -260 0 0 0.4 0.4 {}
T {q rises on the first ck edge after rstb goes high} -400 -220 0 0 0.25 0.25 {}
C {ipin.sym} -400 20 0 1 {name=p1 lab=ck}
C {ipin.sym} -400 60 0 1 {name=p2 lab=rstb}
C {opin.sym} -400 100 0 0 {name=p3 lab=q}
C {opin.sym} -400 140 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 180 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 220 0 1 {name=p6 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=2: c fed back as d, the stage toggles each edge} -40 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 200 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {nfin=2: input latch open while ck is low} -40 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 400 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=a}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=c}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {nfin=2: as its partner} -40 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
T {nfin=2: precharge} 360 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 200 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=y}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
T {nfin=3: evaluate stack} 360 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 400 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=vss}
T {nfin=3: as its partner} 360 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=c}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {nfin=3: c carries the feedback and two inverters} 760 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 200 0 0 {name=N8 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=c}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=b}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=z}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=vss}
T {nfin=3: as its partner} 760 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 400 0 0 {name=N9 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=z}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=w}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
T {nfin=3: as its partner} 760 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 600 0 0 {name=N10 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 820 570 0 1 {name=l37 lab=w}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 820 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l40 lab=vss}
T {nfin=4: reset opens the pull-down of c, wide to cost little speed} 760 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 800 0 0 {name=N11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 770 0 1 {name=l41 lab=c}
C {lab_pin.sym} 780 800 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 820 830 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l44 lab=vdd}
T {nfin=1: reset holds c high, so q = 0} 760 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 0 0 0 {name=N12 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=c}
C {lab_pin.sym} 1220 30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=vdd}
T {nfin=6: q clocks 16 demux flops and leaves the cell} 1160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 200 0 0 {name=N13 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1220 170 0 1 {name=l49 lab=q}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=c}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l52 lab=vss}
T {nfin=4: as its partner} 1160 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 400 0 0 {name=N14 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l53 lab=cb}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=c}
C {lab_pin.sym} 1220 430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l56 lab=vdd}
T {nfin=1: small, keeps the load on c low} 1160 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 600 0 0 {name=N15 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1220 570 0 1 {name=l57 lab=cb}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=c}
C {lab_pin.sym} 1220 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l60 lab=vss}
T {nfin=1: as its partner} 1160 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 0 0 0 {name=N16 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=cb}
C {lab_pin.sym} 1620 30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l64 lab=vdd}
T {nfin=4: qb clocks 8 demux flops, one small inverter after q} 1560 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 200 0 0 {name=N17 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1620 170 0 1 {name=l65 lab=qb}
C {lab_pin.sym} 1580 200 0 0 {name=l66 lab=cb}
C {lab_pin.sym} 1620 230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l68 lab=vss}
T {nfin=3: as its partner} 1560 245 0 0 0.2 0.2 {}
