v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_summer: charge-steering summer with one DFE tap and offset trim} -300 -760 0 0 0.5 0.5 {}
T {op and on precharge to vdd while ck is low and Ct discharges; on the rising ck the pair steers charge into Ct.} -300 -700 0 0 0.25 0.25 {}
T {The regeneration pair's transmission gates open 15 ps (tt) to 19 ps (ss) after ck, where the gain is 4.3 (ss).} -300 -670 0 0 0.25 0.25 {}
T {Trim: each bit kicks op down and on up (bit = 1) or the reverse through equal capacitors, so the common mode is untouched.} -300 -640 0 0 0.25 0.25 {}
T {Tap: dp high draws the selected tail charge from op, which raises the threshold of in.} -300 -610 0 0 0.25 0.25 {}
T {The tap pair's tail is never reset: only the selected capacitors are emptied, so code 0 draws nothing and code 1 is one step.} -300 -580 0 0 0.25 0.25 {}
T {The cross-connected dummy pair keeps the floating tail of code 0 from loading one side only.} -300 -550 0 0 0.25 0.25 {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=in}
C {ipin.sym} -300 900 0 0 {name=p2 lab=ref}
C {ipin.sym} -300 1200 0 0 {name=p3 lab=cal}
C {ipin.sym} -300 1240 0 0 {name=p4 lab=ck}
C {ipin.sym} -300 1280 0 0 {name=p5 lab=ckb}
C {ipin.sym} -300 1500 0 0 {name=p6 lab=dp}
C {ipin.sym} -300 1540 0 0 {name=p7 lab=dn}
C {ipin.sym} -300 1600 0 0 {name=p8 lab=tap0}
C {ipin.sym} -300 1640 0 0 {name=p9 lab=tap1}
C {ipin.sym} -300 1680 0 0 {name=p10 lab=tap2}
C {ipin.sym} -300 1720 0 0 {name=p11 lab=tap3}
C {ipin.sym} -300 1780 0 0 {name=p12 lab=trim0}
C {ipin.sym} -300 1820 0 0 {name=p13 lab=trim1}
C {ipin.sym} -300 1860 0 0 {name=p14 lab=trim2}
C {ipin.sym} -300 1900 0 0 {name=p15 lab=trim3}
C {ipin.sym} -300 1940 0 0 {name=p16 lab=trim4}
C {ipin.sym} -300 1980 0 0 {name=p17 lab=trim5}
C {opin.sym} 10000 -60 0 1 {name=p18 lab=op}
C {opin.sym} 10000 -100 0 1 {name=p19 lab=on}
C {iopin.sym} -300 -400 0 1 {name=p20 lab=vdd}
C {iopin.sym} -300 2100 0 1 {name=p21 lab=vss}
T {input switches} 0 -200 0 0 0.3 0.3 {}
C {sym/pfet.sym} -40 1160 0 0 {name=Ncalp model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} -40 1280 0 0 {name=Ncaln model=nmos_lvt l=20n nfin=1}
N -20 1190 -20 1220 {lab=calb}
N -20 1220 -20 1250 {lab=calb}
N -60 1160 -80 1160 {lab=cal}
N -80 1160 -80 1220 {lab=cal}
N -80 1220 -80 1280 {lab=cal}
N -80 1280 -60 1280 {lab=cal}
N -20 1130 -20 1110 {lab=vdd}
C {lab_pin.sym} -20 1110 3 1 {name=l1 lab=vdd}
N -20 1310 -20 1330 {lab=vss}
C {lab_pin.sym} -20 1330 1 1 {name=l2 lab=vss}
N -20 1160 0 1160 {lab=vdd}
C {lab_pin.sym} 0 1160 0 1 {name=l3 lab=vdd}
N -20 1280 0 1280 {lab=vss}
C {lab_pin.sym} 0 1280 0 1 {name=l4 lab=vss}
N -80 1220 -110 1220 {lab=cal}
C {lab_pin.sym} -110 1220 0 0 {name=l5 lab=cal}
N -20 1220 40 1220 {lab=calb}
C {lab_pin.sym} 40 1220 0 1 {name=l6 lab=calb}
C {sym/nfet.sym} 200 20 1 0 {name=Npassn model=nmos_slvt l=20n nfin=16}
C {sym/pfet.sym} 200 180 3 0 {name=Npassp model=pmos_slvt l=20n nfin=16}
N 170 40 170 160 {lab=in}
N 230 40 230 160 {lab=gin}
N 200 40 200 60 {lab=vss}
C {lab_pin.sym} 200 60 0 1 {name=l7 lab=vss}
N 200 160 200 140 {lab=vdd}
C {lab_pin.sym} 200 140 0 1 {name=l8 lab=vdd}
N 200 0 200 -10 {lab=calb}
C {lab_pin.sym} 200 -10 3 1 {name=l9 lab=calb}
N 200 200 200 210 {lab=cal}
C {lab_pin.sym} 200 210 1 1 {name=l10 lab=cal}
C {sym/nfet.sym} 500 260 1 0 {name=Nshuntn model=nmos_slvt l=20n nfin=16}
C {sym/pfet.sym} 500 420 3 0 {name=Nshuntp model=pmos_slvt l=20n nfin=16}
N 470 280 470 400 {lab=ref}
N 530 280 530 400 {lab=gin}
N 500 280 500 300 {lab=vss}
C {lab_pin.sym} 500 300 0 1 {name=l11 lab=vss}
N 500 400 500 380 {lab=vdd}
C {lab_pin.sym} 500 380 0 1 {name=l12 lab=vdd}
N 500 240 500 230 {lab=cal}
C {lab_pin.sym} 500 230 3 1 {name=l13 lab=cal}
N 500 440 500 450 {lab=calb}
C {lab_pin.sym} 500 450 1 1 {name=l14 lab=calb}
C {sym/nfet.sym} 200 820 1 0 {name=Ndummyn model=nmos_slvt l=20n nfin=16}
C {sym/pfet.sym} 200 980 3 0 {name=Ndummyp model=pmos_slvt l=20n nfin=16}
N 170 840 170 960 {lab=ref}
N 230 840 230 960 {lab=gref}
N 200 840 200 860 {lab=vss}
C {lab_pin.sym} 200 860 0 1 {name=l15 lab=vss}
N 200 960 200 940 {lab=vdd}
C {lab_pin.sym} 200 940 0 1 {name=l16 lab=vdd}
N 200 800 200 790 {lab=vdd}
C {lab_pin.sym} 200 790 3 1 {name=l17 lab=vdd}
N 200 1000 200 1010 {lab=vss}
C {lab_pin.sym} 200 1010 1 1 {name=l18 lab=vss}
C {sym/nfet.sym} 500 580 1 0 {name=Ndshuntn model=nmos_slvt l=20n nfin=16}
C {sym/pfet.sym} 500 740 3 0 {name=Ndshuntp model=pmos_slvt l=20n nfin=16}
N 470 600 470 720 {lab=ref}
N 530 600 530 720 {lab=gref}
N 500 600 500 620 {lab=vss}
C {lab_pin.sym} 500 620 0 1 {name=l19 lab=vss}
N 500 720 500 700 {lab=vdd}
C {lab_pin.sym} 500 700 0 1 {name=l20 lab=vdd}
N 500 560 500 550 {lab=vss}
C {lab_pin.sym} 500 550 3 1 {name=l21 lab=vss}
N 500 760 500 770 {lab=vdd}
C {lab_pin.sym} 500 770 1 1 {name=l22 lab=vdd}
N -300 100 170 100 {lab=in}
N 230 100 600 100 {lab=gin}
N 600 100 980 100 {lab=gin}
C {lab_wire.sym} 780 100 0 0 {name=l23 lab=gin}
N 600 100 600 340 {lab=gin}
N 600 340 530 340 {lab=gin}
N -300 900 100 900 {lab=ref}
N 100 900 170 900 {lab=ref}
N 100 900 100 500 {lab=ref}
N 100 500 400 500 {lab=ref}
N 400 500 400 660 {lab=ref}
N 400 660 470 660 {lab=ref}
N 400 500 400 340 {lab=ref}
N 400 340 470 340 {lab=ref}
N 230 900 600 900 {lab=gref}
N 600 900 1400 900 {lab=gref}
C {lab_wire.sym} 780 900 0 0 {name=l24 lab=gref}
N 530 660 600 660 {lab=gref}
N 600 660 600 900 {lab=gref}
T {precharge, pair and tail} 960 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1260 -200 0 0 {name=Nprep model=pmos_lvt l=20n nfin=8}
C {sym/pfet.sym} 1000 -200 0 0 {name=Npren model=pmos_lvt l=20n nfin=8}
C {sym/nfet.sym} 1000 100 0 0 {name=Nin model=nmos_rvt l=20n nfin=48}
C {sym/nfet.sym} 1300 100 0 1 {name=Nref model=nmos_rvt l=20n nfin=48}
C {sym/nfet.sym} 1150 240 0 0 {name=Neval model=nmos_lvt l=20n nfin=48}
C {sym/nfet.sym} 1150 360 0 0 {name=Nclear model=nmos_lvt l=20n nfin=8}
C {capa.sym} 1060 330 0 0 {name=Ctail value="\{10e-15*cfac\}" m=1}
N 1280 -230 1280 -250 {lab=vdd}
C {lab_pin.sym} 1280 -250 3 1 {name=l25 lab=vdd}
N 1280 -200 1300 -200 {lab=vdd}
C {lab_pin.sym} 1300 -200 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1240 -200 0 0 {name=l27 lab=ck}
N 1020 -230 1020 -250 {lab=vdd}
C {lab_pin.sym} 1020 -250 3 1 {name=l28 lab=vdd}
N 1020 -200 1040 -200 {lab=vdd}
C {lab_pin.sym} 1040 -200 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=ck}
N 1020 -170 1020 -100 {lab=on}
N 1020 -100 1020 70 {lab=on}
N 1280 -170 1280 -60 {lab=op}
N 1280 -60 1280 70 {lab=op}
N 1280 -60 1700 -60 {lab=op}
N 1020 -100 1100 -100 {lab=on}
N 1100 -100 1100 -320 {lab=on}
N 1100 -320 1500 -320 {lab=on}
N 1500 -320 1500 -100 {lab=on}
N 1020 130 1020 160 {}
N 1020 160 1170 160 {}
N 1170 160 1280 160 {}
N 1280 160 1280 130 {}
N 1170 210 1170 160 {}
N 1170 270 1170 300 {lab=tail}
N 1170 300 1170 330 {lab=tail}
N 1060 300 1170 300 {lab=tail}
C {lab_wire.sym} 1120 300 0 0 {name=l31 lab=tail}
N 1060 360 1060 380 {lab=vss}
C {lab_pin.sym} 1060 380 1 1 {name=l32 lab=vss}
N 1170 390 1170 410 {lab=vss}
C {lab_pin.sym} 1170 410 1 1 {name=l33 lab=vss}
N 1020 100 1040 100 {lab=vss}
C {lab_pin.sym} 1040 100 0 1 {name=l34 lab=vss}
N 1280 100 1260 100 {lab=vss}
C {lab_pin.sym} 1260 100 0 0 {name=l35 lab=vss}
N 1170 240 1190 240 {lab=vss}
C {lab_pin.sym} 1190 240 0 1 {name=l36 lab=vss}
N 1170 360 1190 360 {lab=vss}
C {lab_pin.sym} 1190 360 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1130 240 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1130 360 0 0 {name=l39 lab=ckb}
N 1400 900 1400 100 {lab=gref}
N 1400 100 1320 100 {lab=gref}
T {DFE tap} 1660 -420 0 0 0.3 0.3 {}
C {sym/nfet.sym} 1700 100 0 0 {name=Ntapp model=nmos_lvt l=20n nfin=6}
C {sym/nfet.sym} 1900 100 0 0 {name=Ntapn model=nmos_lvt l=20n nfin=6}
N 1720 70 1720 -60 {lab=op}
N 1920 70 1920 -100 {lab=on}
N 1720 130 1720 180 {}
N 1720 180 1920 180 {}
N 1920 180 1920 130 {}
N 1720 100 1740 100 {lab=vss}
C {lab_pin.sym} 1740 100 0 1 {name=l40 lab=vss}
N 1920 100 1940 100 {lab=vss}
C {lab_pin.sym} 1940 100 0 1 {name=l41 lab=vss}
N -300 1500 1640 1500 {lab=dp}
N 1640 1500 1640 100 {lab=dp}
N 1640 100 1680 100 {lab=dp}
N -300 1540 1860 1540 {lab=dn}
N 1860 1540 1860 100 {lab=dn}
N 1860 100 1880 100 {lab=dn}
C {sym/nfet.sym} 2100 300 0 0 {name=Nsel0 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2100 420 0 0 {name=Nevl0 model=nmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 2100 540 0 0 {name=Nclr0 model=nmos_lvt l=20n nfin=1}
C {capa.sym} 2220 510 0 0 {name=Ctap0 value="\{0.07e-15*cfac\}" m=1}
N 2120 270 2120 180 {}
N 2120 330 2120 390 {}
N 2120 450 2120 480 {}
N 2120 480 2120 510 {}
N 2120 480 2220 480 {}
N 2220 540 2220 560 {lab=vss}
C {lab_pin.sym} 2220 560 1 1 {name=l42 lab=vss}
N 2120 570 2120 590 {lab=vss}
C {lab_pin.sym} 2120 590 1 1 {name=l43 lab=vss}
N 2120 300 2140 300 {lab=vss}
C {lab_pin.sym} 2140 300 0 1 {name=l44 lab=vss}
N 2120 420 2140 420 {lab=vss}
C {lab_pin.sym} 2140 420 0 1 {name=l45 lab=vss}
N 2120 540 2140 540 {lab=vss}
C {lab_pin.sym} 2140 540 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2080 300 0 0 {name=l47 lab=tap0}
C {lab_pin.sym} 2080 420 0 0 {name=l48 lab=ck}
C {lab_pin.sym} 2080 540 0 0 {name=l49 lab=ckb}
C {sym/nfet.sym} 2400 300 0 0 {name=Nsel1 model=nmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2400 420 0 0 {name=Nevl1 model=nmos_lvt l=20n nfin=2}
C {sym/nfet.sym} 2400 540 0 0 {name=Nclr1 model=nmos_lvt l=20n nfin=2}
C {capa.sym} 2520 510 0 0 {name=Ctap1 value="\{0.31e-15*cfac\}" m=1}
N 2420 270 2420 180 {}
N 2420 330 2420 390 {}
N 2420 450 2420 480 {}
N 2420 480 2420 510 {}
N 2420 480 2520 480 {}
N 2520 540 2520 560 {lab=vss}
C {lab_pin.sym} 2520 560 1 1 {name=l50 lab=vss}
N 2420 570 2420 590 {lab=vss}
C {lab_pin.sym} 2420 590 1 1 {name=l51 lab=vss}
N 2420 300 2440 300 {lab=vss}
C {lab_pin.sym} 2440 300 0 1 {name=l52 lab=vss}
N 2420 420 2440 420 {lab=vss}
C {lab_pin.sym} 2440 420 0 1 {name=l53 lab=vss}
N 2420 540 2440 540 {lab=vss}
C {lab_pin.sym} 2440 540 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l55 lab=tap1}
C {lab_pin.sym} 2380 420 0 0 {name=l56 lab=ck}
C {lab_pin.sym} 2380 540 0 0 {name=l57 lab=ckb}
C {sym/nfet.sym} 2700 300 0 0 {name=Nsel2 model=nmos_lvt l=20n nfin=4}
C {sym/nfet.sym} 2700 420 0 0 {name=Nevl2 model=nmos_lvt l=20n nfin=4}
C {sym/nfet.sym} 2700 540 0 0 {name=Nclr2 model=nmos_lvt l=20n nfin=4}
C {capa.sym} 2820 510 0 0 {name=Ctap2 value="\{0.79e-15*cfac\}" m=1}
N 2720 270 2720 180 {}
N 2720 330 2720 390 {}
N 2720 450 2720 480 {}
N 2720 480 2720 510 {}
N 2720 480 2820 480 {}
N 2820 540 2820 560 {lab=vss}
C {lab_pin.sym} 2820 560 1 1 {name=l58 lab=vss}
N 2720 570 2720 590 {lab=vss}
C {lab_pin.sym} 2720 590 1 1 {name=l59 lab=vss}
N 2720 300 2740 300 {lab=vss}
C {lab_pin.sym} 2740 300 0 1 {name=l60 lab=vss}
N 2720 420 2740 420 {lab=vss}
C {lab_pin.sym} 2740 420 0 1 {name=l61 lab=vss}
N 2720 540 2740 540 {lab=vss}
C {lab_pin.sym} 2740 540 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2680 300 0 0 {name=l63 lab=tap2}
C {lab_pin.sym} 2680 420 0 0 {name=l64 lab=ck}
C {lab_pin.sym} 2680 540 0 0 {name=l65 lab=ckb}
C {sym/nfet.sym} 3000 300 0 0 {name=Nsel3 model=nmos_lvt l=20n nfin=8}
C {sym/nfet.sym} 3000 420 0 0 {name=Nevl3 model=nmos_lvt l=20n nfin=8}
C {sym/nfet.sym} 3000 540 0 0 {name=Nclr3 model=nmos_lvt l=20n nfin=8}
C {capa.sym} 3120 510 0 0 {name=Ctap3 value="\{1.75e-15*cfac\}" m=1}
N 3020 270 3020 180 {}
N 3020 330 3020 390 {}
N 3020 450 3020 480 {}
N 3020 480 3020 510 {}
N 3020 480 3120 480 {}
N 3120 540 3120 560 {lab=vss}
C {lab_pin.sym} 3120 560 1 1 {name=l66 lab=vss}
N 3020 570 3020 590 {lab=vss}
C {lab_pin.sym} 3020 590 1 1 {name=l67 lab=vss}
N 3020 300 3040 300 {lab=vss}
C {lab_pin.sym} 3040 300 0 1 {name=l68 lab=vss}
N 3020 420 3040 420 {lab=vss}
C {lab_pin.sym} 3040 420 0 1 {name=l69 lab=vss}
N 3020 540 3040 540 {lab=vss}
C {lab_pin.sym} 3040 540 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2980 300 0 0 {name=l71 lab=tap3}
C {lab_pin.sym} 2980 420 0 0 {name=l72 lab=ck}
C {lab_pin.sym} 2980 540 0 0 {name=l73 lab=ckb}
C {lab_pin.sym} 1920 180 0 1 {name=l280 lab=tapsrc}
N 2120 180 3020 180 {lab=tapsel}
C {lab_pin.sym} 2120 180 0 0 {name=l281 lab=tapsel}
T {tap dummy: code 0 is no tap for either previous bit} 3440 -420 0 0 0.3 0.3 {}
C {sym/nfet.sym} 3500 100 0 0 {name=Ndtapp model=nmos_lvt l=20n nfin=6}
C {sym/nfet.sym} 3700 100 0 0 {name=Ndtapn model=nmos_lvt l=20n nfin=6}
N 3520 70 3520 -100 {lab=on}
N 3720 70 3720 -60 {lab=op}
N 3520 130 3520 180 {}
N 3520 180 3720 180 {}
N 3720 180 3720 130 {}
N 3520 100 3540 100 {lab=vss}
C {lab_pin.sym} 3540 100 0 1 {name=l74 lab=vss}
N 3720 100 3740 100 {lab=vss}
C {lab_pin.sym} 3740 100 0 1 {name=l75 lab=vss}
N 1640 1500 3440 1500 {lab=dp}
N 3440 1500 3440 100 {lab=dp}
N 3440 100 3480 100 {lab=dp}
N 1860 1540 3660 1540 {lab=dn}
N 3660 1540 3660 100 {lab=dn}
N 3660 100 3680 100 {lab=dn}
C {sym/nfet.sym} 3900 300 0 0 {name=Ndsel0 model=nmos_lvt l=20n nfin=1}
N 3920 270 3920 180 {}
C {lab_pin.sym} 3880 300 0 0 {name=l76 lab=vss}
N 3920 330 3920 350 {lab=vss}
C {lab_pin.sym} 3920 350 1 1 {name=l77 lab=vss}
N 3920 300 3940 300 {lab=vss}
C {lab_pin.sym} 3940 300 0 1 {name=l78 lab=vss}
C {sym/nfet.sym} 4100 300 0 0 {name=Ndsel1 model=nmos_lvt l=20n nfin=2}
N 4120 270 4120 180 {}
C {lab_pin.sym} 4080 300 0 0 {name=l79 lab=vss}
N 4120 330 4120 350 {lab=vss}
C {lab_pin.sym} 4120 350 1 1 {name=l80 lab=vss}
N 4120 300 4140 300 {lab=vss}
C {lab_pin.sym} 4140 300 0 1 {name=l81 lab=vss}
C {sym/nfet.sym} 4300 300 0 0 {name=Ndsel2 model=nmos_lvt l=20n nfin=4}
N 4320 270 4320 180 {}
C {lab_pin.sym} 4280 300 0 0 {name=l82 lab=vss}
N 4320 330 4320 350 {lab=vss}
C {lab_pin.sym} 4320 350 1 1 {name=l83 lab=vss}
N 4320 300 4340 300 {lab=vss}
C {lab_pin.sym} 4340 300 0 1 {name=l84 lab=vss}
C {sym/nfet.sym} 4500 300 0 0 {name=Ndsel3 model=nmos_lvt l=20n nfin=8}
N 4520 270 4520 180 {}
C {lab_pin.sym} 4480 300 0 0 {name=l85 lab=vss}
N 4520 330 4520 350 {lab=vss}
C {lab_pin.sym} 4520 350 1 1 {name=l86 lab=vss}
N 4520 300 4540 300 {lab=vss}
C {lab_pin.sym} 4540 300 0 1 {name=l87 lab=vss}
N 3720 180 4520 180 {}
T {trim kick drivers} 4660 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 4800 400 0 0 {name=Nrisep model=pmos_lvt l=20n nfin=12}
C {sym/nfet.sym} 4800 520 0 0 {name=Nrisen model=nmos_lvt l=20n nfin=4}
C {sym/pfet.sym} 4800 800 0 0 {name=Nfallp model=pmos_lvt l=20n nfin=4}
C {sym/nfet.sym} 4800 920 0 0 {name=Nfalln model=nmos_lvt l=20n nfin=8}
N 4820 430 4820 460 {lab=kr}
N 4820 460 4820 490 {lab=kr}
N 4780 400 4760 400 {lab=ckb}
N 4760 400 4760 460 {lab=ckb}
N 4760 460 4760 520 {lab=ckb}
N 4760 520 4780 520 {lab=ckb}
N 4820 370 4820 350 {lab=vdd}
C {lab_pin.sym} 4820 350 3 1 {name=l88 lab=vdd}
N 4820 550 4820 570 {lab=vss}
C {lab_pin.sym} 4820 570 1 1 {name=l89 lab=vss}
N 4820 400 4840 400 {lab=vdd}
C {lab_pin.sym} 4840 400 0 1 {name=l90 lab=vdd}
N 4820 520 4840 520 {lab=vss}
C {lab_pin.sym} 4840 520 0 1 {name=l91 lab=vss}
N 4760 460 4730 460 {lab=ckb}
C {lab_pin.sym} 4730 460 0 0 {name=l92 lab=ckb}
N 4820 460 4880 460 {lab=kr}
C {lab_pin.sym} 4880 460 0 1 {name=l93 lab=kr}
N 4820 830 4820 860 {lab=kf}
N 4820 860 4820 890 {lab=kf}
N 4780 800 4760 800 {lab=ck}
N 4760 800 4760 860 {lab=ck}
N 4760 860 4760 920 {lab=ck}
N 4760 920 4780 920 {lab=ck}
N 4820 770 4820 750 {lab=vdd}
C {lab_pin.sym} 4820 750 3 1 {name=l94 lab=vdd}
N 4820 950 4820 970 {lab=vss}
C {lab_pin.sym} 4820 970 1 1 {name=l95 lab=vss}
N 4820 800 4840 800 {lab=vdd}
C {lab_pin.sym} 4840 800 0 1 {name=l96 lab=vdd}
N 4820 920 4840 920 {lab=vss}
C {lab_pin.sym} 4840 920 0 1 {name=l97 lab=vss}
N 4760 860 4730 860 {lab=ck}
C {lab_pin.sym} 4730 860 0 0 {name=l98 lab=ck}
N 4820 860 4880 860 {lab=kf}
C {lab_pin.sym} 4880 860 0 1 {name=l99 lab=kf}
T {trim bit 0} 5440 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 6020 400 0 0 {name=Nbit0p model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 6020 520 0 0 {name=Nbit0n model=nmos_lvt l=20n nfin=1}
N 6040 430 6040 460 {lab=tb0}
N 6040 460 6040 490 {lab=tb0}
N 6000 400 5980 400 {lab=trim0}
N 5980 400 5980 460 {lab=trim0}
N 5980 460 5980 520 {lab=trim0}
N 5980 520 6000 520 {lab=trim0}
N 6040 370 6040 350 {lab=vdd}
C {lab_pin.sym} 6040 350 3 1 {name=l100 lab=vdd}
N 6040 550 6040 570 {lab=vss}
C {lab_pin.sym} 6040 570 1 1 {name=l101 lab=vss}
N 6040 400 6060 400 {lab=vdd}
C {lab_pin.sym} 6060 400 0 1 {name=l102 lab=vdd}
N 6040 520 6060 520 {lab=vss}
C {lab_pin.sym} 6060 520 0 1 {name=l103 lab=vss}
N 5980 460 5950 460 {lab=trim0}
C {lab_pin.sym} 5950 460 0 0 {name=l104 lab=trim0}
N 6040 460 6090 460 {lab=tb0}
C {lab_pin.sym} 6090 460 0 1 {name=l105 lab=tb0}
C {sym/nfet.sym} 5500 320 1 0 {name=Nm0fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 5500 480 3 0 {name=Nm0fp model=pmos_lvt l=20n nfin=1}
N 5470 340 5470 460 {lab=kf}
N 5530 340 5530 460 {}
N 5500 340 5500 360 {lab=vss}
C {lab_pin.sym} 5500 360 0 1 {name=l106 lab=vss}
N 5500 460 5500 440 {lab=vdd}
C {lab_pin.sym} 5500 440 0 1 {name=l107 lab=vdd}
N 5500 300 5500 290 {lab=trim0}
C {lab_pin.sym} 5500 290 3 1 {name=l108 lab=trim0}
N 5500 500 5500 510 {lab=tb0}
C {lab_pin.sym} 5500 510 1 1 {name=l109 lab=tb0}
C {sym/nfet.sym} 5500 640 1 0 {name=Nm0rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 5500 800 3 0 {name=Nm0rp model=pmos_lvt l=20n nfin=1}
N 5470 660 5470 780 {lab=kr}
N 5530 660 5530 780 {}
N 5500 660 5500 680 {lab=vss}
C {lab_pin.sym} 5500 680 0 1 {name=l110 lab=vss}
N 5500 780 5500 760 {lab=vdd}
C {lab_pin.sym} 5500 760 0 1 {name=l111 lab=vdd}
N 5500 620 5500 610 {lab=tb0}
C {lab_pin.sym} 5500 610 3 1 {name=l112 lab=tb0}
N 5500 820 5500 830 {lab=trim0}
C {lab_pin.sym} 5500 830 1 1 {name=l113 lab=trim0}
C {sym/nfet.sym} 5780 320 1 0 {name=Nk0rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 5780 480 3 0 {name=Nk0rp model=pmos_lvt l=20n nfin=1}
N 5750 340 5750 460 {lab=kr}
N 5810 340 5810 460 {}
N 5780 340 5780 360 {lab=vss}
C {lab_pin.sym} 5780 360 0 1 {name=l114 lab=vss}
N 5780 460 5780 440 {lab=vdd}
C {lab_pin.sym} 5780 440 0 1 {name=l115 lab=vdd}
N 5780 300 5780 290 {lab=trim0}
C {lab_pin.sym} 5780 290 3 1 {name=l116 lab=trim0}
N 5780 500 5780 510 {lab=tb0}
C {lab_pin.sym} 5780 510 1 1 {name=l117 lab=tb0}
C {sym/nfet.sym} 5780 640 1 0 {name=Nk0fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 5780 800 3 0 {name=Nk0fp model=pmos_lvt l=20n nfin=1}
N 5750 660 5750 780 {lab=kf}
N 5810 660 5810 780 {}
N 5780 660 5780 680 {lab=vss}
C {lab_pin.sym} 5780 680 0 1 {name=l118 lab=vss}
N 5780 780 5780 760 {lab=vdd}
C {lab_pin.sym} 5780 760 0 1 {name=l119 lab=vdd}
N 5780 620 5780 610 {lab=tb0}
C {lab_pin.sym} 5780 610 3 1 {name=l120 lab=tb0}
N 5780 820 5780 830 {lab=trim0}
C {lab_pin.sym} 5780 830 1 1 {name=l121 lab=trim0}
C {capa.sym} 5620 250 0 0 {name=Ctrimp0 value="\{11e-18*cfac\}" m=1}
C {capa.sym} 5900 250 0 0 {name=Ctrimn0 value="\{11e-18*cfac\}" m=1}
N 5470 400 5440 400 {lab=kf}
C {lab_pin.sym} 5440 400 0 0 {name=l122 lab=kf}
N 5470 720 5440 720 {lab=kr}
C {lab_pin.sym} 5440 720 0 0 {name=l123 lab=kr}
N 5750 400 5720 400 {lab=kr}
C {lab_pin.sym} 5720 400 0 0 {name=l124 lab=kr}
N 5750 720 5720 720 {lab=kf}
C {lab_pin.sym} 5720 720 0 0 {name=l125 lab=kf}
N 5530 400 5620 400 {}
N 5620 400 5620 720 {}
N 5620 720 5530 720 {}
N 5620 280 5620 400 {}
N 5620 220 5620 -60 {lab=op}
N 5810 400 5900 400 {}
N 5900 400 5900 720 {}
N 5900 720 5810 720 {}
N 5900 280 5900 400 {}
N 5900 220 5900 -100 {lab=on}
T {trim bit 1} 6200 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 6780 400 0 0 {name=Nbit1p model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 6780 520 0 0 {name=Nbit1n model=nmos_lvt l=20n nfin=1}
N 6800 430 6800 460 {lab=tb1}
N 6800 460 6800 490 {lab=tb1}
N 6760 400 6740 400 {lab=trim1}
N 6740 400 6740 460 {lab=trim1}
N 6740 460 6740 520 {lab=trim1}
N 6740 520 6760 520 {lab=trim1}
N 6800 370 6800 350 {lab=vdd}
C {lab_pin.sym} 6800 350 3 1 {name=l126 lab=vdd}
N 6800 550 6800 570 {lab=vss}
C {lab_pin.sym} 6800 570 1 1 {name=l127 lab=vss}
N 6800 400 6820 400 {lab=vdd}
C {lab_pin.sym} 6820 400 0 1 {name=l128 lab=vdd}
N 6800 520 6820 520 {lab=vss}
C {lab_pin.sym} 6820 520 0 1 {name=l129 lab=vss}
N 6740 460 6710 460 {lab=trim1}
C {lab_pin.sym} 6710 460 0 0 {name=l130 lab=trim1}
N 6800 460 6850 460 {lab=tb1}
C {lab_pin.sym} 6850 460 0 1 {name=l131 lab=tb1}
C {sym/nfet.sym} 6260 320 1 0 {name=Nm1fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 6260 480 3 0 {name=Nm1fp model=pmos_lvt l=20n nfin=1}
N 6230 340 6230 460 {lab=kf}
N 6290 340 6290 460 {}
N 6260 340 6260 360 {lab=vss}
C {lab_pin.sym} 6260 360 0 1 {name=l132 lab=vss}
N 6260 460 6260 440 {lab=vdd}
C {lab_pin.sym} 6260 440 0 1 {name=l133 lab=vdd}
N 6260 300 6260 290 {lab=trim1}
C {lab_pin.sym} 6260 290 3 1 {name=l134 lab=trim1}
N 6260 500 6260 510 {lab=tb1}
C {lab_pin.sym} 6260 510 1 1 {name=l135 lab=tb1}
C {sym/nfet.sym} 6260 640 1 0 {name=Nm1rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 6260 800 3 0 {name=Nm1rp model=pmos_lvt l=20n nfin=1}
N 6230 660 6230 780 {lab=kr}
N 6290 660 6290 780 {}
N 6260 660 6260 680 {lab=vss}
C {lab_pin.sym} 6260 680 0 1 {name=l136 lab=vss}
N 6260 780 6260 760 {lab=vdd}
C {lab_pin.sym} 6260 760 0 1 {name=l137 lab=vdd}
N 6260 620 6260 610 {lab=tb1}
C {lab_pin.sym} 6260 610 3 1 {name=l138 lab=tb1}
N 6260 820 6260 830 {lab=trim1}
C {lab_pin.sym} 6260 830 1 1 {name=l139 lab=trim1}
C {sym/nfet.sym} 6540 320 1 0 {name=Nk1rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 6540 480 3 0 {name=Nk1rp model=pmos_lvt l=20n nfin=1}
N 6510 340 6510 460 {lab=kr}
N 6570 340 6570 460 {}
N 6540 340 6540 360 {lab=vss}
C {lab_pin.sym} 6540 360 0 1 {name=l140 lab=vss}
N 6540 460 6540 440 {lab=vdd}
C {lab_pin.sym} 6540 440 0 1 {name=l141 lab=vdd}
N 6540 300 6540 290 {lab=trim1}
C {lab_pin.sym} 6540 290 3 1 {name=l142 lab=trim1}
N 6540 500 6540 510 {lab=tb1}
C {lab_pin.sym} 6540 510 1 1 {name=l143 lab=tb1}
C {sym/nfet.sym} 6540 640 1 0 {name=Nk1fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 6540 800 3 0 {name=Nk1fp model=pmos_lvt l=20n nfin=1}
N 6510 660 6510 780 {lab=kf}
N 6570 660 6570 780 {}
N 6540 660 6540 680 {lab=vss}
C {lab_pin.sym} 6540 680 0 1 {name=l144 lab=vss}
N 6540 780 6540 760 {lab=vdd}
C {lab_pin.sym} 6540 760 0 1 {name=l145 lab=vdd}
N 6540 620 6540 610 {lab=tb1}
C {lab_pin.sym} 6540 610 3 1 {name=l146 lab=tb1}
N 6540 820 6540 830 {lab=trim1}
C {lab_pin.sym} 6540 830 1 1 {name=l147 lab=trim1}
C {capa.sym} 6380 250 0 0 {name=Ctrimp1 value="\{22e-18*cfac\}" m=1}
C {capa.sym} 6660 250 0 0 {name=Ctrimn1 value="\{22e-18*cfac\}" m=1}
N 6230 400 6200 400 {lab=kf}
C {lab_pin.sym} 6200 400 0 0 {name=l148 lab=kf}
N 6230 720 6200 720 {lab=kr}
C {lab_pin.sym} 6200 720 0 0 {name=l149 lab=kr}
N 6510 400 6480 400 {lab=kr}
C {lab_pin.sym} 6480 400 0 0 {name=l150 lab=kr}
N 6510 720 6480 720 {lab=kf}
C {lab_pin.sym} 6480 720 0 0 {name=l151 lab=kf}
N 6290 400 6380 400 {}
N 6380 400 6380 720 {}
N 6380 720 6290 720 {}
N 6380 280 6380 400 {}
N 6380 220 6380 -60 {lab=op}
N 6570 400 6660 400 {}
N 6660 400 6660 720 {}
N 6660 720 6570 720 {}
N 6660 280 6660 400 {}
N 6660 220 6660 -100 {lab=on}
T {trim bit 2} 6960 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 7540 400 0 0 {name=Nbit2p model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 7540 520 0 0 {name=Nbit2n model=nmos_lvt l=20n nfin=1}
N 7560 430 7560 460 {lab=tb2}
N 7560 460 7560 490 {lab=tb2}
N 7520 400 7500 400 {lab=trim2}
N 7500 400 7500 460 {lab=trim2}
N 7500 460 7500 520 {lab=trim2}
N 7500 520 7520 520 {lab=trim2}
N 7560 370 7560 350 {lab=vdd}
C {lab_pin.sym} 7560 350 3 1 {name=l152 lab=vdd}
N 7560 550 7560 570 {lab=vss}
C {lab_pin.sym} 7560 570 1 1 {name=l153 lab=vss}
N 7560 400 7580 400 {lab=vdd}
C {lab_pin.sym} 7580 400 0 1 {name=l154 lab=vdd}
N 7560 520 7580 520 {lab=vss}
C {lab_pin.sym} 7580 520 0 1 {name=l155 lab=vss}
N 7500 460 7470 460 {lab=trim2}
C {lab_pin.sym} 7470 460 0 0 {name=l156 lab=trim2}
N 7560 460 7610 460 {lab=tb2}
C {lab_pin.sym} 7610 460 0 1 {name=l157 lab=tb2}
C {sym/nfet.sym} 7020 320 1 0 {name=Nm2fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 7020 480 3 0 {name=Nm2fp model=pmos_lvt l=20n nfin=1}
N 6990 340 6990 460 {lab=kf}
N 7050 340 7050 460 {}
N 7020 340 7020 360 {lab=vss}
C {lab_pin.sym} 7020 360 0 1 {name=l158 lab=vss}
N 7020 460 7020 440 {lab=vdd}
C {lab_pin.sym} 7020 440 0 1 {name=l159 lab=vdd}
N 7020 300 7020 290 {lab=trim2}
C {lab_pin.sym} 7020 290 3 1 {name=l160 lab=trim2}
N 7020 500 7020 510 {lab=tb2}
C {lab_pin.sym} 7020 510 1 1 {name=l161 lab=tb2}
C {sym/nfet.sym} 7020 640 1 0 {name=Nm2rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 7020 800 3 0 {name=Nm2rp model=pmos_lvt l=20n nfin=1}
N 6990 660 6990 780 {lab=kr}
N 7050 660 7050 780 {}
N 7020 660 7020 680 {lab=vss}
C {lab_pin.sym} 7020 680 0 1 {name=l162 lab=vss}
N 7020 780 7020 760 {lab=vdd}
C {lab_pin.sym} 7020 760 0 1 {name=l163 lab=vdd}
N 7020 620 7020 610 {lab=tb2}
C {lab_pin.sym} 7020 610 3 1 {name=l164 lab=tb2}
N 7020 820 7020 830 {lab=trim2}
C {lab_pin.sym} 7020 830 1 1 {name=l165 lab=trim2}
C {sym/nfet.sym} 7300 320 1 0 {name=Nk2rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 7300 480 3 0 {name=Nk2rp model=pmos_lvt l=20n nfin=1}
N 7270 340 7270 460 {lab=kr}
N 7330 340 7330 460 {}
N 7300 340 7300 360 {lab=vss}
C {lab_pin.sym} 7300 360 0 1 {name=l166 lab=vss}
N 7300 460 7300 440 {lab=vdd}
C {lab_pin.sym} 7300 440 0 1 {name=l167 lab=vdd}
N 7300 300 7300 290 {lab=trim2}
C {lab_pin.sym} 7300 290 3 1 {name=l168 lab=trim2}
N 7300 500 7300 510 {lab=tb2}
C {lab_pin.sym} 7300 510 1 1 {name=l169 lab=tb2}
C {sym/nfet.sym} 7300 640 1 0 {name=Nk2fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 7300 800 3 0 {name=Nk2fp model=pmos_lvt l=20n nfin=1}
N 7270 660 7270 780 {lab=kf}
N 7330 660 7330 780 {}
N 7300 660 7300 680 {lab=vss}
C {lab_pin.sym} 7300 680 0 1 {name=l170 lab=vss}
N 7300 780 7300 760 {lab=vdd}
C {lab_pin.sym} 7300 760 0 1 {name=l171 lab=vdd}
N 7300 620 7300 610 {lab=tb2}
C {lab_pin.sym} 7300 610 3 1 {name=l172 lab=tb2}
N 7300 820 7300 830 {lab=trim2}
C {lab_pin.sym} 7300 830 1 1 {name=l173 lab=trim2}
C {capa.sym} 7140 250 0 0 {name=Ctrimp2 value="\{44e-18*cfac\}" m=1}
C {capa.sym} 7420 250 0 0 {name=Ctrimn2 value="\{44e-18*cfac\}" m=1}
N 6990 400 6960 400 {lab=kf}
C {lab_pin.sym} 6960 400 0 0 {name=l174 lab=kf}
N 6990 720 6960 720 {lab=kr}
C {lab_pin.sym} 6960 720 0 0 {name=l175 lab=kr}
N 7270 400 7240 400 {lab=kr}
C {lab_pin.sym} 7240 400 0 0 {name=l176 lab=kr}
N 7270 720 7240 720 {lab=kf}
C {lab_pin.sym} 7240 720 0 0 {name=l177 lab=kf}
N 7050 400 7140 400 {}
N 7140 400 7140 720 {}
N 7140 720 7050 720 {}
N 7140 280 7140 400 {}
N 7140 220 7140 -60 {lab=op}
N 7330 400 7420 400 {}
N 7420 400 7420 720 {}
N 7420 720 7330 720 {}
N 7420 280 7420 400 {}
N 7420 220 7420 -100 {lab=on}
T {trim bit 3} 7720 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 8300 400 0 0 {name=Nbit3p model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 8300 520 0 0 {name=Nbit3n model=nmos_lvt l=20n nfin=1}
N 8320 430 8320 460 {lab=tb3}
N 8320 460 8320 490 {lab=tb3}
N 8280 400 8260 400 {lab=trim3}
N 8260 400 8260 460 {lab=trim3}
N 8260 460 8260 520 {lab=trim3}
N 8260 520 8280 520 {lab=trim3}
N 8320 370 8320 350 {lab=vdd}
C {lab_pin.sym} 8320 350 3 1 {name=l178 lab=vdd}
N 8320 550 8320 570 {lab=vss}
C {lab_pin.sym} 8320 570 1 1 {name=l179 lab=vss}
N 8320 400 8340 400 {lab=vdd}
C {lab_pin.sym} 8340 400 0 1 {name=l180 lab=vdd}
N 8320 520 8340 520 {lab=vss}
C {lab_pin.sym} 8340 520 0 1 {name=l181 lab=vss}
N 8260 460 8230 460 {lab=trim3}
C {lab_pin.sym} 8230 460 0 0 {name=l182 lab=trim3}
N 8320 460 8370 460 {lab=tb3}
C {lab_pin.sym} 8370 460 0 1 {name=l183 lab=tb3}
C {sym/nfet.sym} 7780 320 1 0 {name=Nm3fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 7780 480 3 0 {name=Nm3fp model=pmos_lvt l=20n nfin=1}
N 7750 340 7750 460 {lab=kf}
N 7810 340 7810 460 {}
N 7780 340 7780 360 {lab=vss}
C {lab_pin.sym} 7780 360 0 1 {name=l184 lab=vss}
N 7780 460 7780 440 {lab=vdd}
C {lab_pin.sym} 7780 440 0 1 {name=l185 lab=vdd}
N 7780 300 7780 290 {lab=trim3}
C {lab_pin.sym} 7780 290 3 1 {name=l186 lab=trim3}
N 7780 500 7780 510 {lab=tb3}
C {lab_pin.sym} 7780 510 1 1 {name=l187 lab=tb3}
C {sym/nfet.sym} 7780 640 1 0 {name=Nm3rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 7780 800 3 0 {name=Nm3rp model=pmos_lvt l=20n nfin=1}
N 7750 660 7750 780 {lab=kr}
N 7810 660 7810 780 {}
N 7780 660 7780 680 {lab=vss}
C {lab_pin.sym} 7780 680 0 1 {name=l188 lab=vss}
N 7780 780 7780 760 {lab=vdd}
C {lab_pin.sym} 7780 760 0 1 {name=l189 lab=vdd}
N 7780 620 7780 610 {lab=tb3}
C {lab_pin.sym} 7780 610 3 1 {name=l190 lab=tb3}
N 7780 820 7780 830 {lab=trim3}
C {lab_pin.sym} 7780 830 1 1 {name=l191 lab=trim3}
C {sym/nfet.sym} 8060 320 1 0 {name=Nk3rn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 8060 480 3 0 {name=Nk3rp model=pmos_lvt l=20n nfin=1}
N 8030 340 8030 460 {lab=kr}
N 8090 340 8090 460 {}
N 8060 340 8060 360 {lab=vss}
C {lab_pin.sym} 8060 360 0 1 {name=l192 lab=vss}
N 8060 460 8060 440 {lab=vdd}
C {lab_pin.sym} 8060 440 0 1 {name=l193 lab=vdd}
N 8060 300 8060 290 {lab=trim3}
C {lab_pin.sym} 8060 290 3 1 {name=l194 lab=trim3}
N 8060 500 8060 510 {lab=tb3}
C {lab_pin.sym} 8060 510 1 1 {name=l195 lab=tb3}
C {sym/nfet.sym} 8060 640 1 0 {name=Nk3fn model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 8060 800 3 0 {name=Nk3fp model=pmos_lvt l=20n nfin=1}
N 8030 660 8030 780 {lab=kf}
N 8090 660 8090 780 {}
N 8060 660 8060 680 {lab=vss}
C {lab_pin.sym} 8060 680 0 1 {name=l196 lab=vss}
N 8060 780 8060 760 {lab=vdd}
C {lab_pin.sym} 8060 760 0 1 {name=l197 lab=vdd}
N 8060 620 8060 610 {lab=tb3}
C {lab_pin.sym} 8060 610 3 1 {name=l198 lab=tb3}
N 8060 820 8060 830 {lab=trim3}
C {lab_pin.sym} 8060 830 1 1 {name=l199 lab=trim3}
C {capa.sym} 7900 250 0 0 {name=Ctrimp3 value="\{88e-18*cfac\}" m=1}
C {capa.sym} 8180 250 0 0 {name=Ctrimn3 value="\{88e-18*cfac\}" m=1}
N 7750 400 7720 400 {lab=kf}
C {lab_pin.sym} 7720 400 0 0 {name=l200 lab=kf}
N 7750 720 7720 720 {lab=kr}
C {lab_pin.sym} 7720 720 0 0 {name=l201 lab=kr}
N 8030 400 8000 400 {lab=kr}
C {lab_pin.sym} 8000 400 0 0 {name=l202 lab=kr}
N 8030 720 8000 720 {lab=kf}
C {lab_pin.sym} 8000 720 0 0 {name=l203 lab=kf}
N 7810 400 7900 400 {}
N 7900 400 7900 720 {}
N 7900 720 7810 720 {}
N 7900 280 7900 400 {}
N 7900 220 7900 -60 {lab=op}
N 8090 400 8180 400 {}
N 8180 400 8180 720 {}
N 8180 720 8090 720 {}
N 8180 280 8180 400 {}
N 8180 220 8180 -100 {lab=on}
T {trim bit 4} 8480 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 9060 400 0 0 {name=Nbit4p model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 9060 520 0 0 {name=Nbit4n model=nmos_lvt l=20n nfin=1}
N 9080 430 9080 460 {lab=tb4}
N 9080 460 9080 490 {lab=tb4}
N 9040 400 9020 400 {lab=trim4}
N 9020 400 9020 460 {lab=trim4}
N 9020 460 9020 520 {lab=trim4}
N 9020 520 9040 520 {lab=trim4}
N 9080 370 9080 350 {lab=vdd}
C {lab_pin.sym} 9080 350 3 1 {name=l204 lab=vdd}
N 9080 550 9080 570 {lab=vss}
C {lab_pin.sym} 9080 570 1 1 {name=l205 lab=vss}
N 9080 400 9100 400 {lab=vdd}
C {lab_pin.sym} 9100 400 0 1 {name=l206 lab=vdd}
N 9080 520 9100 520 {lab=vss}
C {lab_pin.sym} 9100 520 0 1 {name=l207 lab=vss}
N 9020 460 8990 460 {lab=trim4}
C {lab_pin.sym} 8990 460 0 0 {name=l208 lab=trim4}
N 9080 460 9130 460 {lab=tb4}
C {lab_pin.sym} 9130 460 0 1 {name=l209 lab=tb4}
C {sym/nfet.sym} 8540 320 1 0 {name=Nm4fn model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 8540 480 3 0 {name=Nm4fp model=pmos_lvt l=20n nfin=2}
N 8510 340 8510 460 {lab=kf}
N 8570 340 8570 460 {}
N 8540 340 8540 360 {lab=vss}
C {lab_pin.sym} 8540 360 0 1 {name=l210 lab=vss}
N 8540 460 8540 440 {lab=vdd}
C {lab_pin.sym} 8540 440 0 1 {name=l211 lab=vdd}
N 8540 300 8540 290 {lab=trim4}
C {lab_pin.sym} 8540 290 3 1 {name=l212 lab=trim4}
N 8540 500 8540 510 {lab=tb4}
C {lab_pin.sym} 8540 510 1 1 {name=l213 lab=tb4}
C {sym/nfet.sym} 8540 640 1 0 {name=Nm4rn model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 8540 800 3 0 {name=Nm4rp model=pmos_lvt l=20n nfin=2}
N 8510 660 8510 780 {lab=kr}
N 8570 660 8570 780 {}
N 8540 660 8540 680 {lab=vss}
C {lab_pin.sym} 8540 680 0 1 {name=l214 lab=vss}
N 8540 780 8540 760 {lab=vdd}
C {lab_pin.sym} 8540 760 0 1 {name=l215 lab=vdd}
N 8540 620 8540 610 {lab=tb4}
C {lab_pin.sym} 8540 610 3 1 {name=l216 lab=tb4}
N 8540 820 8540 830 {lab=trim4}
C {lab_pin.sym} 8540 830 1 1 {name=l217 lab=trim4}
C {sym/nfet.sym} 8820 320 1 0 {name=Nk4rn model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 8820 480 3 0 {name=Nk4rp model=pmos_lvt l=20n nfin=2}
N 8790 340 8790 460 {lab=kr}
N 8850 340 8850 460 {}
N 8820 340 8820 360 {lab=vss}
C {lab_pin.sym} 8820 360 0 1 {name=l218 lab=vss}
N 8820 460 8820 440 {lab=vdd}
C {lab_pin.sym} 8820 440 0 1 {name=l219 lab=vdd}
N 8820 300 8820 290 {lab=trim4}
C {lab_pin.sym} 8820 290 3 1 {name=l220 lab=trim4}
N 8820 500 8820 510 {lab=tb4}
C {lab_pin.sym} 8820 510 1 1 {name=l221 lab=tb4}
C {sym/nfet.sym} 8820 640 1 0 {name=Nk4fn model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 8820 800 3 0 {name=Nk4fp model=pmos_lvt l=20n nfin=2}
N 8790 660 8790 780 {lab=kf}
N 8850 660 8850 780 {}
N 8820 660 8820 680 {lab=vss}
C {lab_pin.sym} 8820 680 0 1 {name=l222 lab=vss}
N 8820 780 8820 760 {lab=vdd}
C {lab_pin.sym} 8820 760 0 1 {name=l223 lab=vdd}
N 8820 620 8820 610 {lab=tb4}
C {lab_pin.sym} 8820 610 3 1 {name=l224 lab=tb4}
N 8820 820 8820 830 {lab=trim4}
C {lab_pin.sym} 8820 830 1 1 {name=l225 lab=trim4}
C {capa.sym} 8660 250 0 0 {name=Ctrimp4 value="\{176e-18*cfac\}" m=1}
C {capa.sym} 8940 250 0 0 {name=Ctrimn4 value="\{176e-18*cfac\}" m=1}
N 8510 400 8480 400 {lab=kf}
C {lab_pin.sym} 8480 400 0 0 {name=l226 lab=kf}
N 8510 720 8480 720 {lab=kr}
C {lab_pin.sym} 8480 720 0 0 {name=l227 lab=kr}
N 8790 400 8760 400 {lab=kr}
C {lab_pin.sym} 8760 400 0 0 {name=l228 lab=kr}
N 8790 720 8760 720 {lab=kf}
C {lab_pin.sym} 8760 720 0 0 {name=l229 lab=kf}
N 8570 400 8660 400 {}
N 8660 400 8660 720 {}
N 8660 720 8570 720 {}
N 8660 280 8660 400 {}
N 8660 220 8660 -60 {lab=op}
N 8850 400 8940 400 {}
N 8940 400 8940 720 {}
N 8940 720 8850 720 {}
N 8940 280 8940 400 {}
N 8940 220 8940 -100 {lab=on}
T {trim bit 5} 9240 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 9820 400 0 0 {name=Nbit5p model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 9820 520 0 0 {name=Nbit5n model=nmos_lvt l=20n nfin=1}
N 9840 430 9840 460 {lab=tb5}
N 9840 460 9840 490 {lab=tb5}
N 9800 400 9780 400 {lab=trim5}
N 9780 400 9780 460 {lab=trim5}
N 9780 460 9780 520 {lab=trim5}
N 9780 520 9800 520 {lab=trim5}
N 9840 370 9840 350 {lab=vdd}
C {lab_pin.sym} 9840 350 3 1 {name=l230 lab=vdd}
N 9840 550 9840 570 {lab=vss}
C {lab_pin.sym} 9840 570 1 1 {name=l231 lab=vss}
N 9840 400 9860 400 {lab=vdd}
C {lab_pin.sym} 9860 400 0 1 {name=l232 lab=vdd}
N 9840 520 9860 520 {lab=vss}
C {lab_pin.sym} 9860 520 0 1 {name=l233 lab=vss}
N 9780 460 9750 460 {lab=trim5}
C {lab_pin.sym} 9750 460 0 0 {name=l234 lab=trim5}
N 9840 460 9890 460 {lab=tb5}
C {lab_pin.sym} 9890 460 0 1 {name=l235 lab=tb5}
C {sym/nfet.sym} 9300 320 1 0 {name=Nm5fn model=nmos_lvt l=20n nfin=4}
C {sym/pfet.sym} 9300 480 3 0 {name=Nm5fp model=pmos_lvt l=20n nfin=4}
N 9270 340 9270 460 {lab=kf}
N 9330 340 9330 460 {}
N 9300 340 9300 360 {lab=vss}
C {lab_pin.sym} 9300 360 0 1 {name=l236 lab=vss}
N 9300 460 9300 440 {lab=vdd}
C {lab_pin.sym} 9300 440 0 1 {name=l237 lab=vdd}
N 9300 300 9300 290 {lab=trim5}
C {lab_pin.sym} 9300 290 3 1 {name=l238 lab=trim5}
N 9300 500 9300 510 {lab=tb5}
C {lab_pin.sym} 9300 510 1 1 {name=l239 lab=tb5}
C {sym/nfet.sym} 9300 640 1 0 {name=Nm5rn model=nmos_lvt l=20n nfin=4}
C {sym/pfet.sym} 9300 800 3 0 {name=Nm5rp model=pmos_lvt l=20n nfin=4}
N 9270 660 9270 780 {lab=kr}
N 9330 660 9330 780 {}
N 9300 660 9300 680 {lab=vss}
C {lab_pin.sym} 9300 680 0 1 {name=l240 lab=vss}
N 9300 780 9300 760 {lab=vdd}
C {lab_pin.sym} 9300 760 0 1 {name=l241 lab=vdd}
N 9300 620 9300 610 {lab=tb5}
C {lab_pin.sym} 9300 610 3 1 {name=l242 lab=tb5}
N 9300 820 9300 830 {lab=trim5}
C {lab_pin.sym} 9300 830 1 1 {name=l243 lab=trim5}
C {sym/nfet.sym} 9580 320 1 0 {name=Nk5rn model=nmos_lvt l=20n nfin=4}
C {sym/pfet.sym} 9580 480 3 0 {name=Nk5rp model=pmos_lvt l=20n nfin=4}
N 9550 340 9550 460 {lab=kr}
N 9610 340 9610 460 {}
N 9580 340 9580 360 {lab=vss}
C {lab_pin.sym} 9580 360 0 1 {name=l244 lab=vss}
N 9580 460 9580 440 {lab=vdd}
C {lab_pin.sym} 9580 440 0 1 {name=l245 lab=vdd}
N 9580 300 9580 290 {lab=trim5}
C {lab_pin.sym} 9580 290 3 1 {name=l246 lab=trim5}
N 9580 500 9580 510 {lab=tb5}
C {lab_pin.sym} 9580 510 1 1 {name=l247 lab=tb5}
C {sym/nfet.sym} 9580 640 1 0 {name=Nk5fn model=nmos_lvt l=20n nfin=4}
C {sym/pfet.sym} 9580 800 3 0 {name=Nk5fp model=pmos_lvt l=20n nfin=4}
N 9550 660 9550 780 {lab=kf}
N 9610 660 9610 780 {}
N 9580 660 9580 680 {lab=vss}
C {lab_pin.sym} 9580 680 0 1 {name=l248 lab=vss}
N 9580 780 9580 760 {lab=vdd}
C {lab_pin.sym} 9580 760 0 1 {name=l249 lab=vdd}
N 9580 620 9580 610 {lab=tb5}
C {lab_pin.sym} 9580 610 3 1 {name=l250 lab=tb5}
N 9580 820 9580 830 {lab=trim5}
C {lab_pin.sym} 9580 830 1 1 {name=l251 lab=trim5}
C {capa.sym} 9420 250 0 0 {name=Ctrimp5 value="\{352e-18*cfac\}" m=1}
C {capa.sym} 9700 250 0 0 {name=Ctrimn5 value="\{352e-18*cfac\}" m=1}
N 9270 400 9240 400 {lab=kf}
C {lab_pin.sym} 9240 400 0 0 {name=l252 lab=kf}
N 9270 720 9240 720 {lab=kr}
C {lab_pin.sym} 9240 720 0 0 {name=l253 lab=kr}
N 9550 400 9520 400 {lab=kr}
C {lab_pin.sym} 9520 400 0 0 {name=l254 lab=kr}
N 9550 720 9520 720 {lab=kf}
C {lab_pin.sym} 9520 720 0 0 {name=l255 lab=kf}
N 9330 400 9420 400 {}
N 9420 400 9420 720 {}
N 9420 720 9330 720 {}
N 9420 280 9420 400 {}
N 9420 220 9420 -60 {lab=op}
N 9610 400 9700 400 {}
N 9700 400 9700 720 {}
N 9700 720 9610 720 {}
N 9700 280 9700 400 {}
N 9700 220 9700 -100 {lab=on}
N 1700 -60 9800 -60 {lab=op}
N 9800 -60 10000 -60 {lab=op}
N 1500 -100 9800 -100 {lab=on}
N 9800 -100 10000 -100 {lab=on}
T {nfin=1: cal is static} 50 1135 0 0 0.2 0.2 {}
T {nfin=1: as its partner Ncalp} 50 1255 0 0 0.2 0.2 {}
T {nfin=16: 490 ohm at the 0.33 V low level (ss),} 20 -90 0 0 0.2 0.2 {}
T {660 ohm at mid-level; open in cal} 20 -76 0 0 0.2 0.2 {}
T {nfin=16: carries the high level; with 2 fins} 20 240 0 0 0.2 0.2 {}
T {the kick on gin cut the gain to 3 (ss)} 20 254 0 0 0.2 0.2 {}
T {nfin=16: as stiff as the pass switch, so the} 560 190 0 0 0.2 0.2 {}
T {evaluation kick on gin recovers as in operation;} 560 204 0 0 0.2 0.2 {}
T {with 2 fins cal read 70 mV low} 560 218 0 0 0.2 0.2 {}
T {nfin=16: as its partner Nshuntn} 560 420 0 0 0.2 0.2 {}
T {nfin=16: always off,} 560 540 0 0 0.2 0.2 {}
T {copies the shunt load} 560 554 0 0 0.2 0.2 {}
T {nfin=16: as its partner Ndshuntn} 560 740 0 0 0.2 0.2 {}
T {nfin=16: always on, copies} 20 710 0 0 0.2 0.2 {}
T {the pass switch onto ref} 20 724 0 0 0.2 0.2 {}
T {nfin=16: as its partner Ndummyn} 20 1040 0 0 0.2 0.2 {}
T {nfin=8: op within 1 % of vdd 48 ps} 800 -280 0 0 0.2 0.2 {}
T {into the 125 ps reset (ss)} 800 -266 0 0 0.2 0.2 {}
T {nfin=8: as its partner Npren} 1350 -225 0 0 0.2 0.2 {}
T {nfin=48 rvt: low overdrive gives more} 760 40 0 0 0.2 0.2 {}
T {gain per volt of common-mode drop} 760 54 0 0 0.2 0.2 {}
T {nfin=48 rvt: as its partner Nin} 1430 75 0 0 0.2 0.2 {}
T {nfin=48: must not limit the} 1240 215 0 0 0.2 0.2 {}
T {pair in the first 10 ps} 1240 229 0 0 0.2 0.2 {}
T {nfin=8: leaves 5 mV on Ct at the end} 1240 335 0 0 0.2 0.2 {}
T {of reset (ss), the same every cycle} 1240 349 0 0 0.2 0.2 {}
T {10 fF: op and on stay above 0.40 V at ss} 760 390 0 0 0.2 0.2 {}
T {for inputs within 10 mV, where the} 760 404 0 0 0.2 0.2 {}
T {regeneration pair's NMOS needs 0.1 V} 760 418 0 0 0.2 0.2 {}
T {over its threshold; 18 fF dragged both} 760 432 0 0 0.2 0.2 {}
T {to the tail's 0.15-0.19 V (gain 3.5 at ss)} 760 446 0 0 0.2 0.2 {}
T {nfin=6: a 2-fin pair left code 15 short of} 1680 0 0 0 0.2 0.2 {}
T {its charge at the regeneration instant} 1680 14 0 0 0.2 0.2 {}
T {nfin=6: as its partner Ntapp} 1990 75 0 0 0.2 0.2 {}
T {tap bits: clock-gated switches empty only the selected capacitors} 2060 700 0 0 0.25 0.25 {}
T {0.07 fF + 0.17 fF of switch and wire} 2200 605 0 0 0.2 0.2 {}
T {= 1x0.24 fF: 0.33 fF units reached 51 %} 2200 619 0 0 0.2 0.2 {}
T {of the main cursor at tt on the 10 fF tail} 2200 633 0 0 0.2 0.2 {}
T {0.31 fF + 0.17 fF of switch} 2500 605 0 0 0.2 0.2 {}
T {and wire = 2x0.24 fF} 2500 619 0 0 0.2 0.2 {}
T {0.79 fF + 0.17 fF of switch} 2800 605 0 0 0.2 0.2 {}
T {and wire = 4x0.24 fF} 2800 619 0 0 0.2 0.2 {}
T {1.75 fF + 0.17 fF of switch} 3100 605 0 0 0.2 0.2 {}
T {and wire = 8x0.24 fF} 3100 619 0 0 0.2 0.2 {}
T {nfin=6: as Ntapp, gives on the} 3480 0 0 0 0.2 0.2 {}
T {channel load that dp gives op} 3480 14 0 0 0.2 0.2 {}
T {nfin=6: as its partner Ndtapp} 3790 75 0 0 0.2 0.2 {}
T {nfin=1: as its partner} 3880 370 0 0 0.2 0.2 {}
T {Nsel0, copies its junction} 3880 384 0 0 0.2 0.2 {}
T {nfin=2: as its partner} 4080 370 0 0 0.2 0.2 {}
T {Nsel1, copies its junction} 4080 384 0 0 0.2 0.2 {}
T {nfin=4: as its partner} 4280 370 0 0 0.2 0.2 {}
T {Nsel2, copies its junction} 4280 384 0 0 0.2 0.2 {}
T {nfin=8: as its partner} 4480 370 0 0 0.2 0.2 {}
T {Nsel3, copies its junction} 4480 384 0 0 0.2 0.2 {}
T {nfin=12: kick edge rising after ck, done before ckd;} 4740 270 0 0 0.2 0.2 {}
T {with 4 fins it rose over 40 ps (tt) and the late} 4740 284 0 0 0.2 0.2 {}
T {part of the kick missed the pair} 4740 298 0 0 0.2 0.2 {}
T {nfin=8: falls as fast as} 4890 895 0 0 0.2 0.2 {}
T {the rising edge} 4890 909 0 0 0.2 0.2 {}
T {Nbit0p, Nbit0n: nfin=1, the trim bit is static} 5420 880 0 0 0.2 0.2 {}
T {mux switches: nfin=1; the muxes are 1, 1, 1, 1, 2 and 4 fins,} 5420 894 0 0 0.2 0.2 {}
T {since the top bit's kick lagged through one fin} 5420 908 0 0 0.2 0.2 {}
T {Ctrimp0, Ctrimn0: 11 aF, one unit: codes 0 / 63 give about} 5420 922 0 0 0.2 0.2 {}
T {-120 / +73 mV at tt behind the 10 fF tail and its kick} 5420 936 0 0 0.2 0.2 {}
T {Nbit1p, Nbit1n and the mux switches: nfin=1, as in bit 0} 6180 880 0 0 0.2 0.2 {}
T {Ctrimp1, Ctrimn1: 22 aF, 2 units of 11 aF} 6180 894 0 0 0.2 0.2 {}
T {Nbit2p, Nbit2n and the mux switches: nfin=1, as in bit 0} 6940 880 0 0 0.2 0.2 {}
T {Ctrimp2, Ctrimn2: 44 aF, 4 units of 11 aF} 6940 894 0 0 0.2 0.2 {}
T {Nbit3p, Nbit3n and the mux switches: nfin=1, as in bit 0} 7700 880 0 0 0.2 0.2 {}
T {Ctrimp3, Ctrimn3: 88 aF, 8 units of 11 aF} 7700 894 0 0 0.2 0.2 {}
T {Nbit4p, Nbit4n: nfin=1, as in bit 0} 8460 880 0 0 0.2 0.2 {}
T {mux switches: nfin=2, widened with the top bit} 8460 894 0 0 0.2 0.2 {}
T {(muxes 1, 1, 1, 1, 2 and 4 fins)} 8460 908 0 0 0.2 0.2 {}
T {Ctrimp4, Ctrimn4: 176 aF, 16 units of 11 aF} 8460 922 0 0 0.2 0.2 {}
T {Nbit5p, Nbit5n: nfin=1, as in bit 0} 9220 880 0 0 0.2 0.2 {}
T {mux switches: nfin=4; at one fin the top bit's kick} 9220 894 0 0 0.2 0.2 {}
T {lagged at the regeneration instant and trim code 32} 9220 908 0 0 0.2 0.2 {}
T {gave a 27 mV output offset} 9220 922 0 0 0.2 0.2 {}
T {Ctrimp5, Ctrimn5: 352 aF, 32 units of 11 aF} 9220 936 0 0 0.2 0.2 {}
T {Nsel0, Nevl0, Nclr0: nfin=1, one unit; each bit's} 2200 650 0 0 0.2 0.2 {}
T {switches scale with its capacitor, so every bit} 2200 664 0 0 0.2 0.2 {}
T {charges and empties with one time constant} 2200 678 0 0 0.2 0.2 {}
T {Nsel1, Nevl1, Nclr1: nfin=2,} 2500 650 0 0 0.2 0.2 {}
T {binary weight of tap bit 1} 2500 664 0 0 0.2 0.2 {}
T {Nsel2, Nevl2, Nclr2: nfin=4,} 2800 650 0 0 0.2 0.2 {}
T {binary weight of tap bit 2} 2800 664 0 0 0.2 0.2 {}
T {Nsel3, Nevl3, Nclr3: nfin=8,} 3100 650 0 0 0.2 0.2 {}
T {binary weight of tap bit 3} 3100 664 0 0 0.2 0.2 {}
T {nfin=4: returns the kick at the start of reset,} 4890 495 0 0 0.2 0.2 {}
T {while the precharge holds op and on at vdd; a} 4890 509 0 0 0.2 0.2 {}
T {third of Nrisep, light on ckb. 2 fins here and in} 4890 523 0 0 0.2 0.2 {}
T {Nfallp also decided right at ss, gain 0.08 lower} 4890 537 0 0 0.2 0.2 {}
T {(sampler_tb)} 4890 551 0 0 0.2 0.2 {}
T {nfin=4: returns the kick in reset, as Nrisen;} 4890 775 0 0 0.2 0.2 {}
T {half of Nfalln, light on ck} 4890 789 0 0 0.2 0.2 {}
T {tail kick: cuts the pair off before the regeneration instant} 960 2280 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1000 2400 0 0 {name=Nkick1p model=pmos_lvt l=20n nfin=1}
N 980 2400 960 2400 {lab=ck}
C {lab_pin.sym} 960 2400 0 0 {name=l256 lab=ck}
N 1020 2430 1020 2450 {lab=kickb}
C {lab_pin.sym} 1020 2450 0 0 {name=l257 lab=kickb}
N 1020 2370 1020 2350 {lab=vdd}
C {lab_pin.sym} 1020 2350 0 0 {name=l258 lab=vdd}
N 1020 2400 1040 2400 {lab=vdd}
C {lab_pin.sym} 1040 2400 0 0 {name=l259 lab=vdd}
C {sym/nfet.sym} 1000 2560 0 0 {name=Nkick1n model=nmos_lvt l=20n nfin=6}
N 980 2560 960 2560 {lab=ck}
C {lab_pin.sym} 960 2560 0 0 {name=l260 lab=ck}
N 1020 2530 1020 2510 {lab=kickb}
C {lab_pin.sym} 1020 2510 0 0 {name=l261 lab=kickb}
N 1020 2590 1020 2610 {lab=vss}
C {lab_pin.sym} 1020 2610 0 0 {name=l262 lab=vss}
N 1020 2560 1040 2560 {lab=vss}
C {lab_pin.sym} 1040 2560 0 0 {name=l263 lab=vss}
C {sym/pfet.sym} 1400 2400 0 0 {name=Nkick2p model=pmos_lvt l=20n nfin=14}
N 1380 2400 1360 2400 {lab=kickb}
C {lab_pin.sym} 1360 2400 0 0 {name=l264 lab=kickb}
N 1420 2430 1420 2450 {lab=kick}
C {lab_pin.sym} 1420 2450 0 0 {name=l265 lab=kick}
N 1420 2370 1420 2350 {lab=vdd}
C {lab_pin.sym} 1420 2350 0 0 {name=l266 lab=vdd}
N 1420 2400 1440 2400 {lab=vdd}
C {lab_pin.sym} 1440 2400 0 0 {name=l267 lab=vdd}
C {sym/nfet.sym} 1400 2560 0 0 {name=Nkick2n model=nmos_lvt l=20n nfin=4}
N 1380 2560 1360 2560 {lab=kickb}
C {lab_pin.sym} 1360 2560 0 0 {name=l268 lab=kickb}
N 1420 2530 1420 2510 {lab=kick}
C {lab_pin.sym} 1420 2510 0 0 {name=l269 lab=kick}
N 1420 2590 1420 2610 {lab=vss}
C {lab_pin.sym} 1420 2610 0 0 {name=l270 lab=vss}
N 1420 2560 1440 2560 {lab=vss}
C {lab_pin.sym} 1440 2560 0 0 {name=l271 lab=vss}
C {capa.sym} 1700 2480 0 0 {name=Ckick value="\{3.5e-15*cfac\}" m=1}
N 1700 2450 1700 2430 {lab=kick}
C {lab_pin.sym} 1700 2430 0 0 {name=l272 lab=kick}
N 1700 2510 1700 2530 {lab=tail}
C {lab_pin.sym} 1700 2530 0 0 {name=l273 lab=tail}
T {nfin=6 n, 1 p: its fall times the kick} 1080 2600 0 0 0.2 0.2 {}
T {about 10 ps (ss) after ck, over 5 ps before} 1080 2614 0 0 0.2 0.2 {}
T {the instant the pair stops listening} 1080 2628 0 0 0.2 0.2 {}
T {nfin=14: a sharp kick edge} 1480 2340 0 0 0.2 0.2 {}
T {nfin=4: returns kick low in reset,} 1480 2600 0 0 0.2 0.2 {}
T {while Nclear holds the tail} 1480 2614 0 0 0.2 0.2 {}
T {3.5 fF: lifts the tail by about 0.1 V, past} 1760 2460 0 0 0.2 0.2 {}
T {vref minus the pair's threshold, so a zero's} 1760 2474 0 0 0.2 0.2 {}
T {reference side stops conducting and op - on} 1760 2488 0 0 0.2 0.2 {}
T {holds through the regeneration instant} 1760 2502 0 0 0.2 0.2 {}
T {tap stop: ends the tap's charge with the pair's, at the kick} 960 2760 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1000 2880 0 0 {name=Nkick3p model=pmos_lvt l=20n nfin=2}
N 980 2880 960 2880 {lab=kick}
C {lab_pin.sym} 960 2880 0 0 {name=l282 lab=kick}
N 1020 2910 1020 2930 {lab=kickn}
C {lab_pin.sym} 1020 2930 0 0 {name=l283 lab=kickn}
N 1020 2850 1020 2830 {lab=vdd}
C {lab_pin.sym} 1020 2830 0 0 {name=l284 lab=vdd}
N 1020 2880 1040 2880 {lab=vdd}
C {lab_pin.sym} 1040 2880 0 0 {name=l285 lab=vdd}
C {sym/nfet.sym} 1000 3040 0 0 {name=Nkick3n model=nmos_lvt l=20n nfin=2}
N 980 3040 960 3040 {lab=kick}
C {lab_pin.sym} 960 3040 0 0 {name=l286 lab=kick}
N 1020 3010 1020 2990 {lab=kickn}
C {lab_pin.sym} 1020 2990 0 0 {name=l287 lab=kickn}
N 1020 3070 1020 3090 {lab=vss}
C {lab_pin.sym} 1020 3090 0 0 {name=l288 lab=vss}
N 1020 3040 1040 3040 {lab=vss}
C {lab_pin.sym} 1040 3040 0 0 {name=l289 lab=vss}
C {sym/nfet.sym} 1400 2960 0 0 {name=Ntstop model=nmos_lvt l=20n nfin=8}
N 1380 2960 1360 2960 {lab=kickn}
C {lab_pin.sym} 1360 2960 0 0 {name=l290 lab=kickn}
N 1420 2930 1420 2910 {lab=tapsrc}
C {lab_pin.sym} 1420 2910 0 0 {name=l291 lab=tapsrc}
N 1420 2990 1420 3010 {lab=tapsel}
C {lab_pin.sym} 1420 3010 0 0 {name=l292 lab=tapsel}
N 1420 2960 1440 2960 {lab=vss}
C {lab_pin.sym} 1440 2960 0 0 {name=l293 lab=vss}
T {nfin=2: kickn falls a stage after the kick} 1080 3080 0 0 0.2 0.2 {}
T {nfin=8: as the top tap bit's switches; opens when kickn falls,} 1480 2900 0 0 0.2 0.2 {}
T {about 6 ps before the regeneration instant (ss), so the tap} 1480 2914 0 0 0.2 0.2 {}
T {stops drawing charge with the input pair: running on, tap 15} 1480 2928 0 0 0.2 0.2 {}
T {after a zero dragged the outputs' common mode to 0.28 V (ss)} 1480 2942 0 0 0.2 0.2 {}
