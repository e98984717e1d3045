v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_regen: clocked CMOS regeneration pair behind transmission gates} -400 -300 0 0 0.4 0.4 {}
T {sp and sn follow op and on through transmission gates until ckd rises, three gate delays after ck, when the summer has evaluated.} -400 -260 0 0 0.25 0.25 {}
T {The gates pass the summer's low common mode (0.3 to 0.45 V) as well as vdd, so sp - sn is op - on at that instant.} -400 -230 0 0 0.25 0.25 {}
T {Then the gates open and the cross-coupled pair regenerates on its own light nodes; its PMOS pair restores the common mode.} -400 -200 0 0 0.25 0.25 {}
C {ipin.sym} -400 20 0 1 {name=p1 lab=op}
C {ipin.sym} -400 60 0 1 {name=p2 lab=on}
C {ipin.sym} -400 100 0 1 {name=p3 lab=ck}
C {ipin.sym} -400 140 0 1 {name=p4 lab=ckb}
C {opin.sym} -400 180 0 0 {name=p5 lab=sp}
C {opin.sym} -400 220 0 0 {name=p6 lab=sn}
C {iopin.sym} -400 260 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 300 0 1 {name=p8 lab=vss}
T {regeneration clock} -40 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 0 0 0 {name=Ndly1p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=2: the three stages put ckd 15 ps (tt) to 19 ps (ss) after ck} -40 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=Ndly1n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {nfin=2: as its partner} -40 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 400 0 0 {name=Ndly2p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=d2}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {nfin=2: as its partner} -40 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 600 0 0 {name=Ndly2n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=d2}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {nfin=2: as its partner} -40 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 800 0 0 {name=Ndly3p model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=ckd}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {nfin=6: sharp ckd edge on the tail and the gates} -40 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1000 0 0 {name=Ndly3n model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=ckd}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {nfin=6: as its partner} -40 1045 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1200 0 0 {name=Ndly4p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l501 lab=e1}
C {lab_pin.sym} -20 1200 0 0 {name=l502 lab=ck}
C {lab_pin.sym} 20 1230 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l504 lab=vdd}
T {nfin=2: ckdb from ck through three matched stages, so both halves of each gate open together} -40 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1400 0 0 {name=Ndly4n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l505 lab=e1}
C {lab_pin.sym} -20 1400 0 0 {name=l506 lab=ck}
C {lab_pin.sym} 20 1430 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l508 lab=vss}
T {nfin=2: as its partner} -40 1445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1600 0 0 {name=Ndly5p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l509 lab=e2}
C {lab_pin.sym} -20 1600 0 0 {name=l510 lab=e1}
C {lab_pin.sym} 20 1630 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l512 lab=vdd}
T {nfin=2: as its partner} -40 1645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1800 0 0 {name=Ndly5n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 1 {name=l513 lab=e2}
C {lab_pin.sym} -20 1800 0 0 {name=l514 lab=e1}
C {lab_pin.sym} 20 1830 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l516 lab=vss}
T {nfin=2: as its partner} -40 1845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 2000 0 0 {name=Ndly6p model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1970 0 1 {name=l517 lab=ckdb}
C {lab_pin.sym} -20 2000 0 0 {name=l518 lab=e2}
C {lab_pin.sym} 20 2030 0 1 {name=l519 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l520 lab=vdd}
T {nfin=3: drives only the two NMOS gate halves} -40 2045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2200 0 0 {name=Ndly6n model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 2170 0 1 {name=l521 lab=ckdb}
C {lab_pin.sym} -20 2200 0 0 {name=l522 lab=e2}
C {lab_pin.sym} 20 2230 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l524 lab=vss}
T {nfin=3: as its partner} -40 2245 0 0 0.2 0.2 {}
T {isolation and reset} 860 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 900 0 0 0 {name=Nisop model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=sp}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=ckd}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=op}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vdd}
T {nfin=3 slvt: carries op - on while it is near vdd} 860 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 200 0 0 {name=Nisnp model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=ckdb}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=op}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=vss}
T {nfin=2 slvt: carries it at the 0.3 to 0.45 V common mode, where the PMOS alone lagged by 50-70 mV; 3 fins cost 0.07 of gain at ss} 860 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 400 0 0 {name=Nison model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 920 370 0 1 {name=l41 lab=sn}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=ckd}
C {lab_pin.sym} 920 430 0 1 {name=l43 lab=on}
C {lab_pin.sym} 920 400 0 1 {name=l44 lab=vdd}
T {nfin=3: as its partner} 860 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 600 0 0 {name=Nisnn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 920 570 0 1 {name=l45 lab=sn}
C {lab_pin.sym} 880 600 0 0 {name=l46 lab=ckdb}
C {lab_pin.sym} 920 630 0 1 {name=l47 lab=on}
C {lab_pin.sym} 920 600 0 1 {name=l48 lab=vss}
T {nfin=2: as its partner} 860 645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 800 0 0 {name=Nrstp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 770 0 1 {name=l49 lab=sp}
C {lab_pin.sym} 880 800 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 920 830 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l52 lab=vdd}
T {nfin=1: returns sp to vdd at the start of reset} 860 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 1000 0 0 {name=Nrstn model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 970 0 1 {name=l53 lab=sn}
C {lab_pin.sym} 880 1000 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 920 1030 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 920 1000 0 1 {name=l56 lab=vdd}
T {nfin=1: as its partner} 860 1045 0 0 0.2 0.2 {}
T {cross-coupled pair} 1760 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1800 0 0 0 {name=Nxpp model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=sn}
C {lab_pin.sym} 1820 30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=vdd}
T {nfin=3: restores the common mode and the winning side to vdd} 1760 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 200 0 0 {name=Nxpn model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 170 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 1780 200 0 0 {name=l62 lab=sp}
C {lab_pin.sym} 1820 230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l64 lab=vdd}
T {nfin=3: as its partner} 1760 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 400 0 0 {name=Nxnp model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 370 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 1780 400 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 1820 430 0 1 {name=l67 lab=lt}
C {lab_pin.sym} 1820 400 0 1 {name=l68 lab=vss}
T {nfin=6: regeneration gain; its offset divides by the summer gain} 1760 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 600 0 0 {name=Nxnn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 570 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=sp}
C {lab_pin.sym} 1820 630 0 1 {name=l71 lab=lt}
C {lab_pin.sym} 1820 600 0 1 {name=l72 lab=vss}
T {nfin=6: as its partner} 1760 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 800 0 0 {name=Ntail model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1820 770 0 1 {name=l73 lab=lt}
C {lab_pin.sym} 1780 800 0 0 {name=l74 lab=ckd}
C {lab_pin.sym} 1820 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l76 lab=vss}
T {nfin=10: tail, off during tracking} 1760 845 0 0 0.2 0.2 {}
