v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: phase buffer} -240 -260 0 0 0.5 0.5 {}
T {two inverters} -240 -200 0 0 0.3 0.3 {}
C {ipin.sym} -240 60 0 0 {name=p1 lab=a}
C {opin.sym} 560 60 0 1 {name=p2 lab=y}
C {iopin.sym} -240 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -240 240 0 1 {name=p4 lab=vss}
C {sym/nfet.sym} 0 120 0 0 {name=N1 model=nmos_lvt l=20n nfin=3}
C {sym/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=5}
C {sym/nfet.sym} 300 120 0 0 {name=N2 model=nmos_lvt l=20n nfin=12}
C {sym/pfet.sym} 300 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=12}
N 20 30 20 60 {lab=m}
N 20 60 20 90 {lab=m}
N -20 0 -40 0 {lab=a}
N -40 0 -40 60 {lab=a}
N -40 60 -40 120 {lab=a}
N -40 120 -20 120 {lab=a}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 3 1 {name=l1 lab=vdd}
N 20 150 20 170 {lab=vss}
C {lab_pin.sym} 20 170 1 1 {name=l2 lab=vss}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vdd}
N 20 120 40 120 {lab=vss}
C {lab_pin.sym} 40 120 0 1 {name=l4 lab=vss}
N 320 30 320 60 {lab=y}
N 320 60 320 90 {lab=y}
N 280 0 260 0 {lab=m}
N 260 0 260 60 {lab=m}
N 260 60 260 120 {lab=m}
N 260 120 280 120 {lab=m}
N 320 -30 320 -50 {lab=vdd}
C {lab_pin.sym} 320 -50 3 1 {name=l5 lab=vdd}
N 320 150 320 170 {lab=vss}
C {lab_pin.sym} 320 170 1 1 {name=l6 lab=vss}
N 320 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l7 lab=vdd}
N 320 120 340 120 {lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l8 lab=vss}
N -240 60 -40 60 {lab=a}
N 20 60 260 60 {lab=m}
C {lab_wire.sym} 140 60 0 0 {name=l9 lab=m}
N 320 60 560 60 {lab=y}
T {nfin=5: p/n 5/3: a quick rise of m gives} -40 -124 0 0 0.2 0.2 {}
T {the falling edge its lead (see NP2)} -40 -110 0 0 0.2 0.2 {}
T {nfin=3: light on the divider's latch} -40 210 0 0 0.2 0.2 {}
T {nfin=12: a sampler's ck, the opposite sampler's} 260 210 0 0 0.2 0.2 {}
T {ckb and a retimer buffer, about 140 fins: 13 ps} 260 224 0 0 0.2 0.2 {}
T {rise and 9 ps fall at ss in the lane} 260 238 0 0 0.2 0.2 {}
T {nfin=12: as N2, so a phase falls before its} 260 -138 0 0 0.2 0.2 {}
T {complement rises: the opposite sampler's tail} 260 -124 0 0 0.2 0.2 {}
T {clear ends within 1 ps of evaluation (ss)} 260 -110 0 0 0.2 0.2 {}
