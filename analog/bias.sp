* bias: bandgap-referenced current bias (Banba current-mode bandgap on pnpMPA), 18 devices.
* I0 = dVBE/R1 + VBE/R2 = 10 uA a core branch, PTAT-heavy so that it rises about +0.1 %/K: that
* cancels most of the rppd sheet spread at the corners (ss: +10 % R at 85 C, ff: -10 % R at -40 C).
* The OTA holds va = vb; pg sets every PMOS of the core and of the outputs, which source into each
* block's NMOS diode (the mmd's ends in an 11 kOhm rhigh at 0.48-0.60 V): ibias_dco 100 uA,
* ibias_quad 100 uA, ibias_mmd 50 uA, ibias_dtc 20 uA.
* en high enables; en low pulls pg to vdd (every current zero) and takes the start-up's supply away.
.subckt bias vdd vss en ibias_dco ibias_quad ibias_mmd ibias_dtc
* disable: en low pulls pg to vdd; 1u/0.13u overpowers the OTA's output at once
xmoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u
* core PMOS, unit 8u/1u: Vov about 0.2 V at 10 uA, long for mirror accuracy
xmp1 va pg vdd vdd sg13_lv_pmos w=8u l=1u
xmp2 vb pg vdd vdd sg13_lv_pmos w=8u l=1u
* bipolars: 2 and 16 pnpMPA (N = 8, dVBE = 54 mV at 27 C); two in Q1 lower VBE for headroom at -40 C
xq1 vss vss va pnpMPA m=2
xq2 vss vss vq2 pnpMPA m=16
* R1: PTAT resistor, dVBE / 6.3 uA
xr1 vb vq2 vss rppd w=1u l=34u
* R2: CTAT resistors from va and vb, VBE / 3.7 uA
xr2a va vss vss rppd w=0.5u l=410u
xr2b vb vss vss rppd w=0.5u l=410u
* OTA: NMOS pair (input common mode is VBE, 0.68 to 0.87 V), 8u/2u: long for low offset and a
* gain that keeps va - vb within 1.3 mV at every corner. Loads 8u/2u: the core PMOS's current
* density at I0/2, so na sits near pg's level
xmna na vb ntail vss sg13_lv_nmos w=8u l=2u
xmnb pg va ntail vss sg13_lv_nmos w=8u l=2u
xmpa na na vdd vdd sg13_lv_pmos w=8u l=2u
xmpb pg na vdd vdd sg13_lv_pmos w=8u l=2u
* OTA tail: a resistor instead of a mirrored copy of I0 (two devices fewer). (VBE - VGS) / R is
* 10 uA at tt (0.44 V on 43 kOhm), 8 uA at ss and 14 uA at ff; it follows VBE, so the OTA has no
* state in which a fixed tail saturates it. 84 um sets the tt tail to I0 (na = pg)
xrt ntail vss vss rppd w=0.5u l=84u
* start-up: with every current zero pg sits at vdd and this NMOS feeds va from en until the OTA
* takes over; running, its VGS = pg - va is -0.08 to -0.09 V (off). Long and narrow (0.3u/1u): a few uA
* at most while it starts the core. en low leaves it no supply
xmst en pg va vss sg13_lv_nmos w=0.3u l=1u
* outputs: m units of the core PMOS
xmodco ibias_dco pg vdd vdd sg13_lv_pmos w=8u l=1u m=10
xmoqd ibias_quad pg vdd vdd sg13_lv_pmos w=8u l=1u m=10
xmomd ibias_mmd pg vdd vdd sg13_lv_pmos w=8u l=1u m=5
xmodt ibias_dtc pg vdd vdd sg13_lv_pmos w=8u l=1u m=2
.ends bias
