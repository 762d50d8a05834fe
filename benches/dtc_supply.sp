dtc: delay at full code (1023) against the code cells' supply, static
* The driver (benches/dtc.py) adds the kit cells in front of the DTC: the reference buffer on vddl
* and the ten code cells on vddc, with the complement sources of code 1023. vddc is set 20 mV under
* and then 20 mV over vdd for a whole run each; dly_low and dly_high are the second edge's delay
* from in to out (vdd / 2) in ps.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ib vdd ibias dc 20u
vin ref 0 pulse(0 {vdd} 1n 20p 20p 4.98n 10n)
xdut vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias dtc
cl out 0 10f
.control
save v(in) v(out) v(vdd)
set numdgt=10
op
let low = v(vdd) - 0.02
let high = v(vdd) + 0.02
set vlow = "$&low"
set vhigh = "$&high"
alter vddc dc = $vlow
tran 1p 16n 0 2p
let vh = v(vdd)[0] / 2
meas tran dl trig v(in) val=$&vh rise=2 targ v(out) val=$&vh rise=2
let dly_low = dl * 1e12
print dly_low
alter vddc dc = $vhigh
tran 1p 16n 0 2p
let vh = v(vdd)[0] / 2
meas tran dh trig v(in) val=$&vh rise=2 targ v(out) val=$&vh rise=2
let dly_high = dh * 1e12
print dly_high
.endc
.end
