* quad: CML master-slave divide-by-two with I and Q CML buffers (the drawn block).
* The DCO's tank nodes ckp/ckn (1.3 to 1.6 V pp differential at 4.96 GHz, common mode near vdd)
* are AC-coupled onto the clock pairs, biased at vb, so that the clock pairs steer with headroom
* left for the tails. I (ip/in) follows the master latch, Q (qp/qn) the slave; each output drives
* 180 fF.
* Tails are mirrored from ibias (100 uA sourced into the pin) in units of 100 uA.
* Current at tt: 0.1 (pin) + 0.05 (vb) + 2 x 0.8 (latches) + 2 x 1.6 (buffers) mA nominal; the
* short mirror runs about 8 % under it, 5.6 mW at tt on the bench.
* Headroom is the hazard at ss (1.14 V, 85 C): a latch tail sits under two devices and a buffer
* tail under the latch's mean output level, so the latch swing, the pairs' widths and vb are set for
* each tail's least Vds over the cycle to clear the device's vdss by 50 mV at ss (bench quad prints
* both).
* The divider has no preferred state: a deck starting from a balanced operating point needs a
* kick, the initial condition below, which the benches read from this line:
* .ic: mp=1.1 mn=0.8
.subckt quad vdd vss ckp ckn ip in qp qn ibias
* --- bias ---------------------------------------------------------------------------------------
* unit mirror device, 100 uA: 24u/0.35u, vdss 0.16 V at ss (0.19 V at 16u/0.5u); wider buys
* little more, since vdss flattens near 0.15 V in moderate inversion
xmb ibias ibias vss vss sg13_lv_nmos w=24u l=0.35u ng=12 m=1
* clock-pair gate bias vb = 0.85 vdd from a rhigh divider (55 uA); a ratio, so rsh cancels.
* High, so the clock pair is a low-resistance switch under the latch tail; its gate peaks near
* vb + 0.3 V, 1.4 V at ff, under the thin oxide's rating.
xrv1 vdd vb vss rhigh w=0.5u l=1.15u
xrv2 vb vss vss rhigh w=0.5u l=6.5u
* --- clock coupling -----------------------------------------------------------------------------
* cmim 12u x 12u, 0.22 pF: about 90 % of the tank swing reaches the clock-pair gates
xcp ckp gp cap_cmim w=12u l=12u
xcn ckn gn cap_cmim w=12u l=12u
* feed resistors about 4 kOhm: corner 0.2 GHz, far below 4.6 GHz; vb settles within 3 ns
xrgp vb gp vss rhigh w=0.5u l=1.4u
xrgn vb gn vss rhigh w=0.5u l=1.4u
* --- master latch (I): tracks while ckp is high, holds while ckn is high ------------------------
* tail: 8 units, 0.8 mA; more current and lower loads than 0.6 mA and 1.2 kOhm settle the latch
* in the half period and keep its outputs' mean level up for the buffers' tails
xmtm tm ibias vss vss sg13_lv_nmos w=24u l=0.35u ng=12 m=8
* clock pair: W 16u halves the I/Q error from its offset against 8u (clock slope 16 mV/ps)
xmcm1 sm gp tm vss sg13_lv_nmos w=16u l=0.13u ng=8
xmcm2 hm gn tm vss sg13_lv_nmos w=16u l=0.13u ng=8
* sense pair: D is the slave's inverted output; 12u for a lower Vgs, since sm sets the tail's Vds
xmsm1 mn sn sm vss sg13_lv_nmos w=12u l=0.13u ng=6
xmsm2 mp sp sm vss sg13_lv_nmos w=12u l=0.13u ng=6
* hold pair: regenerates while ckn is high; the same devices as the sense pair
xmhm1 mn mp hm vss sg13_lv_nmos w=12u l=0.13u ng=6
xmhm2 mp mn hm vss sg13_lv_nmos w=12u l=0.13u ng=6
* loads: rppd about 0.65 kOhm, 0.7 V pp differential into the buffers at ss; W 3u for matching
xrm1 vdd mp vss rppd w=3u l=7.2u
xrm2 vdd mn vss rppd w=3u l=7.2u
* --- slave latch (Q): tracks while ckn is high; the same devices as the master ------------------
xmts ts ibias vss vss sg13_lv_nmos w=24u l=0.35u ng=12 m=8
xmcs1 ss gn ts vss sg13_lv_nmos w=16u l=0.13u ng=8
xmcs2 hs gp ts vss sg13_lv_nmos w=16u l=0.13u ng=8
xmss1 sn mp ss vss sg13_lv_nmos w=12u l=0.13u ng=6
xmss2 sp mn ss vss sg13_lv_nmos w=12u l=0.13u ng=6
xmhs1 sn sp hs vss sg13_lv_nmos w=12u l=0.13u ng=6
xmhs2 sp sn hs vss sg13_lv_nmos w=12u l=0.13u ng=6
xrs1 vdd sp vss rppd w=3u l=7.2u
xrs2 vdd sn vss rppd w=3u l=7.2u
* --- I buffer: 16 units, 1.6 mA; about 450 Ohm loads, RC about 90 ps into 180 fF --------------
* output common mode about vdd - 0.33 V, as the mmd's input expects
xmtbi tbi ibias vss vss sg13_lv_nmos w=24u l=0.35u ng=12 m=16
* input pair: 24u, so its Vgs at the latch's crossing leaves the tail its headroom at ss
xmbi1 in mp tbi vss sg13_lv_nmos w=24u l=0.13u ng=12
xmbi2 ip mn tbi vss sg13_lv_nmos w=24u l=0.13u ng=12
* loads: W 4u, since a 1 % load mismatch moves I by about 0.1 degree through its RC delay
xrbi1 vdd ip vss rppd w=4u l=6.5u
xrbi2 vdd in vss rppd w=4u l=6.5u
* --- Q buffer: a copy of the I buffer ---------------------------------------------------------
xmtbq tbq ibias vss vss sg13_lv_nmos w=24u l=0.35u ng=12 m=16
xmbq1 qn sp tbq vss sg13_lv_nmos w=24u l=0.13u ng=12
xmbq2 qp sn tbq vss sg13_lv_nmos w=24u l=0.13u ng=12
xrbq1 vdd qp vss rppd w=4u l=6.5u
xrbq2 vdd qn vss rppd w=4u l=6.5u
.ends quad
