v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_summer: charge-steering summer with one DFE tap and offset trim} -400 -300 0 0 0.4 0.4 {}
T {op and on precharge to vdd while ck is low and Ct discharges; on the rising ck the pair steers charge into Ct.} -400 -260 0 0 0.25 0.25 {}
T {The regeneration pair's transmission gates open 15 ps (tt) to 19 ps (ss) after ck, where the gain is 4.3 (ss).} -400 -230 0 0 0.25 0.25 {}
T {Trim: each bit kicks op down and on up (bit = 1) or the reverse through equal capacitors, so the common mode is untouched.} -400 -200 0 0 0.25 0.25 {}
T {Tap: dp high draws the selected tail charge from op, which raises the threshold of in.} -400 -170 0 0 0.25 0.25 {}
T {The tail xt is never reset: only the selected capacitors are emptied, so code 0 draws nothing and code 1 is one step.} -400 -140 0 0 0.25 0.25 {}
T {The cross-connected dummy pair keeps the floating tail of code 0 from loading one side only.} -400 -110 0 0 0.25 0.25 {}
C {ipin.sym} -400 20 0 1 {name=p1 lab=in}
C {ipin.sym} -400 60 0 1 {name=p2 lab=ref}
C {ipin.sym} -400 100 0 1 {name=p3 lab=cal}
C {ipin.sym} -400 140 0 1 {name=p4 lab=ck}
C {ipin.sym} -400 180 0 1 {name=p5 lab=ckb}
C {ipin.sym} -400 220 0 1 {name=p6 lab=dp}
C {ipin.sym} -400 260 0 1 {name=p7 lab=dn}
C {ipin.sym} -400 300 0 1 {name=p8 lab=tap0}
C {ipin.sym} -400 340 0 1 {name=p9 lab=tap1}
C {ipin.sym} -400 380 0 1 {name=p10 lab=tap2}
C {ipin.sym} -400 420 0 1 {name=p11 lab=tap3}
C {ipin.sym} -400 460 0 1 {name=p12 lab=trim0}
C {ipin.sym} -400 500 0 1 {name=p13 lab=trim1}
C {ipin.sym} -400 540 0 1 {name=p14 lab=trim2}
C {ipin.sym} -400 580 0 1 {name=p15 lab=trim3}
C {ipin.sym} -400 620 0 1 {name=p16 lab=trim4}
C {ipin.sym} -400 660 0 1 {name=p17 lab=trim5}
C {opin.sym} -400 700 0 0 {name=p18 lab=op}
C {opin.sym} -400 740 0 0 {name=p19 lab=on}
C {iopin.sym} -400 780 0 1 {name=p20 lab=vdd}
C {iopin.sym} -400 820 0 1 {name=p21 lab=vss}
T {input switches} -40 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 0 0 0 {name=Ncalp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=calb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=1: static complement of cal} -40 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=Ncaln model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=calb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {nfin=1: as its partner} -40 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 400 0 0 {name=Npassn model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=gin}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=calb}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=in}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {nfin=16: 490 ohm at the 0.33 V low level (ss), 660 ohm at mid-level; open in cal} -40 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 600 0 0 {name=Npassp model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=gin}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=in}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
T {nfin=16: carries the high level; with 2 fins the kick on gin cut the gain to 3 (ss)} -40 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 800 0 0 {name=Nshuntn model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=gin}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=ref}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {nfin=16: as stiff as the pass switch, so the evaluation kick on gin recovers as in operation; with 2 fins cal read 70 mV low} -40 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1000 0 0 {name=Nshuntp model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=gin}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=ref}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vdd}
T {nfin=16: as its partner} -40 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1200 0 0 {name=Ndummyn model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=gref}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=ref}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vss}
T {nfin=16: always on, copies the pass switch onto ref} -40 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1400 0 0 {name=Ndummyp model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=gref}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=ref}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vdd}
T {nfin=16: as its partner} -40 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1600 0 0 {name=Ndshuntn model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=gref}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=ref}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=vss}
T {nfin=16: always off, copies the shunt load} -40 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1800 0 0 {name=Ndshuntp model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=gref}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=ref}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=vdd}
T {nfin=16: as its partner} -40 1845 0 0 0.2 0.2 {}
T {precharge, pair and tail} 860 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 900 0 0 0 {name=Nprep model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -30 0 1 {name=l41 lab=op}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
T {nfin=8: op within 1 % of vdd 48 ps into the 125 ps reset (ss)} 860 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 200 0 0 {name=Npren model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=on}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=vdd}
T {nfin=8: as its partner} 860 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 400 0 0 {name=Nin model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 920 370 0 1 {name=l49 lab=on}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=gin}
C {lab_pin.sym} 920 430 0 1 {name=l51 lab=x}
C {lab_pin.sym} 920 400 0 1 {name=l52 lab=vss}
T {nfin=48 rvt: low overdrive gives more gain per volt of common-mode drop} 860 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 600 0 0 {name=Nref model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 920 570 0 1 {name=l53 lab=op}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=gref}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=x}
C {lab_pin.sym} 920 600 0 1 {name=l56 lab=vss}
T {nfin=48 rvt: matched to Nin} 860 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 800 0 0 {name=Neval model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 920 770 0 1 {name=l57 lab=x}
C {lab_pin.sym} 880 800 0 0 {name=l58 lab=ck}
C {lab_pin.sym} 920 830 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 920 800 0 1 {name=l60 lab=vss}
T {nfin=48: must not limit the pair in the first 10 ps} 860 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 1000 0 0 {name=Nclear model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 970 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 880 1000 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 920 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l64 lab=vss}
T {nfin=8: leaves 5 mV on Ct at the end of reset (ss), the same every cycle} 860 1045 0 0 0.2 0.2 {}
C {capa.sym} 920 1200 0 0 {name=Ctail value="\{18e-15*cfac\}" m=1}
C {lab_pin.sym} 920 1170 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 920 1230 0 1 {name=l66 lab=vss}
T {18 fF: gain 4.3 at ss at the regeneration instant behind the transmission gates; 15 fF gave 3.9} 880 1245 0 0 0.2 0.2 {}
T {DFE tap} 1760 -90 0 0 0.3 0.3 {}
C {sym/nfet.sym} 1800 0 0 0 {name=Ntapp model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 -30 0 1 {name=l67 lab=op}
C {lab_pin.sym} 1780 0 0 0 {name=l68 lab=dp}
C {lab_pin.sym} 1820 30 0 1 {name=l69 lab=xt}
C {lab_pin.sym} 1820 0 0 1 {name=l70 lab=vss}
T {nfin=6: a 2-fin pair left code 15 short of its charge at the regeneration instant} 1760 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 200 0 0 {name=Ntapn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1820 170 0 1 {name=l71 lab=on}
C {lab_pin.sym} 1780 200 0 0 {name=l72 lab=dn}
C {lab_pin.sym} 1820 230 0 1 {name=l73 lab=xt}
C {lab_pin.sym} 1820 200 0 1 {name=l74 lab=vss}
T {nfin=6: as its partner} 1760 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 400 0 0 {name=Nsel0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 370 0 1 {name=l75 lab=xt}
C {lab_pin.sym} 1780 400 0 0 {name=l76 lab=tap0}
C {lab_pin.sym} 1820 430 0 1 {name=l77 lab=st0}
C {lab_pin.sym} 1820 400 0 1 {name=l78 lab=vss}
T {nfin=1: selects bit 0} 1760 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 600 0 0 {name=Nevl0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 570 0 1 {name=l79 lab=st0}
C {lab_pin.sym} 1780 600 0 0 {name=l80 lab=ck}
C {lab_pin.sym} 1820 630 0 1 {name=l81 lab=ct0}
C {lab_pin.sym} 1820 600 0 1 {name=l82 lab=vss}
T {nfin=1: open in reset, so xt keeps its level and only Ctap0 is emptied} 1760 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 800 0 0 {name=Nclr0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 770 0 1 {name=l83 lab=ct0}
C {lab_pin.sym} 1780 800 0 0 {name=l84 lab=ckb}
C {lab_pin.sym} 1820 830 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l86 lab=vss}
T {nfin=1: as its partner} 1760 845 0 0 0.2 0.2 {}
C {capa.sym} 1820 1000 0 0 {name=Ctap0 value="\{0.16e-15*cfac\}" m=1}
C {lab_pin.sym} 1820 970 0 1 {name=l87 lab=ct0}
C {lab_pin.sym} 1820 1030 0 1 {name=l88 lab=vss}
T {0.16 fF + 0.17 fF of switch and wire = 1x0.33 fF: 0.26 fF units gave 1.9 mV a code against the 18 fF tail} 1780 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1200 0 0 {name=Nsel1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1170 0 1 {name=l89 lab=xt}
C {lab_pin.sym} 1780 1200 0 0 {name=l90 lab=tap1}
C {lab_pin.sym} 1820 1230 0 1 {name=l91 lab=st1}
C {lab_pin.sym} 1820 1200 0 1 {name=l92 lab=vss}
T {nfin=2: selects bit 1} 1760 1245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1400 0 0 {name=Nevl1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1370 0 1 {name=l93 lab=st1}
C {lab_pin.sym} 1780 1400 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 1820 1430 0 1 {name=l95 lab=ct1}
C {lab_pin.sym} 1820 1400 0 1 {name=l96 lab=vss}
T {nfin=2: open in reset, so xt keeps its level and only Ctap1 is emptied} 1760 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1600 0 0 {name=Nclr1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1570 0 1 {name=l97 lab=ct1}
C {lab_pin.sym} 1780 1600 0 0 {name=l98 lab=ckb}
C {lab_pin.sym} 1820 1630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 1600 0 1 {name=l100 lab=vss}
T {nfin=2: as its partner} 1760 1645 0 0 0.2 0.2 {}
C {capa.sym} 1820 1800 0 0 {name=Ctap1 value="\{0.49e-15*cfac\}" m=1}
C {lab_pin.sym} 1820 1770 0 1 {name=l101 lab=ct1}
C {lab_pin.sym} 1820 1830 0 1 {name=l102 lab=vss}
T {0.49 fF + 0.17 fF of switch and wire = 2x0.33 fF} 1780 1845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 2000 0 0 {name=Nsel2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 1970 0 1 {name=l103 lab=xt}
C {lab_pin.sym} 1780 2000 0 0 {name=l104 lab=tap2}
C {lab_pin.sym} 1820 2030 0 1 {name=l105 lab=st2}
C {lab_pin.sym} 1820 2000 0 1 {name=l106 lab=vss}
T {nfin=4: selects bit 2} 1760 2045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 2200 0 0 {name=Nevl2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 2170 0 1 {name=l107 lab=st2}
C {lab_pin.sym} 1780 2200 0 0 {name=l108 lab=ck}
C {lab_pin.sym} 1820 2230 0 1 {name=l109 lab=ct2}
C {lab_pin.sym} 1820 2200 0 1 {name=l110 lab=vss}
T {nfin=4: open in reset, so xt keeps its level and only Ctap2 is emptied} 1760 2245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 2400 0 0 {name=Nclr2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 2370 0 1 {name=l111 lab=ct2}
C {lab_pin.sym} 1780 2400 0 0 {name=l112 lab=ckb}
C {lab_pin.sym} 1820 2430 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l114 lab=vss}
T {nfin=4: as its partner} 1760 2445 0 0 0.2 0.2 {}
C {capa.sym} 1820 2600 0 0 {name=Ctap2 value="\{1.15e-15*cfac\}" m=1}
C {lab_pin.sym} 1820 2570 0 1 {name=l115 lab=ct2}
C {lab_pin.sym} 1820 2630 0 1 {name=l116 lab=vss}
T {1.15 fF + 0.17 fF of switch and wire = 4x0.33 fF} 1780 2645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 2800 0 0 {name=Nsel3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 2770 0 1 {name=l117 lab=xt}
C {lab_pin.sym} 1780 2800 0 0 {name=l118 lab=tap3}
C {lab_pin.sym} 1820 2830 0 1 {name=l119 lab=st3}
C {lab_pin.sym} 1820 2800 0 1 {name=l120 lab=vss}
T {nfin=8: selects bit 3} 1760 2845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 3000 0 0 {name=Nevl3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 2970 0 1 {name=l121 lab=st3}
C {lab_pin.sym} 1780 3000 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 1820 3030 0 1 {name=l123 lab=ct3}
C {lab_pin.sym} 1820 3000 0 1 {name=l124 lab=vss}
T {nfin=8: open in reset, so xt keeps its level and only Ctap3 is emptied} 1760 3045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 3200 0 0 {name=Nclr3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 3170 0 1 {name=l125 lab=ct3}
C {lab_pin.sym} 1780 3200 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 1820 3230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1820 3200 0 1 {name=l128 lab=vss}
T {nfin=8: as its partner} 1760 3245 0 0 0.2 0.2 {}
C {capa.sym} 1820 3400 0 0 {name=Ctap3 value="\{2.47e-15*cfac\}" m=1}
C {lab_pin.sym} 1820 3370 0 1 {name=l129 lab=ct3}
C {lab_pin.sym} 1820 3430 0 1 {name=l130 lab=vss}
T {2.47 fF + 0.17 fF of switch and wire = 8x0.33 fF} 1780 3445 0 0 0.2 0.2 {}
T {tap dummy: code 0 is no tap for either previous bit} 2660 -90 0 0 0.3 0.3 {}
C {sym/nfet.sym} 2700 0 0 0 {name=Ndtapp model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2720 -30 0 1 {name=l131 lab=on}
C {lab_pin.sym} 2680 0 0 0 {name=l132 lab=dp}
C {lab_pin.sym} 2720 30 0 1 {name=l133 lab=xd}
C {lab_pin.sym} 2720 0 0 1 {name=l134 lab=vss}
T {nfin=6: dummy, gives on the channel load that dp gives op} 2660 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2700 200 0 0 {name=Ndtapn model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2720 170 0 1 {name=l135 lab=op}
C {lab_pin.sym} 2680 200 0 0 {name=l136 lab=dn}
C {lab_pin.sym} 2720 230 0 1 {name=l137 lab=xd}
C {lab_pin.sym} 2720 200 0 1 {name=l138 lab=vss}
T {nfin=6: as its partner} 2660 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2700 400 0 0 {name=Ndsel0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2720 370 0 1 {name=l139 lab=xd}
C {lab_pin.sym} 2680 400 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2720 430 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2720 400 0 1 {name=l142 lab=vss}
T {nfin=1: copies the junction of Nsel0} 2660 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2700 600 0 0 {name=Ndsel1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2720 570 0 1 {name=l143 lab=xd}
C {lab_pin.sym} 2680 600 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2720 630 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2720 600 0 1 {name=l146 lab=vss}
T {nfin=2: copies the junction of Nsel1} 2660 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2700 800 0 0 {name=Ndsel2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2720 770 0 1 {name=l147 lab=xd}
C {lab_pin.sym} 2680 800 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 2720 830 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2720 800 0 1 {name=l150 lab=vss}
T {nfin=4: copies the junction of Nsel2} 2660 845 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2700 1000 0 0 {name=Ndsel3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 970 0 1 {name=l151 lab=xd}
C {lab_pin.sym} 2680 1000 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 2720 1030 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2720 1000 0 1 {name=l154 lab=vss}
T {nfin=8: copies the junction of Nsel3} 2660 1045 0 0 0.2 0.2 {}
T {trim kick drivers} 3560 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 3600 0 0 0 {name=Nrisep model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 3620 -30 0 1 {name=l155 lab=kr}
C {lab_pin.sym} 3580 0 0 0 {name=l156 lab=ckb}
C {lab_pin.sym} 3620 30 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l158 lab=vdd}
T {nfin=12: kick edge rising after ck, done before ckd; with 4 fins it rose over 40 ps (tt) and the late part of the kick missed the pair} 3560 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 200 0 0 {name=Nrisen model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3620 170 0 1 {name=l159 lab=kr}
C {lab_pin.sym} 3580 200 0 0 {name=l160 lab=ckb}
C {lab_pin.sym} 3620 230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3620 200 0 1 {name=l162 lab=vss}
T {nfin=4: as its partner} 3560 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 400 0 0 {name=Nfallp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3620 370 0 1 {name=l163 lab=kf}
C {lab_pin.sym} 3580 400 0 0 {name=l164 lab=ck}
C {lab_pin.sym} 3620 430 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3620 400 0 1 {name=l166 lab=vdd}
T {nfin=4: kick edge falling after ck} 3560 445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 600 0 0 {name=Nfalln model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3620 570 0 1 {name=l167 lab=kf}
C {lab_pin.sym} 3580 600 0 0 {name=l168 lab=ck}
C {lab_pin.sym} 3620 630 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3620 600 0 1 {name=l170 lab=vss}
T {nfin=8: falls as fast as the rising edge} 3560 645 0 0 0.2 0.2 {}
T {trim bit 0} 4460 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 4500 0 0 0 {name=Nbit0p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 -30 0 1 {name=l171 lab=tb0}
C {lab_pin.sym} 4480 0 0 0 {name=l172 lab=trim0}
C {lab_pin.sym} 4520 30 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 4520 0 0 1 {name=l174 lab=vdd}
T {nfin=1: static complement} 4460 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4500 200 0 0 {name=Nbit0n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 170 0 1 {name=l175 lab=tb0}
C {lab_pin.sym} 4480 200 0 0 {name=l176 lab=trim0}
C {lab_pin.sym} 4520 230 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 4520 200 0 1 {name=l178 lab=vss}
T {nfin=1: as its partner} 4460 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4500 400 0 0 {name=Nm0fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 370 0 1 {name=l179 lab=m0}
C {lab_pin.sym} 4480 400 0 0 {name=l180 lab=trim0}
C {lab_pin.sym} 4520 430 0 1 {name=l181 lab=kf}
C {lab_pin.sym} 4520 400 0 1 {name=l182 lab=vss}
T {nfin=1: bit = 1 kicks op down} 4460 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4500 600 0 0 {name=Nm0fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 570 0 1 {name=l183 lab=m0}
C {lab_pin.sym} 4480 600 0 0 {name=l184 lab=tb0}
C {lab_pin.sym} 4520 630 0 1 {name=l185 lab=kf}
C {lab_pin.sym} 4520 600 0 1 {name=l186 lab=vdd}
T {nfin=1: as its partner} 4460 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4500 800 0 0 {name=Nm0rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 770 0 1 {name=l187 lab=m0}
C {lab_pin.sym} 4480 800 0 0 {name=l188 lab=tb0}
C {lab_pin.sym} 4520 830 0 1 {name=l189 lab=kr}
C {lab_pin.sym} 4520 800 0 1 {name=l190 lab=vss}
T {nfin=1: bit = 0 kicks op up} 4460 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4500 1000 0 0 {name=Nm0rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 970 0 1 {name=l191 lab=m0}
C {lab_pin.sym} 4480 1000 0 0 {name=l192 lab=trim0}
C {lab_pin.sym} 4520 1030 0 1 {name=l193 lab=kr}
C {lab_pin.sym} 4520 1000 0 1 {name=l194 lab=vdd}
T {nfin=1: as its partner} 4460 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4500 1200 0 0 {name=Nk0rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 1170 0 1 {name=l195 lab=k0}
C {lab_pin.sym} 4480 1200 0 0 {name=l196 lab=trim0}
C {lab_pin.sym} 4520 1230 0 1 {name=l197 lab=kr}
C {lab_pin.sym} 4520 1200 0 1 {name=l198 lab=vss}
T {nfin=1: on moves opposite to op} 4460 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4500 1400 0 0 {name=Nk0rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 1370 0 1 {name=l199 lab=k0}
C {lab_pin.sym} 4480 1400 0 0 {name=l200 lab=tb0}
C {lab_pin.sym} 4520 1430 0 1 {name=l201 lab=kr}
C {lab_pin.sym} 4520 1400 0 1 {name=l202 lab=vdd}
T {nfin=1: as its partner} 4460 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4500 1600 0 0 {name=Nk0fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 1570 0 1 {name=l203 lab=k0}
C {lab_pin.sym} 4480 1600 0 0 {name=l204 lab=tb0}
C {lab_pin.sym} 4520 1630 0 1 {name=l205 lab=kf}
C {lab_pin.sym} 4520 1600 0 1 {name=l206 lab=vss}
T {nfin=1: as its partner} 4460 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4500 1800 0 0 {name=Nk0fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4520 1770 0 1 {name=l207 lab=k0}
C {lab_pin.sym} 4480 1800 0 0 {name=l208 lab=trim0}
C {lab_pin.sym} 4520 1830 0 1 {name=l209 lab=kf}
C {lab_pin.sym} 4520 1800 0 1 {name=l210 lab=vdd}
T {nfin=1: as its partner} 4460 1845 0 0 0.2 0.2 {}
C {capa.sym} 4520 2000 0 0 {name=Ctrimp0 value="\{22e-18*cfac\}" m=1}
C {lab_pin.sym} 4520 1970 0 1 {name=l211 lab=op}
C {lab_pin.sym} 4520 2030 0 1 {name=l212 lab=m0}
T {22 aF: 1 units of 22 aF} 4480 2045 0 0 0.2 0.2 {}
C {capa.sym} 4520 2200 0 0 {name=Ctrimn0 value="\{22e-18*cfac\}" m=1}
C {lab_pin.sym} 4520 2170 0 1 {name=l213 lab=on}
C {lab_pin.sym} 4520 2230 0 1 {name=l214 lab=k0}
T {22 aF} 4480 2245 0 0 0.2 0.2 {}
T {trim bit 1} 5360 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 5400 0 0 0 {name=Nbit1p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 -30 0 1 {name=l215 lab=tb1}
C {lab_pin.sym} 5380 0 0 0 {name=l216 lab=trim1}
C {lab_pin.sym} 5420 30 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 5420 0 0 1 {name=l218 lab=vdd}
T {nfin=1: static complement} 5360 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5400 200 0 0 {name=Nbit1n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 170 0 1 {name=l219 lab=tb1}
C {lab_pin.sym} 5380 200 0 0 {name=l220 lab=trim1}
C {lab_pin.sym} 5420 230 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 5420 200 0 1 {name=l222 lab=vss}
T {nfin=1: as its partner} 5360 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5400 400 0 0 {name=Nm1fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 370 0 1 {name=l223 lab=m1}
C {lab_pin.sym} 5380 400 0 0 {name=l224 lab=trim1}
C {lab_pin.sym} 5420 430 0 1 {name=l225 lab=kf}
C {lab_pin.sym} 5420 400 0 1 {name=l226 lab=vss}
T {nfin=1: bit = 1 kicks op down} 5360 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5400 600 0 0 {name=Nm1fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 570 0 1 {name=l227 lab=m1}
C {lab_pin.sym} 5380 600 0 0 {name=l228 lab=tb1}
C {lab_pin.sym} 5420 630 0 1 {name=l229 lab=kf}
C {lab_pin.sym} 5420 600 0 1 {name=l230 lab=vdd}
T {nfin=1: as its partner} 5360 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5400 800 0 0 {name=Nm1rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 770 0 1 {name=l231 lab=m1}
C {lab_pin.sym} 5380 800 0 0 {name=l232 lab=tb1}
C {lab_pin.sym} 5420 830 0 1 {name=l233 lab=kr}
C {lab_pin.sym} 5420 800 0 1 {name=l234 lab=vss}
T {nfin=1: bit = 0 kicks op up} 5360 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5400 1000 0 0 {name=Nm1rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 970 0 1 {name=l235 lab=m1}
C {lab_pin.sym} 5380 1000 0 0 {name=l236 lab=trim1}
C {lab_pin.sym} 5420 1030 0 1 {name=l237 lab=kr}
C {lab_pin.sym} 5420 1000 0 1 {name=l238 lab=vdd}
T {nfin=1: as its partner} 5360 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5400 1200 0 0 {name=Nk1rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 1170 0 1 {name=l239 lab=k1}
C {lab_pin.sym} 5380 1200 0 0 {name=l240 lab=trim1}
C {lab_pin.sym} 5420 1230 0 1 {name=l241 lab=kr}
C {lab_pin.sym} 5420 1200 0 1 {name=l242 lab=vss}
T {nfin=1: on moves opposite to op} 5360 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5400 1400 0 0 {name=Nk1rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 1370 0 1 {name=l243 lab=k1}
C {lab_pin.sym} 5380 1400 0 0 {name=l244 lab=tb1}
C {lab_pin.sym} 5420 1430 0 1 {name=l245 lab=kr}
C {lab_pin.sym} 5420 1400 0 1 {name=l246 lab=vdd}
T {nfin=1: as its partner} 5360 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 5400 1600 0 0 {name=Nk1fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 1570 0 1 {name=l247 lab=k1}
C {lab_pin.sym} 5380 1600 0 0 {name=l248 lab=tb1}
C {lab_pin.sym} 5420 1630 0 1 {name=l249 lab=kf}
C {lab_pin.sym} 5420 1600 0 1 {name=l250 lab=vss}
T {nfin=1: as its partner} 5360 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 5400 1800 0 0 {name=Nk1fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 5420 1770 0 1 {name=l251 lab=k1}
C {lab_pin.sym} 5380 1800 0 0 {name=l252 lab=trim1}
C {lab_pin.sym} 5420 1830 0 1 {name=l253 lab=kf}
C {lab_pin.sym} 5420 1800 0 1 {name=l254 lab=vdd}
T {nfin=1: as its partner} 5360 1845 0 0 0.2 0.2 {}
C {capa.sym} 5420 2000 0 0 {name=Ctrimp1 value="\{44e-18*cfac\}" m=1}
C {lab_pin.sym} 5420 1970 0 1 {name=l255 lab=op}
C {lab_pin.sym} 5420 2030 0 1 {name=l256 lab=m1}
T {44 aF: 2 units of 22 aF} 5380 2045 0 0 0.2 0.2 {}
C {capa.sym} 5420 2200 0 0 {name=Ctrimn1 value="\{44e-18*cfac\}" m=1}
C {lab_pin.sym} 5420 2170 0 1 {name=l257 lab=on}
C {lab_pin.sym} 5420 2230 0 1 {name=l258 lab=k1}
T {44 aF} 5380 2245 0 0 0.2 0.2 {}
T {trim bit 2} 6260 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 6300 0 0 0 {name=Nbit2p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 -30 0 1 {name=l259 lab=tb2}
C {lab_pin.sym} 6280 0 0 0 {name=l260 lab=trim2}
C {lab_pin.sym} 6320 30 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 6320 0 0 1 {name=l262 lab=vdd}
T {nfin=1: static complement} 6260 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 6300 200 0 0 {name=Nbit2n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 170 0 1 {name=l263 lab=tb2}
C {lab_pin.sym} 6280 200 0 0 {name=l264 lab=trim2}
C {lab_pin.sym} 6320 230 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 6320 200 0 1 {name=l266 lab=vss}
T {nfin=1: as its partner} 6260 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 6300 400 0 0 {name=Nm2fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 370 0 1 {name=l267 lab=m2}
C {lab_pin.sym} 6280 400 0 0 {name=l268 lab=trim2}
C {lab_pin.sym} 6320 430 0 1 {name=l269 lab=kf}
C {lab_pin.sym} 6320 400 0 1 {name=l270 lab=vss}
T {nfin=1: bit = 1 kicks op down} 6260 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 6300 600 0 0 {name=Nm2fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 570 0 1 {name=l271 lab=m2}
C {lab_pin.sym} 6280 600 0 0 {name=l272 lab=tb2}
C {lab_pin.sym} 6320 630 0 1 {name=l273 lab=kf}
C {lab_pin.sym} 6320 600 0 1 {name=l274 lab=vdd}
T {nfin=1: as its partner} 6260 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 6300 800 0 0 {name=Nm2rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 770 0 1 {name=l275 lab=m2}
C {lab_pin.sym} 6280 800 0 0 {name=l276 lab=tb2}
C {lab_pin.sym} 6320 830 0 1 {name=l277 lab=kr}
C {lab_pin.sym} 6320 800 0 1 {name=l278 lab=vss}
T {nfin=1: bit = 0 kicks op up} 6260 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 6300 1000 0 0 {name=Nm2rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 970 0 1 {name=l279 lab=m2}
C {lab_pin.sym} 6280 1000 0 0 {name=l280 lab=trim2}
C {lab_pin.sym} 6320 1030 0 1 {name=l281 lab=kr}
C {lab_pin.sym} 6320 1000 0 1 {name=l282 lab=vdd}
T {nfin=1: as its partner} 6260 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 6300 1200 0 0 {name=Nk2rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 1170 0 1 {name=l283 lab=k2}
C {lab_pin.sym} 6280 1200 0 0 {name=l284 lab=trim2}
C {lab_pin.sym} 6320 1230 0 1 {name=l285 lab=kr}
C {lab_pin.sym} 6320 1200 0 1 {name=l286 lab=vss}
T {nfin=1: on moves opposite to op} 6260 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 6300 1400 0 0 {name=Nk2rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 1370 0 1 {name=l287 lab=k2}
C {lab_pin.sym} 6280 1400 0 0 {name=l288 lab=tb2}
C {lab_pin.sym} 6320 1430 0 1 {name=l289 lab=kr}
C {lab_pin.sym} 6320 1400 0 1 {name=l290 lab=vdd}
T {nfin=1: as its partner} 6260 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 6300 1600 0 0 {name=Nk2fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 1570 0 1 {name=l291 lab=k2}
C {lab_pin.sym} 6280 1600 0 0 {name=l292 lab=tb2}
C {lab_pin.sym} 6320 1630 0 1 {name=l293 lab=kf}
C {lab_pin.sym} 6320 1600 0 1 {name=l294 lab=vss}
T {nfin=1: as its partner} 6260 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 6300 1800 0 0 {name=Nk2fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 6320 1770 0 1 {name=l295 lab=k2}
C {lab_pin.sym} 6280 1800 0 0 {name=l296 lab=trim2}
C {lab_pin.sym} 6320 1830 0 1 {name=l297 lab=kf}
C {lab_pin.sym} 6320 1800 0 1 {name=l298 lab=vdd}
T {nfin=1: as its partner} 6260 1845 0 0 0.2 0.2 {}
C {capa.sym} 6320 2000 0 0 {name=Ctrimp2 value="\{88e-18*cfac\}" m=1}
C {lab_pin.sym} 6320 1970 0 1 {name=l299 lab=op}
C {lab_pin.sym} 6320 2030 0 1 {name=l300 lab=m2}
T {88 aF: 4 units of 22 aF} 6280 2045 0 0 0.2 0.2 {}
C {capa.sym} 6320 2200 0 0 {name=Ctrimn2 value="\{88e-18*cfac\}" m=1}
C {lab_pin.sym} 6320 2170 0 1 {name=l301 lab=on}
C {lab_pin.sym} 6320 2230 0 1 {name=l302 lab=k2}
T {88 aF} 6280 2245 0 0 0.2 0.2 {}
T {trim bit 3} 7160 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 7200 0 0 0 {name=Nbit3p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 -30 0 1 {name=l303 lab=tb3}
C {lab_pin.sym} 7180 0 0 0 {name=l304 lab=trim3}
C {lab_pin.sym} 7220 30 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 7220 0 0 1 {name=l306 lab=vdd}
T {nfin=1: static complement} 7160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 7200 200 0 0 {name=Nbit3n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 170 0 1 {name=l307 lab=tb3}
C {lab_pin.sym} 7180 200 0 0 {name=l308 lab=trim3}
C {lab_pin.sym} 7220 230 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 7220 200 0 1 {name=l310 lab=vss}
T {nfin=1: as its partner} 7160 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 7200 400 0 0 {name=Nm3fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 370 0 1 {name=l311 lab=m3}
C {lab_pin.sym} 7180 400 0 0 {name=l312 lab=trim3}
C {lab_pin.sym} 7220 430 0 1 {name=l313 lab=kf}
C {lab_pin.sym} 7220 400 0 1 {name=l314 lab=vss}
T {nfin=1: bit = 1 kicks op down} 7160 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 7200 600 0 0 {name=Nm3fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 570 0 1 {name=l315 lab=m3}
C {lab_pin.sym} 7180 600 0 0 {name=l316 lab=tb3}
C {lab_pin.sym} 7220 630 0 1 {name=l317 lab=kf}
C {lab_pin.sym} 7220 600 0 1 {name=l318 lab=vdd}
T {nfin=1: as its partner} 7160 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 7200 800 0 0 {name=Nm3rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 770 0 1 {name=l319 lab=m3}
C {lab_pin.sym} 7180 800 0 0 {name=l320 lab=tb3}
C {lab_pin.sym} 7220 830 0 1 {name=l321 lab=kr}
C {lab_pin.sym} 7220 800 0 1 {name=l322 lab=vss}
T {nfin=1: bit = 0 kicks op up} 7160 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 7200 1000 0 0 {name=Nm3rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 970 0 1 {name=l323 lab=m3}
C {lab_pin.sym} 7180 1000 0 0 {name=l324 lab=trim3}
C {lab_pin.sym} 7220 1030 0 1 {name=l325 lab=kr}
C {lab_pin.sym} 7220 1000 0 1 {name=l326 lab=vdd}
T {nfin=1: as its partner} 7160 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 7200 1200 0 0 {name=Nk3rn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 1170 0 1 {name=l327 lab=k3}
C {lab_pin.sym} 7180 1200 0 0 {name=l328 lab=trim3}
C {lab_pin.sym} 7220 1230 0 1 {name=l329 lab=kr}
C {lab_pin.sym} 7220 1200 0 1 {name=l330 lab=vss}
T {nfin=1: on moves opposite to op} 7160 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 7200 1400 0 0 {name=Nk3rp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 1370 0 1 {name=l331 lab=k3}
C {lab_pin.sym} 7180 1400 0 0 {name=l332 lab=tb3}
C {lab_pin.sym} 7220 1430 0 1 {name=l333 lab=kr}
C {lab_pin.sym} 7220 1400 0 1 {name=l334 lab=vdd}
T {nfin=1: as its partner} 7160 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 7200 1600 0 0 {name=Nk3fn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 1570 0 1 {name=l335 lab=k3}
C {lab_pin.sym} 7180 1600 0 0 {name=l336 lab=tb3}
C {lab_pin.sym} 7220 1630 0 1 {name=l337 lab=kf}
C {lab_pin.sym} 7220 1600 0 1 {name=l338 lab=vss}
T {nfin=1: as its partner} 7160 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 7200 1800 0 0 {name=Nk3fp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 7220 1770 0 1 {name=l339 lab=k3}
C {lab_pin.sym} 7180 1800 0 0 {name=l340 lab=trim3}
C {lab_pin.sym} 7220 1830 0 1 {name=l341 lab=kf}
C {lab_pin.sym} 7220 1800 0 1 {name=l342 lab=vdd}
T {nfin=1: as its partner} 7160 1845 0 0 0.2 0.2 {}
C {capa.sym} 7220 2000 0 0 {name=Ctrimp3 value="\{176e-18*cfac\}" m=1}
C {lab_pin.sym} 7220 1970 0 1 {name=l343 lab=op}
C {lab_pin.sym} 7220 2030 0 1 {name=l344 lab=m3}
T {176 aF: 8 units of 22 aF} 7180 2045 0 0 0.2 0.2 {}
C {capa.sym} 7220 2200 0 0 {name=Ctrimn3 value="\{176e-18*cfac\}" m=1}
C {lab_pin.sym} 7220 2170 0 1 {name=l345 lab=on}
C {lab_pin.sym} 7220 2230 0 1 {name=l346 lab=k3}
T {176 aF} 7180 2245 0 0 0.2 0.2 {}
T {trim bit 4} 8060 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 8100 0 0 0 {name=Nbit4p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8120 -30 0 1 {name=l347 lab=tb4}
C {lab_pin.sym} 8080 0 0 0 {name=l348 lab=trim4}
C {lab_pin.sym} 8120 30 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 8120 0 0 1 {name=l350 lab=vdd}
T {nfin=1: static complement} 8060 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 8100 200 0 0 {name=Nbit4n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 8120 170 0 1 {name=l351 lab=tb4}
C {lab_pin.sym} 8080 200 0 0 {name=l352 lab=trim4}
C {lab_pin.sym} 8120 230 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 8120 200 0 1 {name=l354 lab=vss}
T {nfin=1: as its partner} 8060 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 8100 400 0 0 {name=Nm4fn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 370 0 1 {name=l355 lab=m4}
C {lab_pin.sym} 8080 400 0 0 {name=l356 lab=trim4}
C {lab_pin.sym} 8120 430 0 1 {name=l357 lab=kf}
C {lab_pin.sym} 8120 400 0 1 {name=l358 lab=vss}
T {nfin=2: bit = 1 kicks op down} 8060 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 8100 600 0 0 {name=Nm4fp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 570 0 1 {name=l359 lab=m4}
C {lab_pin.sym} 8080 600 0 0 {name=l360 lab=tb4}
C {lab_pin.sym} 8120 630 0 1 {name=l361 lab=kf}
C {lab_pin.sym} 8120 600 0 1 {name=l362 lab=vdd}
T {nfin=2: as its partner} 8060 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 8100 800 0 0 {name=Nm4rn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 770 0 1 {name=l363 lab=m4}
C {lab_pin.sym} 8080 800 0 0 {name=l364 lab=tb4}
C {lab_pin.sym} 8120 830 0 1 {name=l365 lab=kr}
C {lab_pin.sym} 8120 800 0 1 {name=l366 lab=vss}
T {nfin=2: bit = 0 kicks op up} 8060 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 8100 1000 0 0 {name=Nm4rp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 970 0 1 {name=l367 lab=m4}
C {lab_pin.sym} 8080 1000 0 0 {name=l368 lab=trim4}
C {lab_pin.sym} 8120 1030 0 1 {name=l369 lab=kr}
C {lab_pin.sym} 8120 1000 0 1 {name=l370 lab=vdd}
T {nfin=2: as its partner} 8060 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 8100 1200 0 0 {name=Nk4rn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 1170 0 1 {name=l371 lab=k4}
C {lab_pin.sym} 8080 1200 0 0 {name=l372 lab=trim4}
C {lab_pin.sym} 8120 1230 0 1 {name=l373 lab=kr}
C {lab_pin.sym} 8120 1200 0 1 {name=l374 lab=vss}
T {nfin=2: on moves opposite to op} 8060 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 8100 1400 0 0 {name=Nk4rp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 1370 0 1 {name=l375 lab=k4}
C {lab_pin.sym} 8080 1400 0 0 {name=l376 lab=tb4}
C {lab_pin.sym} 8120 1430 0 1 {name=l377 lab=kr}
C {lab_pin.sym} 8120 1400 0 1 {name=l378 lab=vdd}
T {nfin=2: as its partner} 8060 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 8100 1600 0 0 {name=Nk4fn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 1570 0 1 {name=l379 lab=k4}
C {lab_pin.sym} 8080 1600 0 0 {name=l380 lab=tb4}
C {lab_pin.sym} 8120 1630 0 1 {name=l381 lab=kf}
C {lab_pin.sym} 8120 1600 0 1 {name=l382 lab=vss}
T {nfin=2: as its partner} 8060 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 8100 1800 0 0 {name=Nk4fp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 8120 1770 0 1 {name=l383 lab=k4}
C {lab_pin.sym} 8080 1800 0 0 {name=l384 lab=trim4}
C {lab_pin.sym} 8120 1830 0 1 {name=l385 lab=kf}
C {lab_pin.sym} 8120 1800 0 1 {name=l386 lab=vdd}
T {nfin=2: as its partner} 8060 1845 0 0 0.2 0.2 {}
C {capa.sym} 8120 2000 0 0 {name=Ctrimp4 value="\{352e-18*cfac\}" m=1}
C {lab_pin.sym} 8120 1970 0 1 {name=l387 lab=op}
C {lab_pin.sym} 8120 2030 0 1 {name=l388 lab=m4}
T {352 aF: 16 units of 22 aF} 8080 2045 0 0 0.2 0.2 {}
C {capa.sym} 8120 2200 0 0 {name=Ctrimn4 value="\{352e-18*cfac\}" m=1}
C {lab_pin.sym} 8120 2170 0 1 {name=l389 lab=on}
C {lab_pin.sym} 8120 2230 0 1 {name=l390 lab=k4}
T {352 aF} 8080 2245 0 0 0.2 0.2 {}
T {trim bit 5} 8960 -90 0 0 0.3 0.3 {}
C {sym/pfet.sym} 9000 0 0 0 {name=Nbit5p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 9020 -30 0 1 {name=l391 lab=tb5}
C {lab_pin.sym} 8980 0 0 0 {name=l392 lab=trim5}
C {lab_pin.sym} 9020 30 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 9020 0 0 1 {name=l394 lab=vdd}
T {nfin=1: static complement} 8960 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 9000 200 0 0 {name=Nbit5n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 9020 170 0 1 {name=l395 lab=tb5}
C {lab_pin.sym} 8980 200 0 0 {name=l396 lab=trim5}
C {lab_pin.sym} 9020 230 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 9020 200 0 1 {name=l398 lab=vss}
T {nfin=1: as its partner} 8960 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 9000 400 0 0 {name=Nm5fn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 370 0 1 {name=l399 lab=m5}
C {lab_pin.sym} 8980 400 0 0 {name=l400 lab=trim5}
C {lab_pin.sym} 9020 430 0 1 {name=l401 lab=kf}
C {lab_pin.sym} 9020 400 0 1 {name=l402 lab=vss}
T {nfin=4: bit = 1 kicks op down} 8960 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 9000 600 0 0 {name=Nm5fp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 570 0 1 {name=l403 lab=m5}
C {lab_pin.sym} 8980 600 0 0 {name=l404 lab=tb5}
C {lab_pin.sym} 9020 630 0 1 {name=l405 lab=kf}
C {lab_pin.sym} 9020 600 0 1 {name=l406 lab=vdd}
T {nfin=4: as its partner} 8960 645 0 0 0.2 0.2 {}
C {sym/nfet.sym} 9000 800 0 0 {name=Nm5rn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 770 0 1 {name=l407 lab=m5}
C {lab_pin.sym} 8980 800 0 0 {name=l408 lab=tb5}
C {lab_pin.sym} 9020 830 0 1 {name=l409 lab=kr}
C {lab_pin.sym} 9020 800 0 1 {name=l410 lab=vss}
T {nfin=4: bit = 0 kicks op up} 8960 845 0 0 0.2 0.2 {}
C {sym/pfet.sym} 9000 1000 0 0 {name=Nm5rp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 970 0 1 {name=l411 lab=m5}
C {lab_pin.sym} 8980 1000 0 0 {name=l412 lab=trim5}
C {lab_pin.sym} 9020 1030 0 1 {name=l413 lab=kr}
C {lab_pin.sym} 9020 1000 0 1 {name=l414 lab=vdd}
T {nfin=4: as its partner} 8960 1045 0 0 0.2 0.2 {}
C {sym/nfet.sym} 9000 1200 0 0 {name=Nk5rn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 1170 0 1 {name=l415 lab=k5}
C {lab_pin.sym} 8980 1200 0 0 {name=l416 lab=trim5}
C {lab_pin.sym} 9020 1230 0 1 {name=l417 lab=kr}
C {lab_pin.sym} 9020 1200 0 1 {name=l418 lab=vss}
T {nfin=4: on moves opposite to op} 8960 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 9000 1400 0 0 {name=Nk5rp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 1370 0 1 {name=l419 lab=k5}
C {lab_pin.sym} 8980 1400 0 0 {name=l420 lab=tb5}
C {lab_pin.sym} 9020 1430 0 1 {name=l421 lab=kr}
C {lab_pin.sym} 9020 1400 0 1 {name=l422 lab=vdd}
T {nfin=4: as its partner} 8960 1445 0 0 0.2 0.2 {}
C {sym/nfet.sym} 9000 1600 0 0 {name=Nk5fn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 1570 0 1 {name=l423 lab=k5}
C {lab_pin.sym} 8980 1600 0 0 {name=l424 lab=tb5}
C {lab_pin.sym} 9020 1630 0 1 {name=l425 lab=kf}
C {lab_pin.sym} 9020 1600 0 1 {name=l426 lab=vss}
T {nfin=4: as its partner} 8960 1645 0 0 0.2 0.2 {}
C {sym/pfet.sym} 9000 1800 0 0 {name=Nk5fp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 9020 1770 0 1 {name=l427 lab=k5}
C {lab_pin.sym} 8980 1800 0 0 {name=l428 lab=trim5}
C {lab_pin.sym} 9020 1830 0 1 {name=l429 lab=kf}
C {lab_pin.sym} 9020 1800 0 1 {name=l430 lab=vdd}
T {nfin=4: as its partner} 8960 1845 0 0 0.2 0.2 {}
C {capa.sym} 9020 2000 0 0 {name=Ctrimp5 value="\{704e-18*cfac\}" m=1}
C {lab_pin.sym} 9020 1970 0 1 {name=l431 lab=op}
C {lab_pin.sym} 9020 2030 0 1 {name=l432 lab=m5}
T {704 aF: 32 units of 22 aF} 8980 2045 0 0 0.2 0.2 {}
C {capa.sym} 9020 2200 0 0 {name=Ctrimn5 value="\{704e-18*cfac\}" m=1}
C {lab_pin.sym} 9020 2170 0 1 {name=l433 lab=on}
C {lab_pin.sym} 9020 2230 0 1 {name=l434 lab=k5}
T {704 aF} 8980 2245 0 0 0.2 0.2 {}
