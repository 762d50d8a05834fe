dtc: a code change at a time tchg after in's rising edge (DR-04)
* The driver (benches/dtc.py) adds the kit cells in front of the DTC, the ten complement sources
* vdc0..vdc9 (code A up to the change, code B after it; 25 ps edges) and .param tchg. Edges of in at 1, 11, 21, 31, 41, 51 ns; the code changes
* at 31 ns + tchg: 0.5 ns after edge 4's output edge (the ramp still high), or 8 ns after edge 4, 2 ns
* before edge 5 (the reset phase). Static delays: A at edge 3, B at edge 6. Delays in ps.
* may_fail: glitch
vdd vdd 0 {vdd}
ib vdd ibias dc 20u
vin ref 0 pulse(0 {vdd} 1n 20p 20p 4.98n 10n)
xdut vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias dtc
cl out 0 10f
.control
save v(in) v(out) v(vdd)
tran 1p 58n 0 2p
set numdgt=10
let vh = v(vdd)[0] / 2
let j = 3
while j <= 6
  meas tran dl trig v(in) val=$&vh rise=$&j targ v(out) val=$&vh rise=$&j
  let edge_$&j = dl * 1e12
  print edge_$&j
  let j = j + 1
end
* out must rise once an edge: a 7th rise would be a glitch from the code change (glitch = its time)
let glitch = 0
meas tran glitch when v(out)=$&vh rise=7
echo "glitch = $&glitch"
.endc
.end
