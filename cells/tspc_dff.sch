v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff: TSPC flip-flop, positive edge} -260 -300 0 0 0.5 0.5 {}
T {slvt throughout: rvt needs 41 ps of setup + clk-to-q at ss, slvt about 27 ps} -260 -240 0 0 0.25 0.25 {}
T {the input latch and output latch nodes are dynamic: they hold for 250 ps at 2 GHz, where slvt leakage moves them a few mV} -260 -210 0 0 0.25 0.25 {}
C {ipin.sym} -260 160 0 0 {name=p1 lab=d}
C {ipin.sym} -260 300 0 0 {name=p2 lab=ck}
C {opin.sym} 1160 60 0 1 {name=p3 lab=q}
C {iopin.sym} -260 -140 0 1 {name=p4 lab=vdd}
C {iopin.sym} -260 380 0 1 {name=p5 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=3}
C {sym/pfet.sym} 0 100 0 0 {name=N2 model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 0 220 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 300 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {sym/nfet.sym} 300 120 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 300 220 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {sym/pfet.sym} 600 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 600 120 0 0 {name=N8 model=nmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 600 220 0 0 {name=N9 model=nmos_slvt l=20n nfin=3}
C {sym/pfet.sym} 900 0 0 0 {name=N10 model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 900 120 0 0 {name=N11 model=nmos_slvt l=20n nfin=2}
T {input latch} -40 -110 0 0 0.3 0.3 {}
N 20 30 20 70 {}
N 20 130 20 160 {}
N 20 160 20 190 {}
N -20 0 -60 0 {lab=d}
N -60 0 -60 160 {lab=d}
N -60 160 -60 220 {lab=d}
N -60 220 -20 220 {lab=d}
N -260 160 -60 160 {lab=d}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=ck}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 1 {name=l2 lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vdd}
N 20 100 40 100 {lab=vdd}
C {lab_pin.sym} 40 100 0 1 {name=l4 lab=vdd}
N 20 220 40 220 {lab=vss}
C {lab_pin.sym} 40 220 0 1 {name=l5 lab=vss}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 1 1 {name=l6 lab=vss}
T {precharged stage} 260 -110 0 0 0.3 0.3 {}
N 320 30 320 60 {}
N 320 60 320 90 {}
N 320 150 320 190 {}
N 20 160 200 160 {}
N 200 160 200 120 {}
N 200 120 280 120 {}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 280 220 0 0 {name=l8 lab=ck}
N 320 -30 320 -50 {lab=vdd}
C {lab_pin.sym} 320 -50 3 1 {name=l9 lab=vdd}
N 320 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l10 lab=vdd}
N 320 120 340 120 {lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l11 lab=vss}
N 320 220 340 220 {lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l12 lab=vss}
N 320 250 320 270 {lab=vss}
C {lab_pin.sym} 320 270 1 1 {name=l13 lab=vss}
T {output latch} 560 -110 0 0 0.3 0.3 {}
N 620 30 620 60 {}
N 620 60 620 90 {}
N 620 150 620 190 {}
N 580 0 540 0 {}
N 540 0 540 60 {}
N 540 60 540 120 {}
N 540 120 580 120 {}
N 320 60 540 60 {}
C {lab_pin.sym} 580 220 0 0 {name=l14 lab=ck}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 3 1 {name=l15 lab=vdd}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l16 lab=vdd}
N 620 120 640 120 {lab=vss}
C {lab_pin.sym} 640 120 0 1 {name=l17 lab=vss}
N 620 220 640 220 {lab=vss}
C {lab_pin.sym} 640 220 0 1 {name=l18 lab=vss}
N 620 250 620 270 {lab=vss}
C {lab_pin.sym} 620 270 1 1 {name=l19 lab=vss}
T {output inverter} 860 -110 0 0 0.3 0.3 {}
N 920 30 920 60 {lab=q}
N 920 60 920 90 {lab=q}
N 880 0 860 0 {}
N 860 0 860 60 {}
N 860 60 860 120 {}
N 860 120 880 120 {}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 3 1 {name=l20 lab=vdd}
N 920 150 920 170 {lab=vss}
C {lab_pin.sym} 920 170 1 1 {name=l21 lab=vss}
N 920 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l22 lab=vdd}
N 920 120 940 120 {lab=vss}
C {lab_pin.sym} 940 120 0 1 {name=l23 lab=vss}
N 620 60 860 60 {}
N 920 60 1160 60 {lab=q}
T {nfin=3: the input stack} 90 -25 0 0 0.2 0.2 {}
T {sets the setup time} 90 -11 0 0 0.2 0.2 {}
T {nfin=3: as its partner N1} 90 75 0 0 0.2 0.2 {}
T {in the stack} 90 89 0 0 0.2 0.2 {}
T {nfin=3: a fast fall of the} 390 95 0 0 0.2 0.2 {}
T {precharged node limits} 390 109 0 0 0.2 0.2 {}
T {the glitch on the latch} 390 123 0 0 0.2 0.2 {}
T {nfin=3: as its partner N5} 390 195 0 0 0.2 0.2 {}
T {in the stack} 390 209 0 0 0.2 0.2 {}
T {nfin=3: as its partner N8} 690 195 0 0 0.2 0.2 {}
T {in the stack} 690 209 0 0 0.2 0.2 {}
T {nfin=3: drives the next} 990 -25 0 0 0.2 0.2 {}
T {flop and its wire} 990 -11 0 0 0.2 0.2 {}
T {nfin=2: p/n 3/2: trips near} 990 95 0 0 0.2 0.2 {}
T {mid-supply, edges near equal} 990 109 0 0 0.2 0.2 {}
T {nfin=2: one device, stronger} 90 195 0 0 0.2 0.2 {}
T {than the 3 + 3 stack above it,} 90 209 0 0 0.2 0.2 {}
T {which sets the setup time} 90 223 0 0 0.2 0.2 {}
T {nfin=2: precharges in the long low} 390 -95 0 0 0.2 0.2 {}
T {half; smaller than the 3 + 3 stack} 390 -81 0 0 0.2 0.2 {}
T {it fights while the slow ck edge} 390 -67 0 0 0.2 0.2 {}
T {crosses. 1 fin also worked at ss} 390 -53 0 0 0.2 0.2 {}
T {(retime_tb): 1.7 ps less setup +} 390 -39 0 0 0.2 0.2 {}
T {clock-to-q, 1 ps more hold} 390 -25 0 0 0.2 0.2 {}
T {nfin=3: one device, stronger} 690 -67 0 0 0.2 0.2 {}
T {than the 3 + 3 stack; its rise} 690 -53 0 0 0.2 0.2 {}
T {ends the longer path (d = 0,} 690 -39 0 0 0.2 0.2 {}
T {through the precharged node)} 690 -25 0 0 0.2 0.2 {}
T {nfin=3: the 3 + 3 stack of N5,} 690 95 0 0 0.2 0.2 {}
T {N6 into a like load; wider, it} 690 109 0 0 0.2 0.2 {}
T {would deepen the glitch (d = 0)} 690 123 0 0 0.2 0.2 {}
