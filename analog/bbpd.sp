* bbpd: bang-bang phase detector, sense-amplifier (StrongARM) flip-flop with an SR latch; 25 devices.
* data = ckdiv, clk = ref_d (both rail-to-rail CMOS, 100 MHz). early = 1 when ckdiv rose before
* ref_d (ckdiv already high at ref_d's rising edge); the latch holds early until the next ref_d.
* data and clk each see one identical input inverter: matched loads, and the divider and DTC are
* kept off the sampler's kickback. Data then has a MIM load and two inverters against the clock's
* one, so that data crosses the pair about when the StrongARM integrates after ck. Bench bbpd
* (`signoff sim signoff/belfry.toml bbpd --corner C`, 2026-12-21), tt / ss / ff: offset -0.70 /
* +1.50 / -2.20 ps, hysteresis 0.14 / 0.14 / 0.12 ps, resolution 0.2 ps, noise 0.075 / 0.115 /
* 0.047 ps rms, 0.013 / 0.011 / 0.014 mW.
.subckt bbpd vdd vss data clk early
* input inverters 1u/2u, identical on both pins: matched loads of about 4 fF
xmi1n d0 data vss vss sg13_lv_nmos w=1u l=0.13u
xmi1p d0 data vdd vdd sg13_lv_pmos w=2u l=0.13u
xmc1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xmc1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
* data's delay: a MIM load, 4 fF, on the input inverter's output. Its delay is this load over the
* inverter's current, slower at ss and faster at ff like the clock path's stages. Before xme was
* added, scans by hand put the flip point at about -7 / -15 / -5 ps (tt / ss / ff) without it and
* +6 / +14 / +2 ps with 6 fF; 45 fF gave +99 ps and 0.26 ps rms of noise at tt (bench bbpd)
xcd d0 vss cap_cmim w=1.6u l=1.6u
* two inverters 1u/2u restore a sharp edge: datat (true) drives datab, both drive the pair
xmi2n datat d0 vss vss sg13_lv_nmos w=1u l=0.13u
xmi2p datat d0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmi3n datab datat vss vss sg13_lv_nmos w=1u l=0.13u
xmi3p datab datat vdd vdd sg13_lv_pmos w=2u l=0.13u
* clock: re-inverted and sized for the tail, two precharge gates and xme (fanout about 1)
xmc2n ck clkb vss vss sg13_lv_nmos w=2u l=0.13u
xmc2p ck clkb vdd vdd sg13_lv_pmos w=4u l=0.13u
* StrongARM: tail 4u for a short integration; pair 2u/0.13u, gm sets the resolution well under
* 1 ps in 1 ns; larger adds kickback and power
xmt tail ck vss vss sg13_lv_nmos w=4u l=0.13u
xm1 x1 datat tail vss sg13_lv_nmos w=2u l=0.13u
xm2 x2 datab tail vss sg13_lv_nmos w=2u l=0.13u
* regeneration: cross-coupled NMOS and PMOS, 1u: a short time constant on a few fF
xm3 on op x1 vss sg13_lv_nmos w=1u l=0.13u
xm4 op on x2 vss sg13_lv_nmos w=1u l=0.13u
xm5 on op vdd vdd sg13_lv_pmos w=1u l=0.13u
xm6 op on vdd vdd sg13_lv_pmos w=1u l=0.13u
* shorting device, always on, 0.3u: a DC path between the pair's drains. When data swings during
* the evaluation and one pair input turns off, that side still reaches the tail through it (the
* half-way hang that the 29-device cut's assist pair cured; one device in place of that pair and of
* the two inner precharge devices). Small against the pair's gm: the integration keeps its
* differential
xms x1 vdd x2 vss sg13_lv_nmos w=0.3u l=0.13u
* x1-x2 equaliser while ck is low, PMOS 0.3u: the shorting device alone sits near its threshold
* there (x1 and x2 precharge through xm3 and xm4 to about vdd - vt), and the last decision's
* imbalance stayed on x1 and x2 (42 mV, 0.9 ps of hysteresis at ff)
xme x1 ck x2 vdd sg13_lv_pmos w=0.3u l=0.13u
* precharge of the outputs while ck is low, 0.3u: clears the last decision
xm7 on ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm8 op ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* SR latch, four devices: on low (data was high) pulls early up, op low pulls qb up; the node
* pulled up turns on the NMOS that holds the other side low. Set PMOS 0.5u against NMOS
* 0.15u/0.3u: the set wins the ratio at every corner; small gates on on and op, so that the
* latch's state barely loads the StrongARM (hysteresis, bench bbpd). The low side is held
* statically; the high side keeps its charge until the next decision (10 ns)
xls early on vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlr qb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xln1 early qb vss vss sg13_lv_nmos w=0.15u l=0.3u
xln2 qb early vss vss sg13_lv_nmos w=0.15u l=0.3u
.ends bbpd
