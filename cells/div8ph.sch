v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8ph: four-latch divide-by-two, eight phases} -300 -560 0 0 0.5 0.5 {}
T {four latches clocked by ci, cq, cib and cqb in turn around an inverting ring, so the eight phases keep their order from any start} -300 -500 0 0 0.25 0.25 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ci}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=cib}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=cq}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=cqb}
C {opin.sym} 800 -200 0 0 {name=p5 lab=p0}
C {opin.sym} 1700 -200 0 0 {name=p6 lab=p1}
C {opin.sym} 2600 -200 0 0 {name=p7 lab=p2}
C {opin.sym} 3620 -200 0 0 {name=p8 lab=p3}
C {opin.sym} 800 600 0 0 {name=p9 lab=p4}
C {opin.sym} 1700 600 0 0 {name=p10 lab=p5}
C {opin.sym} 2600 600 0 0 {name=p11 lab=p6}
C {opin.sym} 3620 600 0 0 {name=p12 lab=p7}
C {iopin.sym} -300 -250 0 1 {name=p13 lab=vdd}
C {iopin.sym} -300 800 0 1 {name=p14 lab=vss}
C {sym/nfet.sym} 100 -80 1 0 {name=N0TA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 100 80 3 0 {name=NP0TA model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 100 320 1 0 {name=N0TB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 100 480 3 0 {name=NP0TB model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 260 260 0 0 {name=N0KA model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 260 140 0 0 {name=NP0KA model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 460 260 0 0 {name=N0KB model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 460 140 0 0 {name=NP0KB model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 700 120 0 0 {name=N0OA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 700 0 0 0 {name=NP0OA model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 700 420 0 0 {name=N0OB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 700 300 0 0 {name=NP0OB model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1000 -80 1 0 {name=N1TA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 1000 80 3 0 {name=NP1TA model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 1000 320 1 0 {name=N1TB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 1000 480 3 0 {name=NP1TB model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 1160 260 0 0 {name=N1KA model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 1160 140 0 0 {name=NP1KA model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 1360 260 0 0 {name=N1KB model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 1360 140 0 0 {name=NP1KB model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 1600 120 0 0 {name=N1OA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 1600 0 0 0 {name=NP1OA model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1600 420 0 0 {name=N1OB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 1600 300 0 0 {name=NP1OB model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 1900 -80 1 0 {name=N2TA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 1900 80 3 0 {name=NP2TA model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 1900 320 1 0 {name=N2TB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 1900 480 3 0 {name=NP2TB model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2060 260 0 0 {name=N2KA model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 2060 140 0 0 {name=NP2KA model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 2260 260 0 0 {name=N2KB model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 2260 140 0 0 {name=NP2KB model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 2500 120 0 0 {name=N2OA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2500 0 0 0 {name=NP2OA model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 2500 420 0 0 {name=N2OB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2500 300 0 0 {name=NP2OB model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 2800 -80 1 0 {name=N3TA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2800 80 3 0 {name=NP3TA model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2800 320 1 0 {name=N3TB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 2800 480 3 0 {name=NP3TB model=pmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2960 260 0 0 {name=N3KA model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 2960 140 0 0 {name=NP3KA model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 3160 260 0 0 {name=N3KB model=nmos_rvt l=20n nfin=1}
C {sym/pfet.sym} 3160 140 0 0 {name=NP3KB model=pmos_rvt l=20n nfin=1}
C {sym/nfet.sym} 3400 120 0 0 {name=N3OA model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 3400 0 0 0 {name=NP3OA model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 3400 420 0 0 {name=N3OB model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 3400 300 0 0 {name=NP3OB model=pmos_lvt l=20n nfin=3}
T {Latch 0, clocked by ci} 40 -320 0 0 0.3 0.3 {}
N 70 -60 70 60 {lab=p7}
N 130 -60 130 60 {lab=x0a}
N 100 -60 100 -40 {lab=vss}
C {lab_pin.sym} 100 -40 1 1 {name=l1 lab=vss}
N 100 60 100 40 {lab=vdd}
C {lab_pin.sym} 100 40 3 1 {name=l2 lab=vdd}
N 100 -100 100 -110 {lab=ci}
C {lab_pin.sym} 100 -110 3 1 {name=l3 lab=ci}
N 100 100 100 110 {lab=cib}
C {lab_pin.sym} 100 110 1 1 {name=l4 lab=cib}
N 70 340 70 460 {lab=p3}
N 130 340 130 460 {lab=x0b}
N 100 340 100 360 {lab=vss}
C {lab_pin.sym} 100 360 1 1 {name=l5 lab=vss}
N 100 460 100 440 {lab=vdd}
C {lab_pin.sym} 100 440 3 1 {name=l6 lab=vdd}
N 100 300 100 290 {lab=ci}
C {lab_pin.sym} 100 290 3 1 {name=l7 lab=ci}
N 100 500 100 510 {lab=cib}
C {lab_pin.sym} 100 510 1 1 {name=l8 lab=cib}
N 130 0 220 0 {lab=x0a}
N 220 0 540 0 {lab=x0a}
N 540 0 600 0 {lab=x0a}
C {lab_wire.sym} 170 0 0 0 {name=l9 lab=x0a}
N 130 400 340 400 {lab=x0b}
N 340 400 420 400 {lab=x0b}
N 420 400 620 400 {lab=x0b}
C {lab_wire.sym} 170 400 0 0 {name=l10 lab=x0b}
N 280 170 280 200 {lab=x0b}
N 280 200 280 230 {lab=x0b}
N 240 140 220 140 {lab=x0a}
N 220 140 220 200 {lab=x0a}
N 220 200 220 260 {lab=x0a}
N 220 260 240 260 {lab=x0a}
N 280 110 280 90 {lab=vdd}
C {lab_pin.sym} 280 90 3 1 {name=l11 lab=vdd}
N 280 290 280 310 {lab=vss}
C {lab_pin.sym} 280 310 1 1 {name=l12 lab=vss}
N 280 140 300 140 {lab=vdd}
C {lab_pin.sym} 300 140 0 1 {name=l13 lab=vdd}
N 280 260 300 260 {lab=vss}
C {lab_pin.sym} 300 260 0 1 {name=l14 lab=vss}
N 480 170 480 200 {lab=x0a}
N 480 200 480 230 {lab=x0a}
N 440 140 420 140 {lab=x0b}
N 420 140 420 200 {lab=x0b}
N 420 200 420 260 {lab=x0b}
N 420 260 440 260 {lab=x0b}
N 480 110 480 90 {lab=vdd}
C {lab_pin.sym} 480 90 3 1 {name=l15 lab=vdd}
N 480 290 480 310 {lab=vss}
C {lab_pin.sym} 480 310 1 1 {name=l16 lab=vss}
N 480 140 500 140 {lab=vdd}
C {lab_pin.sym} 500 140 0 1 {name=l17 lab=vdd}
N 480 260 500 260 {lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l18 lab=vss}
N 220 0 220 140 {lab=x0a}
N 280 200 340 200 {lab=x0b}
N 340 200 340 400 {lab=x0b}
N 420 400 420 260 {lab=x0b}
N 480 200 540 200 {lab=x0a}
N 540 200 540 0 {lab=x0a}
N 720 30 720 60 {lab=p0}
N 720 60 720 90 {lab=p0}
N 680 0 660 0 {lab=x0b}
N 660 0 660 60 {lab=x0b}
N 660 60 660 120 {lab=x0b}
N 660 120 680 120 {lab=x0b}
N 720 -30 720 -50 {lab=vdd}
C {lab_pin.sym} 720 -50 3 1 {name=l19 lab=vdd}
N 720 150 720 170 {lab=vss}
C {lab_pin.sym} 720 170 1 1 {name=l20 lab=vss}
N 720 0 740 0 {lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l21 lab=vdd}
N 720 120 740 120 {lab=vss}
C {lab_pin.sym} 740 120 0 1 {name=l22 lab=vss}
N 720 330 720 360 {lab=p4}
N 720 360 720 390 {lab=p4}
N 680 300 660 300 {lab=x0a}
N 660 300 660 360 {lab=x0a}
N 660 360 660 420 {lab=x0a}
N 660 420 680 420 {lab=x0a}
N 720 270 720 250 {lab=vdd}
C {lab_pin.sym} 720 250 3 1 {name=l23 lab=vdd}
N 720 450 720 470 {lab=vss}
C {lab_pin.sym} 720 470 1 1 {name=l24 lab=vss}
N 720 300 740 300 {lab=vdd}
C {lab_pin.sym} 740 300 0 1 {name=l25 lab=vdd}
N 720 420 740 420 {lab=vss}
C {lab_pin.sym} 740 420 0 1 {name=l26 lab=vss}
N 620 400 620 60 {lab=x0b}
N 620 60 660 60 {lab=x0b}
N 600 0 600 360 {lab=x0a}
N 600 360 660 360 {lab=x0a}
N 720 60 800 60 {lab=p0}
N 800 60 970 60 {lab=p0}
N 800 60 800 -200 {lab=p0}
N 720 360 800 360 {lab=p4}
N 800 360 970 360 {lab=p4}
N 800 360 800 600 {lab=p4}
T {Latch 1, clocked by cq: every device as its partner in latch 0} 940 -320 0 0 0.3 0.3 {}
N 970 -60 970 60 {lab=p0}
N 1030 -60 1030 60 {lab=x1a}
N 1000 -60 1000 -40 {lab=vss}
C {lab_pin.sym} 1000 -40 1 1 {name=l27 lab=vss}
N 1000 60 1000 40 {lab=vdd}
C {lab_pin.sym} 1000 40 3 1 {name=l28 lab=vdd}
N 1000 -100 1000 -110 {lab=cq}
C {lab_pin.sym} 1000 -110 3 1 {name=l29 lab=cq}
N 1000 100 1000 110 {lab=cqb}
C {lab_pin.sym} 1000 110 1 1 {name=l30 lab=cqb}
N 970 340 970 460 {lab=p4}
N 1030 340 1030 460 {lab=x1b}
N 1000 340 1000 360 {lab=vss}
C {lab_pin.sym} 1000 360 1 1 {name=l31 lab=vss}
N 1000 460 1000 440 {lab=vdd}
C {lab_pin.sym} 1000 440 3 1 {name=l32 lab=vdd}
N 1000 300 1000 290 {lab=cq}
C {lab_pin.sym} 1000 290 3 1 {name=l33 lab=cq}
N 1000 500 1000 510 {lab=cqb}
C {lab_pin.sym} 1000 510 1 1 {name=l34 lab=cqb}
N 1030 0 1120 0 {lab=x1a}
N 1120 0 1440 0 {lab=x1a}
N 1440 0 1500 0 {lab=x1a}
C {lab_wire.sym} 1070 0 0 0 {name=l35 lab=x1a}
N 1030 400 1240 400 {lab=x1b}
N 1240 400 1320 400 {lab=x1b}
N 1320 400 1520 400 {lab=x1b}
C {lab_wire.sym} 1070 400 0 0 {name=l36 lab=x1b}
N 1180 170 1180 200 {lab=x1b}
N 1180 200 1180 230 {lab=x1b}
N 1140 140 1120 140 {lab=x1a}
N 1120 140 1120 200 {lab=x1a}
N 1120 200 1120 260 {lab=x1a}
N 1120 260 1140 260 {lab=x1a}
N 1180 110 1180 90 {lab=vdd}
C {lab_pin.sym} 1180 90 3 1 {name=l37 lab=vdd}
N 1180 290 1180 310 {lab=vss}
C {lab_pin.sym} 1180 310 1 1 {name=l38 lab=vss}
N 1180 140 1200 140 {lab=vdd}
C {lab_pin.sym} 1200 140 0 1 {name=l39 lab=vdd}
N 1180 260 1200 260 {lab=vss}
C {lab_pin.sym} 1200 260 0 1 {name=l40 lab=vss}
N 1380 170 1380 200 {lab=x1a}
N 1380 200 1380 230 {lab=x1a}
N 1340 140 1320 140 {lab=x1b}
N 1320 140 1320 200 {lab=x1b}
N 1320 200 1320 260 {lab=x1b}
N 1320 260 1340 260 {lab=x1b}
N 1380 110 1380 90 {lab=vdd}
C {lab_pin.sym} 1380 90 3 1 {name=l41 lab=vdd}
N 1380 290 1380 310 {lab=vss}
C {lab_pin.sym} 1380 310 1 1 {name=l42 lab=vss}
N 1380 140 1400 140 {lab=vdd}
C {lab_pin.sym} 1400 140 0 1 {name=l43 lab=vdd}
N 1380 260 1400 260 {lab=vss}
C {lab_pin.sym} 1400 260 0 1 {name=l44 lab=vss}
N 1120 0 1120 140 {lab=x1a}
N 1180 200 1240 200 {lab=x1b}
N 1240 200 1240 400 {lab=x1b}
N 1320 400 1320 260 {lab=x1b}
N 1380 200 1440 200 {lab=x1a}
N 1440 200 1440 0 {lab=x1a}
N 1620 30 1620 60 {lab=p1}
N 1620 60 1620 90 {lab=p1}
N 1580 0 1560 0 {lab=x1b}
N 1560 0 1560 60 {lab=x1b}
N 1560 60 1560 120 {lab=x1b}
N 1560 120 1580 120 {lab=x1b}
N 1620 -30 1620 -50 {lab=vdd}
C {lab_pin.sym} 1620 -50 3 1 {name=l45 lab=vdd}
N 1620 150 1620 170 {lab=vss}
C {lab_pin.sym} 1620 170 1 1 {name=l46 lab=vss}
N 1620 0 1640 0 {lab=vdd}
C {lab_pin.sym} 1640 0 0 1 {name=l47 lab=vdd}
N 1620 120 1640 120 {lab=vss}
C {lab_pin.sym} 1640 120 0 1 {name=l48 lab=vss}
N 1620 330 1620 360 {lab=p5}
N 1620 360 1620 390 {lab=p5}
N 1580 300 1560 300 {lab=x1a}
N 1560 300 1560 360 {lab=x1a}
N 1560 360 1560 420 {lab=x1a}
N 1560 420 1580 420 {lab=x1a}
N 1620 270 1620 250 {lab=vdd}
C {lab_pin.sym} 1620 250 3 1 {name=l49 lab=vdd}
N 1620 450 1620 470 {lab=vss}
C {lab_pin.sym} 1620 470 1 1 {name=l50 lab=vss}
N 1620 300 1640 300 {lab=vdd}
C {lab_pin.sym} 1640 300 0 1 {name=l51 lab=vdd}
N 1620 420 1640 420 {lab=vss}
C {lab_pin.sym} 1640 420 0 1 {name=l52 lab=vss}
N 1520 400 1520 60 {lab=x1b}
N 1520 60 1560 60 {lab=x1b}
N 1500 0 1500 360 {lab=x1a}
N 1500 360 1560 360 {lab=x1a}
N 1620 60 1700 60 {lab=p1}
N 1700 60 1870 60 {lab=p1}
N 1700 60 1700 -200 {lab=p1}
N 1620 360 1700 360 {lab=p5}
N 1700 360 1870 360 {lab=p5}
N 1700 360 1700 600 {lab=p5}
T {Latch 2, clocked by cib: every device as its partner in latch 0} 1840 -320 0 0 0.3 0.3 {}
N 1870 -60 1870 60 {lab=p1}
N 1930 -60 1930 60 {lab=x2a}
N 1900 -60 1900 -40 {lab=vss}
C {lab_pin.sym} 1900 -40 1 1 {name=l53 lab=vss}
N 1900 60 1900 40 {lab=vdd}
C {lab_pin.sym} 1900 40 3 1 {name=l54 lab=vdd}
N 1900 -100 1900 -110 {lab=cib}
C {lab_pin.sym} 1900 -110 3 1 {name=l55 lab=cib}
N 1900 100 1900 110 {lab=ci}
C {lab_pin.sym} 1900 110 1 1 {name=l56 lab=ci}
N 1870 340 1870 460 {lab=p5}
N 1930 340 1930 460 {lab=x2b}
N 1900 340 1900 360 {lab=vss}
C {lab_pin.sym} 1900 360 1 1 {name=l57 lab=vss}
N 1900 460 1900 440 {lab=vdd}
C {lab_pin.sym} 1900 440 3 1 {name=l58 lab=vdd}
N 1900 300 1900 290 {lab=cib}
C {lab_pin.sym} 1900 290 3 1 {name=l59 lab=cib}
N 1900 500 1900 510 {lab=ci}
C {lab_pin.sym} 1900 510 1 1 {name=l60 lab=ci}
N 1930 0 2020 0 {lab=x2a}
N 2020 0 2340 0 {lab=x2a}
N 2340 0 2400 0 {lab=x2a}
C {lab_wire.sym} 1970 0 0 0 {name=l61 lab=x2a}
N 1930 400 2140 400 {lab=x2b}
N 2140 400 2220 400 {lab=x2b}
N 2220 400 2420 400 {lab=x2b}
C {lab_wire.sym} 1970 400 0 0 {name=l62 lab=x2b}
N 2080 170 2080 200 {lab=x2b}
N 2080 200 2080 230 {lab=x2b}
N 2040 140 2020 140 {lab=x2a}
N 2020 140 2020 200 {lab=x2a}
N 2020 200 2020 260 {lab=x2a}
N 2020 260 2040 260 {lab=x2a}
N 2080 110 2080 90 {lab=vdd}
C {lab_pin.sym} 2080 90 3 1 {name=l63 lab=vdd}
N 2080 290 2080 310 {lab=vss}
C {lab_pin.sym} 2080 310 1 1 {name=l64 lab=vss}
N 2080 140 2100 140 {lab=vdd}
C {lab_pin.sym} 2100 140 0 1 {name=l65 lab=vdd}
N 2080 260 2100 260 {lab=vss}
C {lab_pin.sym} 2100 260 0 1 {name=l66 lab=vss}
N 2280 170 2280 200 {lab=x2a}
N 2280 200 2280 230 {lab=x2a}
N 2240 140 2220 140 {lab=x2b}
N 2220 140 2220 200 {lab=x2b}
N 2220 200 2220 260 {lab=x2b}
N 2220 260 2240 260 {lab=x2b}
N 2280 110 2280 90 {lab=vdd}
C {lab_pin.sym} 2280 90 3 1 {name=l67 lab=vdd}
N 2280 290 2280 310 {lab=vss}
C {lab_pin.sym} 2280 310 1 1 {name=l68 lab=vss}
N 2280 140 2300 140 {lab=vdd}
C {lab_pin.sym} 2300 140 0 1 {name=l69 lab=vdd}
N 2280 260 2300 260 {lab=vss}
C {lab_pin.sym} 2300 260 0 1 {name=l70 lab=vss}
N 2020 0 2020 140 {lab=x2a}
N 2080 200 2140 200 {lab=x2b}
N 2140 200 2140 400 {lab=x2b}
N 2220 400 2220 260 {lab=x2b}
N 2280 200 2340 200 {lab=x2a}
N 2340 200 2340 0 {lab=x2a}
N 2520 30 2520 60 {lab=p2}
N 2520 60 2520 90 {lab=p2}
N 2480 0 2460 0 {lab=x2b}
N 2460 0 2460 60 {lab=x2b}
N 2460 60 2460 120 {lab=x2b}
N 2460 120 2480 120 {lab=x2b}
N 2520 -30 2520 -50 {lab=vdd}
C {lab_pin.sym} 2520 -50 3 1 {name=l71 lab=vdd}
N 2520 150 2520 170 {lab=vss}
C {lab_pin.sym} 2520 170 1 1 {name=l72 lab=vss}
N 2520 0 2540 0 {lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l73 lab=vdd}
N 2520 120 2540 120 {lab=vss}
C {lab_pin.sym} 2540 120 0 1 {name=l74 lab=vss}
N 2520 330 2520 360 {lab=p6}
N 2520 360 2520 390 {lab=p6}
N 2480 300 2460 300 {lab=x2a}
N 2460 300 2460 360 {lab=x2a}
N 2460 360 2460 420 {lab=x2a}
N 2460 420 2480 420 {lab=x2a}
N 2520 270 2520 250 {lab=vdd}
C {lab_pin.sym} 2520 250 3 1 {name=l75 lab=vdd}
N 2520 450 2520 470 {lab=vss}
C {lab_pin.sym} 2520 470 1 1 {name=l76 lab=vss}
N 2520 300 2540 300 {lab=vdd}
C {lab_pin.sym} 2540 300 0 1 {name=l77 lab=vdd}
N 2520 420 2540 420 {lab=vss}
C {lab_pin.sym} 2540 420 0 1 {name=l78 lab=vss}
N 2420 400 2420 60 {lab=x2b}
N 2420 60 2460 60 {lab=x2b}
N 2400 0 2400 360 {lab=x2a}
N 2400 360 2460 360 {lab=x2a}
N 2520 60 2600 60 {lab=p2}
N 2600 60 2770 60 {lab=p2}
N 2600 60 2600 -200 {lab=p2}
N 2520 360 2600 360 {lab=p6}
N 2600 360 2770 360 {lab=p6}
N 2600 360 2600 600 {lab=p6}
T {Latch 3, clocked by cqb: every device as its partner in latch 0} 2740 -320 0 0 0.3 0.3 {}
N 2770 -60 2770 60 {lab=p2}
N 2830 -60 2830 60 {lab=x3a}
N 2800 -60 2800 -40 {lab=vss}
C {lab_pin.sym} 2800 -40 1 1 {name=l79 lab=vss}
N 2800 60 2800 40 {lab=vdd}
C {lab_pin.sym} 2800 40 3 1 {name=l80 lab=vdd}
N 2800 -100 2800 -110 {lab=cqb}
C {lab_pin.sym} 2800 -110 3 1 {name=l81 lab=cqb}
N 2800 100 2800 110 {lab=cq}
C {lab_pin.sym} 2800 110 1 1 {name=l82 lab=cq}
N 2770 340 2770 460 {lab=p6}
N 2830 340 2830 460 {lab=x3b}
N 2800 340 2800 360 {lab=vss}
C {lab_pin.sym} 2800 360 1 1 {name=l83 lab=vss}
N 2800 460 2800 440 {lab=vdd}
C {lab_pin.sym} 2800 440 3 1 {name=l84 lab=vdd}
N 2800 300 2800 290 {lab=cqb}
C {lab_pin.sym} 2800 290 3 1 {name=l85 lab=cqb}
N 2800 500 2800 510 {lab=cq}
C {lab_pin.sym} 2800 510 1 1 {name=l86 lab=cq}
N 2830 0 2920 0 {lab=x3a}
N 2920 0 3240 0 {lab=x3a}
N 3240 0 3300 0 {lab=x3a}
C {lab_wire.sym} 2870 0 0 0 {name=l87 lab=x3a}
N 2830 400 3040 400 {lab=x3b}
N 3040 400 3120 400 {lab=x3b}
N 3120 400 3320 400 {lab=x3b}
C {lab_wire.sym} 2870 400 0 0 {name=l88 lab=x3b}
N 2980 170 2980 200 {lab=x3b}
N 2980 200 2980 230 {lab=x3b}
N 2940 140 2920 140 {lab=x3a}
N 2920 140 2920 200 {lab=x3a}
N 2920 200 2920 260 {lab=x3a}
N 2920 260 2940 260 {lab=x3a}
N 2980 110 2980 90 {lab=vdd}
C {lab_pin.sym} 2980 90 3 1 {name=l89 lab=vdd}
N 2980 290 2980 310 {lab=vss}
C {lab_pin.sym} 2980 310 1 1 {name=l90 lab=vss}
N 2980 140 3000 140 {lab=vdd}
C {lab_pin.sym} 3000 140 0 1 {name=l91 lab=vdd}
N 2980 260 3000 260 {lab=vss}
C {lab_pin.sym} 3000 260 0 1 {name=l92 lab=vss}
N 3180 170 3180 200 {lab=x3a}
N 3180 200 3180 230 {lab=x3a}
N 3140 140 3120 140 {lab=x3b}
N 3120 140 3120 200 {lab=x3b}
N 3120 200 3120 260 {lab=x3b}
N 3120 260 3140 260 {lab=x3b}
N 3180 110 3180 90 {lab=vdd}
C {lab_pin.sym} 3180 90 3 1 {name=l93 lab=vdd}
N 3180 290 3180 310 {lab=vss}
C {lab_pin.sym} 3180 310 1 1 {name=l94 lab=vss}
N 3180 140 3200 140 {lab=vdd}
C {lab_pin.sym} 3200 140 0 1 {name=l95 lab=vdd}
N 3180 260 3200 260 {lab=vss}
C {lab_pin.sym} 3200 260 0 1 {name=l96 lab=vss}
N 2920 0 2920 140 {lab=x3a}
N 2980 200 3040 200 {lab=x3b}
N 3040 200 3040 400 {lab=x3b}
N 3120 400 3120 260 {lab=x3b}
N 3180 200 3240 200 {lab=x3a}
N 3240 200 3240 0 {lab=x3a}
N 3420 30 3420 60 {lab=p3}
N 3420 60 3420 90 {lab=p3}
N 3380 0 3360 0 {lab=x3b}
N 3360 0 3360 60 {lab=x3b}
N 3360 60 3360 120 {lab=x3b}
N 3360 120 3380 120 {lab=x3b}
N 3420 -30 3420 -50 {lab=vdd}
C {lab_pin.sym} 3420 -50 3 1 {name=l97 lab=vdd}
N 3420 150 3420 170 {lab=vss}
C {lab_pin.sym} 3420 170 1 1 {name=l98 lab=vss}
N 3420 0 3440 0 {lab=vdd}
C {lab_pin.sym} 3440 0 0 1 {name=l99 lab=vdd}
N 3420 120 3440 120 {lab=vss}
C {lab_pin.sym} 3440 120 0 1 {name=l100 lab=vss}
N 3420 330 3420 360 {lab=p7}
N 3420 360 3420 390 {lab=p7}
N 3380 300 3360 300 {lab=x3a}
N 3360 300 3360 360 {lab=x3a}
N 3360 360 3360 420 {lab=x3a}
N 3360 420 3380 420 {lab=x3a}
N 3420 270 3420 250 {lab=vdd}
C {lab_pin.sym} 3420 250 3 1 {name=l101 lab=vdd}
N 3420 450 3420 470 {lab=vss}
C {lab_pin.sym} 3420 470 1 1 {name=l102 lab=vss}
N 3420 300 3440 300 {lab=vdd}
C {lab_pin.sym} 3440 300 0 1 {name=l103 lab=vdd}
N 3420 420 3440 420 {lab=vss}
C {lab_pin.sym} 3440 420 0 1 {name=l104 lab=vss}
N 3320 400 3320 60 {lab=x3b}
N 3320 60 3360 60 {lab=x3b}
N 3300 0 3300 360 {lab=x3a}
N 3300 360 3360 360 {lab=x3a}
N 3420 60 3500 60 {lab=p3}
N 3500 60 3500 -200 {lab=p3}
N 3500 -200 3500 -440 {lab=p3}
N 3500 -440 -100 -440 {lab=p3}
N -100 -440 -100 360 {lab=p3}
N -100 360 70 360 {lab=p3}
N 3500 -200 3620 -200 {lab=p3}
N 3420 360 3520 360 {lab=p7}
N 3520 360 3520 600 {lab=p7}
N 3520 600 3520 720 {lab=p7}
N 3520 720 -150 720 {lab=p7}
N -150 720 -150 0 {lab=p7}
N -150 0 70 0 {lab=p7}
N 3520 600 3620 600 {lab=p7}
T {N0TA, NP0TA, N0TB, NP0TB: nfin=2, pass gates that override the keeper} 60 560 0 0 0.2 0.2 {}
T {N0KA, NP0KA, N0KB, NP0KB: nfin=1 rvt, hold while closed, weaker than the pass gates} 60 574 0 0 0.2 0.2 {}
T {N0OA, N0OB: nfin=2, drive the next latch and one clkbuf} 60 588 0 0 0.2 0.2 {}
T {NP0OA, NP0OB: nfin=3, p/n 3/2: trips near mid-supply, edges near equal (the rise a little faster)} 60 602 0 0 0.2 0.2 {}
