* mmd_load: the dummy load on Q, an exact copy of the mmd's input buffer (analog/mmd.sp), so that
* I and Q see the same load: pair, rppd tail and rppd loads, and the buffer's own load, the two
* cap_cmim couplings onto cell 1's clock pairs, here as one cap_cmim a side.
* ibias is not used (the tail is a resistor, as in the mmd); the port stays for the deck's wiring.
* It burns the copied tail, about 0.4 mA at tt (0.59 mW at 1.2 V). 2 kit MOS.
.subckt mmd_load vdd vss ip in ibias
* tail: the rppd of the mmd's buffer
xbt bt vss vss rppd w=2u l=3.3u
* input pair and loads, as in the mmd
xbi1 bn ip bt vss sg13_lv_nmos w=4u l=0.13u
xbi2 bp in bt vss sg13_lv_nmos w=4u l=0.13u
xrb1 vdd bp vss rppd w=1u l=4.2u
xrb2 vdd bn vss rppd w=1u l=4.2u
* the buffer's load in the mmd, 96 fF of coupling in series with the gates of four 4u clock devices
* a side: 4.2u x 4.2u cap_cmim, set so that the input capacitance equals the mmd's (by the
* buffer's Miller gain): at tt 3.2u gave 9.54 fF against the mmd's 9.11, 3.8u 9.30, 4.4u 9.00 (the
* mirror tail); with the resistor tails 9.29 against 9.29 at tt, 8.21 against 8.32 at ss,
* 10.51 against 10.39 at ff (bench mmd)
xcp bp vss cap_cmim w=4.2u l=4.2u
xcn bn vss cap_cmim w=4.2u l=4.2u
.ends mmd_load
