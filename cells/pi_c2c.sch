v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_c2c: CML to rail converter} -300 -420 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ip}
C {ipin.sym} -300 500 0 0 {name=p2 lab=in}
C {opin.sym} 1300 0 0 1 {name=p3 lab=o}
C {opin.sym} 1300 500 0 1 {name=p4 lab=ob}
C {iopin.sym} -300 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 760 0 1 {name=p6 lab=vss}
C {capa.sym} -100 0 3 0 {name=C1 value="\{4e-15*cfac\}" m=1}
C {capa.sym} -100 500 3 0 {name=C2 value="\{4e-15*cfac\}" m=1}
C {res.sym} 90 -200 1 0 {name=R1 value="\{100000*rfac\}" m=1}
C {res.sym} 90 300 1 0 {name=R2 value="\{100000*rfac\}" m=1}
C {sym/nfet.sym} 100 60 0 0 {name=NA1 model=nmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 100 -60 0 0 {name=NPA1 model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 100 560 0 0 {name=NB1 model=nmos_slvt l=20n nfin=2}
C {sym/pfet.sym} 100 440 0 0 {name=NPB1 model=pmos_slvt l=20n nfin=3}
C {sym/nfet.sym} 400 60 0 0 {name=NA2 model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 400 -60 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 400 560 0 0 {name=NB2 model=nmos_lvt l=20n nfin=2}
C {sym/pfet.sym} 400 440 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=3}
C {sym/nfet.sym} 750 260 0 0 {name=NX1 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 750 140 0 0 {name=NPX1 model=pmos_lvt l=20n nfin=1}
C {sym/nfet.sym} 1000 260 0 0 {name=NX2 model=nmos_lvt l=20n nfin=1}
C {sym/pfet.sym} 1000 140 0 0 {name=NPX2 model=pmos_lvt l=20n nfin=1}
T {AC coupling} -160 -260 0 0 0.3 0.3 {}
T {self-biased first stage, slvt: fast at the trip point} 20 -300 0 0 0.3 0.3 {}
T {output stage} 360 -230 0 0 0.3 0.3 {}
T {cross-coupled pair} 710 -230 0 0 0.3 0.3 {}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N 80 -60 60 -60 {}
N 60 -60 60 0 {}
N 60 0 60 60 {}
N 60 60 80 60 {}
N 120 -90 120 -110 {lab=vdd}
C {lab_pin.sym} 120 -110 3 1 {name=l1 lab=vdd}
N 120 90 120 110 {lab=vss}
C {lab_pin.sym} 120 110 1 1 {name=l2 lab=vss}
N 120 -60 140 -60 {lab=vdd}
C {lab_pin.sym} 140 -60 0 1 {name=l3 lab=vdd}
N 120 60 140 60 {lab=vss}
C {lab_pin.sym} 140 60 0 1 {name=l4 lab=vss}
N 420 -30 420 0 {lab=o}
N 420 0 420 30 {lab=o}
N 380 -60 360 -60 {}
N 360 -60 360 0 {}
N 360 0 360 60 {}
N 360 60 380 60 {}
N 420 -90 420 -110 {lab=vdd}
C {lab_pin.sym} 420 -110 3 1 {name=l5 lab=vdd}
N 420 90 420 110 {lab=vss}
C {lab_pin.sym} 420 110 1 1 {name=l6 lab=vss}
N 420 -60 440 -60 {lab=vdd}
C {lab_pin.sym} 440 -60 0 1 {name=l7 lab=vdd}
N 420 60 440 60 {lab=vss}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=vss}
N -300 0 -130 0 {lab=ip}
N -70 0 60 0 {}
N 120 0 250 0 {}
N 250 0 360 0 {}
N 60 -200 60 -60 {}
N 120 -200 250 -200 {}
N 250 -200 250 0 {}
N 120 470 120 500 {}
N 120 500 120 530 {}
N 80 440 60 440 {}
N 60 440 60 500 {}
N 60 500 60 560 {}
N 60 560 80 560 {}
N 120 410 120 390 {lab=vdd}
C {lab_pin.sym} 120 390 3 1 {name=l9 lab=vdd}
N 120 590 120 610 {lab=vss}
C {lab_pin.sym} 120 610 1 1 {name=l10 lab=vss}
N 120 440 140 440 {lab=vdd}
C {lab_pin.sym} 140 440 0 1 {name=l11 lab=vdd}
N 120 560 140 560 {lab=vss}
C {lab_pin.sym} 140 560 0 1 {name=l12 lab=vss}
N 420 470 420 500 {lab=ob}
N 420 500 420 530 {lab=ob}
N 380 440 360 440 {}
N 360 440 360 500 {}
N 360 500 360 560 {}
N 360 560 380 560 {}
N 420 410 420 390 {lab=vdd}
C {lab_pin.sym} 420 390 3 1 {name=l13 lab=vdd}
N 420 590 420 610 {lab=vss}
C {lab_pin.sym} 420 610 1 1 {name=l14 lab=vss}
N 420 440 440 440 {lab=vdd}
C {lab_pin.sym} 440 440 0 1 {name=l15 lab=vdd}
N 420 560 440 560 {lab=vss}
C {lab_pin.sym} 440 560 0 1 {name=l16 lab=vss}
N -300 500 -130 500 {lab=in}
N -70 500 60 500 {}
N 120 500 250 500 {}
N 250 500 360 500 {}
N 60 300 60 440 {}
N 120 300 250 300 {}
N 250 300 250 500 {}
N 770 170 770 200 {lab=ob}
N 770 200 770 230 {lab=ob}
N 730 140 710 140 {lab=o}
N 710 140 710 200 {lab=o}
N 710 200 710 260 {lab=o}
N 710 260 730 260 {lab=o}
N 770 110 770 90 {lab=vdd}
C {lab_pin.sym} 770 90 3 1 {name=l17 lab=vdd}
N 770 290 770 310 {lab=vss}
C {lab_pin.sym} 770 310 1 1 {name=l18 lab=vss}
N 770 140 790 140 {lab=vdd}
C {lab_pin.sym} 790 140 0 1 {name=l19 lab=vdd}
N 770 260 790 260 {lab=vss}
C {lab_pin.sym} 790 260 0 1 {name=l20 lab=vss}
N 1020 170 1020 200 {lab=o}
N 1020 200 1020 230 {lab=o}
N 980 140 960 140 {lab=ob}
N 960 140 960 200 {lab=ob}
N 960 200 960 260 {lab=ob}
N 960 260 980 260 {lab=ob}
N 1020 110 1020 90 {lab=vdd}
C {lab_pin.sym} 1020 90 3 1 {name=l21 lab=vdd}
N 1020 290 1020 310 {lab=vss}
C {lab_pin.sym} 1020 310 1 1 {name=l22 lab=vss}
N 1020 140 1040 140 {lab=vdd}
C {lab_pin.sym} 1040 140 0 1 {name=l23 lab=vdd}
N 1020 260 1040 260 {lab=vss}
C {lab_pin.sym} 1040 260 0 1 {name=l24 lab=vss}
N 420 0 650 0 {lab=o}
N 650 0 1100 0 {lab=o}
N 1100 0 1300 0 {lab=o}
N 420 500 830 500 {lab=ob}
N 830 500 900 500 {lab=ob}
N 900 500 1300 500 {lab=ob}
N 650 0 650 200 {lab=o}
N 650 200 710 200 {lab=o}
N 770 200 830 200 {lab=ob}
N 830 200 830 500 {lab=ob}
N 900 500 900 200 {lab=ob}
N 900 200 960 200 {lab=ob}
N 1020 200 1100 200 {lab=o}
N 1100 200 1100 0 {lab=o}
T {4 fF: 9x the gate with its Miller share,} -260 -80 0 0 0.2 0.2 {}
T {so 90 % of the swing passes} -260 -66 0 0 0.2 0.2 {}
T {4 fF: as its partner C1} -260 440 0 0 0.2 0.2 {}
T {100 kohm: self-bias at the trip point, so the interpolator} -30 -265 0 0 0.2 0.2 {}
T {offset drops out; with C1 and the stage gain, a 2 GHz high-pass corner} -30 -251 0 0 0.2 0.2 {}
T {100 kohm: as its partner R1} 30 250 0 0 0.2 0.2 {}
T {nfin=3: as its partner NPA1} 190 415 0 0 0.2 0.2 {}
T {nfin=2: as its partner NA1} 190 535 0 0 0.2 0.2 {}
T {nfin=2: drives eight pass-gate} 490 35 0 0 0.2 0.2 {}
T {clock inputs} 490 49 0 0 0.2 0.2 {}
T {nfin=3: p/n 3/2: trips near mid-supply,} 490 -85 0 0 0.2 0.2 {}
T {where the first stage sits; edges near equal} 490 -71 0 0 0.2 0.2 {}
T {nfin=2: as its partner NA2} 490 535 0 0 0.2 0.2 {}
T {nfin=3: as its partner NPA2} 490 415 0 0 0.2 0.2 {}
T {nfin=1: weak cross pair. o and ob cross} 690 335 0 0 0.2 0.2 {}
T {together, so each takes the mean of both paths} 690 349 0 0 0.2 0.2 {}
T {nfin=1: as its partner NX1} 690 60 0 0 0.2 0.2 {}
T {nfin=1: as its partner NX1} 1130 235 0 0 0.2 0.2 {}
T {nfin=1: as its partner NX1} 1130 115 0 0 0.2 0.2 {}
T {nfin=2: small: its gate loads the} 190 21 0 0 0.2 0.2 {}
T {interpolator through C1, sized 9x} 190 35 0 0 0.2 0.2 {}
T {it; drives only the output stage} 190 49 0 0 0.2 0.2 {}
T {nfin=3: p/n 3/2 as the} 130 -174 0 0 0.2 0.2 {}
T {output stage: both trip} 130 -160 0 0 0.2 0.2 {}
T {at one level, near} 130 -146 0 0 0.2 0.2 {}
T {mid-supply} 130 -132 0 0 0.2 0.2 {}
