* sieslice package: 25 mm coupled trace, bump-and-via sections, die pads

* These are package nets, not die wires: no {cwire} on them.

* One 0.625 mm segment of the pair, victim a and aggressor b (50 ohm, 6.5 ps/mm,
* 4.1 ps a segment, a fifteenth of a wavelength at 16 GHz).
.subckt pkg_seg ai ao bi bo vss
* victim series: dc resistance, outer inductance, two skin branches
Ra0 ai a1 {0.05*rfac}     $ 0.08 ohm/mm dc, 2 ohm over 25 mm
La0 a1 a2 192p            $ 325 pH/mm less the skin branches' 18 pH/mm at 8 GHz
Ra1 a2 a3 {0.326*rfac}    $ skin branch, corner 0.29 GHz
La1 a2 a3 178p
Ra2 a3 ao {1.19*rfac}     $ skin branch, corner 5.5 GHz; with the first, R ~ sqrt(f) in 0.2-20 GHz
La2 a3 ao 34.7p
* victim shunt: ground capacitance, two dielectric branches
Ca0 ao vss {77.0f*cfac}   $ 130 fF/mm less Cm and the branches' 3.5 fF/mm at 8 GHz
Ra3 ao a4 {75.4k*rfac}    $ dielectric branch, corner 0.65 GHz
Ca3 a4 vss {3.24f*cfac}
Ra4 ao a5 {4.26k*rfac}    $ dielectric branch, corner 11.5 GHz; with the first, G ~ f, tan d = 0.02
Ca4 a5 vss {3.24f*cfac}
* aggressor, the same
Rb0 bi b1 {0.05*rfac}
Lb0 b1 b2 192p
Rb1 b2 b3 {0.326*rfac}
Lb1 b2 b3 178p
Rb2 b3 bo {1.19*rfac}
Lb2 b3 bo 34.7p
Cb0 bo vss {77.0f*cfac}
Rb3 bo b4 {75.4k*rfac}
Cb3 b4 vss {3.24f*cfac}
Rb4 bo b5 {4.26k*rfac}
Cb4 b5 vss {3.24f*cfac}
* coupling: Lm/L above Cm/C as on a microstrip pair; the difference sets FEXT -25 dB at 8 GHz
Kab La0 Lb0 0.0525
Cab ao bo {2.03f*cfac}    $ Cm/C = 0.025
.ends

* 1.25 mm
.subckt pkg_seg2 ai ao bi bo vss
X1 ai a1 bi b1 vss pkg_seg
X2 a1 ao b1 bo vss pkg_seg
.ends

* 5 mm
.subckt pkg_5mm ai ao bi bo vss
X1 ai a1 bi b1 vss pkg_seg2
X2 a1 a2 b1 b2 vss pkg_seg2
X3 a2 a3 b2 b3 vss pkg_seg2
X4 a3 ao b3 bo vss pkg_seg2
.ends

* 25 mm: 5 dB at 8 GHz, 163 ps
.subckt pkg_trace va_in va_out vb_in vb_out vss
X1 va_in a1 vb_in b1 vss pkg_5mm
X2 a1 a2 b1 b2 vss pkg_5mm
X3 a2 a3 b2 b3 vss pkg_5mm
X4 a3 a4 b3 b4 vss pkg_5mm
X5 a4 va_out b4 vb_out vss pkg_5mm
.ends

* Bump and via stack at 40 ohm, 3 ps: 120 pH is a bump with its via stack, and
* 75 fF its landing pads. Two sections keep it lumped to beyond 100 GHz.
.subckt pkg_bump a b vss
C1 a vss {18.8f*cfac}
L1 a m 60p
C2 m vss {37.5f*cfac}
L2 m b 60p
C3 b vss {18.8f*cfac}
.ends

* Pad and ESD at each die
.subckt die_pad pad vss
C1 pad vss {150f*cfac}
.ends

* Victim vtx to vrx, aggressor atx to arx, die pad to die pad
.subckt pkg_channel vtx vrx atx arx vss
Xpvt vtx vss die_pad
Xbvt vtx vt vss pkg_bump
Xpvr vrx vss die_pad
Xbvr vr vrx vss pkg_bump
Xpat atx vss die_pad
Xbat atx at vss pkg_bump
Xpar arx vss die_pad
Xbar ar arx vss pkg_bump
Xtr vt vr at ar vss pkg_trace
.ends
