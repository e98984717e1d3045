v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_regen: clocked CMOS regeneration pair behind transmission gates} -300 -420 0 0 0.5 0.5 {}
T {sp and sn follow op and on through transmission gates until ckd rises, two gate delays after ck, when the summer has evaluated.} -300 -360 0 0 0.25 0.25 {}
T {The NMOS halves open one stage earlier, at ckdb; the PMOS halves carry op - on at the summer's 0.4 to 0.6 V common mode until ckd, so sp - sn is op - on at that instant.} -300 -330 0 0 0.25 0.25 {}
T {Then the gates open and the cross-coupled pair regenerates on its own light nodes; its PMOS pair restores the common mode.} -300 -300 0 0 0.25 0.25 {}
C {ipin.sym} -300 60 0 0 {name=p1 lab=op}
C {ipin.sym} -300 640 0 0 {name=p2 lab=on}
C {ipin.sym} -300 1060 0 0 {name=p3 lab=ck}
C {opin.sym} 1300 60 0 1 {name=p5 lab=sp}
C {opin.sym} 1300 640 0 1 {name=p6 lab=sn}
C {iopin.sym} -300 -200 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 1580 0 1 {name=p8 lab=vss}
C {sym/pfet.sym} 600 1380 0 0 {name=Nckdp model=pmos_lvt l=20n nfin=6}
C {sym/nfet.sym} 600 1500 0 0 {name=Nckdn model=nmos_lvt l=20n nfin=4}
C {sym/pfet.sym} 0 1000 0 0 {name=Nckdbp model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 0 1120 0 0 {name=Nckdbn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 100 140 3 0 {name=Nisop model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 100 -20 1 0 {name=Nisnp model=nmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 100 720 3 0 {name=Nison model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 100 560 1 0 {name=Nisnn model=nmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 300 -60 0 0 {name=Nrstp model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 300 520 0 0 {name=Nrstn model=pmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 600 200 0 0 {name=Nxpp model=pmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 900 200 0 0 {name=Nxpn model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 600 340 0 0 {name=Nxnp model=nmos_lvt l=20n nfin=6}
C {sym/nfet.sym} 900 340 0 0 {name=Nxnn model=nmos_lvt l=20n nfin=6}
C {sym/nfet.sym} 750 480 0 0 {name=Ntail model=nmos_lvt l=20n nfin=10}
T {regeneration clocks: ckdb and ckd from ck alone, one and two stages} -40 860 0 0 0.3 0.3 {}
N 20 1030 20 1060 {}
N 20 1060 20 1090 {}
N -20 1000 -40 1000 {lab=ck}
N -40 1000 -40 1060 {lab=ck}
N -40 1060 -40 1120 {lab=ck}
N -40 1120 -20 1120 {lab=ck}
N 20 970 20 950 {lab=vdd}
C {lab_pin.sym} 20 950 3 1 {name=l1 lab=vdd}
N 20 1150 20 1170 {lab=vss}
C {lab_pin.sym} 20 1170 1 1 {name=l2 lab=vss}
N 20 1000 40 1000 {lab=vdd}
C {lab_pin.sym} 40 1000 0 1 {name=l3 lab=vdd}
N 20 1120 40 1120 {lab=vss}
C {lab_pin.sym} 40 1120 0 1 {name=l4 lab=vss}
N -40 1060 -80 1060 {lab=ck}
C {lab_pin.sym} -80 1060 0 0 {name=l5 lab=ck}
N 620 1410 620 1440 {lab=ckd}
N 620 1440 620 1470 {lab=ckd}
N 580 1380 560 1380 {}
N 560 1380 560 1440 {}
N 560 1440 560 1500 {}
N 560 1500 580 1500 {}
N 620 1350 620 1330 {lab=vdd}
C {lab_pin.sym} 620 1330 3 1 {name=l24 lab=vdd}
N 620 1530 620 1550 {lab=vss}
C {lab_pin.sym} 620 1550 1 1 {name=l25 lab=vss}
N 620 1380 640 1380 {lab=vdd}
C {lab_pin.sym} 640 1380 0 1 {name=l26 lab=vdd}
N 620 1500 640 1500 {lab=vss}
C {lab_pin.sym} 640 1500 0 1 {name=l27 lab=vss}
N 620 1440 720 1440 {lab=ckd}
C {lab_pin.sym} 720 1440 0 1 {name=l28 lab=ckd}
T {isolation and reset} 0 -200 0 0 0.3 0.3 {}
N 70 0 70 120 {lab=op}
N 130 0 130 120 {lab=sp}
N -300 60 70 60 {lab=op}
N 100 0 100 20 {lab=vss}
C {lab_pin.sym} 100 20 1 1 {name=l29 lab=vss}
N 100 120 100 100 {lab=vdd}
C {lab_pin.sym} 100 100 3 1 {name=l30 lab=vdd}
N 100 -40 100 -50 {lab=ckdb}
C {lab_pin.sym} 100 -50 3 1 {name=l31 lab=ckdb}
N 100 160 100 170 {lab=ckd}
C {lab_pin.sym} 100 170 1 1 {name=l32 lab=ckd}
N 70 580 70 700 {lab=on}
N 130 580 130 700 {lab=sn}
N -300 640 70 640 {lab=on}
N 100 580 100 600 {lab=vss}
C {lab_pin.sym} 100 600 1 1 {name=l33 lab=vss}
N 100 700 100 680 {lab=vdd}
C {lab_pin.sym} 100 680 3 1 {name=l34 lab=vdd}
N 100 540 100 530 {lab=ckdb}
C {lab_pin.sym} 100 530 3 1 {name=l35 lab=ckdb}
N 100 740 100 750 {lab=ckd}
C {lab_pin.sym} 100 750 1 1 {name=l36 lab=ckd}
N 130 60 320 60 {lab=sp}
N 320 60 700 60 {lab=sp}
N 700 60 860 60 {lab=sp}
N 860 60 1300 60 {lab=sp}
N 130 640 320 640 {lab=sn}
N 320 640 560 640 {lab=sn}
N 560 640 1000 640 {lab=sn}
N 1000 640 1300 640 {lab=sn}
N 320 -30 320 60 {lab=sp}
N 320 550 320 640 {lab=sn}
N 320 -90 320 -110 {lab=vdd}
C {lab_pin.sym} 320 -110 3 1 {name=l37 lab=vdd}
N 320 -60 340 -60 {lab=vdd}
C {lab_pin.sym} 340 -60 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l39 lab=ck}
N 320 490 320 470 {lab=vdd}
C {lab_pin.sym} 320 470 3 1 {name=l40 lab=vdd}
N 320 520 340 520 {lab=vdd}
C {lab_pin.sym} 340 520 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 520 0 0 {name=l42 lab=ck}
T {cross-coupled pair, its tail off during tracking} 560 100 0 0 0.3 0.3 {}
N 620 230 620 270 {lab=sp}
N 620 270 620 310 {lab=sp}
N 920 230 920 270 {lab=sn}
N 920 270 920 310 {lab=sn}
N 580 200 560 200 {lab=sn}
N 560 200 560 340 {lab=sn}
N 560 340 580 340 {lab=sn}
N 880 200 860 200 {lab=sp}
N 860 200 860 340 {lab=sp}
N 860 340 880 340 {lab=sp}
N 620 250 700 250 {lab=sp}
N 700 250 700 60 {lab=sp}
N 920 270 1000 270 {lab=sn}
N 1000 270 1000 640 {lab=sn}
N 560 340 560 640 {lab=sn}
N 860 60 860 200 {lab=sp}
N 620 370 620 400 {}
N 620 400 770 400 {}
N 770 400 920 400 {}
N 920 400 920 370 {}
N 770 450 770 400 {}
N 620 170 620 150 {lab=vdd}
C {lab_pin.sym} 620 150 3 1 {name=l43 lab=vdd}
N 620 200 640 200 {lab=vdd}
C {lab_pin.sym} 640 200 0 1 {name=l44 lab=vdd}
N 920 170 920 150 {lab=vdd}
C {lab_pin.sym} 920 150 3 1 {name=l45 lab=vdd}
N 920 200 940 200 {lab=vdd}
C {lab_pin.sym} 940 200 0 1 {name=l46 lab=vdd}
N 620 340 640 340 {lab=vss}
C {lab_pin.sym} 640 340 0 1 {name=l47 lab=vss}
N 920 340 940 340 {lab=vss}
C {lab_pin.sym} 940 340 0 1 {name=l48 lab=vss}
N 770 480 790 480 {lab=vss}
C {lab_pin.sym} 790 480 0 1 {name=l49 lab=vss}
N 770 510 770 530 {lab=vss}
C {lab_pin.sym} 770 530 1 1 {name=l50 lab=vss}
C {lab_pin.sym} 730 480 0 0 {name=l51 lab=ckd}
N 20 1060 120 1060 {lab=ckdb}
C {lab_pin.sym} 120 1060 0 1 {name=l14 lab=ckdb}
N 560 1440 520 1440 {lab=ckdb}
C {lab_pin.sym} 520 1440 0 0 {name=l19 lab=ckdb}
T {nfin=1: a slow first stage puts ckd} 90 975 0 0 0.2 0.2 {}
T {15 ps (tt) to 19 ps (ss) after ck} 90 989 0 0 0.2 0.2 {}
T {nfin=1: as its partner Nckdbp} 90 1095 0 0 0.2 0.2 {}
T {nfin=6: sharp ckd edge on} 690 1355 0 0 0.2 0.2 {}
T {the tail and the gates} 690 1369 0 0 0.2 0.2 {}
T {nfin=4: the falling edge, when the} 690 1475 0 0 0.2 0.2 {}
T {tail turns off, is not timed} 690 1489 0 0 0.2 0.2 {}
T {nfin=3 slvt: carries op - on} 40 195 0 0 0.2 0.2 {}
T {while it is near vdd} 40 209 0 0 0.2 0.2 {}
T {nfin=2 slvt: carries it at the 0.3 to 0.45 V} 40 -130 0 0 0.2 0.2 {}
T {common mode, where the PMOS alone lagged} 40 -116 0 0 0.2 0.2 {}
T {by 50-70 mV; 3 fins cost 0.07 of gain at ss} 40 -102 0 0 0.2 0.2 {}
T {nfin=3: as its partner Nisop} 40 775 0 0 0.2 0.2 {}
T {nfin=2: as its partner Nisnp} 40 480 0 0 0.2 0.2 {}
T {nfin=1: returns sp to vdd} 390 -85 0 0 0.2 0.2 {}
T {at the start of reset} 390 -71 0 0 0.2 0.2 {}
T {nfin=1: as its partner Nrstp} 390 495 0 0 0.2 0.2 {}
T {nfin=3: restores the common mode} 380 170 0 0 0.2 0.2 {}
T {and the winning side to vdd} 380 184 0 0 0.2 0.2 {}
T {nfin=3: as its partner Nxpp} 1030 175 0 0 0.2 0.2 {}
T {nfin=6: regeneration gain; its offset} 380 350 0 0 0.2 0.2 {}
T {divides by the summer gain} 380 364 0 0 0.2 0.2 {}
T {nfin=6: as its partner Nxnp} 1030 315 0 0 0.2 0.2 {}
T {nfin=10: full gate drive, near} 840 455 0 0 0.2 0.2 {}
T {the pair's 6 + 6, so its drop is} 840 469 0 0 0.2 0.2 {}
T {a small part of the pair's 0.3} 840 483 0 0 0.2 0.2 {}
T {to 0.45 V of gate voltage} 840 497 0 0 0.2 0.2 {}
