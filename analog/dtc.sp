* dtc: 10-bit variable-slope DTC, a resistor-charged ramp on a switched MIM bank
*
* in rising starts the ramp: node ramp charges from vdd through xr and is loaded by C0 and the bank.
* Each bank unit is a MIM capacitor from ramp to its bottom plate b_k, which an NMOS switch gated by
* d_k ties to vss through a unit resistor. The code lines only drive switch gates, never a plate,
* and an off unit's bottom plate floats behind its switch. The delay is R times the ramp's
* capacitance times ln(vdd / (vdd - Vtrip)), so it does not depend on vdd to first order.
*
* The ramp's slope at the trip falls about fourfold from code 0 to 1023, and the threshold stage
* answers a slower ramp later. That lag alone bows the code curve by 5 to 15 ps. The unit
* resistors (rhigh, about 32 kOhm, 70 ps with a unit) make the on units lag the ramp by a time that
* takes charge off in the opposite bow, and C0 keeps the slope ratio down.
*
* n1 is latched low once the ramp trips, because the threshold stage's pull-up runs through xml,
* which out turns off. g = nand(in, n1) is low only from in's rise to the trip, so the ramp current
* flows for the delay alone, and xmh holds the ramp at vss from the trip until the next rising
* edge. The code may change at any time the ramp is held. in falling pulls n1 high through xmk and
* takes out low.
.subckt dtc vdd vss in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias

* bias termination
* The ramp needs no bias current. The bias block's 20 uA goes to vss through a resistor, which
* keeps that output at about 0.52 V, the level an NMOS diode would hold.
xrb ibias vss vss rhigh w=0.5u l=8u

* start and stop
* g drives 30u of switch and 32u of hold. The 4u pull-ups let out rise and open xml before the hold
* takes the ramp back under the trip point. With 8u pull-ups the hold won that race at ff at high
* codes, n1 came back up and out hung at mid-rail.
xga g in x vss sg13_lv_nmos w=4u l=0.13u
xgb x n1 vss vss sg13_lv_nmos w=4u l=0.13u
xgc g in vdd vdd sg13_lv_pmos w=4u l=0.13u
xgd g n1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xcwg g vss cparasitic c=5f

* ramp source
* 30u keeps the switch at about 70 Ohm, 9 % of the ramp resistor. rppd, 4u wide for 1.4 mA peak
xms t g vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6
xr t ramp vss rppd w=4u l=11.3u
xcwt t vss cparasitic c=3f

* hold: 32u leaves about 75 mV on the ramp 0.5 ns after out rises at full code (ss)
xmh ramp g vss vss sg13_lv_nmos w=32u l=0.13u ng=8

* fixed load, 0.49 pF
xc0 ramp vss cap_cmim w=18u l=18u
xcwr ramp vss cparasitic c=20f

* threshold stage, trip about 0.52 V at tt
* 24u/48u: the stage's input noise over the ramp's slope sets most of the jitter at full code. xml
* opens once out rises, so n1 stays low after the ramp is emptied
xmt1 n1 ramp vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xmt2 n1 ramp y vdd sg13_lv_pmos w=48u l=0.13u ng=8
xml y out vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xmk n1 in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcwn n1 vss cparasitic c=2f

* output: 16u/8u, since out drives xml's 48u as well as the sampler's clock input
xmo2 out n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xmo1 out n1 vss vss sg13_lv_nmos w=8u l=0.13u

* bank: bit k is 2^k copies of one unit (MIM 1.14u square, the kit's smallest; switch 0.15u/0.13u,
* 0.4 fF on the code line; rhigh 0.5u/11.5u)
xc0u ramp b0 cap_cmim w=1.14u l=1.14u m=1
xs0 b0 d0 s0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
xr0 s0 vss vss rhigh w=0.5u l=11.5u m=1
xc1u ramp b1 cap_cmim w=1.14u l=1.14u m=2
xs1 b1 d1 s1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xr1 s1 vss vss rhigh w=0.5u l=11.5u m=2
xc2u ramp b2 cap_cmim w=1.14u l=1.14u m=4
xs2 b2 d2 s2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xr2 s2 vss vss rhigh w=0.5u l=11.5u m=4
xc3u ramp b3 cap_cmim w=1.14u l=1.14u m=8
xs3 b3 d3 s3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xr3 s3 vss vss rhigh w=0.5u l=11.5u m=8
xc4u ramp b4 cap_cmim w=1.14u l=1.14u m=16
xs4 b4 d4 s4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xr4 s4 vss vss rhigh w=0.5u l=11.5u m=16
xc5u ramp b5 cap_cmim w=1.14u l=1.14u m=32
xs5 b5 d5 s5 vss sg13_lv_nmos w=0.15u l=0.13u m=32
xr5 s5 vss vss rhigh w=0.5u l=11.5u m=32
xc6u ramp b6 cap_cmim w=1.14u l=1.14u m=64
xs6 b6 d6 s6 vss sg13_lv_nmos w=0.15u l=0.13u m=64
xr6 s6 vss vss rhigh w=0.5u l=11.5u m=64
xc7u ramp b7 cap_cmim w=1.14u l=1.14u m=128
xs7 b7 d7 s7 vss sg13_lv_nmos w=0.15u l=0.13u m=128
xr7 s7 vss vss rhigh w=0.5u l=11.5u m=128
xc8u ramp b8 cap_cmim w=1.14u l=1.14u m=256
xs8 b8 d8 s8 vss sg13_lv_nmos w=0.15u l=0.13u m=256
xr8 s8 vss vss rhigh w=0.5u l=11.5u m=256
xc9u ramp b9 cap_cmim w=1.14u l=1.14u m=512
xs9 b9 d9 s9 vss sg13_lv_nmos w=0.15u l=0.13u m=512
xr9 s9 vss vss rhigh w=0.5u l=11.5u m=512
.ends dtc
