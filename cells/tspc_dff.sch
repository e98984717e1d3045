v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop, positive edge} -400 -260 0 0 0.4 0.4 {}
T {slvt throughout: rvt needs 41 ps of setup + clk-to-q at ss, slvt about 27 ps} -400 -220 0 0 0.25 0.25 {}
T {a and c are dynamic: they hold for 250 ps at 2 GHz, where slvt leakage moves them a few mV} -400 -190 0 0 0.25 0.25 {}
C {ipin.sym} -400 20 0 1 {name=p1 lab=d}
C {ipin.sym} -400 60 0 1 {name=p2 lab=ck}
C {opin.sym} -400 100 0 0 {name=p3 lab=q}
C {iopin.sym} -400 140 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 180 0 1 {name=p5 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {nfin=3: input stack, sets the setup time} -40 45 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 200 0 0 {name=N2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {nfin=3: opens the input latch while ck is low} -40 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 400 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=a}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {nfin=2: pulls a low for d = 1} -40 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
T {nfin=2: precharges b while ck is low} 360 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 200 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=y}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
T {nfin=3: evaluate stack, fast fall of b limits the glitch on c} 360 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 400 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=vss}
T {nfin=3: evaluate foot} 360 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=c}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {nfin=3: c rises when b falls (d = 0)} 760 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 200 0 0 {name=N8 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=c}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=b}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=z}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=vss}
T {nfin=3: c falls on ck for d = 1} 760 245 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 400 0 0 {name=N9 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=z}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vss}
T {nfin=3: output stage foot} 760 445 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 0 0 0 {name=N10 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=c}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vdd}
T {nfin=3: output drives the next flop and wire} 1160 45 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 200 0 0 {name=N11 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=q}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=c}
C {lab_pin.sym} 1220 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=vss}
T {nfin=2: output pull-down} 1160 245 0 0 0.2 0.2 {}
