* dtc: 10-bit variable-slope digital-to-time converter in the reference path.
* in (100 MHz, rail to rail) rising starts a ramp: a mirrored current I charges node ramp, loaded by
* C0 + code * Cu (binary bank of gate-switched MOS capacitors); a threshold inverter and an output
* stage give out rising when ramp crosses the inverter's trip point, so
* delay = (charge of C0 and the code's units up to the trip) / I + the stages' lag.
* While in is low the ramp is held at vss, out is held low and the source is off.
* Range about 1.2 ns at tt, LSB about 1.2 ps; a higher code gives a longer delay. 22 PSP instances.
*
* Constant slope at the trip: the bank units are thick-oxide NMOS (sg13_hv_nmos) with gate on dk and
* source/drain on ramp. With dk = vdd a unit is inverted only while ramp < vdd - Vth(hv), about 0.4 to
* 0.5 V (unit C(V) run at tt, ss, ff: the on-off difference falls from 1.2-1.35 fF at 0 V to
* 0.02-0.04 fF at 0.5 V), so every code adds its charge below 0.5 V and the ramp crosses the trip
* point (about 0.57 V at tt) with the same slope, I / C0, at every code. The stages' lag then no
* longer depends on the code. With thin-oxide units (0.3u/0.28u) the switched capacitance lasted to
* 0.7-0.8 V, the slope at the trip fell 2 to 3 times from code 0 to 1023, and the lag's dependence on
* the slope bowed the curve (INL 4.3 ps at tt, Design failures).
* Every bit is m = 2^k copies of one unit, so the binary weights are ratios of identical devices.
.subckt dtc vdd vss in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias
* --- bias: 20 uA into the pin, NMOS diode; x2 into a PMOS diode; x16 into the ramp (about 0.38 mA
* at the trip point). l=0.5u on the NMOS pair for matching; the PMOS pair is short (l=0.13u) so that
* its gate charge, kicked when the source switches on, settles in about 0.2 ns, before any trip, and
* the mirror keeps no memory of the previous code. Tried at tt: a long-channel mirror (4u/2u NMOS,
* 8u/1u PMOS, 100 uA diode, 6 source units) cut the ramp current's noise from 2.3 to 0.9 ps rms at full
* code, but the first delay after a code change was 0.5 to 3.5 ps off and the INL 2.5 ps: not adopted,
* so the jitter at full scale is this mirror's (bench figures jitter_ramp_ps, jitter_thr_ps).
xmnd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmnm pd ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
xmpd pd pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ramp source: 16 units of the diode; its output resistance does not bend the code curve, since every
* code sees the same ramp voltage, only stretched in time
xmps s pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16
* --- input inverter: inb drives the source switch, the ramp reset and the output reset (2u/4u for the
* 16u reset)
xmi1 inb in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmi2 inb in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* --- source switch (on while in is high) and reset (on while in is low)
* switch: 4u keeps the source saturated up to the trip. reset: 16u: a code change 2 ns before the
* next edge kicks the ramp by the units' channel charge (0 to 1023: about +0.3 V on 1.7 pF); with 4u
* (tau about 0.4 ns at ss) the next delay came 2.3 ps (tt) and 11.3 ps (ss) short (bench dtc, DR-04)
xmsw ramp inb s vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmrs ramp inb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* --- threshold inverter: 4u/4u, strong and loaded only by the output PMOS, trip about 0.57 V at tt,
* above the units' turn-off at every corner
xmt1 n1 ramp vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmt2 n1 ramp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* --- output: pulled up by n1, pulled down only while in is low (inb high). out rises once an edge
* and stays high until in falls, so a code change after the edge (which kicks the ramp back under the
* trip point) cannot make a second edge; during the ramp out is held low by its own capacitance only
* (about 3 ns). 2u drives the sampler's clock input (10 fF); the 2u NMOS wins over the PMOS for the
* short time both are on after in falls.
xmo2 out n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmo1 out inb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* --- bank: unit = one thick-oxide NMOS, gate on dk, source and drain on ramp; inverted (loading the
* ramp with its gate oxide) while ramp < vdd - Vth(hv); with dk = 0 only overlap and junction remain
* (most of C0). The gate is both the switch and the plate, so no node floats (Design failures).
* w=0.3u l=0.9u: 1023 units give about 1.2 ns at tt with the 0.38 mA source.
* The code bits charge the bank through these gates: the logic drives d0..d9 from a quiet supply.
xc0 ramp d0 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=1
xc1 ramp d1 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=2
xc2 ramp d2 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=4
xc3 ramp d3 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=8
xc4 ramp d4 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=16
xc5 ramp d5 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=32
xc6 ramp d6 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=64
xc7 ramp d7 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=128
xc8 ramp d8 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=256
xc9 ramp d9 ramp vss sg13_hv_nmos w=0.3u l=0.9u m=512
.ends dtc
