dtc: the ramp's time to the trip point and the threshold stage's slope at full code (1023)
* For the jitter figure (benches/dtc.py): t_trip_ps is the time from in's rising edge (vdd/2) to the
* threshold inverter's output xdut.n1 falling through vdd/2 (third edge), n1_slope_vps its slope
* there in V/ps. The nodes xdut.ramp and xdut.n1 are the dtc cell's ramp and threshold output.
* The driver adds the kit cells in front of the DTC and the complement sources of code 1023.
vdd vdd 0 {vdd}
ib vdd ibias dc 20u
vin ref 0 pulse(0 {vdd} 1n 20p 20p 4.98n 10n)
xdut vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias dtc
cl out 0 10f
.control
save v(in) v(out) v(vdd) v(xdut.n1) v(xdut.ramp)
tran 1p 26n 0 2p
set numdgt=10
let vh = v(vdd)[0] / 2
meas tran ttrip trig v(in) val=$&vh rise=3 targ v(xdut.n1) val=$&vh fall=3
meas tran tn1 when v(xdut.n1)=$&vh fall=3
let dn1 = deriv(v(xdut.n1))
meas tran sl find dn1 at=tn1
let t_trip_ps = ttrip * 1e12
let n1_slope_vps = abs(sl) * 1e-12
print t_trip_ps
print n1_slope_vps
.endc
.end
