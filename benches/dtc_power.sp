dtc: supply power at 100 MHz, mid code (512)
* Average of vdd's current over two reference periods after two of settling; the bias block's
* 20 uA is drawn from the same vdd and counted. The driver adds the kit cells in front of the DTC
* (on vddl, not counted) and the complement sources of code 512.
vdd vdd 0 {vdd}
ib vdd ibias dc 20u
vin ref 0 pulse(0 {vdd} 1n 20p 20p 4.98n 10n)
xdut vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias dtc
cl out 0 10f
.control
save v(in) v(out) v(vdd) i(vdd)
let tm = tmax
tran 1p 41n 0 $&tm
let pw = -v(vdd) * i(vdd)
meas tran pavg avg pw from=21n to=41n
let power_mw = pavg * 1000
echo "power_mw = $&power_mw"
.endc
.end
