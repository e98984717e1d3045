v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2_tspc: TSPC divide-by-two with reset} -260 -300 0 0 0.5 0.5 {}
T {the output latch node is fed back as d, so the flop toggles on each rising ck} -260 -240 0 0 0.25 0.25 {}
T {q rises on the first ck edge after rstb goes high} -260 -210 0 0 0.25 0.25 {}
C {ipin.sym} -260 560 0 0 {name=p1 lab=ck}
C {ipin.sym} -260 600 0 0 {name=p2 lab=rstb}
C {opin.sym} 1460 60 0 1 {name=p3 lab=q}
C {opin.sym} 1760 360 0 1 {name=p4 lab=qb}
C {iopin.sym} -260 -140 0 1 {name=p5 lab=vdd}
C {iopin.sym} -260 640 0 1 {name=p6 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 0 100 0 0 {name=N2 model=pmos_slvt l=20n nfin=2}
C {sym/nfet.sym} 0 220 0 0 {name=N3 model=nmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 300 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=2}
C {sym/nfet.sym} 300 120 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 300 220 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {sym/pfet.sym} 600 0 0 0 {name=N7 model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 600 120 0 0 {name=N8 model=nmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 600 220 0 0 {name=N9 model=nmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 600 320 0 0 {name=N10 model=nmos_slvt l=20n nfin=4}
C {sym/pfet.sym} 900 0 0 0 {name=N11 model=pmos_slvt l=20n nfin=1}
C {sym/pfet.sym} 1100 0 0 0 {name=N12 model=pmos_slvt l=20n nfin=6}
C {sym/nfet.sym} 1100 120 0 0 {name=N13 model=nmos_slvt l=20n nfin=4}
C {sym/pfet.sym} 1100 300 0 0 {name=N14 model=pmos_slvt l=20n nfin=1}
C {sym/nfet.sym} 1100 420 0 0 {name=N15 model=nmos_slvt l=20n nfin=1}
C {sym/pfet.sym} 1400 300 0 0 {name=N16 model=pmos_slvt l=20n nfin=4}
C {sym/nfet.sym} 1400 420 0 0 {name=N17 model=nmos_slvt l=20n nfin=3}
T {input latch} -40 -110 0 0 0.3 0.3 {}
N 20 30 20 70 {}
N 20 130 20 160 {}
N 20 160 20 190 {}
N -20 0 -60 0 {}
N -60 0 -60 110 {}
N -60 110 -60 220 {}
N -60 220 -20 220 {}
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
T {output latch and reset} 560 -110 0 0 0.3 0.3 {}
N 620 30 620 60 {}
N 620 60 620 90 {}
N 620 150 620 190 {}
N 620 250 620 290 {}
N 580 0 540 0 {}
N 540 0 540 60 {}
N 540 60 540 120 {}
N 540 120 580 120 {}
N 320 60 540 60 {}
C {lab_pin.sym} 580 220 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 580 320 0 0 {name=l15 lab=rstb}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=rstb}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 3 1 {name=l17 lab=vdd}
N 620 0 640 0 {lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l18 lab=vdd}
N 620 120 640 120 {lab=vss}
C {lab_pin.sym} 640 120 0 1 {name=l19 lab=vss}
N 620 220 640 220 {lab=vss}
C {lab_pin.sym} 640 220 0 1 {name=l20 lab=vss}
N 620 320 640 320 {lab=vss}
C {lab_pin.sym} 640 320 0 1 {name=l21 lab=vss}
N 620 350 620 370 {lab=vss}
C {lab_pin.sym} 620 370 1 1 {name=l22 lab=vss}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 3 1 {name=l23 lab=vdd}
N 920 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l24 lab=vdd}
N 920 30 920 60 {}
N 620 60 920 60 {}
N 920 60 1060 60 {}
N 960 60 960 500 {}
N 960 500 -100 500 {}
N -100 500 -100 110 {}
N -100 110 -60 110 {}
T {output inverters} 1060 -110 0 0 0.3 0.3 {}
N 1120 30 1120 60 {lab=q}
N 1120 60 1120 90 {lab=q}
N 1080 0 1060 0 {}
N 1060 0 1060 60 {}
N 1060 60 1060 120 {}
N 1060 120 1080 120 {}
N 1120 -30 1120 -50 {lab=vdd}
C {lab_pin.sym} 1120 -50 3 1 {name=l25 lab=vdd}
N 1120 150 1120 170 {lab=vss}
C {lab_pin.sym} 1120 170 1 1 {name=l26 lab=vss}
N 1120 0 1140 0 {lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l27 lab=vdd}
N 1120 120 1140 120 {lab=vss}
C {lab_pin.sym} 1140 120 0 1 {name=l28 lab=vss}
N 1120 330 1120 360 {}
N 1120 360 1120 390 {}
N 1080 300 1060 300 {}
N 1060 300 1060 360 {}
N 1060 360 1060 420 {}
N 1060 420 1080 420 {}
N 1120 270 1120 250 {lab=vdd}
C {lab_pin.sym} 1120 250 3 1 {name=l29 lab=vdd}
N 1120 450 1120 470 {lab=vss}
C {lab_pin.sym} 1120 470 1 1 {name=l30 lab=vss}
N 1120 300 1140 300 {lab=vdd}
C {lab_pin.sym} 1140 300 0 1 {name=l31 lab=vdd}
N 1120 420 1140 420 {lab=vss}
C {lab_pin.sym} 1140 420 0 1 {name=l32 lab=vss}
N 1420 330 1420 360 {lab=qb}
N 1420 360 1420 390 {lab=qb}
N 1380 300 1360 300 {}
N 1360 300 1360 360 {}
N 1360 360 1360 420 {}
N 1360 420 1380 420 {}
N 1420 270 1420 250 {lab=vdd}
C {lab_pin.sym} 1420 250 3 1 {name=l33 lab=vdd}
N 1420 450 1420 470 {lab=vss}
C {lab_pin.sym} 1420 470 1 1 {name=l34 lab=vss}
N 1420 300 1440 300 {lab=vdd}
C {lab_pin.sym} 1440 300 0 1 {name=l35 lab=vdd}
N 1420 420 1440 420 {lab=vss}
C {lab_pin.sym} 1440 420 0 1 {name=l36 lab=vss}
N 1060 120 1060 300 {}
N 1120 60 1460 60 {lab=q}
N 1120 360 1360 360 {}
N 1420 360 1760 360 {lab=qb}
T {nfin=2: as its partner N1} 90 75 0 0 0.2 0.2 {}
T {in the stack} 90 89 0 0 0.2 0.2 {}
T {nfin=3: as its partner N5} 390 195 0 0 0.2 0.2 {}
T {in the stack} 390 209 0 0 0.2 0.2 {}
T {nfin=3: its node carries the} 690 -25 0 0 0.2 0.2 {}
T {feedback and two inverters} 690 -11 0 0 0.2 0.2 {}
T {nfin=3: as its partner N7} 690 95 0 0 0.2 0.2 {}
T {nfin=3: as its partner N8} 690 195 0 0 0.2 0.2 {}
T {in the stack} 690 209 0 0 0.2 0.2 {}
T {nfin=4: opens the latch's} 690 295 0 0 0.2 0.2 {}
T {pull-down in reset, wide} 690 309 0 0 0.2 0.2 {}
T {to cost little speed} 690 323 0 0 0.2 0.2 {}
T {nfin=6: q clocks 16 demux} 1190 -25 0 0 0.2 0.2 {}
T {flops and leaves the cell} 1190 -11 0 0 0.2 0.2 {}
T {nfin=4: p/n 3/2: trips near} 1190 95 0 0 0.2 0.2 {}
T {mid-supply, edges near equal} 1190 109 0 0 0.2 0.2 {}
T {nfin=1: small, keeps the} 1190 275 0 0 0.2 0.2 {}
T {load on the latch low} 1190 289 0 0 0.2 0.2 {}
T {nfin=1: as its partner N14} 1190 395 0 0 0.2 0.2 {}
T {nfin=4: qb clocks 8 demux} 1490 275 0 0 0.2 0.2 {}
T {flops, one small inverter} 1490 289 0 0 0.2 0.2 {}
T {after q} 1490 303 0 0 0.2 0.2 {}
T {nfin=2: the fed-back node is settled} 90 -67 0 0 0.2 0.2 {}
T {when ck falls, so the stack has the} 90 -53 0 0 0.2 0.2 {}
T {low half: 2 + 2, lighter on that node} 90 -39 0 0 0.2 0.2 {}
T {than the flop's 3 + 3} 90 -25 0 0 0.2 0.2 {}
T {nfin=2: pulls the input latch} 90 181 0 0 0.2 0.2 {}
T {node down while ck is high,} 90 195 0 0 0.2 0.2 {}
T {with the rest of the period to} 90 209 0 0 0.2 0.2 {}
T {spare; 1 fin also divided at ss} 90 223 0 0 0.2 0.2 {}
T {(retime_tb)} 90 237 0 0 0.2 0.2 {}
T {nfin=2: as tspc_dff's precharge:} 390 -81 0 0 0.2 0.2 {}
T {the low half is long, and it fights} 390 -67 0 0 0.2 0.2 {}
T {the 3 + 3 stack while ck crosses;} 390 -53 0 0 0.2 0.2 {}
T {1 fin also divided at ss (retime_tb)} 390 -39 0 0 0.2 0.2 {}
T {nfin=3: tspc_dff's stack; the} 390 95 0 0 0.2 0.2 {}
T {precharged node's fall} 390 109 0 0 0.2 0.2 {}
T {starts the latch node's rise,} 390 123 0 0 0.2 0.2 {}
T {q's fall and qb's rise} 390 137 0 0 0.2 0.2 {}
T {N11: nfin=1, minimum: reset is static;} 720 -81 0 0 0.2 0.2 {}
T {it holds the latch node high (q = 0)} 720 -67 0 0 0.2 0.2 {}
T {while rstb keeps the foot N10 off} 720 -53 0 0 0.2 0.2 {}
T {nfin=3: p/n 4/3, near-equal edges;} 1490 395 0 0 0.2 0.2 {}
T {qb's fall only starts its flops'} 1490 409 0 0 0.2 0.2 {}
T {precharge} 1490 423 0 0 0.2 0.2 {}
