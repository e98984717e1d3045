v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term: 50 ohm termination to vdd} -200 -200 0 0 0.4 0.4 {}
T {the line idles high and the driver pulls it to vdd/2} -200 -160 0 0 0.25 0.25 {}
C {iopin.sym} -200 60 0 1 {name=p1 lab=pad}
C {iopin.sym} -200 -100 0 1 {name=p2 lab=vdd}
C {iopin.sym} -200 140 0 1 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rfac\}" m=1}
N -200 60 0 60 {lab=pad}
N 0 60 0 30 {lab=pad}
N 0 -30 0 -50 {lab=vdd}
C {lab_pin.sym} 0 -50 3 1 {name=l1 lab=vdd}
T {50 ohm x rfac: the specified termination,} 30 -10 0 0 0.2 0.2 {}
T {matched by the driver's 50 ohm} 30 4 0 0 0.2 0.2 {}
