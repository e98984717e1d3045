v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_driver: SST driver, 50 ohm, with pre-driver} -300 -460 0 0 0.5 0.5 {}
T {en = 0 turns both output devices off and leaves the pad to the termination} -300 -400 0 0 0.25 0.25 {}
T {slvt output devices: their on-resistance moves least over the corners (+34 % at ss, -19 % at ff)} -300 -370 0 0 0.25 0.25 {}
T {against the +-15 % of the resistor, so the low level stays within 2 mV of its tracking value} -300 -340 0 0 0.25 0.25 {}
C {ipin.sym} -300 250 0 0 {name=p1 lab=din}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=en}
C {iopin.sym} 2500 430 0 0 {name=p3 lab=pad}
C {iopin.sym} -300 -260 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 900 0 1 {name=p5 lab=vss}
C {sym/pfet.sym} 0 700 0 0 {name=N1 model=pmos_slvt l=20n nfin=1}
C {sym/nfet.sym} 0 820 0 0 {name=N2 model=nmos_slvt l=20n nfin=1}
C {sym/pfet.sym} 400 -80 0 0 {name=N3 model=pmos_slvt l=20n nfin=3}
C {sym/pfet.sym} 560 -80 0 0 {name=N4 model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 400 40 0 0 {name=N5 model=nmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 400 140 0 0 {name=N6 model=nmos_slvt l=20n nfin=3}
C {sym/pfet.sym} 400 340 0 0 {name=N7 model=pmos_slvt l=20n nfin=6}
C {sym/pfet.sym} 400 440 0 0 {name=N8 model=pmos_slvt l=20n nfin=6}
C {sym/nfet.sym} 400 560 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {sym/nfet.sym} 560 560 0 0 {name=N10 model=nmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 900 -60 0 0 {name=N11 model=pmos_slvt l=20n nfin=14}
C {sym/nfet.sym} 900 60 0 0 {name=N12 model=nmos_slvt l=20n nfin=14}
C {sym/pfet.sym} 900 440 0 0 {name=N13 model=pmos_slvt l=20n nfin=14}
C {sym/nfet.sym} 900 560 0 0 {name=N14 model=nmos_slvt l=20n nfin=14}
C {sym/pfet.sym} 1400 -60 0 0 {name=N15 model=pmos_slvt l=20n nfin=70}
C {sym/nfet.sym} 1400 60 0 0 {name=N16 model=nmos_slvt l=20n nfin=30}
C {sym/pfet.sym} 1400 440 0 0 {name=N17 model=pmos_slvt l=20n nfin=25}
C {sym/nfet.sym} 1400 560 0 0 {name=N18 model=nmos_slvt l=20n nfin=70}
C {sym/pfet.sym} 2000 0 0 0 {name=N19 model=pmos_slvt l=20n nfin=960}
C {sym/nfet.sym} 2000 200 0 0 {name=N20 model=nmos_slvt l=20n nfin=720}
C {lab_pin.sym} 2020 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l80 lab=vss}
T {nfin=720: about 7 ohm at the low level, sets the mid-level} 1960 245 0 0 0.2 0.2 {}
C {res.sym} 2000 400 0 0 {name=R1 value="\{43*rfac\}" m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l81 lab=x}
C {lab_pin.sym} 2000 430 0 0 {name=l82 lab=pad}
T {43 ohm x rfac: over 80 % of the output impedance, tracks the termination} 1960 445 0 0 0.2 0.2 {}
T {enable} -40 580 0 0 0.3 0.3 {}
N 20 730 20 760 {}
N 20 760 20 790 {}
N -20 700 -40 700 {lab=en}
N -40 700 -40 760 {lab=en}
N -40 760 -40 820 {lab=en}
N -40 820 -20 820 {lab=en}
N 20 670 20 650 {lab=vdd}
C {lab_pin.sym} 20 650 3 1 {name=l1 lab=vdd}
N 20 850 20 870 {lab=vss}
C {lab_pin.sym} 20 870 1 1 {name=l2 lab=vss}
N 20 700 40 700 {lab=vdd}
C {lab_pin.sym} 40 700 0 1 {name=l3 lab=vdd}
N 20 820 40 820 {lab=vss}
C {lab_pin.sym} 40 820 0 1 {name=l4 lab=vss}
N -40 -180 -40 760 {lab=en}
T {NAND, pull-up side} 360 -260 0 0 0.3 0.3 {}
N 420 -50 420 -20 {}
N 420 -20 580 -20 {}
N 580 -20 580 -50 {}
N 420 -20 420 10 {}
N 420 70 420 110 {}
N 380 -80 360 -80 {lab=din}
N 360 -80 360 -20 {lab=din}
N 360 -20 360 40 {lab=din}
N 360 40 380 40 {lab=din}
N -300 -180 -40 -180 {lab=en}
N -40 -180 340 -180 {lab=en}
N 340 -180 540 -180 {lab=en}
N 540 -180 540 -80 {lab=en}
N 340 -180 340 140 {lab=en}
N 340 140 380 140 {lab=en}
N 420 -110 420 -130 {lab=vdd}
N 420 -130 500 -130 {lab=vdd}
N 500 -130 580 -130 {lab=vdd}
N 580 -130 580 -110 {lab=vdd}
N 500 -130 500 -150 {lab=vdd}
C {lab_pin.sym} 500 -150 3 1 {name=l5 lab=vdd}
N 420 -80 440 -80 {lab=vdd}
C {lab_pin.sym} 440 -80 0 1 {name=l6 lab=vdd}
N 580 -80 600 -80 {lab=vdd}
C {lab_pin.sym} 600 -80 0 1 {name=l7 lab=vdd}
N 420 40 440 40 {lab=vss}
C {lab_pin.sym} 440 40 0 1 {name=l8 lab=vss}
N 420 140 440 140 {lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l9 lab=vss}
N 420 170 420 190 {lab=vss}
C {lab_pin.sym} 420 190 1 1 {name=l10 lab=vss}
T {NOR, pull-down side} 360 250 0 0 0.3 0.3 {}
N 420 370 420 410 {}
N 420 470 420 500 {}
N 420 500 420 530 {}
N 420 500 580 500 {}
N 580 500 580 530 {}
N -300 250 300 250 {lab=din}
N 300 -20 300 250 {lab=din}
N 300 250 300 340 {lab=din}
N 300 340 300 560 {lab=din}
N 300 -20 360 -20 {lab=din}
N 300 340 380 340 {lab=din}
N 300 560 380 560 {lab=din}
N 20 760 340 760 {}
N 340 760 340 680 {}
N 340 680 340 440 {}
N 340 440 380 440 {}
N 340 680 500 680 {}
N 500 680 500 560 {}
N 500 560 540 560 {}
N 420 310 420 290 {lab=vdd}
C {lab_pin.sym} 420 290 3 1 {name=l11 lab=vdd}
N 420 340 440 340 {lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l12 lab=vdd}
N 420 440 440 440 {lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l13 lab=vdd}
N 420 590 420 610 {lab=vss}
C {lab_pin.sym} 420 610 1 1 {name=l14 lab=vss}
N 420 560 440 560 {lab=vss}
C {lab_pin.sym} 440 560 0 1 {name=l15 lab=vss}
N 580 590 580 610 {lab=vss}
C {lab_pin.sym} 580 610 1 1 {name=l16 lab=vss}
N 580 560 600 560 {lab=vss}
C {lab_pin.sym} 600 560 0 1 {name=l17 lab=vss}
T {pre-driver} 860 -260 0 0 0.3 0.3 {}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 880 -60 860 -60 {}
N 860 -60 860 0 {}
N 860 0 860 60 {}
N 860 60 880 60 {}
N 920 -90 920 -110 {lab=vdd}
C {lab_pin.sym} 920 -110 3 1 {name=l18 lab=vdd}
N 920 90 920 110 {lab=vss}
C {lab_pin.sym} 920 110 1 1 {name=l19 lab=vss}
N 920 -60 940 -60 {lab=vdd}
C {lab_pin.sym} 940 -60 0 1 {name=l20 lab=vdd}
N 920 60 940 60 {lab=vss}
C {lab_pin.sym} 940 60 0 1 {name=l21 lab=vss}
N 920 470 920 500 {}
N 920 500 920 530 {}
N 880 440 860 440 {}
N 860 440 860 500 {}
N 860 500 860 560 {}
N 860 560 880 560 {}
N 920 410 920 390 {lab=vdd}
C {lab_pin.sym} 920 390 3 1 {name=l22 lab=vdd}
N 920 590 920 610 {lab=vss}
C {lab_pin.sym} 920 610 1 1 {name=l23 lab=vss}
N 920 440 940 440 {lab=vdd}
C {lab_pin.sym} 940 440 0 1 {name=l24 lab=vdd}
N 920 560 940 560 {lab=vss}
C {lab_pin.sym} 940 560 0 1 {name=l25 lab=vss}
N 1420 -30 1420 0 {}
N 1420 0 1420 30 {}
N 1380 -60 1360 -60 {}
N 1360 -60 1360 0 {}
N 1360 0 1360 60 {}
N 1360 60 1380 60 {}
N 1420 -90 1420 -110 {lab=vdd}
C {lab_pin.sym} 1420 -110 3 1 {name=l26 lab=vdd}
N 1420 90 1420 110 {lab=vss}
C {lab_pin.sym} 1420 110 1 1 {name=l27 lab=vss}
N 1420 -60 1440 -60 {lab=vdd}
C {lab_pin.sym} 1440 -60 0 1 {name=l28 lab=vdd}
N 1420 60 1440 60 {lab=vss}
C {lab_pin.sym} 1440 60 0 1 {name=l29 lab=vss}
N 1420 470 1420 500 {}
N 1420 500 1420 530 {}
N 1380 440 1360 440 {}
N 1360 440 1360 500 {}
N 1360 500 1360 560 {}
N 1360 560 1380 560 {}
N 1420 410 1420 390 {lab=vdd}
C {lab_pin.sym} 1420 390 3 1 {name=l30 lab=vdd}
N 1420 590 1420 610 {lab=vss}
C {lab_pin.sym} 1420 610 1 1 {name=l31 lab=vss}
N 1420 440 1440 440 {lab=vdd}
C {lab_pin.sym} 1440 440 0 1 {name=l32 lab=vdd}
N 1420 560 1440 560 {lab=vss}
C {lab_pin.sym} 1440 560 0 1 {name=l33 lab=vss}
N 580 -20 700 -20 {}
N 700 -20 700 0 {}
N 700 0 860 0 {}
N 580 500 860 500 {}
N 920 0 1360 0 {}
N 920 500 1360 500 {}
N 1420 0 1980 0 {}
N 1420 500 1900 500 {}
N 1900 500 1900 200 {}
N 1900 200 1980 200 {}
T {output} 1960 -260 0 0 0.3 0.3 {}
N 2020 -30 2020 -50 {lab=vdd}
C {lab_pin.sym} 2020 -50 3 1 {name=l34 lab=vdd}
N 2020 0 2040 0 {lab=vdd}
C {lab_pin.sym} 2040 0 0 1 {name=l35 lab=vdd}
N 2020 30 2020 100 {lab=x}
N 2020 100 2020 170 {lab=x}
N 2020 100 2350 100 {lab=x}
N 2350 100 2350 370 {lab=x}
N 2350 370 2000 370 {lab=x}
N 2000 430 2500 430 {lab=pad}
T {nfin=1: enable is static} 90 675 0 0 0.2 0.2 {}
T {nfin=1: as its partner N1} 90 795 0 0 0.2 0.2 {}
T {nfin=3: as its partner N5 in the stack} 490 115 0 0 0.2 0.2 {}
T {nfin=6: NOR stack,} 490 315 0 0 0.2 0.2 {}
T {twice the NAND fins} 490 329 0 0 0.2 0.2 {}
T {nfin=6: as its partner N7 in the stack} 490 415 0 0 0.2 0.2 {}
T {nfin=14: fan-out about} 990 -85 0 0 0.2 0.2 {}
T {4 per stage} 990 -71 0 0 0.2 0.2 {}
T {nfin=14: as its partner N11} 990 35 0 0 0.2 0.2 {}
T {nfin=14: fan-out about} 990 415 0 0 0.2 0.2 {}
T {4 per stage} 990 429 0 0 0.2 0.2 {}
T {nfin=14: as its partner N13} 990 535 0 0 0.2 0.2 {}
T {nfin=70: turns the pull-up off} 1490 -85 0 0 0.2 0.2 {}
T {fast (about 50 fF of gate)} 1490 -71 0 0 0.2 0.2 {}
T {nfin=30: turns it on slowly, so the} 1490 35 0 0 0.2 0.2 {}
T {output pair never conducts together} 1490 49 0 0 0.2 0.2 {}
T {nfin=25: turns the pull-down} 1490 415 0 0 0.2 0.2 {}
T {on slowly, same reason} 1490 429 0 0 0.2 0.2 {}
T {nfin=70: turns the pull-down off} 1490 535 0 0 0.2 0.2 {}
T {fast (about 35 fF of gate)} 1490 549 0 0 0.2 0.2 {}
T {nfin=960: about 7 ohm at the high level,} 1960 -110 0 0 0.2 0.2 {}
T {the rest of 50 ohm is the resistor} 1960 -96 0 0 0.2 0.2 {}
T {N3: nfin=3: turns the pull-up off when din falls,} 620 -230 0 0 0.2 0.2 {}
T {about as fast as the 6 + 6 NOR stack turns the} 620 -216 0 0 0.2 0.2 {}
T {pull-down on; with N5, din sees 6 fins for the} 620 -202 0 0 0.2 0.2 {}
T {28-fin pre-driver (fan-out about 5)} 620 -188 0 0 0.2 0.2 {}
T {N4: nfin=3: as its partner N3; en is static} 620 -174 0 0 0.2 0.2 {}
T {nfin=3: with N6 a 3 + 3 stack, weaker than N9:} 490 15 0 0 0.2 0.2 {}
T {the pull-up turns on behind the pull-down's turn-off} 490 29 0 0 0.2 0.2 {}
T {N9: nfin=2: turns the pull-down off when din rises,} 620 620 0 0 0.2 0.2 {}
T {ahead of the 3 + 3 stack that turns the pull-up on} 620 634 0 0 0.2 0.2 {}
T {N10: nfin=2: as its partner N9; enb is static} 620 648 0 0 0.2 0.2 {}
