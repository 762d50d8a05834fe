* bbpd: bang-bang phase detector, sense-amplifier (StrongARM) flip-flop with an SR latch; 29 devices.
* data = ckdiv, clk = ref_d (both rail-to-rail CMOS, 100 MHz). early = 1 when ckdiv rose before
* ref_d (ckdiv already high at ref_d's rising edge); the latch holds early until the next ref_d.
* data and clk each see one identical input inverter: matched loads, and the divider and DTC are
* kept off the sampler's kickback. Both paths then have a second inverter, so the flip point sits
* where data's edge crosses the pair during the integration (offset: bench bbpd, about -66 ps at tt).
.subckt bbpd vdd vss data clk early
* input inverters 1u/2u, identical on both pins: matched loads of about 4 fF
xmi1n datab0 data vss vss sg13_lv_nmos w=1u l=0.13u
xmi1p datab0 data vdd vdd sg13_lv_pmos w=2u l=0.13u
xmc1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xmc1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
* data's delay: two inverters more than the clock's two, so that data crosses the pair about when
* the StrongARM integrates after ck (without them the flip point sat at -66 ps at tt, -92 ps at ss:
* ckdiv would lock that far behind ref_d, most of the lock row's 100 ps). l = 0.165u on the first
* trims the flip point at tt; four devices over the block's 25, traded against the mmd's 31 spare
xmd1n d1 datab0 vss vss sg13_lv_nmos w=0.5u l=0.165u
xmd1p d1 datab0 vdd vdd sg13_lv_pmos w=1u l=0.165u
xmd2n datab d1 vss vss sg13_lv_nmos w=1u l=0.13u
xmd2p datab d1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* data's last inverter, the same size: datat and datab drive the pair, equal trip points
xmi2n datat datab vss vss sg13_lv_nmos w=1u l=0.13u
xmi2p datat datab vdd vdd sg13_lv_pmos w=2u l=0.13u
* clock: re-inverted and sized for the tail and four precharge gates (fanout about 1)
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
* regeneration assist, 0.3u: a cross-coupled NMOS pair from the outputs straight to the tail. When
* data swings during the evaluation, one pair input turns off and cuts that side's path to the
* tail; without these the outputs hang half-way for over 1 ns
xm11 on op tail vss sg13_lv_nmos w=0.3u l=0.13u
xm12 op on tail vss sg13_lv_nmos w=0.3u l=0.13u
* precharge of outputs and inner nodes while ck is low, 0.3u: clears the last decision (no memory;
* without x1 and x2 the inner nodes kept data's last level, 1.3 V against 0.6 V)
xm7 on ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm8 op ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm9 x1 ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm10 x2 ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u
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
