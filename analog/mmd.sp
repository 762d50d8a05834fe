* mmd: multi-modulus divider, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 over the loop's 23..26 (p = 7..10;
* the logic clamps N there). Within that range p3 = NOT p2, so p3 is not read: by the equations
* below N = 24 - 4 p2 + 2 p1 + p0 for any p.
*
* I (ip/in: the quad's CML buffer, about 0.8-1.0 V pp differential, common mode vdd - 0.27 V) drives
* a 2-device CML buffer (pair, rppd tail and loads: the only devices on ip/in; analog/mmd_load.sp
* copies it for Q). The buffer's output is coupled through cap_cmim onto the clock pairs of cell 1,
* biased at vb (0.75 vdd), so that two-level CML fits in 1.14 V.
* Two divide-by-2/3 cells of a Vaucher chain,  Q <= NOR(Q, M & p),  Mb <= NAND(Q, modin),  M = NOT
* Mb, modin of cell 1 = M2, then a divide-by-5/6 counter as cell 2's modin (M3), N = 2 (2 K + p1) +
* p0 with K = 6 - p2:
*   cell 1  CML, four latches with rppd loads and rppd tails, clocked by I:
*           Q1 <= NOR(Q1, S) at I's rising edges,  S <= NOT Q1 & M2 & p0 & NOT S at its falling
*           edges (S holds Q1 low one period more, once a division; cell 1's modout is not
*           needed). The NOR inputs are single-ended against vref, the common mode of Q1; M2
*           enters as Mb2 straight from cell 2 (CMOS levels); p0 gates the vref branch.
*   CML to CMOS: a DC-coupled ratioed stage on both outputs of Q1 (a PMOS mirror of the q1p side
*           against an NMOS on q1n) drives fo1 = Q1 rail to rail. It holds no charge from one
*           division to the next, so fo1's edges do not depend on the division pattern.
*   cell 2  on fo1; its modin M3 = NOT A & NOT B from the counter.
*   counter three flops A, B, C on Q2 (in place of the Vaucher cells 3 and 4, whose four flops, two
*           inverters and two feet took 48 devices): A <= NOT B, B <= NOT(C | NOT A & NOT B),
*           C <= NOT(A | NOT B & p2); six states, five at p2 = 1; no lock-up state.
*   TSPC flops (9-device true single-phase flop, ratioless: every node is driven by a
*           complementary network or held, so levels do not depend on W/L ratios), the logic in the
*           first stage; the flops on one clock share the foot of their second stage.
* ckdiv: zr <= NOT B on fo1's rising edge (stage 2's foot shared with cell 2), ckdiv = NOT zr: high
* for 12 periods of I; rising edge = I edge -> cell 1 -> fo1 -> retiming flop -> inverter.
* ckc = NAND(fo1, cnt_en): idles high while cnt_en is low; cell 1's cycles (f_DCO/4 at N = 24).
* 111 PSP instances: buffer 2, cell 1 28, converter 4, cell 2 27 (its foot shared with the
* retiming flop and the ckc gate), counter 37 (its two inverters and foot included), retiming flop
* 8 + inverter 2, ckc 3; and 22 rppd/rhigh resistors (about 0.15 of a MOS each).
* No initial condition in cell 1: the vref inputs make it asymmetric, so it starts from its
* operating point. fo1 starts low: with fo1 near mid-rail the TSPC flops sit in evaluation, and
* the operating point failed ("timestep too small") for the one-inverter converters this stage
* replaced. The .ic lets go at once, since fo1 is driven.
* .ic: fo1=0
.subckt mmd vdd vss ip in p0 p1 p2 p3 cnt_en ckdiv ckc ibias
* --- bias ---------------------------------------------------------------------------------------
* ibias (50 uA from the bias block) ends in an 11 kOhm rhigh: 0.55, 0.60, 0.48 V at tt, ss, ff
* (the diode it replaced held 0.56, 0.62, 0.51; operating points run by hand):
* the buffer's tail is a resistor, so no mirror needs the current (a device less here and in
* mmd_load)
xrib ibias vss vss rhigh w=0.5u l=3.3u

* --- input buffer (the only devices on ip/in) --------------------------------------------------
* tail: a 2u x 3.3u rppd (about 0.5 kOhm) from the tail node, 0.4 mA at tt with the tail node at
* 0.21 V (the mirror it replaced held the same): 1.25 kOhm loads over it keep the swing a ratio of
* resistors times the tail node's voltage
xbt bt vss vss rppd w=2u l=3.3u
* pair: 4u switches fully on 0.4 V pp differential at about 5 fF a gate
xbi1 bn ip bt vss sg13_lv_nmos w=4u l=0.13u
xbi2 bp in bt vss sg13_lv_nmos w=4u l=0.13u
xrb1 vdd bp vss rppd w=1u l=4.2u
xrb2 vdd bn vss rppd w=1u l=4.2u
* coupling onto the clock pairs: 8u x 8u cap_cmim (about 100 fF) against about 25 fF of gates
xcgp bp gp cap_cmim w=8u l=8u
xcgn bn gn cap_cmim w=8u l=8u
* 20 kOhm rhigh feeds from vb (corner far below 1 GHz)
xrgp vb gp vss rhigh w=0.5u l=8u
xrgn vb gn vss rhigh w=0.5u l=8u
* vb about 0.75 vdd from an rhigh divider (a ratio): the clock pairs' gate bias, leaving about
* 0.2 V on the tails at the clock's crossing. Its only load is the two 20 kOhm feeds, so 14 uA
* (about 85 kOhm) will do; xcvb holds it over the clock's coupling.
xrv3 vdd vb vss rhigh w=0.5u l=6.3u
xrv4 vb vss vss rhigh w=0.5u l=19.5u
xcvb vb vss cap_cmim w=8u l=8u

* --- cell 1, CML (gp high: Q1's slave and S's master track; gn high: the other two) ------
* latch tails rppd resistors (a device each saved). S's latches run at about half Q1's current
* through loads about twice as high (the same swing), since S drives only two gates and has a
* whole period of I to settle; with them the ratios were right at 2.8 and 3.0 GHz at ss (short
* decks of bench mmd's, run by hand). Q1's loads and tails 10 % longer saved 60 uW at tt but
* failed at 3.0 GHz at ss, so they stay. Data, hold and clock pairs 4u: gm R about 1.8 at the crossing
* (1.5u gave 0.8: no regeneration)
* master of Q1: mx = NOR(Q1, S) against vref
* tail: a 2u x 3.6u rppd (about 0.55 kOhm) from the tail node: no device
xtqm sqm vss vss rppd w=2u l=3.6u
xqmt dqm gn sqm vss sg13_lv_nmos w=4u l=0.13u
xqmh hqm gp sqm vss sg13_lv_nmos w=4u l=0.13u
xqma mx q1p dqm vss sg13_lv_nmos w=4u l=0.13u
xqmb mx sp dqm vss sg13_lv_nmos w=4u l=0.13u
* reference side: as an input device, so that vref sits at the inputs' switching point
xqmr my vref dqm vss sg13_lv_nmos w=4u l=0.13u
xqm1 mx my hqm vss sg13_lv_nmos w=4u l=0.13u
xqm2 my mx hqm vss sg13_lv_nmos w=4u l=0.13u
xrmx vdd mx vss rppd w=1u l=6.7u
xrmy vdd my vss rppd w=1u l=6.7u
* slave of Q1: q1p = mx sampled
* tail and loads as the master's
xtqs sqs vss vss rppd w=2u l=3.6u
xqst dqs gp sqs vss sg13_lv_nmos w=4u l=0.13u
xqsh hqs gn sqs vss sg13_lv_nmos w=4u l=0.13u
xqsa q1n mx dqs vss sg13_lv_nmos w=4u l=0.13u
xqsb q1p my dqs vss sg13_lv_nmos w=4u l=0.13u
xqs1 q1p q1n hqs vss sg13_lv_nmos w=4u l=0.13u
xqs2 q1n q1p hqs vss sg13_lv_nmos w=4u l=0.13u
xrqp vdd q1p vss rppd w=1u l=6.7u
xrqn vdd q1n vss rppd w=1u l=6.7u
* master of S, on ck's falling edges (tracks while gp is high): sx = NOR(Q1, Mb2, S) = NOT Q1 &
* M2 & NOT S while p0 = 1; p0 = 0 cuts the vref side (S = 0). Read half a period after Q1 fell,
* M2 (through fo1 and cell 2) has 1.5 periods of I to arrive; NOT S keeps S to one period
xsmt dsm gp ssm vss sg13_lv_nmos w=4u l=0.13u
xsmh hsm gn ssm vss sg13_lv_nmos w=4u l=0.13u
xsma sx q1p dsm vss sg13_lv_nmos w=4u l=0.13u
xsmb sx mb2 dsm vss sg13_lv_nmos w=4u l=0.13u
xsmc sx sp dsm vss sg13_lv_nmos w=4u l=0.13u
xsmr sy vref sr vss sg13_lv_nmos w=4u l=0.13u
* p0 switch: 4u, a few mV in series with the reference side
xsmp sr p0 dsm vss sg13_lv_nmos w=4u l=0.13u
xsm1 sx sy hsm vss sg13_lv_nmos w=4u l=0.13u
xsm2 sy sx hsm vss sg13_lv_nmos w=4u l=0.13u
xrsx vdd sx vss rppd w=1u l=12u
xrsy vdd sy vss rppd w=1u l=12u
* tail: 2u x 6.5u rppd, half of Q1's current
xtsm ssm vss vss rppd w=2u l=6.5u
* slave of S: sp = sx sampled at ck's falling edge (tracks while gn is high)
* tail and loads as S's master
xtss sss vss vss rppd w=2u l=6.5u
xsst dss gn sss vss sg13_lv_nmos w=4u l=0.13u
xssh hss gp sss vss sg13_lv_nmos w=4u l=0.13u
xssa sn sx dss vss sg13_lv_nmos w=4u l=0.13u
xssb sp sy dss vss sg13_lv_nmos w=4u l=0.13u
xss1 sp sn hss vss sg13_lv_nmos w=4u l=0.13u
xss2 sn sp hss vss sg13_lv_nmos w=4u l=0.13u
xrsp vdd sp vss rppd w=1u l=12u
xrsn vdd sn vss rppd w=1u l=12u
* vref: Q1's common mode (mid-swing of Q1 and S) through two 40 kOhm rhigh, held by 0.15 pF
xrv1 q1p vref vss rhigh w=0.5u l=15u
xrv2 q1n vref vss rhigh w=0.5u l=15u
xcv vref vss cap_cmim w=10u l=10u

* --- CML to CMOS: fo1 = Q1, DC-coupled on both outputs of cell 1 -----------------------------
* Both gates sit at Q1's levels (vdd to vdd - 0.5 V), so neither NMOS turns off; the stage is
* ratioed instead: xvm mirrors xva's current 3:1 and fights xvb, and either side wins by the ratio of
* an NMOS at Q1's high level to one at its low level (3 or more at every corner). At the crossing
* the two are equal (xvb = 3 xva), so fo1 switches where q1p crosses q1n whatever the corner.
* It drives fo1 itself (cell 2's clock, feet and the ckc gate, about 20 fF), about 0.19 mW at tt;
* a smaller stage with an inverter behind it saved 40 uW but took two devices more.
* sense side: 0.5u on q1p into a 1u PMOS diode (cd 0.27-0.79 V at ff)
xva cd q1p vss vss sg13_lv_nmos w=0.5u l=0.13u
xvd cd cd vdd vdd sg13_lv_pmos w=1u l=0.13u
* output side: 3u mirror against 1.5u on q1n; fo1 swings to within 10 mV of either rail at ff
xvm fo1 cd vdd vdd sg13_lv_pmos w=3u l=0.13u
xvb fo1 q1n vss vss sg13_lv_nmos w=1.5u l=0.13u

* --- cell 2 and the 5/6 counter, TSPC ---------------------------------------------------------
* cell 2 on fo1 (1.3 GHz): Q2 <= NOR(Q2, M2 & p1), Mb2 <= NAND(Q2, M3), M3 = NOT A & NOT B
xc2q vdd vss fo1 q2 m2 p1 f2 q2 mmd_aoi
xc2m vdd vss fo1 q2 can cbn f2 mb2 mmd_nand3
* the foot is shared by cell 2's two flops, the retiming flop (all on fo1) and the ckc gate: 2u
xc2f f2 fo1 vss vss sg13_lv_nmos w=2u l=0.13u
xc2i vdd vss mb2 m2 mmd_inv
* counter on Q2 (650 MHz), three flops A, B, C in place of cells 3 and 4:
*   A <= NOT B,  B <= NOT(C | NOT A & NOT B),  C <= NOT(A | NOT B & p2)
* p2 = 0 (N = 24..26): ABC 001 101 100 110 010 011, six Q2 cycles; p2 = 1 (N = 23): 001 100 110
* 010 011, five (101 skipped). 000 and 111 lead into the cycle at either p2: it starts by itself.
* M3 = NOT A & NOT B in 001 only, once a division; B high in 110 010 011, three Q2 cycles of four
* periods of I (cell 1 swallows in 001, cell 2 in the state after it): ckdiv high 12 periods.
* p2 is read at the Q2 edge that ends 001 (with cell 2's p1), about 15 periods after ckdiv rose.
xca vdd vss q2 cb fc ca mmd_tinv
xcb vdd vss q2 cc can cbn fc cb mmd_aoi
xcc vdd vss q2 ca cbn p2 fc cc mmd_aoi
* the counter's foot, on Q2: 1.5u (as the cells' it replaced)
xcf fc q2 vss vss sg13_lv_nmos w=1.5u l=0.13u
* NOT A and NOT B: the B and C gates and cell 2's M3
xcia vdd vss ca can mmd_inv
xcib vdd vss cb cbn mmd_inv

* --- ckdiv: zr <= NOT B on fo1's rising edge (stage 2's foot shared with cell 2), ckdiv = NOT zr --
* B is one flop's output, settled a Q2 edge and a flop after fo1's edge, a period of fo1 before
* the retiming edge reads it: no glitch to ride out (the AOI of Q4 | Q3 & M4 it replaces read one
* at cell 4's swallow edge)
* third-stage NMOS 0.6u: zr, high, dips to 0.85, 0.82, 0.88 V at tt, ss, ff as fo1 rises (1.2u:
* 0.49 V at tt; a 60 ns deck of the bench's, run by hand)
xrt vdd vss fo1 cb f2 zr mmd_tinv wn3=0.6u
* output inverter: drives the sampler's data input and the loop's bridge
xop ckdiv zr vdd vdd sg13_lv_pmos w=2u l=0.13u
xon ckdiv zr vss vss sg13_lv_nmos w=1u l=0.13u

* --- ckc = NAND(fo1, cnt_en), for bandcnt -----------------------------------------------------
* three devices: its pull-down is cell 2's clocked foot f2 (on while fo1 is high) under one NMOS on
* cnt_en, and the PMOS on fo1 pulls ckc up while fo1 is low; with cnt_en low the NMOS is off and
* the PMOS on cnt_en holds ckc high at once, so no idle edge comes late when cnt_en falls (the
* 3-device NAND without that PMOS gave one, Design failures). While cnt_en is high ckc charges f2
* to 0.8-0.95 V each low half of fo1, which the foot takes back as fo1 rises (band search only;
* the loop holds cnt_en low). 0.8u: ckc drives bandcnt's first flop only
xkp1 ckc fo1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xkp2 ckc cnt_en vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xkn1 ckc cnt_en f2 vss sg13_lv_nmos w=0.8u l=0.13u
.ends mmd

* --- TSPC helpers: z <= NOT f(inputs) at ck's rising edge; stage 2's foot f is shared ----------
* Stage 1 latches x = NOT f while ck is low (a complementary gate, its clocked PMOS next to x);
* stage 2 precharges y while ck is low and pulls it down through x while ck is high;
* stage 3 drives z = NOT y while ck is high and holds it while ck is low.
* AOI flop: f = a | b & c. 12 devices.
.subckt mmd_aoi vdd vss ck a b c f z wp=1u
* stage 1: PMOS wp (three in series), NMOS 0.5u; the clocked PMOS next to x, so that no charge
* of the gate's inner nodes reaches x while ck is high (with it on top, M falling while ck was
* high raised x and Q4 rose mid-cycle)
xpa n0 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb n1 b n0 vdd sg13_lv_pmos w={wp} l=0.13u
xpc n1 c n0 vdd sg13_lv_pmos w={wp} l=0.13u
xp0 x ck n1 vdd sg13_lv_pmos w={wp} l=0.13u
xna x a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb x b n2 vss sg13_lv_nmos w=0.7u l=0.13u
xnc n2 c vss vss sg13_lv_nmos w=0.7u l=0.13u
* stages 2 and 3
xs vdd vss ck x f z mmd_s23
.ends mmd_aoi

* NAND3 flop: f = a & b & c. 12 devices.
.subckt mmd_nand3 vdd vss ck a b c f z
* stage 1: three parallel 0.8u PMOS pull x up while ck is low; the clocked PMOS 1u next to x (at the
* top it shared charge onto x, Design failures); the three series NMOS 1u pull x down within half
* a cell-2 period (a two-input stack of 0.7u did at ss; 3/2 of it for a third in series)
xpa n0 a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpb n0 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpc n0 c vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp0 x ck n0 vdd sg13_lv_pmos w=1u l=0.13u
xna x a n2 vss sg13_lv_nmos w=1u l=0.13u
xnb n2 b n3 vss sg13_lv_nmos w=1u l=0.13u
xnc n3 c vss vss sg13_lv_nmos w=1u l=0.13u
xs vdd vss ck x f z mmd_s23
.ends mmd_nand3

* Inverting flop: f = a. 8 devices.
.subckt mmd_tinv vdd vss ck a f z wn3=1.2u
* stage 1: one input, so 1u PMOS above the 1u clocked PMOS next to x, and a single 0.5u NMOS,
* which alone pulls x down as fast as a series pair of 0.7u
xpa n0 a vdd vdd sg13_lv_pmos w=1u l=0.13u
xp0 x ck n0 vdd sg13_lv_pmos w=1u l=0.13u
xna x a vss vss sg13_lv_nmos w=0.5u l=0.13u
xs vdd vss ck x f z mmd_s23 wn3={wn3}
.ends mmd_tinv

* Stages 2 and 3 of the TSPC flop; f is the foot of stage 2 (its clocked NMOS outside). 5 devices.
.subckt mmd_s23 vdd vss ck x f z wn3=1.2u
* stage 2: precharge 0.8u, evaluate 1u over the shared foot: y falls in about 30 ps
xp2 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 y x f vss sg13_lv_nmos w=1u l=0.13u
* stage 3: z rises through 2u PMOS, falls through two NMOS of wn3, 1.2u: Q2 clocks the counter's
* three flops and foot, and fo1 -> Q2 -> counter must settle within 2 periods of I, before the
* retiming edge (with 1u drivers the Vaucher chain it replaced took 1.5 periods at ss). As the
* clock rises these NMOS pull z down until y falls: 0.6u in the retiming flop, whose zr dipped to
* 0.49 V at 1.2u (Design failures)
xp3 z y vdd vdd sg13_lv_pmos w=2u l=0.13u
xn3 z ck n3 vss sg13_lv_nmos w={wn3} l=0.13u
xn4 n3 y vss vss sg13_lv_nmos w={wn3} l=0.13u
.ends mmd_s23

* Inverter. 2 devices.
.subckt mmd_inv vdd vss a y
* 0.8u/0.4u: a 2:1 ratio for equal edges, small since each drives one or two gates
xp y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends mmd_inv
