v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_c2c: CML to rail converter} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 1 {name=p1 lab=ip}
C {ipin.sym} -400 -170 0 1 {name=p2 lab=in}
C {opin.sym} -400 -140 0 0 {name=p3 lab=o}
C {opin.sym} -400 -110 0 0 {name=p4 lab=ob}
C {iopin.sym} -400 -80 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -50 0 1 {name=p6 lab=vss}
T {AC coupling} -40 -220 0 0 0.4 0.4 {}
C {capa.sym} 0 -90 0 0 {name=C1 value="\{4e-15*cfac\}" m=1}
N 0 -120 0 -150 {lab=ip}
C {lab_pin.sym} 0 -150 0 1 {name=l1 lab=ip}
N 0 -60 0 -30 {lab=xa}
C {lab_pin.sym} 0 -30 0 1 {name=l2 lab=xa}
T {9x the gate with its Miller share: 90 % of the swing passes} -60 -15 0 0 0.2 0.2 {}
C {capa.sym} 320 -90 0 0 {name=C2 value="\{4e-15*cfac\}" m=1}
N 320 -120 320 -150 {lab=in}
C {lab_pin.sym} 320 -150 0 1 {name=l3 lab=in}
N 320 -60 320 -30 {lab=xb}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=xb}
T {matched} 260 -15 0 0 0.2 0.2 {}
T {Self-biased first stage} -40 40 0 0 0.4 0.4 {}
C {res.sym} 0 170 0 0 {name=R1 value="\{100000*rfac\}" m=1}
N 0 140 0 110 {lab=ya}
C {lab_pin.sym} 0 110 0 1 {name=l5 lab=ya}
N 0 200 0 230 {lab=xa}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=xa}
T {self-bias at the trip point: the interpolator offset drops out} -60 245 0 0 0.2 0.2 {}
C {res.sym} 320 170 0 0 {name=R2 value="\{100000*rfac\}" m=1}
N 320 140 320 110 {lab=yb}
C {lab_pin.sym} 320 110 0 1 {name=l7 lab=yb}
N 320 200 320 230 {lab=xb}
C {lab_pin.sym} 320 230 0 1 {name=l8 lab=xb}
T {with C1 and the stage gain, a 2 GHz high-pass corner} 260 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 170 0 0 {name=NA1 model=nmos_slvt l=20n nfin=2}
N 660 140 660 110 {lab=ya}
C {lab_pin.sym} 660 110 0 1 {name=l9 lab=ya}
N 660 200 660 230 {lab=vss}
C {lab_pin.sym} 660 230 0 1 {name=l10 lab=vss}
N 620 170 580 170 {lab=xa}
C {lab_pin.sym} 580 170 0 0 {name=l11 lab=xa}
N 660 170 720 170 {lab=vss}
C {lab_pin.sym} 720 170 0 1 {name=l12 lab=vss}
T {slvt: fast at the trip point; the self-bias sets its operating point} 580 245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 170 0 0 {name=NPA1 model=pmos_slvt l=20n nfin=3}
N 980 140 980 110 {lab=ya}
C {lab_pin.sym} 980 110 0 1 {name=l13 lab=ya}
N 980 200 980 230 {lab=vdd}
C {lab_pin.sym} 980 230 0 1 {name=l14 lab=vdd}
N 940 170 900 170 {lab=xa}
C {lab_pin.sym} 900 170 0 0 {name=l15 lab=xa}
N 980 170 1040 170 {lab=vdd}
C {lab_pin.sym} 1040 170 0 1 {name=l16 lab=vdd}
C {sym/nfet.sym} 0 430 0 0 {name=NB1 model=nmos_slvt l=20n nfin=2}
N 20 400 20 370 {lab=yb}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=yb}
N 20 460 20 490 {lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=l18 lab=vss}
N -20 430 -60 430 {lab=xb}
C {lab_pin.sym} -60 430 0 0 {name=l19 lab=xb}
N 20 430 80 430 {lab=vss}
C {lab_pin.sym} 80 430 0 1 {name=l20 lab=vss}
C {sym/pfet.sym} 320 430 0 0 {name=NPB1 model=pmos_slvt l=20n nfin=3}
N 340 400 340 370 {lab=yb}
C {lab_pin.sym} 340 370 0 1 {name=l21 lab=yb}
N 340 460 340 490 {lab=vdd}
C {lab_pin.sym} 340 490 0 1 {name=l22 lab=vdd}
N 300 430 260 430 {lab=xb}
C {lab_pin.sym} 260 430 0 0 {name=l23 lab=xb}
N 340 430 400 430 {lab=vdd}
C {lab_pin.sym} 400 430 0 1 {name=l24 lab=vdd}
T {Duty loop} -40 560 0 0 0.4 0.4 {}
T {Output stage} -40 560 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 690 0 0 {name=NA2 model=nmos_lvt l=20n nfin=2}
N 20 660 20 630 {lab=o}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=o}
N 20 720 20 750 {lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l26 lab=vss}
N -20 690 -60 690 {lab=ya}
C {lab_pin.sym} -60 690 0 0 {name=l27 lab=ya}
N 20 690 80 690 {lab=vss}
C {lab_pin.sym} 80 690 0 1 {name=l28 lab=vss}
T {drives eight pass-gate clock inputs} -60 765 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 690 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=3}
N 340 660 340 630 {lab=o}
C {lab_pin.sym} 340 630 0 1 {name=l29 lab=o}
N 340 720 340 750 {lab=vdd}
C {lab_pin.sym} 340 750 0 1 {name=l30 lab=vdd}
N 300 690 260 690 {lab=ya}
C {lab_pin.sym} 260 690 0 0 {name=l31 lab=ya}
N 340 690 400 690 {lab=vdd}
C {lab_pin.sym} 400 690 0 1 {name=l32 lab=vdd}
T {p/n 3/2 for equal edges} 260 765 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 690 0 0 {name=NB2 model=nmos_lvt l=20n nfin=2}
N 660 660 660 630 {lab=ob}
C {lab_pin.sym} 660 630 0 1 {name=l33 lab=ob}
N 660 720 660 750 {lab=vss}
C {lab_pin.sym} 660 750 0 1 {name=l34 lab=vss}
N 620 690 580 690 {lab=yb}
C {lab_pin.sym} 580 690 0 0 {name=l35 lab=yb}
N 660 690 720 690 {lab=vss}
C {lab_pin.sym} 720 690 0 1 {name=l36 lab=vss}
C {sym/pfet.sym} 960 690 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=3}
N 980 660 980 630 {lab=ob}
C {lab_pin.sym} 980 630 0 1 {name=l37 lab=ob}
N 980 720 980 750 {lab=vdd}
C {lab_pin.sym} 980 750 0 1 {name=l38 lab=vdd}
N 940 690 900 690 {lab=yb}
C {lab_pin.sym} 900 690 0 0 {name=l39 lab=yb}
N 980 690 1040 690 {lab=vdd}
C {lab_pin.sym} 1040 690 0 1 {name=l40 lab=vdd}
T {Cross-coupled pair} -40 820 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 950 0 0 {name=NX1 model=nmos_lvt l=20n nfin=1}
N 20 920 20 890 {lab=ob}
C {lab_pin.sym} 20 890 0 1 {name=l41 lab=ob}
N 20 980 20 1010 {lab=vss}
C {lab_pin.sym} 20 1010 0 1 {name=l42 lab=vss}
N -20 950 -60 950 {lab=o}
C {lab_pin.sym} -60 950 0 0 {name=l43 lab=o}
N 20 950 80 950 {lab=vss}
C {lab_pin.sym} 80 950 0 1 {name=l44 lab=vss}
T {weak cross pair: o and ob cross together, so each takes the mean of both paths} -60 1025 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 950 0 0 {name=NPX1 model=pmos_lvt l=20n nfin=1}
N 340 920 340 890 {lab=ob}
C {lab_pin.sym} 340 890 0 1 {name=l45 lab=ob}
N 340 980 340 1010 {lab=vdd}
C {lab_pin.sym} 340 1010 0 1 {name=l46 lab=vdd}
N 300 950 260 950 {lab=o}
C {lab_pin.sym} 260 950 0 0 {name=l47 lab=o}
N 340 950 400 950 {lab=vdd}
C {lab_pin.sym} 400 950 0 1 {name=l48 lab=vdd}
C {sym/nfet.sym} 640 950 0 0 {name=NX2 model=nmos_lvt l=20n nfin=1}
N 660 920 660 890 {lab=o}
C {lab_pin.sym} 660 890 0 1 {name=l49 lab=o}
N 660 980 660 1010 {lab=vss}
C {lab_pin.sym} 660 1010 0 1 {name=l50 lab=vss}
N 620 950 580 950 {lab=ob}
C {lab_pin.sym} 580 950 0 0 {name=l51 lab=ob}
N 660 950 720 950 {lab=vss}
C {lab_pin.sym} 720 950 0 1 {name=l52 lab=vss}
C {sym/pfet.sym} 960 950 0 0 {name=NPX2 model=pmos_lvt l=20n nfin=1}
N 980 920 980 890 {lab=o}
C {lab_pin.sym} 980 890 0 1 {name=l53 lab=o}
N 980 980 980 1010 {lab=vdd}
C {lab_pin.sym} 980 1010 0 1 {name=l54 lab=vdd}
N 940 950 900 950 {lab=ob}
C {lab_pin.sym} 900 950 0 0 {name=l55 lab=ob}
N 980 950 1040 950 {lab=vdd}
C {lab_pin.sym} 1040 950 0 1 {name=l56 lab=vdd}
