* dco: NMOS cross-coupled LC DCO for the CML divide-by-two (quad); 23 PSP instances.
* Tank: the coil (analog/coil.sp, 1.0 nH differential, unchanged) on la/lb. All fixed tank
* capacitance is MIM (cap_cmim, RV-08). Coarse: 6-bit binary switched MIM bank. Fine: 6-bit binary
* bank of NMOS capacitors behind a series MIM on each side, their bit lines driven straight by the
* logic's output cells (rail to rail; no inverter in this cell). A higher c or f code (line high =
* vdd) adds capacitance and lowers the frequency (DR-02): the ports keep their convention. Tail
* 3.4 mA mirrored 34:1 from ibias (100 uA); en low turns the tail off.
*
* Gate-oxide rating (RV-08): IHP, "SG13G2 Process Specification", Rev. 1.2 (2023-12-20), in the kit
* as libs.doc/doc/SG13G2_os_process_spec.pdf. Section 2.1 (NMOS): the thin-oxide NMOS, the 1.2 V
* device of section 1, is rated VGS <= 1.65 V (at 125 C); section 2.4 (HV-NMOS): the thick oxide
* VGS <= 3.3 V. The tank sits at vdd +- A (A, the single-ended amplitude, a quarter of the
* differential swing). The devices whose gate oxide sees it, and their worst terminal:
*   cross-coupled pair: with its gate on the opposite tank node it would see vdd + A to its bulk,
*     1.63 V at ff in the first cut (RV-08) and more at the top band; so each gate is coupled
*     through a MIM and biased at vb1 = 0.86 vdd: gate to bulk vb1 + 0.85 A;
*   fine units: gate on f_k (vdd when on), source and drain on a node biased at vb2 = 0.14 vdd that
*     swings with the tank through the series MIM: vdd - vb2 + (the node's swing), largest just
*     after a code change, when the other bits' gates have kicked the node;
*   coarse switches: on, gate at vdd against nodes near 0 V with little swing; off, gate at 0 V
*     against the nodes' swing of about 0.9 A: about vdd at most.
* The designer's choice: LV devices everywhere and a lower peak on the oxides, not thick oxide.
* sg13_hv_nmos needs L >= 0.45 um and has about 0.7 V of threshold: as the pair it would leave the
* tail no headroom at 1.14 V, and its larger capacitance would eat the tuning range. The bench dco
* prints the peak of |v(gate) - v(source, drain or bulk)| over all these devices, the whole
* transient (start-up and every code change) included, as vgs_peak_v beside vgs_rating_v = 1.65 V.
*
* Corners: MIM moves +-10 % at ss/ff and, with the fixed capacitance all MIM, nothing offsets it
* (the first cut's MOS capacitors moved against it): the band edges move by about -5 % at ss and +6 %
* at ff. The coarse range is set by band_high at ss and band_low at ff, so the top step S is about
* 15 MHz at tt, above the 10-11.5 MHz budget (63 binary steps must span the tt range of about 1.175
* to 1): a trade against that budget, for the rows band_low and band_high at every corner.
.subckt dco vdd vss outp outn la lb ct ibias en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5

* centre tap fed straight from vdd: a wide metal strap, 0.2 ohm, carries the 3.4 mA tail current
rct ct vdd 0.2
* quad's clock inputs tied to the tank nodes by the short route to the drawn block (2 ohm each);
* their DC is the tank's, near vdd, as a CML clock pair wants
rop la outp 2
ron lb outn 2

* --- cross-coupled pair, gates coupled through MIMs ---------------------------------------------
* Each gate is driven from the opposite tank node through a 600 fF MIM (20u x 20u, about 5 times
* the gate's own capacitance by hand: about 85 % of the swing reaches the gate) and held at vb1 by 23 kohm
* (rhigh 0.5u x 7u: loads the tank by under 1 %; settles in well under a band's 10 ns). The gate
* swings about vb1 instead of vdd: its oxide sees vb1 + 0.85 A to the bulk (RV-08), and vb1 leaves
* the tail about 0.3 V at ss.
* W 64u in 32 fingers (48u gave 0.58 V pp at ss with the coupling): enough loop gain to start at
* the lowest band at ss (0.70 V pp there in a short run); minimum length for speed
xm1 la g1 cs vss sg13_lv_nmos w=64u l=0.13u ng=32
xm2 lb g2 cs vss sg13_lv_nmos w=64u l=0.13u ng=32
xck1 lb g1 cap_cmim w=20u l=20u
xck2 la g2 cap_cmim w=20u l=20u
xrg1 g1 vb1 vss rhigh w=0.5u l=7u
xrg2 g2 vb1 vss rhigh w=0.5u l=7u

* --- bias of the pair's gates (vb1) and of the fine units' nodes (vb2) -----------------------------
* divider vdd - 26k - vb1 - 133k - vb2 - 26k - vss (6 uA): vb1 0.86 vdd, vb2 0.14 vdd, each held
* by a 1 pF MIM against the even-harmonic current through the gate and node resistors
xrd1 vdd vb1 vss rhigh w=0.5u l=8u
xrd2 vb1 vb2 vss rhigh w=0.5u l=41u
xrd3 vb2 vss vss rhigh w=0.5u l=8u
xcv1 vb1 vss cap_cmim w=26u l=26u
xcv2 vb2 vss cap_cmim w=26u l=26u

* --- tail and enable ------------------------------------------------------------------------------
* enable: a cascode switch between the pair and the tail; en low opens the tail's only path.
* W 100u: about 40 mV of drop, so the tail keeps its drain voltage at ss
xmen cs en td vss sg13_lv_nmos w=100u l=0.13u ng=50
* tail: 68 fingers of the diode's 10u/1u, 3.4 mA: about 1.0 V pp at c = 32 at ss (0.8 needed)
* within 4.8 mW at tt; 68 fingers (not 34 at twice the current density) for a lower saturation
* voltage at ss; L = 1u (8x minimum) for low flicker noise
xmt td ngt vss vss sg13_lv_nmos w=680u l=1u ng=68
* mirror input: the bias block's 100 uA into a diode of two fingers
xmd ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=2
* RC low pass on the tail gate (46 kohm, 2 pF: 1.8 MHz) keeps the diode's and the bias line's noise
* off the tail at the offsets that matter (3.5 MHz) and the pair's 2f0 kick off the mirror
xrf ibias ngt vss rhigh w=0.5u l=14u
xcf ngt vss cap_cmim w=36u l=36u

* --- fixed tank capacitance: MIM only (RV-08) -------------------------------------------------
* 21.66u x 21.66u, about 0.71 pF differential: puts the top band (c = 0, f = 0) near 5.28 GHz at
* tt, so that it stays above 4.99 GHz at ss (MIM +10 %, coil +2 %)
xcfix la lb cap_cmim w=21.66u l=21.66u

* --- coarse bank: bit k = 2^k cells of a MIM on each side and an NMOS switch between them --------
* unit MIM 2.845u x 2.845u (12 fF): on, about 5 fF differential more than off, S about 15 MHz at
* the top at tt, so that the 63 steps span band_high at ss to band_low at ff with an all-MIM tank.
* The lower bits' MIMs are 14.4, 7.6, 3.1, 1.7, 0.8 % longer to make up for the capacitance of the
* bias resistors and switches, which does not scale with the bit, so that the steps stay binary
* (set from the settled tuning curve at tt).
* Switch: 3.9u per unit (R_on about 160 ohm a unit): Q of the switched MIM about 30 when on.
* Bias: a resistor from each switch node to vss, so both sides sit at 0 V in both states: on, the
* switch has the full vdd of gate drive; off, its gate and nodes are at 0 V and the node's swing
* stays below the threshold. No inverter per bit. 55 kohm (rhigh 0.5u x 17u) for bits 0-1, 23 kohm
* (0.5u x 7u) for bit 2 and 12 kohm (0.5u x 3.5u) for bits 3-5: the channel charge a switch leaves
* on its nodes as it turns off or on decays with this RC (bit 5: about 4 ns), and the off bits'
* resistors load the tank by a few % at the top band, where the swing is largest.
xca0 la xa0 cap_cmim w=2.845u l=3.254u
xcb0 lb xb0 cap_cmim w=2.845u l=3.254u
xsw0 xa0 c0 xb0 vss sg13_lv_nmos w=3.9u l=0.13u ng=1
xra0 xa0 vss vss rhigh w=0.5u l=17u
xrb0 xb0 vss vss rhigh w=0.5u l=17u
xca1 la xa1 cap_cmim w=2.845u l=3.062u m=2
xcb1 lb xb1 cap_cmim w=2.845u l=3.062u m=2
xsw1 xa1 c1 xb1 vss sg13_lv_nmos w=7.8u l=0.13u ng=2
xra1 xa1 vss vss rhigh w=0.5u l=17u
xrb1 xb1 vss vss rhigh w=0.5u l=17u
xca2 la xa2 cap_cmim w=2.845u l=2.934u m=4
xcb2 lb xb2 cap_cmim w=2.845u l=2.934u m=4
xsw2 xa2 c2 xb2 vss sg13_lv_nmos w=15.6u l=0.13u ng=4
xra2 xa2 vss vss rhigh w=0.5u l=7u
xrb2 xb2 vss vss rhigh w=0.5u l=7u
xca3 la xa3 cap_cmim w=2.845u l=2.892u m=8
xcb3 lb xb3 cap_cmim w=2.845u l=2.892u m=8
xsw3 xa3 c3 xb3 vss sg13_lv_nmos w=31.2u l=0.13u ng=8
xra3 xa3 vss vss rhigh w=0.5u l=3.5u
xrb3 xb3 vss vss rhigh w=0.5u l=3.5u
xca4 la xa4 cap_cmim w=2.845u l=2.867u m=16
xcb4 lb xb4 cap_cmim w=2.845u l=2.867u m=16
xsw4 xa4 c4 xb4 vss sg13_lv_nmos w=62.4u l=0.13u ng=16
xra4 xa4 vss vss rhigh w=0.5u l=3.5u
xrb4 xb4 vss vss rhigh w=0.5u l=3.5u
xca5 la xa5 cap_cmim w=2.845u l=2.845u m=32
xcb5 lb xb5 cap_cmim w=2.845u l=2.845u m=32
xsw5 xa5 c5 xb5 vss sg13_lv_nmos w=124.8u l=0.13u ng=32
xra5 xa5 vss vss rhigh w=0.5u l=3.5u
xrb5 xb5 vss vss rhigh w=0.5u l=3.5u

* --- fine bank: on each side a MIM from the tank to node na (nb), and on it 2^k NMOS capacitors for
* bit k: source and drain on na, gate on the bit line f_k, bulk vss. na is held at vb2 (0.14 vdd)
* by 12 kohm, so f_k high (vdd) inverts the units (the most capacitance) and f_k low leaves them
* off (overlap and junction only): line high adds capacitance, as the ports' convention asks (with
* the gate on the tank, whose DC is vdd, only line low could add capacitance). vb2 keeps the oxide
* of an on unit at vdd - vb2 + (na's swing) and the off units below their threshold through na's
* swing. The series MIM (300 fF a side, 14.1u x 14.1u, about 6 times the units' most) passes about
* 75 % of a unit's step, nearly the same at every code. Unit 0.62u x 0.13u: fine range about 1.8 S at
* the top at tt and LSB about 0.35 MHz at c = 32. 12 kohm (rhigh 0.5u x 3.5u): na settles in
* about 4 ns after the other bits' gates kick it (one code a 10 ns reference cycle in the loop) and
* loads the tank by about 1 %. The units use the kit's quasi-static model (rfmode=0), as in the
* first cut (rfmode=1 stopped the transient at ss, Design failures).
xcfa la na cap_cmim w=14.1u l=14.1u
xcfb lb nb cap_cmim w=14.1u l=14.1u
xrfa na vb2 vss rhigh w=0.5u l=3.5u
xrfb nb vb2 vss rhigh w=0.5u l=3.5u
xva0 na f0 na vss sg13_lv_nmos w=0.62u l=0.13u m=1
xvb0 nb f0 nb vss sg13_lv_nmos w=0.62u l=0.13u m=1
xva1 na f1 na vss sg13_lv_nmos w=0.62u l=0.13u m=2
xvb1 nb f1 nb vss sg13_lv_nmos w=0.62u l=0.13u m=2
xva2 na f2 na vss sg13_lv_nmos w=0.62u l=0.13u m=4
xvb2 nb f2 nb vss sg13_lv_nmos w=0.62u l=0.13u m=4
xva3 na f3 na vss sg13_lv_nmos w=0.62u l=0.13u m=8
xvb3 nb f3 nb vss sg13_lv_nmos w=0.62u l=0.13u m=8
xva4 na f4 na vss sg13_lv_nmos w=0.62u l=0.13u m=16
xvb4 nb f4 nb vss sg13_lv_nmos w=0.62u l=0.13u m=16
xva5 na f5 na vss sg13_lv_nmos w=0.62u l=0.13u m=32
xvb5 nb f5 nb vss sg13_lv_nmos w=0.62u l=0.13u m=32
.ends dco
