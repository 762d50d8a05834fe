* bandcnt: 8-bit band-search counter of ckc (f_DCO / 4 with N held at 24, 1.1 to 1.35 GHz).
* An up counter that wraps (k = k7..k0, no reset): the logic reads k through synchronisers while
* the count is held and takes differences modulo 256 (band search, DR-05).
*
* Ripple of eight static master-slave toggle flops. Each flop is two transmission-gate latches
* with a weak keeper on each storage node, so k holds with ckc still at either level (no dynamic
* node, no clock inside). A flop toggles on the falling edge of its clock: bit 0 counts ckc's
* falling edges, bit i+1 is clocked by k_i (and its complement) and toggles when k_i falls.
* Each flop's own output inverter gives the complement that the next bit takes as its second
* clock phase, so only bit 0 has a clock inverter. 8 x 14 + 2 = 114 devices.
* Power is drawn only on edges (no static current path but the keepers' short fights on a write).
* Timing, seen at ss (a 12 ns slice of the bench deck at 5.12 GHz / 4, run by hand): bit 0's
* complement kb0 settles 240 ps after ckc falls and its master's mb 170 ps after ckc rises, inside
* the 390 ps half period; ckcb falls 40 ps after ckc rises, before mb moves (no race through).
* Bench bandcnt (signoff sim signoff/belfry.toml bandcnt --corner tt|ss|ff, commit 7c09a82, ckc
* from an ideal source with 20 ps edges): count_error 0.904 (tt), 0.916 (ss), 0.620 (ff): every
* reading equal to the pulses in the window, which holds ceil(f_DCO / 4 x 1.6 us) whole pulses;
* held readings at the rails and unchanged (hold_ok 1); power while counting 0.072, 0.060, 0.086 mW.
* .ic: xb0.s=1 xb1.s=1 xb2.s=1 xb3.s=1 xb4.s=1 xb5.s=1 xb6.s=1 xb7.s=1
* (the slave nodes high give k = 0 and set every latch for the operating point; any start count
* serves, as the logic takes differences)

* Toggle flop: q <= NOT q on the falling edge of ck; ckb is the complement of ck, one inverter late.
* Master transparent while ck is high (m = qb), slave while ck is low (s = mb, q = NOT s).
* x scales the inverters: 2 for bit 0 (ckc at up to 1.35 GHz), 1 for the rest. The gates stay
* small in every bit: they load the clock, and the weak keepers leave them little to overwrite.
.subckt bandcnt_tff vdd vss ck ckb q qb x=1
* master gate: the PMOS twice the NMOS, as it passes the high level and the NMOS the low
xtn1 qb ck m vss sg13_lv_nmos w=0.3u l=0.13u
xtp1 qb ckb m vdd sg13_lv_pmos w=0.6u l=0.13u
* master inverter: PMOS twice the NMOS for even edges; drives the slave gate and the keeper
xin1 mb m vss vss sg13_lv_nmos w={0.3u*x} l=0.13u
xip1 mb m vdd vdd sg13_lv_pmos w={0.6u*x} l=0.13u
* master keeper: minimum width and long (NMOS 1u, PMOS 0.5u, about a tenth of the gate's
* current), so the gate overwrites it early in its edge at ss and it only holds against leakage
xkn1 m mb vss vss sg13_lv_nmos w=0.15u l=1u
xkp1 m mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
* slave gate: as the master's
xtn2 mb ckb s vss sg13_lv_nmos w=0.3u l=0.13u
xtp2 mb ck s vdd sg13_lv_pmos w=0.6u l=0.13u
* output inverter: drives k (the synchroniser and its wire, about 5 fF), the next bit's gates
* and this flop's qb inverter
xin2 q s vss vss sg13_lv_nmos w={0.4u*x} l=0.13u
xip2 q s vdd vdd sg13_lv_pmos w={0.8u*x} l=0.13u
* slave keeper: as the master's
xkn2 s q vss vss sg13_lv_nmos w=0.15u l=1u
xkp2 s q vdd vdd sg13_lv_pmos w=0.15u l=0.5u
* complement: this flop's master input and the next bit's second clock phase; sized so that it
* follows q within about one gate delay (the overlap of the next bit's two clock phases)
xin3 qb q vss vss sg13_lv_nmos w={0.3u*x} l=0.13u
xip3 qb q vdd vdd sg13_lv_pmos w={0.6u*x} l=0.13u
.ends bandcnt_tff

.subckt bandcnt vdd vss ckc k0 k1 k2 k3 k4 k5 k6 k7
* ckc's complement for bit 0: drives bit 0's two gates only (0.9u of gate)
xcin ckcb ckc vss vss sg13_lv_nmos w=0.3u l=0.13u
xcip ckcb ckc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb0 vdd vss ckc ckcb k0 kb0 bandcnt_tff x=2
xb1 vdd vss k0 kb0 k1 kb1 bandcnt_tff
xb2 vdd vss k1 kb1 k2 kb2 bandcnt_tff
xb3 vdd vss k2 kb2 k3 kb3 bandcnt_tff
xb4 vdd vss k3 kb3 k4 kb4 bandcnt_tff
xb5 vdd vss k4 kb4 k5 kb5 bandcnt_tff
xb6 vdd vss k5 kb5 k6 kb6 bandcnt_tff
xb7 vdd vss k6 kb6 k7 kb7 bandcnt_tff
.ends bandcnt
