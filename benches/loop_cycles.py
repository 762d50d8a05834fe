"""The loop's ten transistor cycles, started in lock from the settling run's end state."""
import copy
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import boundary
import loop_full as full
import rawfile
import run as runner

sys.path.insert(0, str(runner.ROOT))
from model import cycles as model_cycles     # noqa: E402  (benches/model.py is another module)

T_REF = 10e-9
STEP_S = 50e-12                 # D: the reference's phase step, each way
CYCLES = 12                     # reference cycles judged after the step
SETTLE_S = 30e-9                # the DCO's and the mmd's start from the operating point
EDGES_STOP_S = 48e-9            # the edges run, the logic held in reset
DEPOSIT_AFTER_S = 0.6e-9        # rst_n rises this long after ckdiv's rising edge C_0
PRE_DIVISIONS = 5               # divisions of the open-loop pre-run after C_0
MAX_POINTS = 60000              # time points a run, at the deck's 4 ps step
FINE_MARGIN = 2                 # codes the fine word's dither needs at either end of the bank
FLIP_SPAN_S = (-150e-12, 250e-12)
FLIP_ROUNDS = 8                 # two decks a round, beside the pre-run: a third of the bracket left
FLIP_TIE_S = 1e-12              # decisions this close to the flip point are not judged
REF_EDGE_S = 20e-12             # the reference's PWL edges (loop_full.reference_pwl)
OPEN_LOOP = 1 << 3              # regs' OVR bit
RATIOS = range(23, 27)
HANDOVER_KEYS = ("logic", "state_file", "fine_table_hz", "pair_delays_s", "kdco_hz", "dtc_lsb_s",
                 "dtc_delay0_s", "f_channel_hz", "band_c")


# --- the handover ---------------------------------------------------------------------------
def check_handover(handover):
    missing = [k for k in HANDOVER_KEYS if k not in handover]
    if missing:
        raise runner.BenchError("handover without " + ", ".join(missing))
    table = np.asarray(handover["fine_table_hz"], dtype=float)
    if table.shape != (64,) or not np.all(np.isfinite(table)) or np.any(np.diff(table) >= 0):
        raise runner.BenchError("fine table: 64 frequencies falling with the code expected")
    for n in RATIOS:
        for n_prev in RATIOS:
            if (n_prev, n) not in handover["pair_delays_s"]:
                raise runner.BenchError(f"no ratio-pair delay for ({n_prev}, {n})")
    return table


def dco_target(handover, table):
    """The channel at the DCO: f_channel_hz is taken as given or, where it is the LO's, doubled."""
    f = float(handover["f_channel_hz"])
    for candidate in (f, 2 * f):
        if table[-1] <= candidate <= table[0]:
            return candidate
    raise runner.BenchError(f"the channel ({f / 1e9:.4f} GHz) lies outside the band's fine range")


# --- the sampler's flip point ---------------------------------------------------------------
FLIP_DECK = """flip point of the sampler, mmd output stage on data and DTC on clock
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ibc ibq ibm ibd bias
vbc ibc 0 0.55
vbq ibq 0 0.55
vbm ibm 0 0.55
vddl vddl 0 {{vdd}}
vin in_src 0 pwl(0 0 {t_ref:.6e} 0 {t_ref_top:.6e} {{vdd}})
xo_ref in in_src vddl 0 {buffer}
{codes}
{cells}
xdtc vdd 0 in ref_d {code_pins} ibd dtc
vzr zr 0 pwl({zr_wave})
xout vdd 0 zr ckdiv mmd_out
xbbpd vdd 0 ckdiv ref_d early bbpd
.subckt mmd_out vdd vss zr ckdiv
{stage}
.ends mmd_out
.control
let tm = tmax
tran 1p {t_stop:.6e} 0 $&tm
meas tran t_ck when v(ckdiv)={half} rise=1
meas tran t_rd when v(ref_d)={half} rise=1
let x_ps = (t_ck - t_rd) * 1e12
let e = v(early)[length(v(early)) - 1] / {vdd}
echo "x_ps = $&x_ps"
echo "early_end = $&e"
.endc
.end
"""


def output_stage(ctx):
    """The mmd's output inverter as analog/mmd.sp has it (xop, xon from zr to ckdiv)."""
    lines = [line for line in (ctx.root / "analog" / "mmd.sp").read_text().splitlines()
             if line.split()[:1] in (["xop"], ["xon"])]
    if len(lines) != 2 or any("ckdiv zr" not in line for line in lines):
        raise runner.BenchError("analog/mmd.sp: no output stage xop, xon from zr to ckdiv")
    return "\n".join(lines)


def zr_fall(data, c0, vdd):
    """zr's fall before ckdiv's edge C_0, as (times from its vdd / 2 crossing, volts)."""
    t, v = data["time"], data["xmmd.zr"]
    sel = (t > c0 - 0.4e-9) & (t < c0 + 0.1e-9)
    times, volts = t[sel], v[sel]
    mid = rawfile.rising_crossings(times, -volts, -vdd / 2)
    if mid.size != 1:
        raise runner.BenchError(f"{mid.size} falls of zr before ckdiv's edge at {c0 * 1e9:.3f} ns")
    return times - mid[0], volts


def flip_point(ctx, code, zr_wave, dtc_delay_s):
    """ckdiv - ref_d (s) at which the sampler's decision flips. The mmd's output stage is driven by
    zr's own fall from the loop deck and the DTC, at `code`, drives the clock; each deck measures
    its ckdiv - ref_d, and the search moves zr's fall."""
    codes = boundary.static_lines([f"d{i}" for i in range(10)], full.bits(code, 10))
    stage = output_stage(ctx)
    times, volts = zr_wave
    t_ref = 1e-9

    def decide(plan):
        t_zr = t_ref + dtc_delay_s + plan + times
        wave = " ".join(f"{a:.6e} {b:.5f}" for a, b in zip([0.0, *t_zr], [volts[0], *volts]))
        text = FLIP_DECK.format(t_ref=t_ref, t_ref_top=t_ref + REF_EDGE_S, codes=codes,
                                code_pins=" ".join(f"d{i}" for i in range(10)), zr_wave=wave,
                                stage=stage, t_stop=t_ref + dtc_delay_s + 1.6e-9,
                                half=f"{ctx.vdd / 2:.4f}", vdd=f"{ctx.vdd}",
                                buffer=boundary.REFERENCE_CELL, cells=boundary.library_text())
        figs = ctx.ngspice(text, f"flip_{plan * 1e15:+.0f}fs")
        early = figs["early_end"]
        return figs["x_ps"] * 1e-12, None if 0.2 < early < 0.8 else early > 0.5

    lo, hi = FLIP_SPAN_S
    with ThreadPoolExecutor(max_workers=2) as pool:
        (x_lo, early_lo), (x_hi, early_hi) = pool.map(decide, (lo, hi))
    if early_lo is not True or early_hi is not False:
        raise runner.BenchError(f"sampler: no flip between {lo * 1e12:.0f} and {hi * 1e12:.0f} ps")
    for _ in range(FLIP_ROUNDS):
        plans = [lo + (hi - lo) / 3, lo + 2 * (hi - lo) / 3]
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = list(zip(plans, pool.map(decide, plans)))
        for plan, (x, early) in found:
            if early is None:                   # still unresolved: the flip point itself
                return x
        for plan, (x, early) in found:
            if early:
                lo, x_lo = plan, x
        for plan, (x, early) in reversed(found):
            if not early:
                hi, x_hi = plan, x
        if lo >= hi:
            raise runner.BenchError("sampler: decisions not monotonic in the lead")
    return (x_lo + x_hi) / 2


# --- the loop deck, from loop_full ----------------------------------------------------------
SAVES = "save idiff ckdiv ref_d cnt_en vdda#branch"
WRITES = "write {raw} idiff ckdiv ref_d cnt_en"


def deck(ctx, t_stop, reference, reset, raw, extra=()):
    """loop_full's deck with early and the supply's current written, and `extra` nodes."""
    text = full.loop_deck(ctx, set(), t_stop, reference, reset, raw, power=False)
    writes = WRITES.format(raw=raw)
    for line in (SAVES, writes):
        if line not in text:
            raise runner.BenchError(f"loop_full's deck has no line '{line}'")
    text = text.replace(SAVES, " ".join((SAVES, "early") + tuple(extra)))
    return text.replace(writes, " ".join((writes, "early", "vdda#branch") + tuple(extra)))


def reference(edges, vdd):
    """The PWL reference, its rising edges' mid-points at `edges`."""
    return full.reference_pwl(np.asarray(edges) - REF_EDGE_S / 2, vdd)


def reference_grid(t_last):
    """Rising edges T_REF apart from about 1 ns up to t_last."""
    k = math.floor((t_last - 1e-9) / T_REF)
    return [t_last - j * T_REF for j in range(k, -1, -1)]


def sub_context(ctx, name):
    """A folder of its own for a run whose logic writes state.log (two runs go side by side)."""
    sub = copy.copy(ctx)
    sub.dir = ctx.dir / name
    sub.dir.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(sub.dir)
    return sub


def run_deck(ctx, text, tag, t_stop):
    ctx.ngspice(text, tag, progress=t_stop)
    counts = full.rusage((ctx.dir / f"{tag}.log").read_text())
    return rawfile.read(ctx.dir / f"{tag}.raw"), counts


def rising(data, name, level):
    return rawfile.rising_crossings(data["time"], data[name], level)


# --- the logic's state ----------------------------------------------------------------------
def rows_at_edges(path, edges, window=1e-9):
    """The state log's row written at each of ckdiv's rising edges (within `window` after it)."""
    rows = model_cycles.read_rows(path)
    times = np.array([t for _, t in rows])
    out = []
    for edge in edges:
        idx = np.nonzero((times >= edge) & (times < edge + window))[0]
        if idx.size != 1:
            raise runner.BenchError(f"{idx.size} state rows at ckdiv's edge at {edge * 1e9:.3f} ns")
        out.append(rows[idx[0]][0])
    return out


def ratio(row):
    """The division's ratio that a row's registers ask for: 24 + y + step."""
    return 16 + model_cycles.wrap(8 + model_cycles.signed(row["u_mash.y"], 3)
                                  + model_cycles.signed(row["u_align.step"], 3), 4)


def dco_offset(data, log, c0, table, vdd):
    """The transistor DCO's frequency less the table's at each division's fine code, averaged
    over the divisions after C_0 (Hz at the DCO)."""
    ck = rising(data, "ckdiv", vdd / 2)
    ck = ck[ck >= c0 - 1e-12]
    crossings = rising(data, "idiff", 0.0)
    offsets = []
    for j, row in enumerate(rows_at_edges(log, ck[1:-1]), start=1):
        inside = crossings[(crossings > ck[j] + 0.2e-9) & (crossings <= ck[j + 1])]
        if inside.size < 20:
            raise runner.BenchError(f"{inside.size} periods of I in division {j} of the pre-run")
        offsets.append(2 * (inside.size - 1) / (inside[-1] - inside[0]) - table[row["u_pi.f_q"]])
    if len(offsets) < 3:
        raise runner.BenchError(f"{len(offsets)} divisions in the pre-run")
    return float(np.mean(offsets))


# --- the bench ------------------------------------------------------------------------------
def cycles(ctx, handover):
    """The figures of the ten transistor cycles, named without the loop. prefix. handover is what
    the settling run passes on: the logic's compile_cosim arguments, its end state (a state log,
    last row), the band's fine table (Hz at the DCO, codes 0..63), the ratio-pair delays
    {(n_prev, n): s}, kdco_hz, the DTC's LSB and code-0 delay, and the channel."""
    import logic
    table = check_handover(handover)
    f_target = dco_target(handover, table)
    state, _ = model_cycles.read_state(handover["state_file"])
    ovr = state["u_regs.ovr"]
    band = (ovr >> 4) & 63 if ovr & 1 else state["u_search.c"]
    if band != handover["band_c"]:
        raise runner.BenchError(f"the state's band {band} is not the fine table's {handover['band_c']}")
    lsb, delay0 = handover["dtc_lsb_s"], handover["dtc_delay0_s"]
    d_row = model_cycles.dtc_code_of(state)
    figures = {}

    # every run's logic compiled first, so that none fails after a deck
    folders = {name: sub_context(ctx, name) for name in ("edges", "prerun", "plus", "minus")}
    for name, sub in folders.items():
        state_io = 0 if name == "edges" else 1
        logic.compile_cosim(sub, out=sub.dir / "logic.vvp",
                            **dict(handover["logic"], dump=state_io, deposit=state_io))

    # the edges run: the logic in reset, ckdiv's edges and zr's fall from the operating point
    grid = reference(reference_grid(EDGES_STOP_S - 6e-9), ctx.vdd)
    data, counts = run_deck(folders["edges"], deck(ctx, EDGES_STOP_S, grid, "0", "edges.raw",
                                                   ("xmmd.zr",)), "edges", EDGES_STOP_S)
    figures["cycles_edges_timepoints"] = counts["timepoints"]
    ck = rising(data, "ckdiv", ctx.vdd / 2)
    if not np.any(ck > SETTLE_S):
        raise runner.BenchError(f"no ckdiv edge after {SETTLE_S * 1e9:.0f} ns in the edges run")
    c0 = float(ck[ck > SETTLE_S][0])
    zr_wave = zr_fall(data, c0, ctx.vdd)
    figures["cycles_c0_ns"] = c0 * 1e9
    t_dep = c0 + DEPOSIT_AFTER_S
    reset = f"pwl(0 0 {t_dep:.6e} 0 {t_dep + 10e-12:.6e} {ctx.vdd})"

    # The reference: ref_d_0 (code 0, the logic in reset until t_dep) at the flip point from C_0,
    # then the grid that the state's code d_row was made for, stepped by `step`.
    def reference_edges(flip, step, delay0):
        r0 = c0 - flip - delay0
        origin = r0 - lsb * d_row
        return reference_grid(r0), [origin + j * T_REF + step for j in range(1, CYCLES + 2)]

    # the pre-run with the loop open, beside the flip point's search
    pre_state = dict(state)
    pre_state["u_regs.ovr"] |= OPEN_LOOP
    pre_state["ovr_div"] |= OPEN_LOOP
    pre_folder = folders["prerun"]
    model_cycles.write_state(pre_folder.dir / "state.in", pre_state)
    before, after = reference_edges(0.0, 0.0, delay0)
    pre_stop = c0 + (PRE_DIVISIONS + 0.5) * T_REF
    pre_deck = deck(ctx, pre_stop, reference(before + after[:PRE_DIVISIONS], ctx.vdd), reset,
                    "prerun.raw")
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = pool.submit(run_deck, pre_folder, pre_deck, "prerun", pre_stop)
        flip = flip_point(ctx, d_row, zr_wave, delay0 + lsb * d_row)
        pre, counts = job.result()
    figures["flip_ps"] = flip * 1e12
    figures["cycles_prerun_timepoints"] = counts["timepoints"]

    # the DTC's code-0 delay as the deck has it (the sampler's clock input is its load, not the
    # characterisation's), from the pre-run's first ref_d edge after C_0
    refd = rising(pre, "ref_d", ctx.vdd / 2)
    found = refd[(refd > before[-1]) & (refd < before[-1] + T_REF / 2)]
    if found.size != 1:
        raise runner.BenchError(f"{found.size} ref_d edges after the pre-run's reference edge")
    delay0 = float(found[0] - before[-1])
    figures["cycles_dtc_delay0_ps"] = delay0 * 1e12

    # the integrator moved by the transistor DCO's residue from the channel
    offset_hz = dco_offset(pre, pre_folder.dir / "state.log", c0, table, ctx.vdd)
    acc = state["u_pi.acc_q"] / 2 ** 14
    residue = (float(np.interp(acc, np.arange(64), table)) + offset_hz - f_target) \
        / handover["kdco_hz"]
    figures["residue_codes"] = residue
    moved = acc + residue
    if not FINE_MARGIN <= moved <= 63 - FINE_MARGIN:
        raise runner.BenchError(f"the integrator moved by {residue:+.2f} codes to {moved:.2f}, "
                                "past the fine range's margin: the lock does not carry over")
    run_state = dict(state)
    run_state["u_pi.acc_q"] = round(moved * 2 ** 14)

    # the two runs side by side
    t_stop = c0 + (CYCLES + 1.3) * T_REF

    def one(name, step):
        sub = folders[name]
        model_cycles.write_state(sub.dir / "state.in", run_state)
        before, after = reference_edges(flip, step, delay0)
        text = deck(ctx, t_stop, reference(before + after, ctx.vdd), reset, f"{name}.raw")
        data, counts = run_deck(sub, text, name, t_stop)
        return {"data": data, "counts": counts, "ref": [before[-1]] + after,
                "log": sub.dir / "state.log", "deck": text}

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(one, name, step) for name, step in (("plus", STEP_S),
                                                                      ("minus", -STEP_S))}
        runs = {name: job.result() for name, job in jobs.items()}
    figures["psp_instances"] = full.psp_instances(ctx.netlist.read_text(), runs["plus"]["deck"])
    for key in ("timepoints", "newton_iterations"):
        figures[f"cycles_{key}"] = max(r["counts"][key] for r in runs.values())
    if figures["cycles_timepoints"] > MAX_POINTS:
        raise runner.BenchError(f"a run took {figures['cycles_timepoints']} time points, "
                                f"over {MAX_POINTS}")

    # judged on both runs
    judged = {name: judge(r, run_state, c0, flip, ctx.vdd) for name, r in runs.items()}
    plus, minus = judged["plus"], judged["minus"]
    if plus["early"][0] != minus["early"][0]:
        raise runner.BenchError("the two runs decided differently before the step")
    diff = plus["err"][1:] - minus["err"][1:]
    figures["cycles_ratio_errors"] = plus["ratio_errors"] + minus["ratio_errors"]
    figures["cycles_sign_errors"] = plus["sign_errors"] + minus["sign_errors"]
    figures["cycle_errors"] = (figures["cycles_ratio_errors"] + figures["cycles_sign_errors"]
                               + (0 if abs(diff[-1]) < abs(diff[0]) else 1))
    figures["cycles_step_change_ps"] = (diff[-1] - diff[0]) * 1e12

    # the model from the same state, steps and measured figures
    setup = {"fine_table_hz": table, "offset_hz": offset_hz,
             "pair_delays_s": handover["pair_delays_s"], "dtc_lsb_s": lsb,
             "dtc_delay0_s": delay0, "flip_s": flip, "t_div0_s": c0,
             "dtc_offset": round(handover["logic"].get("dtc_offset", 1.0) * 2 ** 16),
             "centre_code": int(round(moved))}
    figures.update(compare(run_state, setup, runs, judged, diff))
    keep_comparison(ctx.dir / "comparison.json", run_state, setup, runs, judged, diff)

    # power over the +D run's cycles
    data = runs["plus"]["data"]
    t, i = data["time"], data["i(vdda)"]
    sel = (t >= plus["ckdiv"][1]) & (t <= plus["ckdiv"][-1])
    analog = -np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * ctx.vdd * 1e3
    logic_mw = logic.power_mw(ctx)
    if logic_mw is None:
        raise runner.BenchError("no logic power: flow/logic_power.sh is missing")
    figures["cycles_analog_power_mw"] = analog
    figures["logic_power_mw"] = logic_mw
    figures["power_mw"] = analog + logic_mw
    return figures


def judge(run, state, c0, flip, vdd):
    """One run from C_0 on: ckdiv - ref_d and the logic's decision at each reference edge, the
    divisions whose count of I periods is not the ratio asked, and the decisions of the wrong
    sign."""
    data = run["data"]
    n = CYCLES + 1
    ck = rising(data, "ckdiv", vdd / 2)
    ck = ck[ck >= c0 - 1e-12][:n + 1]
    refd = rising(data, "ref_d", vdd / 2)
    refd = refd[refd >= c0 - T_REF / 4][:n]
    if ck.size < n + 1 or refd.size < n:
        raise runner.BenchError(f"{ck.size} ckdiv and {refd.size} ref_d edges after C_0")
    if abs(ck[0] - c0) > 1e-12:
        raise runner.BenchError(f"C_0 moved by {(ck[0] - c0) * 1e12:.2f} ps from the edges run")
    err = ck[:n] - refd
    if np.any(np.abs(err) > T_REF / 4):
        raise runner.BenchError("a ref_d edge far from ckdiv's")

    # The row at rise j + 1 holds decision j (early_q). The row at rise j asks division j's ratio
    # and fine code, the deposited row division 0's.
    rows = rows_at_edges(run["log"], ck[1:])
    early = np.array([row["early_q"] for row in rows])
    opened = [state] + rows[:-1]
    asked = np.array([ratio(row) for row in opened])
    crossings = rising(data, "idiff", 0.0)
    counted = np.array([np.count_nonzero((crossings > ck[j]) & (crossings <= ck[j + 1]))
                        for j in range(n)])
    wrong_sign = (np.abs(err - flip) > FLIP_TIE_S) & (early != (err < flip))
    return {"ckdiv": ck, "refd": refd, "err": err, "early": early,
            "ratio_errors": int(np.count_nonzero(counted != asked)),
            "sign_errors": int(np.count_nonzero(wrong_sign)),
            "f": np.array([row["u_pi.f_q"] for row in opened]), "n": asked}


def compare(state, setup, runs, judged, diff):
    """The model's difference against the transistors', cycle by cycle after the step, and the
    fine codes and ratios where the model's logic and the deck's part."""
    plus, minus, model_diff = model_cycles.step_pair(state, setup, runs["plus"]["ref"],
                                                     runs["minus"]["ref"],
                                                     judged["plus"]["early"][0])
    k = len(diff)
    if len(model_diff) < k + 1:
        raise runner.BenchError("the model ran fewer cycles than the transistors")
    parted = sum(int(np.count_nonzero((m["f"][:k + 1] != judged[name]["f"])
                                      | (m["n"][:k + 1] != judged[name]["n"])))
                 for name, m in (("plus", plus), ("minus", minus)))
    return {"step_error_pct": step_error_pct(diff, model_diff[1:k + 1]),
            "cycles_model_code_mismatches": parted}


def step_error_pct(diff, model_diff):
    """The largest disagreement of the two differences, cycle by cycle, as a share of the
    transistor difference's change from its first cycle to its last."""
    diff, model_diff = np.asarray(diff, float), np.asarray(model_diff, float)
    if diff.shape != model_diff.shape or diff.size < 3:
        raise runner.BenchError("step comparison: differences of unequal or too short length")
    change = abs(diff[-1] - diff[0])
    if change < 1e-12:
        raise runner.BenchError(f"the transistor difference changed by {change * 1e12:.2f} ps")
    return 100 * float(np.max(np.abs(diff - model_diff))) / change


def keep_comparison(path, state, setup, runs, judged, diff):
    """What the model's side of the comparison needs, for a rerun of the model alone."""
    kept = dict(setup, fine_table_hz=[float(f) for f in setup["fine_table_hz"]],
                pair_delays_s=[[a, b, s] for (a, b), s in setup["pair_delays_s"].items()])
    path.write_text(json.dumps({
        "state": state, "early_0": int(judged["plus"]["early"][0]), "setup": kept,
        "ref": {name: [float(t) for t in r["ref"]] for name, r in runs.items()},
        "diff_s": [float(d) for d in diff]}, indent=1))
