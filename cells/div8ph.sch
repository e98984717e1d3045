v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8ph: four-latch divide-by-two, eight phases} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 1 {name=p1 lab=ci}
C {ipin.sym} -400 -170 0 1 {name=p2 lab=cib}
C {ipin.sym} -400 -140 0 1 {name=p3 lab=cq}
C {ipin.sym} -400 -110 0 1 {name=p4 lab=cqb}
C {opin.sym} -400 -80 0 0 {name=p5 lab=p0}
C {opin.sym} -400 -50 0 0 {name=p6 lab=p1}
C {opin.sym} -400 -20 0 0 {name=p7 lab=p2}
C {opin.sym} -400 10 0 0 {name=p8 lab=p3}
C {opin.sym} -400 40 0 0 {name=p9 lab=p4}
C {opin.sym} -400 70 0 0 {name=p10 lab=p5}
C {opin.sym} -400 100 0 0 {name=p11 lab=p6}
C {opin.sym} -400 130 0 0 {name=p12 lab=p7}
C {iopin.sym} -400 160 0 1 {name=p13 lab=vdd}
C {iopin.sym} -400 190 0 1 {name=p14 lab=vss}
T {Latch 0, clocked by ci} -40 -220 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 -90 0 0 {name=N0TA model=nmos_lvt l=20n nfin=2}
N 20 -120 20 -150 {lab=x0a}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=x0a}
N 20 -60 20 -30 {lab=p7}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=p7}
N -20 -90 -60 -90 {lab=ci}
C {lab_pin.sym} -60 -90 0 0 {name=l3 lab=ci}
N 20 -90 80 -90 {lab=vss}
C {lab_pin.sym} 80 -90 0 1 {name=l4 lab=vss}
T {pass gate: overrides the keeper} -60 -15 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 -90 0 0 {name=NP0TA model=pmos_lvt l=20n nfin=2}
N 340 -120 340 -150 {lab=x0a}
C {lab_pin.sym} 340 -150 0 1 {name=l5 lab=x0a}
N 340 -60 340 -30 {lab=p7}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=p7}
N 300 -90 260 -90 {lab=cib}
C {lab_pin.sym} 260 -90 0 0 {name=l7 lab=cib}
N 340 -90 400 -90 {lab=vdd}
C {lab_pin.sym} 400 -90 0 1 {name=l8 lab=vdd}
C {sym/nfet.sym} 640 -90 0 0 {name=N0TB model=nmos_lvt l=20n nfin=2}
N 660 -120 660 -150 {lab=x0b}
C {lab_pin.sym} 660 -150 0 1 {name=l9 lab=x0b}
N 660 -60 660 -30 {lab=p3}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=p3}
N 620 -90 580 -90 {lab=ci}
C {lab_pin.sym} 580 -90 0 0 {name=l11 lab=ci}
N 660 -90 720 -90 {lab=vss}
C {lab_pin.sym} 720 -90 0 1 {name=l12 lab=vss}
C {sym/pfet.sym} 960 -90 0 0 {name=NP0TB model=pmos_lvt l=20n nfin=2}
N 980 -120 980 -150 {lab=x0b}
C {lab_pin.sym} 980 -150 0 1 {name=l13 lab=x0b}
N 980 -60 980 -30 {lab=p3}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=p3}
N 940 -90 900 -90 {lab=cib}
C {lab_pin.sym} 900 -90 0 0 {name=l15 lab=cib}
N 980 -90 1040 -90 {lab=vdd}
C {lab_pin.sym} 1040 -90 0 1 {name=l16 lab=vdd}
C {sym/nfet.sym} 1280 -90 0 0 {name=N0KA model=nmos_rvt l=20n nfin=1}
N 1300 -120 1300 -150 {lab=x0b}
C {lab_pin.sym} 1300 -150 0 1 {name=l17 lab=x0b}
N 1300 -60 1300 -30 {lab=vss}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=vss}
N 1260 -90 1220 -90 {lab=x0a}
C {lab_pin.sym} 1220 -90 0 0 {name=l19 lab=x0a}
N 1300 -90 1360 -90 {lab=vss}
C {lab_pin.sym} 1360 -90 0 1 {name=l20 lab=vss}
T {rvt nfin=1 keeper: holds while closed} 1220 -15 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 -90 0 0 {name=NP0KA model=pmos_rvt l=20n nfin=1}
N 1620 -120 1620 -150 {lab=x0b}
C {lab_pin.sym} 1620 -150 0 1 {name=l21 lab=x0b}
N 1620 -60 1620 -30 {lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=l22 lab=vdd}
N 1580 -90 1540 -90 {lab=x0a}
C {lab_pin.sym} 1540 -90 0 0 {name=l23 lab=x0a}
N 1620 -90 1680 -90 {lab=vdd}
C {lab_pin.sym} 1680 -90 0 1 {name=l24 lab=vdd}
C {sym/nfet.sym} 0 170 0 0 {name=N0KB model=nmos_rvt l=20n nfin=1}
N 20 140 20 110 {lab=x0a}
C {lab_pin.sym} 20 110 0 1 {name=l25 lab=x0a}
N 20 200 20 230 {lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vss}
N -20 170 -60 170 {lab=x0b}
C {lab_pin.sym} -60 170 0 0 {name=l27 lab=x0b}
N 20 170 80 170 {lab=vss}
C {lab_pin.sym} 80 170 0 1 {name=l28 lab=vss}
C {sym/pfet.sym} 320 170 0 0 {name=NP0KB model=pmos_rvt l=20n nfin=1}
N 340 140 340 110 {lab=x0a}
C {lab_pin.sym} 340 110 0 1 {name=l29 lab=x0a}
N 340 200 340 230 {lab=vdd}
C {lab_pin.sym} 340 230 0 1 {name=l30 lab=vdd}
N 300 170 260 170 {lab=x0b}
C {lab_pin.sym} 260 170 0 0 {name=l31 lab=x0b}
N 340 170 400 170 {lab=vdd}
C {lab_pin.sym} 400 170 0 1 {name=l32 lab=vdd}
C {sym/nfet.sym} 640 170 0 0 {name=N0OA model=nmos_lvt l=20n nfin=2}
N 660 140 660 110 {lab=p0}
C {lab_pin.sym} 660 110 0 1 {name=l33 lab=p0}
N 660 200 660 230 {lab=vss}
C {lab_pin.sym} 660 230 0 1 {name=l34 lab=vss}
N 620 170 580 170 {lab=x0b}
C {lab_pin.sym} 580 170 0 0 {name=l35 lab=x0b}
N 660 170 720 170 {lab=vss}
C {lab_pin.sym} 720 170 0 1 {name=l36 lab=vss}
T {drives the next latch and one clkbuf} 580 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 170 0 0 {name=NP0OA model=pmos_lvt l=20n nfin=3}
N 980 140 980 110 {lab=p0}
C {lab_pin.sym} 980 110 0 1 {name=l37 lab=p0}
N 980 200 980 230 {lab=vdd}
C {lab_pin.sym} 980 230 0 1 {name=l38 lab=vdd}
N 940 170 900 170 {lab=x0b}
C {lab_pin.sym} 900 170 0 0 {name=l39 lab=x0b}
N 980 170 1040 170 {lab=vdd}
C {lab_pin.sym} 1040 170 0 1 {name=l40 lab=vdd}
C {sym/nfet.sym} 1280 170 0 0 {name=N0OB model=nmos_lvt l=20n nfin=2}
N 1300 140 1300 110 {lab=p4}
C {lab_pin.sym} 1300 110 0 1 {name=l41 lab=p4}
N 1300 200 1300 230 {lab=vss}
C {lab_pin.sym} 1300 230 0 1 {name=l42 lab=vss}
N 1260 170 1220 170 {lab=x0a}
C {lab_pin.sym} 1220 170 0 0 {name=l43 lab=x0a}
N 1300 170 1360 170 {lab=vss}
C {lab_pin.sym} 1360 170 0 1 {name=l44 lab=vss}
C {sym/pfet.sym} 1600 170 0 0 {name=NP0OB model=pmos_lvt l=20n nfin=3}
N 1620 140 1620 110 {lab=p4}
C {lab_pin.sym} 1620 110 0 1 {name=l45 lab=p4}
N 1620 200 1620 230 {lab=vdd}
C {lab_pin.sym} 1620 230 0 1 {name=l46 lab=vdd}
N 1580 170 1540 170 {lab=x0a}
C {lab_pin.sym} 1540 170 0 0 {name=l47 lab=x0a}
N 1620 170 1680 170 {lab=vdd}
C {lab_pin.sym} 1680 170 0 1 {name=l48 lab=vdd}
T {Latch 1, clocked by cq} -40 300 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 430 0 0 {name=N1TA model=nmos_lvt l=20n nfin=2}
N 20 400 20 370 {lab=x1a}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=x1a}
N 20 460 20 490 {lab=p0}
C {lab_pin.sym} 20 490 0 1 {name=l50 lab=p0}
N -20 430 -60 430 {lab=cq}
C {lab_pin.sym} -60 430 0 0 {name=l51 lab=cq}
N 20 430 80 430 {lab=vss}
C {lab_pin.sym} 80 430 0 1 {name=l52 lab=vss}
C {sym/pfet.sym} 320 430 0 0 {name=NP1TA model=pmos_lvt l=20n nfin=2}
N 340 400 340 370 {lab=x1a}
C {lab_pin.sym} 340 370 0 1 {name=l53 lab=x1a}
N 340 460 340 490 {lab=p0}
C {lab_pin.sym} 340 490 0 1 {name=l54 lab=p0}
N 300 430 260 430 {lab=cqb}
C {lab_pin.sym} 260 430 0 0 {name=l55 lab=cqb}
N 340 430 400 430 {lab=vdd}
C {lab_pin.sym} 400 430 0 1 {name=l56 lab=vdd}
C {sym/nfet.sym} 640 430 0 0 {name=N1TB model=nmos_lvt l=20n nfin=2}
N 660 400 660 370 {lab=x1b}
C {lab_pin.sym} 660 370 0 1 {name=l57 lab=x1b}
N 660 460 660 490 {lab=p4}
C {lab_pin.sym} 660 490 0 1 {name=l58 lab=p4}
N 620 430 580 430 {lab=cq}
C {lab_pin.sym} 580 430 0 0 {name=l59 lab=cq}
N 660 430 720 430 {lab=vss}
C {lab_pin.sym} 720 430 0 1 {name=l60 lab=vss}
C {sym/pfet.sym} 960 430 0 0 {name=NP1TB model=pmos_lvt l=20n nfin=2}
N 980 400 980 370 {lab=x1b}
C {lab_pin.sym} 980 370 0 1 {name=l61 lab=x1b}
N 980 460 980 490 {lab=p4}
C {lab_pin.sym} 980 490 0 1 {name=l62 lab=p4}
N 940 430 900 430 {lab=cqb}
C {lab_pin.sym} 900 430 0 0 {name=l63 lab=cqb}
N 980 430 1040 430 {lab=vdd}
C {lab_pin.sym} 1040 430 0 1 {name=l64 lab=vdd}
C {sym/nfet.sym} 1280 430 0 0 {name=N1KA model=nmos_rvt l=20n nfin=1}
N 1300 400 1300 370 {lab=x1b}
C {lab_pin.sym} 1300 370 0 1 {name=l65 lab=x1b}
N 1300 460 1300 490 {lab=vss}
C {lab_pin.sym} 1300 490 0 1 {name=l66 lab=vss}
N 1260 430 1220 430 {lab=x1a}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=x1a}
N 1300 430 1360 430 {lab=vss}
C {lab_pin.sym} 1360 430 0 1 {name=l68 lab=vss}
C {sym/pfet.sym} 1600 430 0 0 {name=NP1KA model=pmos_rvt l=20n nfin=1}
N 1620 400 1620 370 {lab=x1b}
C {lab_pin.sym} 1620 370 0 1 {name=l69 lab=x1b}
N 1620 460 1620 490 {lab=vdd}
C {lab_pin.sym} 1620 490 0 1 {name=l70 lab=vdd}
N 1580 430 1540 430 {lab=x1a}
C {lab_pin.sym} 1540 430 0 0 {name=l71 lab=x1a}
N 1620 430 1680 430 {lab=vdd}
C {lab_pin.sym} 1680 430 0 1 {name=l72 lab=vdd}
C {sym/nfet.sym} 0 690 0 0 {name=N1KB model=nmos_rvt l=20n nfin=1}
N 20 660 20 630 {lab=x1a}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=x1a}
N 20 720 20 750 {lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l74 lab=vss}
N -20 690 -60 690 {lab=x1b}
C {lab_pin.sym} -60 690 0 0 {name=l75 lab=x1b}
N 20 690 80 690 {lab=vss}
C {lab_pin.sym} 80 690 0 1 {name=l76 lab=vss}
C {sym/pfet.sym} 320 690 0 0 {name=NP1KB model=pmos_rvt l=20n nfin=1}
N 340 660 340 630 {lab=x1a}
C {lab_pin.sym} 340 630 0 1 {name=l77 lab=x1a}
N 340 720 340 750 {lab=vdd}
C {lab_pin.sym} 340 750 0 1 {name=l78 lab=vdd}
N 300 690 260 690 {lab=x1b}
C {lab_pin.sym} 260 690 0 0 {name=l79 lab=x1b}
N 340 690 400 690 {lab=vdd}
C {lab_pin.sym} 400 690 0 1 {name=l80 lab=vdd}
C {sym/nfet.sym} 640 690 0 0 {name=N1OA model=nmos_lvt l=20n nfin=2}
N 660 660 660 630 {lab=p1}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=p1}
N 660 720 660 750 {lab=vss}
C {lab_pin.sym} 660 750 0 1 {name=l82 lab=vss}
N 620 690 580 690 {lab=x1b}
C {lab_pin.sym} 580 690 0 0 {name=l83 lab=x1b}
N 660 690 720 690 {lab=vss}
C {lab_pin.sym} 720 690 0 1 {name=l84 lab=vss}
C {sym/pfet.sym} 960 690 0 0 {name=NP1OA model=pmos_lvt l=20n nfin=3}
N 980 660 980 630 {lab=p1}
C {lab_pin.sym} 980 630 0 1 {name=l85 lab=p1}
N 980 720 980 750 {lab=vdd}
C {lab_pin.sym} 980 750 0 1 {name=l86 lab=vdd}
N 940 690 900 690 {lab=x1b}
C {lab_pin.sym} 900 690 0 0 {name=l87 lab=x1b}
N 980 690 1040 690 {lab=vdd}
C {lab_pin.sym} 1040 690 0 1 {name=l88 lab=vdd}
C {sym/nfet.sym} 1280 690 0 0 {name=N1OB model=nmos_lvt l=20n nfin=2}
N 1300 660 1300 630 {lab=p5}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=p5}
N 1300 720 1300 750 {lab=vss}
C {lab_pin.sym} 1300 750 0 1 {name=l90 lab=vss}
N 1260 690 1220 690 {lab=x1a}
C {lab_pin.sym} 1220 690 0 0 {name=l91 lab=x1a}
N 1300 690 1360 690 {lab=vss}
C {lab_pin.sym} 1360 690 0 1 {name=l92 lab=vss}
C {sym/pfet.sym} 1600 690 0 0 {name=NP1OB model=pmos_lvt l=20n nfin=3}
N 1620 660 1620 630 {lab=p5}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=p5}
N 1620 720 1620 750 {lab=vdd}
C {lab_pin.sym} 1620 750 0 1 {name=l94 lab=vdd}
N 1580 690 1540 690 {lab=x1a}
C {lab_pin.sym} 1540 690 0 0 {name=l95 lab=x1a}
N 1620 690 1680 690 {lab=vdd}
C {lab_pin.sym} 1680 690 0 1 {name=l96 lab=vdd}
T {Latch 2, clocked by cib} -40 820 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 950 0 0 {name=N2TA model=nmos_lvt l=20n nfin=2}
N 20 920 20 890 {lab=x2a}
C {lab_pin.sym} 20 890 0 1 {name=l97 lab=x2a}
N 20 980 20 1010 {lab=p1}
C {lab_pin.sym} 20 1010 0 1 {name=l98 lab=p1}
N -20 950 -60 950 {lab=cib}
C {lab_pin.sym} -60 950 0 0 {name=l99 lab=cib}
N 20 950 80 950 {lab=vss}
C {lab_pin.sym} 80 950 0 1 {name=l100 lab=vss}
C {sym/pfet.sym} 320 950 0 0 {name=NP2TA model=pmos_lvt l=20n nfin=2}
N 340 920 340 890 {lab=x2a}
C {lab_pin.sym} 340 890 0 1 {name=l101 lab=x2a}
N 340 980 340 1010 {lab=p1}
C {lab_pin.sym} 340 1010 0 1 {name=l102 lab=p1}
N 300 950 260 950 {lab=ci}
C {lab_pin.sym} 260 950 0 0 {name=l103 lab=ci}
N 340 950 400 950 {lab=vdd}
C {lab_pin.sym} 400 950 0 1 {name=l104 lab=vdd}
C {sym/nfet.sym} 640 950 0 0 {name=N2TB model=nmos_lvt l=20n nfin=2}
N 660 920 660 890 {lab=x2b}
C {lab_pin.sym} 660 890 0 1 {name=l105 lab=x2b}
N 660 980 660 1010 {lab=p5}
C {lab_pin.sym} 660 1010 0 1 {name=l106 lab=p5}
N 620 950 580 950 {lab=cib}
C {lab_pin.sym} 580 950 0 0 {name=l107 lab=cib}
N 660 950 720 950 {lab=vss}
C {lab_pin.sym} 720 950 0 1 {name=l108 lab=vss}
C {sym/pfet.sym} 960 950 0 0 {name=NP2TB model=pmos_lvt l=20n nfin=2}
N 980 920 980 890 {lab=x2b}
C {lab_pin.sym} 980 890 0 1 {name=l109 lab=x2b}
N 980 980 980 1010 {lab=p5}
C {lab_pin.sym} 980 1010 0 1 {name=l110 lab=p5}
N 940 950 900 950 {lab=ci}
C {lab_pin.sym} 900 950 0 0 {name=l111 lab=ci}
N 980 950 1040 950 {lab=vdd}
C {lab_pin.sym} 1040 950 0 1 {name=l112 lab=vdd}
C {sym/nfet.sym} 1280 950 0 0 {name=N2KA model=nmos_rvt l=20n nfin=1}
N 1300 920 1300 890 {lab=x2b}
C {lab_pin.sym} 1300 890 0 1 {name=l113 lab=x2b}
N 1300 980 1300 1010 {lab=vss}
C {lab_pin.sym} 1300 1010 0 1 {name=l114 lab=vss}
N 1260 950 1220 950 {lab=x2a}
C {lab_pin.sym} 1220 950 0 0 {name=l115 lab=x2a}
N 1300 950 1360 950 {lab=vss}
C {lab_pin.sym} 1360 950 0 1 {name=l116 lab=vss}
C {sym/pfet.sym} 1600 950 0 0 {name=NP2KA model=pmos_rvt l=20n nfin=1}
N 1620 920 1620 890 {lab=x2b}
C {lab_pin.sym} 1620 890 0 1 {name=l117 lab=x2b}
N 1620 980 1620 1010 {lab=vdd}
C {lab_pin.sym} 1620 1010 0 1 {name=l118 lab=vdd}
N 1580 950 1540 950 {lab=x2a}
C {lab_pin.sym} 1540 950 0 0 {name=l119 lab=x2a}
N 1620 950 1680 950 {lab=vdd}
C {lab_pin.sym} 1680 950 0 1 {name=l120 lab=vdd}
C {sym/nfet.sym} 0 1210 0 0 {name=N2KB model=nmos_rvt l=20n nfin=1}
N 20 1180 20 1150 {lab=x2a}
C {lab_pin.sym} 20 1150 0 1 {name=l121 lab=x2a}
N 20 1240 20 1270 {lab=vss}
C {lab_pin.sym} 20 1270 0 1 {name=l122 lab=vss}
N -20 1210 -60 1210 {lab=x2b}
C {lab_pin.sym} -60 1210 0 0 {name=l123 lab=x2b}
N 20 1210 80 1210 {lab=vss}
C {lab_pin.sym} 80 1210 0 1 {name=l124 lab=vss}
C {sym/pfet.sym} 320 1210 0 0 {name=NP2KB model=pmos_rvt l=20n nfin=1}
N 340 1180 340 1150 {lab=x2a}
C {lab_pin.sym} 340 1150 0 1 {name=l125 lab=x2a}
N 340 1240 340 1270 {lab=vdd}
C {lab_pin.sym} 340 1270 0 1 {name=l126 lab=vdd}
N 300 1210 260 1210 {lab=x2b}
C {lab_pin.sym} 260 1210 0 0 {name=l127 lab=x2b}
N 340 1210 400 1210 {lab=vdd}
C {lab_pin.sym} 400 1210 0 1 {name=l128 lab=vdd}
C {sym/nfet.sym} 640 1210 0 0 {name=N2OA model=nmos_lvt l=20n nfin=2}
N 660 1180 660 1150 {lab=p2}
C {lab_pin.sym} 660 1150 0 1 {name=l129 lab=p2}
N 660 1240 660 1270 {lab=vss}
C {lab_pin.sym} 660 1270 0 1 {name=l130 lab=vss}
N 620 1210 580 1210 {lab=x2b}
C {lab_pin.sym} 580 1210 0 0 {name=l131 lab=x2b}
N 660 1210 720 1210 {lab=vss}
C {lab_pin.sym} 720 1210 0 1 {name=l132 lab=vss}
C {sym/pfet.sym} 960 1210 0 0 {name=NP2OA model=pmos_lvt l=20n nfin=3}
N 980 1180 980 1150 {lab=p2}
C {lab_pin.sym} 980 1150 0 1 {name=l133 lab=p2}
N 980 1240 980 1270 {lab=vdd}
C {lab_pin.sym} 980 1270 0 1 {name=l134 lab=vdd}
N 940 1210 900 1210 {lab=x2b}
C {lab_pin.sym} 900 1210 0 0 {name=l135 lab=x2b}
N 980 1210 1040 1210 {lab=vdd}
C {lab_pin.sym} 1040 1210 0 1 {name=l136 lab=vdd}
C {sym/nfet.sym} 1280 1210 0 0 {name=N2OB model=nmos_lvt l=20n nfin=2}
N 1300 1180 1300 1150 {lab=p6}
C {lab_pin.sym} 1300 1150 0 1 {name=l137 lab=p6}
N 1300 1240 1300 1270 {lab=vss}
C {lab_pin.sym} 1300 1270 0 1 {name=l138 lab=vss}
N 1260 1210 1220 1210 {lab=x2a}
C {lab_pin.sym} 1220 1210 0 0 {name=l139 lab=x2a}
N 1300 1210 1360 1210 {lab=vss}
C {lab_pin.sym} 1360 1210 0 1 {name=l140 lab=vss}
C {sym/pfet.sym} 1600 1210 0 0 {name=NP2OB model=pmos_lvt l=20n nfin=3}
N 1620 1180 1620 1150 {lab=p6}
C {lab_pin.sym} 1620 1150 0 1 {name=l141 lab=p6}
N 1620 1240 1620 1270 {lab=vdd}
C {lab_pin.sym} 1620 1270 0 1 {name=l142 lab=vdd}
N 1580 1210 1540 1210 {lab=x2a}
C {lab_pin.sym} 1540 1210 0 0 {name=l143 lab=x2a}
N 1620 1210 1680 1210 {lab=vdd}
C {lab_pin.sym} 1680 1210 0 1 {name=l144 lab=vdd}
T {Latch 3, clocked by cqb} -40 1340 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1470 0 0 {name=N3TA model=nmos_lvt l=20n nfin=2}
N 20 1440 20 1410 {lab=x3a}
C {lab_pin.sym} 20 1410 0 1 {name=l145 lab=x3a}
N 20 1500 20 1530 {lab=p2}
C {lab_pin.sym} 20 1530 0 1 {name=l146 lab=p2}
N -20 1470 -60 1470 {lab=cqb}
C {lab_pin.sym} -60 1470 0 0 {name=l147 lab=cqb}
N 20 1470 80 1470 {lab=vss}
C {lab_pin.sym} 80 1470 0 1 {name=l148 lab=vss}
C {sym/pfet.sym} 320 1470 0 0 {name=NP3TA model=pmos_lvt l=20n nfin=2}
N 340 1440 340 1410 {lab=x3a}
C {lab_pin.sym} 340 1410 0 1 {name=l149 lab=x3a}
N 340 1500 340 1530 {lab=p2}
C {lab_pin.sym} 340 1530 0 1 {name=l150 lab=p2}
N 300 1470 260 1470 {lab=cq}
C {lab_pin.sym} 260 1470 0 0 {name=l151 lab=cq}
N 340 1470 400 1470 {lab=vdd}
C {lab_pin.sym} 400 1470 0 1 {name=l152 lab=vdd}
C {sym/nfet.sym} 640 1470 0 0 {name=N3TB model=nmos_lvt l=20n nfin=2}
N 660 1440 660 1410 {lab=x3b}
C {lab_pin.sym} 660 1410 0 1 {name=l153 lab=x3b}
N 660 1500 660 1530 {lab=p6}
C {lab_pin.sym} 660 1530 0 1 {name=l154 lab=p6}
N 620 1470 580 1470 {lab=cqb}
C {lab_pin.sym} 580 1470 0 0 {name=l155 lab=cqb}
N 660 1470 720 1470 {lab=vss}
C {lab_pin.sym} 720 1470 0 1 {name=l156 lab=vss}
C {sym/pfet.sym} 960 1470 0 0 {name=NP3TB model=pmos_lvt l=20n nfin=2}
N 980 1440 980 1410 {lab=x3b}
C {lab_pin.sym} 980 1410 0 1 {name=l157 lab=x3b}
N 980 1500 980 1530 {lab=p6}
C {lab_pin.sym} 980 1530 0 1 {name=l158 lab=p6}
N 940 1470 900 1470 {lab=cq}
C {lab_pin.sym} 900 1470 0 0 {name=l159 lab=cq}
N 980 1470 1040 1470 {lab=vdd}
C {lab_pin.sym} 1040 1470 0 1 {name=l160 lab=vdd}
C {sym/nfet.sym} 1280 1470 0 0 {name=N3KA model=nmos_rvt l=20n nfin=1}
N 1300 1440 1300 1410 {lab=x3b}
C {lab_pin.sym} 1300 1410 0 1 {name=l161 lab=x3b}
N 1300 1500 1300 1530 {lab=vss}
C {lab_pin.sym} 1300 1530 0 1 {name=l162 lab=vss}
N 1260 1470 1220 1470 {lab=x3a}
C {lab_pin.sym} 1220 1470 0 0 {name=l163 lab=x3a}
N 1300 1470 1360 1470 {lab=vss}
C {lab_pin.sym} 1360 1470 0 1 {name=l164 lab=vss}
C {sym/pfet.sym} 1600 1470 0 0 {name=NP3KA model=pmos_rvt l=20n nfin=1}
N 1620 1440 1620 1410 {lab=x3b}
C {lab_pin.sym} 1620 1410 0 1 {name=l165 lab=x3b}
N 1620 1500 1620 1530 {lab=vdd}
C {lab_pin.sym} 1620 1530 0 1 {name=l166 lab=vdd}
N 1580 1470 1540 1470 {lab=x3a}
C {lab_pin.sym} 1540 1470 0 0 {name=l167 lab=x3a}
N 1620 1470 1680 1470 {lab=vdd}
C {lab_pin.sym} 1680 1470 0 1 {name=l168 lab=vdd}
C {sym/nfet.sym} 0 1730 0 0 {name=N3KB model=nmos_rvt l=20n nfin=1}
N 20 1700 20 1670 {lab=x3a}
C {lab_pin.sym} 20 1670 0 1 {name=l169 lab=x3a}
N 20 1760 20 1790 {lab=vss}
C {lab_pin.sym} 20 1790 0 1 {name=l170 lab=vss}
N -20 1730 -60 1730 {lab=x3b}
C {lab_pin.sym} -60 1730 0 0 {name=l171 lab=x3b}
N 20 1730 80 1730 {lab=vss}
C {lab_pin.sym} 80 1730 0 1 {name=l172 lab=vss}
C {sym/pfet.sym} 320 1730 0 0 {name=NP3KB model=pmos_rvt l=20n nfin=1}
N 340 1700 340 1670 {lab=x3a}
C {lab_pin.sym} 340 1670 0 1 {name=l173 lab=x3a}
N 340 1760 340 1790 {lab=vdd}
C {lab_pin.sym} 340 1790 0 1 {name=l174 lab=vdd}
N 300 1730 260 1730 {lab=x3b}
C {lab_pin.sym} 260 1730 0 0 {name=l175 lab=x3b}
N 340 1730 400 1730 {lab=vdd}
C {lab_pin.sym} 400 1730 0 1 {name=l176 lab=vdd}
C {sym/nfet.sym} 640 1730 0 0 {name=N3OA model=nmos_lvt l=20n nfin=2}
N 660 1700 660 1670 {lab=p3}
C {lab_pin.sym} 660 1670 0 1 {name=l177 lab=p3}
N 660 1760 660 1790 {lab=vss}
C {lab_pin.sym} 660 1790 0 1 {name=l178 lab=vss}
N 620 1730 580 1730 {lab=x3b}
C {lab_pin.sym} 580 1730 0 0 {name=l179 lab=x3b}
N 660 1730 720 1730 {lab=vss}
C {lab_pin.sym} 720 1730 0 1 {name=l180 lab=vss}
C {sym/pfet.sym} 960 1730 0 0 {name=NP3OA model=pmos_lvt l=20n nfin=3}
N 980 1700 980 1670 {lab=p3}
C {lab_pin.sym} 980 1670 0 1 {name=l181 lab=p3}
N 980 1760 980 1790 {lab=vdd}
C {lab_pin.sym} 980 1790 0 1 {name=l182 lab=vdd}
N 940 1730 900 1730 {lab=x3b}
C {lab_pin.sym} 900 1730 0 0 {name=l183 lab=x3b}
N 980 1730 1040 1730 {lab=vdd}
C {lab_pin.sym} 1040 1730 0 1 {name=l184 lab=vdd}
C {sym/nfet.sym} 1280 1730 0 0 {name=N3OB model=nmos_lvt l=20n nfin=2}
N 1300 1700 1300 1670 {lab=p7}
C {lab_pin.sym} 1300 1670 0 1 {name=l185 lab=p7}
N 1300 1760 1300 1790 {lab=vss}
C {lab_pin.sym} 1300 1790 0 1 {name=l186 lab=vss}
N 1260 1730 1220 1730 {lab=x3a}
C {lab_pin.sym} 1220 1730 0 0 {name=l187 lab=x3a}
N 1300 1730 1360 1730 {lab=vss}
C {lab_pin.sym} 1360 1730 0 1 {name=l188 lab=vss}
C {sym/pfet.sym} 1600 1730 0 0 {name=NP3OB model=pmos_lvt l=20n nfin=3}
N 1620 1700 1620 1670 {lab=p7}
C {lab_pin.sym} 1620 1670 0 1 {name=l189 lab=p7}
N 1620 1760 1620 1790 {lab=vdd}
C {lab_pin.sym} 1620 1790 0 1 {name=l190 lab=vdd}
N 1580 1730 1540 1730 {lab=x3a}
C {lab_pin.sym} 1540 1730 0 0 {name=l191 lab=x3a}
N 1620 1730 1680 1730 {lab=vdd}
C {lab_pin.sym} 1680 1730 0 1 {name=l192 lab=vdd}
