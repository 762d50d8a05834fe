dtc: delay against code, one code a reference period
* The driver (benches/dtc.py) adds an include after the header with the kit cells in front of the
* DTC (the reference buffer from ref to in, one inv_1 a code line, all on vddl), the complement
* sources vdc0..vdc9 (PWL, 25 ps edges, each code loaded 6.5 ns after its edge, while the ramp is
* held) and .csparam nedge (edges in all) and tstop.
* Each edge j is measured from in's rising edge to out's rising edge (both at vdd/2) as one trig/targ
* measure (a difference, so 1 fs resolution late in the run too) and printed as dly_j in ps with ten
* digits; the driver rebuilds the 1024 codes from them.
vdd vdd 0 {vdd}
* the bias block's 20 uA, sourced from vdd into the pin
ib vdd ibias dc 20u
* 100 MHz reference, rail to rail, 20 ps edges; first rising edge at 1 ns
vin ref 0 pulse(0 {vdd} 1n 20p 20p 4.98n 10n)
xdut vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias dtc
* the sampler's clock input and wire
cl out 0 10f
.control
save v(in) v(out) v(vdd)
* 2 ps maximum step, not the shared 4 ps: at 4 ps single delays moved by up to 0.3 ps with the
* phase of the time grid (code 0 to 1 measured 1.00 ps at 4 ps, 1.28 ps at 1 and at 0.5 ps); at 2 ps
* a delay is within 0.1 ps of the 0.5 ps run. At 1 ps the code load 736 to 768 stopped the run with
* "timestep too small" at vdd's branch, abstol or not.
let tm = 2e-12
let ts = tstop
tran 1p $&ts 0 $&tm
let vh = v(vdd)[0] / 2
set numdgt=10
let j = 1
while j <= nedge
  meas tran dl trig v(in) val=$&vh rise=$&j targ v(out) val=$&vh rise=$&j
  let dly_$&j = dl * 1e12
  print dly_$&j
  let j = j + 1
end
.endc
.end
