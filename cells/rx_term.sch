v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 ohm to vdd: the line idles high and the driver pulls it to vdd/2} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 -40 0 1 {name=p1 lab=pad}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vdd}
C {iopin.sym} -200 40 0 1 {name=p3 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rfac\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=pad}
