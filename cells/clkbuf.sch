v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: phase buffer} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 1 {name=p1 lab=a}
C {opin.sym} -400 -170 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -140 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -110 0 1 {name=p4 lab=vss}
T {Two inverters} -40 -220 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 -90 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
N 20 -120 20 -150 {lab=m}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=m}
N 20 -60 20 -30 {lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vss}
N -20 -90 -60 -90 {lab=a}
C {lab_pin.sym} -60 -90 0 0 {name=l3 lab=a}
N 20 -90 80 -90 {lab=vss}
C {lab_pin.sym} 80 -90 0 1 {name=l4 lab=vss}
T {small: light load on the divider} -60 -15 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 -90 0 0 {name=NP1 model=pmos_lvt l=20n nfin=3}
N 340 -120 340 -150 {lab=m}
C {lab_pin.sym} 340 -150 0 1 {name=l5 lab=m}
N 340 -60 340 -30 {lab=vdd}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=vdd}
N 300 -90 260 -90 {lab=a}
C {lab_pin.sym} 260 -90 0 0 {name=l7 lab=a}
N 340 -90 400 -90 {lab=vdd}
C {lab_pin.sym} 400 -90 0 1 {name=l8 lab=vdd}
T {p/n for equal edges} 260 -15 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 -90 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
N 660 -120 660 -150 {lab=y}
C {lab_pin.sym} 660 -150 0 1 {name=l9 lab=y}
N 660 -60 660 -30 {lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l10 lab=vss}
N 620 -90 580 -90 {lab=m}
C {lab_pin.sym} 580 -90 0 0 {name=l11 lab=m}
N 660 -90 720 -90 {lab=vss}
C {lab_pin.sym} 720 -90 0 1 {name=l12 lab=vss}
T {two samplers and a retimer buffer (about 6 fF): 19 ps edges at tt, 25 ps at ss} 580 -15 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 -90 0 0 {name=NP2 model=pmos_lvt l=20n nfin=5}
N 980 -120 980 -150 {lab=y}
C {lab_pin.sym} 980 -150 0 1 {name=l13 lab=y}
N 980 -60 980 -30 {lab=vdd}
C {lab_pin.sym} 980 -30 0 1 {name=l14 lab=vdd}
N 940 -90 900 -90 {lab=m}
C {lab_pin.sym} 900 -90 0 0 {name=l15 lab=m}
N 980 -90 1040 -90 {lab=vdd}
C {lab_pin.sym} 1040 -90 0 1 {name=l16 lab=vdd}
