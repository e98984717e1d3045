* tx_path, behavioural stand-in for bring-up

* Not part of the IP: an ideal switch level behind 50 ohm with a 10 ps edge.
.subckt tx_path din en pad vdd vss
bs s vss v = v(en) > v(vdd)/2 ? (v(din) > v(vdd)/2 ? v(vdd) : 0) : v(pad)
rs s se 1k
cs se vss 10f
be e vss v = v(se)
ro e pad {50*rfac}
.ends tx_path
