dtc: noise at the trip point, full code (1023), in high (the ramp phase)
* The ramp node (xdut.ramp) is held by vhold at the voltage that puts the threshold inverter's output
* (xdut.n1) at vdd/2, found by a DC sweep. Three noise runs at that operating point:
* - v(xdut.n1): the threshold stage's own noise (ramp held), written to dtc_noise_n1.txt (V/rtHz);
* - v(nz) = 1 Ohm x the current into vhold: the ramp current's noise (resistor, switch, bank),
*   written to dtc_noise_i.txt (A/rtHz); i_ramp_ua is that current;
* - v(xdut.n1) again with the hold opened for AC (lhold 1 kH, about 6 MOhm at 1 kHz against the
*   ramp resistor's 0.8 kOhm): the ramp then carries its own noise under its RC into the threshold
*   stage, whose output has both, dtc_noise_total.txt (V/rtHz).
* benches/dtc.py turns both into jitter at full scale. Default solver (KLU breaks .noise).
* The driver adds the kit cells in front of the DTC and the complement sources of code 1023.
* During the ramp out is low and g (the ramp switch's gate) is low; with n1 held at vdd / 2 neither
* would stay there by itself, so vout and vgate hold them as they are until the trip.
vdd vdd 0 {vdd}
ib vdd ibias dc 20u
vin ref 0 {vdd}
xdut vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias dtc
cl out 0 10f
vout out 0 0
vgate xdut.g 0 0
vhold hold 0 dc 0.5 ac 1
lhold hold xdut.ramp 1p
hsense nz 0 vhold 1
.control
set numdgt=10
dc vhold 0.2 1.0 0.001
let vh = v(vdd)[0] / 2
meas dc vtrip when v(xdut.n1)=$&vh
alter vhold dc = $&vtrip
op
let i_ramp_ua = i(vhold) * 1e6
let v_trip = v(xdut.ramp)
print v_trip
print i_ramp_ua
noise v(xdut.n1) vhold dec 20 1k 100g 1
setplot previous
wrdata dtc_noise_n1.txt onoise_spectrum
setplot const
noise v(nz) vhold dec 20 1k 100g 1
setplot previous
wrdata dtc_noise_i.txt onoise_spectrum
setplot const
alter lhold = 1e3
noise v(xdut.n1) vhold dec 20 1k 100g 1
setplot previous
wrdata dtc_noise_total.txt onoise_spectrum
.endc
.end
