v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_srlatch: NMOS-only SR latch with auxiliary pull-downs} -260 -420 0 0 0.5 0.5 {}
T {A falling sn pulls lqb down through its inverter and lq up directly; sp does the reverse. q and qb are inverters on lqb and lq.} -260 -360 0 0 0.25 0.25 {}
T {In reset sp and sn are high, the pull-ups and pull-downs are off and the NMOS pair holds the decision on lq and lqb.} -260 -330 0 0 0.25 0.25 {}
T {The next summer's tap pair and its dummy couple its precharge into q; driven outputs keep q and qb on the rails, where a held high side of the latch alone would float above VDD.} -260 -300 0 0 0.25 0.25 {}
C {ipin.sym} -260 70 0 0 {name=p1 lab=sp}
C {ipin.sym} -260 570 0 0 {name=p2 lab=sn}
C {opin.sym} 400 70 0 0 {name=p3 lab=q}
C {opin.sym} 400 570 0 0 {name=p4 lab=qb}
C {lab_pin.sym} 1500 160 0 1 {name=l29 lab=lq}
C {lab_pin.sym} 1500 540 0 1 {name=l30 lab=lqb}
C {iopin.sym} -260 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -260 800 0 1 {name=p6 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=Nspp model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 0 140 0 0 {name=Nspn model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 0 500 0 0 {name=Nsnp model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 0 640 0 0 {name=Nsnn model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 700 100 0 0 {name=Nupq model=pmos_lvt l=20n nfin=5}
C {sym/pfet.sym} 700 480 0 0 {name=Nupqb model=pmos_lvt l=20n nfin=5}
C {sym/nfet.sym} 700 220 0 0 {name=Ndnq model=nmos_lvt l=20n nfin=6}
C {sym/nfet.sym} 700 600 0 0 {name=Ndnqb model=nmos_lvt l=20n nfin=6}
C {sym/nfet.sym} 1100 260 0 0 {name=Nholdq model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1100 640 0 0 {name=Nholdqb model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 300 0 0 0 {name=Nqp model=pmos_lvt l=20n nfin=12}
C {sym/nfet.sym} 300 140 0 0 {name=Nqn model=nmos_lvt l=20n nfin=8}
C {sym/pfet.sym} 300 500 0 0 {name=Nqbp model=pmos_lvt l=20n nfin=12}
C {sym/nfet.sym} 300 640 0 0 {name=Nqbn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 200 70 0 0 {name=l35 lab=spb}
C {lab_pin.sym} 200 570 0 0 {name=l36 lab=snb}
T {compensation} 1060 800 0 0 0.3 0.3 {}
C {capa.sym} 1100 900 0 0 {name=Ccq value="\{0.1e-15*cfac\}" m=1}
N 1100 870 1100 850 {lab=snb}
C {lab_pin.sym} 1100 850 0 0 {name=l37 lab=snb}
N 1100 930 1100 950 {lab=lq}
C {lab_pin.sym} 1100 950 0 0 {name=l38 lab=lq}
C {capa.sym} 1100 1100 0 0 {name=Ccqb value="\{0.1e-15*cfac\}" m=1}
N 1100 1070 1100 1050 {lab=spb}
C {lab_pin.sym} 1100 1050 0 0 {name=l39 lab=spb}
N 1100 1130 1100 1150 {lab=lqb}
C {lab_pin.sym} 1100 1150 0 0 {name=l40 lab=lqb}
T {0.1 fF: a falling snb in reset cancels the rising} 1190 875 0 0 0.2 0.2 {}
T {sn that Nupq's overlap couples into the floating} 1190 889 0 0 0.2 0.2 {}
T {high side (lq rose 56 mV over VDD at ff); a MOS} 1190 903 0 0 0.2 0.2 {}
T {capacitor here left a singular thermal node} 1190 917 0 0 0.2 0.2 {}
T {0.1 fF: as its partner Ccq, for lqb} 1190 1075 0 0 0.2 0.2 {}
T {auxiliary inverters} -40 -110 0 0 0.3 0.3 {}
T {output inverters} 260 -110 0 0 0.3 0.3 {}
T {set and reset} 660 -110 0 0 0.3 0.3 {}
T {hold} 1060 -110 0 0 0.3 0.3 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N -20 0 -40 0 {lab=sp}
N -40 0 -40 70 {lab=sp}
N -40 70 -40 140 {lab=sp}
N -40 140 -20 140 {lab=sp}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 1 {name=l1 lab=vdd}
N 20 170 20 190 {lab=vss}
C {lab_pin.sym} 20 190 1 1 {name=l2 lab=vss}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vdd}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 1 {name=l4 lab=vss}
N 20 530 20 570 {}
N 20 570 20 610 {}
N -20 500 -40 500 {lab=sn}
N -40 500 -40 570 {lab=sn}
N -40 570 -40 640 {lab=sn}
N -40 640 -20 640 {lab=sn}
N 20 470 20 450 {lab=vdd}
C {lab_pin.sym} 20 450 3 1 {name=l5 lab=vdd}
N 20 670 20 690 {lab=vss}
C {lab_pin.sym} 20 690 1 1 {name=l6 lab=vss}
N 20 500 40 500 {lab=vdd}
C {lab_pin.sym} 40 500 0 1 {name=l7 lab=vdd}
N 20 640 40 640 {lab=vss}
C {lab_pin.sym} 40 640 0 1 {name=l8 lab=vss}
N 320 30 320 70 {}
N 320 70 320 110 {}
N 280 0 260 0 {}
N 260 0 260 70 {}
N 260 70 260 140 {}
N 260 140 280 140 {}
N 320 -30 320 -50 {lab=vdd}
C {lab_pin.sym} 320 -50 3 1 {name=l9 lab=vdd}
N 320 170 320 190 {lab=vss}
C {lab_pin.sym} 320 190 1 1 {name=l10 lab=vss}
N 320 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l11 lab=vdd}
N 320 140 340 140 {lab=vss}
C {lab_pin.sym} 340 140 0 1 {name=l12 lab=vss}
N 320 530 320 570 {}
N 320 570 320 610 {}
N 280 500 260 500 {}
N 260 500 260 570 {}
N 260 570 260 640 {}
N 260 640 280 640 {}
N 320 470 320 450 {lab=vdd}
C {lab_pin.sym} 320 450 3 1 {name=l13 lab=vdd}
N 320 670 320 690 {lab=vss}
C {lab_pin.sym} 320 690 1 1 {name=l14 lab=vss}
N 320 500 340 500 {lab=vdd}
C {lab_pin.sym} 340 500 0 1 {name=l15 lab=vdd}
N 320 640 340 640 {lab=vss}
C {lab_pin.sym} 340 640 0 1 {name=l16 lab=vss}
N -260 70 -40 70 {lab=sp}
N -260 570 -40 570 {lab=sn}
N 20 70 200 70 {}
N 200 70 200 260 {}
N 200 260 640 260 {}
N 640 260 640 220 {}
N 640 220 680 220 {}
N 20 570 200 570 {}
N 200 570 200 740 {}
N 200 740 640 740 {}
N 640 740 640 600 {}
N 640 600 680 600 {}
N 720 130 720 160 {lab=lq}
N 720 160 720 190 {lab=lq}
N 720 510 720 540 {lab=lqb}
N 720 540 720 570 {lab=lqb}
N 720 160 1000 160 {lab=lq}
N 1000 160 1120 160 {lab=lq}
N 1120 160 1500 160 {lab=lq}
N 720 540 1040 540 {lab=lqb}
N 1040 540 1120 540 {lab=lqb}
N 1120 540 1500 540 {lab=lqb}
N 720 70 720 50 {lab=vdd}
C {lab_pin.sym} 720 50 3 1 {name=l17 lab=vdd}
N 720 100 740 100 {lab=vdd}
C {lab_pin.sym} 740 100 0 1 {name=l18 lab=vdd}
N 720 450 720 430 {lab=vdd}
C {lab_pin.sym} 720 430 3 1 {name=l19 lab=vdd}
N 720 480 740 480 {lab=vdd}
C {lab_pin.sym} 740 480 0 1 {name=l20 lab=vdd}
N 720 250 720 270 {lab=vss}
C {lab_pin.sym} 720 270 1 1 {name=l21 lab=vss}
N 720 220 740 220 {lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l22 lab=vss}
N 720 630 720 650 {lab=vss}
C {lab_pin.sym} 720 650 1 1 {name=l23 lab=vss}
N 720 600 740 600 {lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l24 lab=vss}
N 1120 290 1120 310 {lab=vss}
C {lab_pin.sym} 1120 310 1 1 {name=l25 lab=vss}
N 1120 260 1140 260 {lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l26 lab=vss}
N 1120 670 1120 690 {lab=vss}
C {lab_pin.sym} 1120 690 1 1 {name=l27 lab=vss}
N 1120 640 1140 640 {lab=vss}
C {lab_pin.sym} 1140 640 0 1 {name=l28 lab=vss}
N 1120 160 1120 230 {lab=lq}
N 1120 540 1120 610 {lab=lqb}
N 1040 540 1040 260 {lab=lqb}
N 1040 260 1080 260 {lab=lqb}
N 1000 160 1000 640 {lab=lq}
N 1000 640 1080 640 {lab=lq}
N 680 480 660 480 {lab=sp}
C {lab_pin.sym} 660 480 0 0 {name=l31 lab=sp}
N 680 100 660 100 {lab=sn}
C {lab_pin.sym} 660 100 0 0 {name=l32 lab=sn}
N 260 70 240 70 {lab=lqb}
C {lab_pin.sym} 240 70 0 0 {name=l33 lab=lqb}
N 260 570 240 570 {lab=lq}
C {lab_pin.sym} 240 570 0 0 {name=l34 lab=lq}
N 320 70 400 70 {lab=q}
N 320 570 400 570 {lab=qb}
T {nfin=3 p, 2 n: switches a little above mid-supply,} 90 -25 0 0 0.2 0.2 {}
T {so the pull-down starts early on a falling sp} 90 -11 0 0 0.2 0.2 {}
T {nfin=2: as its partner Nspp} 90 115 0 0 0.2 0.2 {}
T {nfin=3: as its partner Nspp} 90 475 0 0 0.2 0.2 {}
T {nfin=2: as its partner Nspp} 90 615 0 0 0.2 0.2 {}
T {nfin=5: pulls up the 20-fin output inverter gate;} 790 55 0 0 0.2 0.2 {}
T {fan-out 3, for clock to settled q within 50 ps (ss)} 790 69 0 0 0.2 0.2 {}
T {nfin=5: as its partner Nupq} 790 435 0 0 0.2 0.2 {}
T {nfin=6: auxiliary pull-down,} 790 225 0 0 0.2 0.2 {}
T {beats the hold pair} 790 239 0 0 0.2 0.2 {}
T {nfin=6: as its partner Ndnq} 790 605 0 0 0.2 0.2 {}
T {nfin=1: keeps the low side through} 1190 235 0 0 0.2 0.2 {}
T {reset, weak enough to overturn} 1190 249 0 0 0.2 0.2 {}
T {nfin=1: as its partner Nholdq} 1190 615 0 0 0.2 0.2 {}
T {nfin=12: drives q into the next tap pair,} 390 -25 0 0 0.2 0.2 {}
T {its dummy, the retiming flip-flop and} 390 -11 0 0 0.2 0.2 {}
T {the wire; p/n 12/8 for equal edges} 390 3 0 0 0.2 0.2 {}
T {nfin=8: the falling edge of q, faster} 390 115 0 0 0.2 0.2 {}
T {than the latch's own pull-down} 390 129 0 0 0.2 0.2 {}
T {nfin=12: as its partner Nqp} 390 475 0 0 0.2 0.2 {}
T {nfin=8: as its partner Nqn} 390 615 0 0 0.2 0.2 {}
