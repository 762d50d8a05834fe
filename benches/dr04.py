"""dr04 bench (DR-04): the decision the logic takes, with the loop open, for leads of ckdiv over
ref_d from 1 to 50 ps of either sign.

Run as `signoff sim signoff/belfry.toml dr04 --corner tt` (benches/run.py calls run(ctx)).
DR-04's fault: early and d taken on ckdiv's rising edge, inside the sampler's resolution, so that
the latency flips between one and two cycles and the capture flop goes metastable. The fix takes
early on ckdiv's falling edge. This bench drives analog/bbpd.sp (transistors) from ideal ckdiv and
ref_d edges and the whole co-simulated logic (benches/belfry_cosim.sv around belfry_logic, through benches/dr04_probe.sv,
which brings out the early that belfry_logic captured, u.dut.early_q) from the sampler's early. The loop
is open: ckdiv and ref_d are sources, and what the logic drives (p, d, f, c) goes nowhere.

Sources: ckdiv at 100 MHz, high 4.9 ns (ckdiv's high time of 12 periods of I), 25 ps edges (0 to
100 %); ref_d rising `lead` after each ckdiv rising edge is due (lead > 0: ckdiv led, early must be
1), high 5 ns; ckref (the reference before the DTC) 1.1 ns before ref_d; rst_n rises at 15 ns.
WARM cycles at a lead of +20 ps let the logic's reset synchronisers release, then LEADS, each sign
after the other so that every decision differs from the one before.

Each judged cycle reads, from one transient:
  the leads as simulated: ckdiv's and ref_d's 50 % crossings;
  early 1 ns after ref_d's edge (the sampler's decision) and 0.2 ns before ckdiv's falling edge
  (what the capture flop takes);
  early_q 0.5 ns after ckdiv's falling edge (the decision the logic took).
Figures:
  decisions        judged cycles (LEADS)
  latency_errors   cycles whose early_q is not the sampler's decision of that same cycle (a
                   latency of two cycles, or a capture that did not settle: early_q off its rails)
  wrong            the fewest decisions that no single flip point explains (0: every lead above
                   one point decided 1, every lead below it 0)
  flip_lo_ps, flip_hi_ps  the largest lead decided 0 and the smallest decided 1
  wrong_sign_max_ps the largest |lead| whose decision is not sign(lead) (0 when none)
  lead_error_ps    the largest difference of a simulated lead from its plan
  offset_single_ps the flip point as the loop bench measures it (benches/loop_full.py bbpd_offset: one
                   decision a deck, from the operating point), for the record
Each cycle's lead, early and early_q are written to dr04_decisions.txt in the run's folder.
"""
from pathlib import Path

import logic
import loop_full as loop
import run as runner

BENCHES = Path(__file__).resolve().parent
PERIOD = 10e-9
T0 = 20e-9                      # first ckdiv rising edge
HIGH_CK = 4.9e-9
HIGH_REF = 5e-9
EDGE = 25e-12
CKREF_EARLY = 1.1e-9            # ckref before ref_d, about the DTC's delay at code 0 (0.83 ns at tt,
                                # loop bench); only the detector's reference count reads ckref
T_RST = 15e-9
# cycles before the judged leads: the product's sequencer releases the loop's registers (early_q
# among them) about ten reference cycles after rst_n
WARM = 16
WARM_LEAD = 20e-12
LEADS_PS = [s * m for m in (1, 2, 3, 5, 7, 10, 15, 20, 30, 40, 50) for s in (1, -1)]


def pwl(rises, high, vdd):
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, vdd), (r + high - EDGE / 2, vdd),
                (r + high + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in pts) + ")"


def deck(vdd, ck, refd):
    ckref = [r - CKREF_EARLY for r in refd]
    stop = ck[-1] + PERIOD
    h = vdd / 2
    lines = [
        "dr04: the logic's decision with the loop open, leads 1 to 50 ps",
        f"vdd vdd 0 {vdd}",
        f"vck ckdiv 0 {pwl(ck, HIGH_CK, vdd)}",
        f"vrd ref_d 0 {pwl(refd, HIGH_REF, vdd)}",
        f"vrf ref 0 {pwl(ckref, HIGH_REF, vdd)}",
        f"vrst rst_n 0 pwl(0 0 {T_RST:.4g} 0 {T_RST + 10e-12:.4g} {vdd})",
        "xbb vdd 0 ckdiv ref_d early bbpd",
        "* the logic, as the loop deck wires it, with early_q brought out (benches/dr04_probe.sv)",
        "aad [rst_n early ckdiv ref] [drst dearly dckdiv dref] toD",
        "alogic [drst dearly dckdiv dref] [xq xcnt_en xd9 xd8 xd7 xd6 xd5 xd4 xd3 xd2 xd1 xd0 xp3 "
        "xp2 xp1 xp0 xf5 xf4 xf3 xf2 xf1 xf0 xc5 xc4 xc3 xc2 xc1 xc0] logic",
        "ada [xq] [early_q] toA",
        f".model toD adc_bridge(in_low={h} in_high={h} rise_delay=1p fall_delay=1p)",
        f".model toA dac_bridge(out_low=0 out_high={vdd} out_undef={h} t_rise=10p t_fall=10p)",
        '.model logic d_cosim simulation="ivlng" sim_args=["dr04.vvp"] delay=10p',
        ".control",
        "let tm = tmax",
        f"tran 1p {stop:.7e} 0 $&tm",
    ]
    for k, (c, r) in enumerate(zip(ck, refd)):
        lines += [
            f"meas tran c{k} when v(ckdiv)={h} rise=1 td={c - 1e-9:.7e}",
            f"meas tran r{k} when v(ref_d)={h} rise=1 td={r - 1e-9:.7e}",
            f"meas tran e{k} find v(early) at={r + 1e-9:.7e}",
            f"meas tran b{k} find v(early) at={c + HIGH_CK - 0.2e-9:.7e}",
            f"meas tran q{k} find v(early_q) at={c + HIGH_CK + 0.5e-9:.7e}",
        ]
        lines += [f'echo "{m}{k} = $&{m}{k}"' for m in "crebq"]
    lines += ['echo "dr04_done = 1"', ".endc", ".end"]
    return "\n".join(lines)


def run(ctx):
    vdd = ctx.vdd
    offset = loop.bbpd_offset(ctx, "bbpd", "")
    leads = [WARM_LEAD] * WARM + [p * 1e-12 for p in LEADS_PS]
    ck = [T0 + k * PERIOD for k in range(len(leads))]
    refd = [c + lead for c, lead in zip(ck, leads)]
    # the register values are belfry_cosim's own defaults (channel 18's fraction): with the loop
    # open what they set (p, d, f, c) drives nothing, and the capture of early does not read them
    logic.compile_cosim(ctx, out=ctx.dir / "dr04.vvp", band=32, fine=32, frac=loop.FRAC_CODE,
                        kp=9830, ki=617, dtc_gain=341.5,
                        extra_files=[str(BENCHES / "dr04_probe.sv")], top="dr04_probe")
    fig = ctx.ngspice(deck(vdd, ck, refd), "dr04")
    h = vdd / 2
    rows, taken_by_lead, late, lead_err = [], [], 0, 0.0
    for k in range(WARM, len(leads)):
        lead = fig[f"r{k}"] - fig[f"c{k}"]
        lead_err = max(lead_err, abs(lead - leads[k]))
        e, b, q = fig[f"e{k}"], fig[f"b{k}"], fig[f"q{k}"]
        decided, taken = e > h, q > h
        # the capture took this cycle's decision, settled at a rail
        if taken != decided or (b > h) != decided or 0.1 * vdd < q < 0.9 * vdd:
            late += 1
        taken_by_lead.append((lead, taken))
        rows.append(f"{k} {lead * 1e12:.3f} {e:.4f} {b:.4f} {q:.4f} {int(taken)}")
    # the fewest decisions that a single flip point leaves unexplained
    ordered = sorted(taken_by_lead)
    wrong = min(sum(t for _, t in ordered[:i]) + sum(not t for _, t in ordered[i:])
                for i in range(len(ordered) + 1))
    zeros = [lead for lead, t in ordered if not t]
    ones = [lead for lead, t in ordered if t]
    if not zeros or not ones:
        raise runner.BenchError("dr04: the decision never changed over the leads")
    sign_wrong = max([abs(lead) for lead, t in ordered if t != (lead > 0)], default=0.0)
    (ctx.dir / "dr04_decisions.txt").write_text(
        "# cycle lead_ps early_at_refd+1ns early_before_fall early_q_after_fall taken\n"
        + "\n".join(rows) + "\n")
    return {"decisions": len(ordered), "latency_errors": late, "wrong": wrong,
            "flip_lo_ps": max(zeros) * 1e12, "flip_hi_ps": min(ones) * 1e12,
            "wrong_sign_max_ps": sign_wrong * 1e12, "lead_error_ps": lead_err * 1e12,
            "offset_single_ps": offset * 1e12}
