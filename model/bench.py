"""The model's part of bench `model` (benches/model.py measures the blocks, then calls run_all).

Every run has a fixed seed; every count (phases, samples, iterations) is fixed. Figures:
  gains        beta and alpha of the tracking (500 kHz), acquisition (4 MHz) and fixed sets from the
               self-consistent sigma at the detector (DR-10), and KP, KI as 6.14 words
  noise        pn_3p5m_dbc (total at I/Q, tracking, channel 18) and each source's part there;
               jitter_ps (1 kHz to 10 MHz) and each source's part
  spur         spur_dbc, the worst over channels 11..26 with the DTC gain at the LMS's fixed point
  hop          hop_gear_us, hop_fixed_us: channel 11 -> 26 on the product's logic (belfry_logic's
               parameters and reset gains, model.top.BelfryLogic), the worst of 12 starting phases
               (second review, case 1), from a loop locked at channel 11 whose LMS has calibrated
               the DTC's gain (hop_*_cal_us from lock); the same hops, as the RTL's case runs
               them, on the RTL cases' plant, for the RTL's figures beside them
  DR-05        band-search Monte Carlo: targets at each threshold +- 0.5 S, the counter's phase random
  DR-06        1 ms of tracking with all noise (no loss of lock), and a 100 ppm step (flagged)
  DR-10        bandwidth from an injected reference phase step and sigma at the detector, for beta
               of 10 kHz (the first plan's) and the chosen beta
  drift        the DCO's measured drift from -40 to 85 C through band edges: searches and the
               worst 1 us window
"""
import json
import math
from pathlib import Path

import numpy as np

from . import blocks, hop, noise, spur
from .logic import BandSearchRule, CosimParams, GainSet, Gear, LockDet
from .loop import Loop, window_errors_ppm
from .top import Top

CHANNEL = 18
BW_TRACK, BW_ACQ, BW_FIXED = 500e3, 4e6, 3e6     # fixed set: pulls in from the search's worst count error
# The PI zero: a quarter of the bandwidth in tracking (the plan); an eighth in acquisition and in
# the fixed set, where a quarter left the hop ringing for over 10 us after a start with the DCO
# fast (tt, the worst of 12 phases and 3 count errors: 18.0 us at a quarter, 7.6 us at an eighth;
# fixed set 32.5 us and 9.9 us; model runs on the tt bench's parameters)
ZERO_TRACK, ZERO_ACQ = 0.25, 0.125
BETA_OLD = 10e3                                   # DR-10: the first plan's tracking beta
HOP_PHASES = 12
HOP_RUN_S = {"gear": 40e-6, "fixed": 130e-6}
MC_SAMPLES = 160
LONG_S = 1e-3
DRIFT_MAX_HZ_S = 5e3 / 1e-6


class Corner:
    """The blocks and the loop's settings at one corner, from the bench's measured parameters."""

    def __init__(self, params):
        self.params = params
        p = params
        self.dco_noise = blocks.DcoNoise(p["dco_white_c"], p["dco_flicker_c"])
        self.bias_dco = blocks.LogTable(p["bias_f_hz"], p["bias_dco_l"])
        # None where the DTC takes no current from the bias block (a zero spectrum)
        self.bias_dtc = (blocks.LogTable(p["bias_f_hz"], p["bias_dtc_s2_hz"])
                         if any(v > 0 for v in p["bias_dtc_s2_hz"]) else None)
        self.dco = blocks.Dco(p["f_top_hz"], p["f_bot_hz"], blocks.DcoNoiseWithBias(self.dco_noise, self.bias_dco))
        self.dtc = blocks.Dtc(p["dtc_delay_s"], p.get("dtc_jitter_fs_s", 0.0))
        self.sampler = blocks.Sampler(p["bbpd_offset_s"], p["bbpd_noise_s"])
        pairs = {(int(a), int(b)): float(v) for a, b, v in p["mmd_pair_delay_s"]}
        self.divider = blocks.Divider(high_periods=p.get("mmd_high_periods", 12),
                                      jitter_s=p["mmd_jitter_s"], pair_delay_s=pairs)
        self.temps_c, self.temp_hz = p["dco_temp_c"], p["dco_temp_hz"]
        self.ref = blocks.ReferenceNoise()
        self.f_lo = blocks.f_lo(CHANNEL)
        self.band, self.word = self.band_for(2 * self.f_lo)
        self.kdco = self.dco.kdco(self.band)
        self.g0 = int(round(1 / self.f_lo / self.dtc.lsb_s * 256))

    def band_for(self, f):
        best = None
        for c in range(64):
            w = (self.dco.f_top[c] - f) / self.dco.kdco(c)
            if 0 <= w <= 63 and (best is None or abs(w - 31.5) < abs(best[1] - 31.5)):
                best = (c, w)
        return best

    def budget(self, residue_s):
        return noise.Budget(f_lo=self.f_lo, kdco_hz=self.kdco, dco=self.dco_noise, ref=self.ref,
                            dtc_lsb_s=self.dtc.lsb_s, dtc_jitter_s=self.dtc.sigma(512),
                            dtc_residue_s=residue_s, bbpd_noise_s=self.sampler.noise_s,
                            mmd_jitter_s=self.divider.jitter_s, quad_floor_dbc=self.params["quad_floor_dbc"],
                            bias_dco=self.bias_dco, bias_dtc=self.bias_dtc)

    def gainset(self, beta, alpha):
        return GainSet(int(round(beta / self.kdco * 2 ** 14)), max(1, int(round(alpha / self.kdco * 2 ** 14))))


def tracking_run(cr, gains, t_stop, seed, bound=1 << 30, step=None, ref_step=None, noise_on=True,
                 gear_mode="gear", lms=True, lms_hold_at=None, offset_hz=0.0, preset=None):
    """The loop at channel 18 from the logic's reset with the fine word preset at the channel,
    gear on; step = (time, Hz at the DCO) adds a frequency step; offset_hz starts the DCO off."""
    acq, track, fixed = gains
    prm = CosimParams(band=cr.band, fine=int(round(cr.word if preset is None else preset)),
                      frac=blocks.frac_code(CHANNEL), kp=acq.kp, ki=acq.ki, dtc_gain=cr.g0)
    top = Top(prm, Gear(acq, track, fixed, mode=gear_mode), LockDet(bound=bound), lms_on=lms)
    loop = Loop(top, cr.dco, cr.band, cr.dtc, cr.sampler, cr.divider, seed=seed, t_ref0=0.0,
                t_div0=0.5e-9 + cr.dtc.delay_s[0], t_reset=5e-9, t_stop=t_stop,
                ref_noise=cr.ref if noise_on else None, dco_noise=noise_on, f_lo_hz=cr.f_lo,
                ref_step=ref_step)
    loop.freq_offset = offset_hz
    if step is not None:
        t_step, df = step

        def hook(lp, t, t_step=t_step, df=df):
            if t >= t_step and not getattr(lp, "stepped", False):
                lp.freq_offset += df
                lp.stepped = True
        loop.hooks.append(hook)
    if lms_hold_at is not None:
        def hold(lp, t):
            if t >= lms_hold_at:
                lp.logic.lms_on = False
        loop.hooks.append(hold)
    rec = loop.run()
    return rec, top


def dr10_bandwidth(cr, gains, step_s, budget, beta, alpha, seeds=16, span=20e-6, t_step=10e-6,
                   fit_cycles=300):
    """DR-10: the mean response of ckdiv to a reference phase step (tracking set, all noise) over
    `seeds` runs, each less its twin run without the step (the same seed: the same noise and the
    same residue pattern, which would not average out), and sigma at the detector before the
    step. The LMS is held from 1 us before the step (its gain dither, a code now and then, would
    differ between the twins and is no part of the loop's dynamics). The bandwidth is read by fitting the
    linearised loop's step response to the mean over its first fit_cycles: the detector gain k that
    fits best (a bounded scan), then bandwidth_hz(k, beta, f_dco)."""
    acc, sig = None, []
    for sd in range(seeds):
        rec, top = tracking_run(cr, gains, t_step + span, seed=100 + sd, ref_step=(t_step, step_s),
                                lms_hold_at=t_step - 1e-6)
        twin, _ = tracking_run(cr, gains, t_step + span, seed=100 + sd, lms_hold_at=t_step - 1e-6)
        a, z = rec.arrays(), twin.arrays()
        n = min(len(a["t_s"]), len(z["t_s"]))
        t, e = a["t_s"][:n], a["ckdiv_minus_refd_s"][:n] - z["ckdiv_minus_refd_s"][:n]
        pre = (t > t_step - 5e-6) & (t < t_step)
        post = t >= t_step + 2.6e-9      # from the first edge sure to be stepped (its ref_d is
                                          # 1.1 to 2.3 ns after the ref edge): cycle 1 of the step
        sig.append(np.std(a["ckdiv_minus_refd_s"][:n][pre]))
        y = (e[post] + step_s)[:fit_cycles]                      # ckdiv's own move after the step
        acc = y if acc is None else acc + y
    mean = acc / seeds / step_s
    k0 = noise.k_bb(float(np.mean(sig)))
    best = None
    for k in k0 * np.logspace(-0.7, 0.7, 57):
        sigma_k = math.sqrt(2 / math.pi) / k
        lin = budget.step_response(beta, alpha, sigma_k, fit_cycles + 1)[1:]
        err = float(np.sum((lin - mean) ** 2))
        if best is None or err < best[0]:
            best = (err, k)
    return noise.bandwidth_hz(best[1], beta, budget.f_dco), float(np.mean(sig)), mean


def drift_schedule(temps_c, freqs_hz, max_rate_hz_s):
    """The DCO's shift (Hz) against time as the die warms from the lowest to the highest measured
    temperature, its frequency straight between the measured points; the warming rate (K/s) puts
    the steepest part at max_rate_hz_s. Returns (times, shifts), both starting at 0."""
    temps, freqs = np.asarray(temps_c, dtype=float), np.asarray(freqs_hz, dtype=float)
    if temps.size < 2 or temps.shape != freqs.shape or np.any(np.diff(temps) <= 0) or not np.all(np.isfinite(freqs)):
        raise ValueError("drift: the DCO's frequency needs two or more temperatures, ascending")
    steepest = float(np.max(np.abs(np.diff(freqs) / np.diff(temps))))
    if not steepest > 0:
        raise ValueError("drift: the DCO's frequency does not move with temperature")
    kelvin_s = max_rate_hz_s / steepest
    return (temps - temps[0]) / kelvin_s, freqs - freqs[0]


def drift_run(cr, gains, setup, schedule, t_stop, start_word=None, seed=11, max_segments=6):
    """The DCO drifting by schedule = (times, shifts in Hz at the DCO) through band edges, tracking at
    channel 18. It starts in the channel's band with the DCO offset so that the channel's word is
    start_word, by default 6 codes from the end that the drift drives it to. A word saturated for
    seq.saturation_cycles asks for a full band search: the loop restarts with the new band and
    preset, as on a hop. The count of segments is bounded."""
    acq, track, fixed = gains
    times, shifts = schedule
    shift_at = lambda t: float(np.interp(t, times, shifts))
    if start_word is None:
        start_word = 6 if shifts[-1] < shifts[0] else 57
    f_target = 2 * cr.f_lo
    band, word0 = cr.band, cr.word
    offset = -(word0 - start_word) * cr.kdco           # Hz at the DCO: the channel's word is start_word
    word = start_word
    t0, searches, segments, windows = 0.0, [], 0, []
    while t0 < t_stop and segments < max_segments:
        segments += 1
        prm = CosimParams(band=band, fine=int(round(word)), frac=blocks.frac_code(CHANNEL),
                          kp=acq.kp, ki=acq.ki, dtc_gain=cr.g0)
        top = Top(prm, Gear(acq, track, fixed), LockDet(bound=setup.lock_bound))
        t_ref0 = t0 - (t0 % blocks.T_REF) + blocks.T_REF
        loop = Loop(top, cr.dco, band, cr.dtc, cr.sampler, cr.divider, seed=seed + segments,
                    t_ref0=t_ref0, t_div0=t_ref0 + 0.5e-9 + cr.dtc.delay_s[0], t_reset=t_ref0 + 5e-9,
                    t_stop=t_stop, ref_noise=cr.ref, dco_noise=True, f_lo_hz=cr.f_lo)
        loop.freq_offset = offset + shift_at(t_ref0)

        # the DCO's frequency is taken at each rise of ckdiv, so the drift is set there
        def follow(lp, t):
            lp.freq_offset = offset + shift_at(t)
            if lp.logic.search_request:
                lp.t_stop = t
        loop.hooks.append(follow)
        rec = loop.run()
        t_end, ppm = window_errors_ppm(rec.t_div, rec.n_i, cr.f_lo)
        windows.append((t_end, ppm))
        if not top.search_request:
            break
        t_req = rec.t_div[-1]
        # the search sees the drifted DCO
        shift = offset + shift_at(t_req)
        shifted = blocks.Dco(cr.dco.f_top + shift, cr.dco.f_bot + shift)
        res = hop.band_search(shifted, f_target, setup.rule, setup.kdco_reg)
        searches.append((t_req, band, res.band, res.fine))
        band, word = res.band, res.fine
        t0 = t_req + res.duration_s
    return searches, windows, segments


def run_all(params, folder, log=print):
    folder = Path(folder)
    cr = Corner(params)
    fig = {"kdco_ch18_khz": cr.kdco / 1e3, "band_ch18": cr.band}

    # --- spur and the DTC's residue (it enters sigma) ---------------------------------------------
    b0 = cr.budget(0.0)
    bt, at, st = b0.gains_for(BW_TRACK)
    hl = lambda ch: (lambda f: (lambda lg: lg / (1 + lg))(b0.loop_gain(f, noise.k_bb(st), bt, at)))
    sw = spur.sweep(cr.dtc, hl, divider=cr.divider)
    residue = sw[CHANNEL]["rms_s"]
    worst_ch = max(sw, key=lambda ch: sw[ch]["dbc"])
    if any("divider_dbc" not in v for v in sw.values()):
        raise ValueError("model: a channel's spur without the divider's pair delays")
    fig["spur_mmd_pairs_dbc"] = max(v["divider_dbc"] for v in sw.values())
    fig.update({"spur_dbc": sw[worst_ch]["dbc"], "spur_channel": worst_ch,
                "spur_offset_mhz": sw[worst_ch]["f_hz"] / 1e6,
                "dtc_gain_err_pct_worst": max(abs(v["gain_err_pct"]) for v in sw.values()),
                "dtc_residue_ps": residue * 1e12})

    # --- gains and the noise budget ---------------------------------------------------------------
    b = cr.budget(residue)
    bt, at, st = b.gains_for(BW_TRACK, ZERO_TRACK)
    ba, aa, sa = b.gains_for(BW_ACQ, ZERO_ACQ)
    bf, af, sf = b.gains_for(BW_FIXED, ZERO_ACQ)
    g_t, g_a, g_f = cr.gainset(bt, at), cr.gainset(ba, aa), cr.gainset(bf, af)
    fig.update({"beta_track_khz": bt / 1e3, "alpha_track_hz": at, "sigma_track_ps": st * 1e12,
                "beta_acq_khz": ba / 1e3, "alpha_acq_khz": aa / 1e3, "sigma_acq_ps": sa * 1e12,
                "beta_fixed_khz": bf / 1e3, "kp_track": g_t.kp, "ki_track": g_t.ki,
                "kp_acq": g_a.kp, "ki_acq": g_a.ki, "kp_fixed": g_f.kp, "ki_fixed": g_f.ki})
    pn = b.by_source(np.array([3.5e6]), bt, at, st)
    fig["pn_3p5m_dbc"] = float(pn["total"][0])
    for k, v in pn.items():
        if k != "total" and v[0] > -250:          # a source not measured (zero) prints nothing
            fig[f"pn_{k}_dbc"] = float(v[0])
    jit = b.jitter_s(bt, at, st, by_source=True)
    fig["jitter_ps"] = jit["total"] * 1e12
    for k, v in jit.items():
        if k != "total" and v > 1e-18:
            fig[f"jitter_{k}_ps"] = v * 1e12
    f_plot = np.logspace(3, math.log10(50e6), 200)
    curves = b.by_source(f_plot, bt, at, st)
    np.savetxt(folder / "pn_by_source.csv", np.column_stack([f_plot] + [curves[k] for k in curves]),
               delimiter=",", header="f_hz," + ",".join(curves), comments="")
    log(f"model: gains and noise done: pn {fig['pn_3p5m_dbc']:.1f} dBc/Hz, jitter {fig['jitter_ps']:.2f} ps")

    # --- hop --------------------------------------------------------------------------------------
    g11 = int(round(1 / blocks.f_lo(11) / cr.dtc.lsb_s * 256))
    # the search's per-corner settings: a band step near the channels, half of it, and the fine
    # codes a count of a 160-cycle window at the channel's fine LSB
    near = [c for c in range(63) if 4.78e9 <= cr.dco.freq(c, 32) <= 4.99e9]
    s_hz = float(np.mean([cr.dco.freq(c, 32) - cr.dco.freq(c + 1, 32) for c in near]))
    rule = BandSearchRule(s_hz=s_hz, h_hz=s_hz / 2, kf=4 / (160 * blocks.T_REF) / cr.kdco)
    fig.update({"search_s_mhz": s_hz / 1e6, "search_kf": rule.kf})
    setup = hop.HopSetup(dco=cr.dco, dtc=cr.dtc, sampler=cr.sampler, divider=cr.divider,
                         ref_noise=cr.ref, gains_acq=g_a, gains_track=g_t, gains_fixed=g_f,
                         dtc_gain_from=g11, kdco_reg=cr.kdco, rule=rule)
    gains = (g_a, g_t, g_f)
    plant = hop.Plant(cr.dco, cr.dtc, cr.sampler, cr.divider, cr.ref)
    phases = [(i + 0.5) / HOP_PHASES for i in range(HOP_PHASES)]
    for mode in ("gear", "fixed"):
        run_s = HOP_RUN_S[mode]
        times, locked, (x_w, loop_w, t0_w) = hop.logic_hops(plant, 11, 26, mode, {}, phases, run_s,
                                                            calibrate=True)
        t_w = max(times)
        # a hop that never settled prints the run's length (a lower bound) and settled = 0
        fig[f"hop_{mode}_settled"] = 0 if math.isinf(t_w) else 1
        fig[f"hop_{mode}_us"] = run_s * 1e6 if math.isinf(t_w) else t_w * 1e6
        fig[f"hop_{mode}_worst_phase"] = x_w
        fig[f"hop_{mode}_median_us"] = float(np.median(np.minimum(times, run_s))) * 1e6
        fig[f"hop_{mode}_lead_in_locked"] = locked
        # the lead-in's DTC gain calibration at channel 11: its time from lock (the run's CAL_MAX
        # if it did not settle) and g then, against the DTC's LSB at the channel
        fig[f"hop_{mode}_cal_us"] = (hop.CAL_MAX * blocks.T_REF if math.isinf(loop_w.cal_s)
                                     else loop_w.cal_s) * 1e6
        fig[f"hop_{mode}_cal_settled"] = 0 if math.isinf(loop_w.cal_s) else 1
        fig[f"hop_{mode}_cal_g_err_pct"] = (loop_w.cal_g / (g11 / 256) - 1) * 100
        fig[f"hop_{mode}_band"] = loop_w.logic.c
        _, t_end, ppm = hop.settled_after(loop_w, t0_w, blocks.f_lo(26))
        np.savetxt(folder / f"hop_{mode}.csv", np.column_stack([t_end - t0_w, ppm]), delimiter=",",
                   header="t_window_end_s,err_ppm", comments="")
        if mode == "gear":
            t_rec, fine = np.array(loop_w.rec.t), np.array(loop_w.rec.fine)
            after = t_rec[: len(fine)] >= t0_w
            np.savetxt(folder / "hop_gear_fine.csv",
                       np.column_stack([t_rec[: len(fine)][after] - t0_w, fine[after]]),
                       delimiter=",", header="t_s,fine", comments="")
    log(f"model: hop done: gear {fig['hop_gear_us']:.1f} us, fixed {fig['hop_fixed_us']:.1f} us")

    # the same hops on the RTL cases' plant, for the RTL's own figures beside them
    for mode in ("gear", "fixed"):
        times, _, _ = hop.logic_hops(hop.rtl_case_plant(), 11, 26, mode, hop.RTL_CASE_SETTINGS,
                                     [None], HOP_RUN_S[mode])
        fig[f"hop_{mode}_rtl_plant_us"] = HOP_RUN_S[mode] * 1e6 if math.isinf(times[0]) \
            else times[0] * 1e6

    # --- start-up: from reset, band search included, to channel 18 (the DTC gain at its nominal
    # value from the bench's LSB; the worst of the starting phases, count error 0) -------------
    setup_18 = hop.HopSetup(**{**setup.__dict__, "dtc_gain_from": cr.g0})
    starts = [hop.hop(setup_18, CHANNEL, CHANNEL, "gear", start_phase=(i + 0.5) / 4, seed=40 + i)[0]
              for i in range(4)]
    fig["startup_settled"] = 0 if any(math.isinf(t) for t in starts) else 1
    fig["startup_us"] = 40.0 if fig["startup_settled"] == 0 else max(starts) * 1e6
    log(f"model: start-up done: {fig['startup_us']:.1f} us")

    # --- DR-05 ------------------------------------------------------------------------------------
    mc = hop.search_monte_carlo(setup, samples=MC_SAMPLES, seed=5)
    fig["dr05_outside"] = mc["outside"]
    fig["dr05_worst_margin_codes"] = mc["worst_margin_codes"]
    worst = sorted(mc["results"], key=lambda r: min(r[3], 63 - r[3]))[:4]
    hops = []
    for i, (target, band, fine, word) in enumerate(worst):
        # the hop to that target (as if it were channel 26's frequency): search from the same phase
        ch_like = 26
        res = hop.band_search(setup.dco, target, setup.rule, setup.kdco_reg,
                              rng=np.random.default_rng(50 + i))
        sdco = blocks.Dco(setup.dco.f_top - (target - 2 * blocks.f_lo(ch_like)),
                          setup.dco.f_bot - (target - 2 * blocks.f_lo(ch_like)), setup.dco.noise)
        s2 = hop.HopSetup(**{**setup.__dict__, "dco": sdco})
        th, _ = hop.hop(s2, 11, ch_like, "gear", start_phase=0.5, seed=60 + i, search=res)
        hops.append(th)
    fig["dr05_worst_hop_us"] = max(hops) * 1e6
    log(f"model: DR-05 done: {mc['outside']} of {MC_SAMPLES} outside, worst hop {fig['dr05_worst_hop_us']:.1f} us")

    # --- DR-06 ------------------------------------------------------------------------------------
    rec, top = tracking_run(cr, gains, LONG_S, seed=21)
    bound_from = top.lock.long_max
    bound = int(2 * max(bound_from, 64))
    fig["dr06_sum_s_max_4096"] = bound_from
    fig["dr06_bound"] = bound
    rec, top = tracking_run(cr, gains, LONG_S, seed=22, bound=bound)
    losses = [e for e in top.events if e[0] == "loss"]
    shift = [e for e in top.events if e[0] == "shift"]
    fig["dr06_loss_events"] = len(losses)
    fig["dr06_shifted"] = 1 if shift else 0
    if shift:
        fig["dr06_shift_us"] = shift[0][1] * blocks.T_REF * 1e6
    rec, top = tracking_run(cr, gains, 0.5e-3, seed=23, bound=bound,
                            step=(0.2e-3, 100e-6 * 2 * cr.f_lo))
    flagged = [e for e in top.events if e[0] == "loss" and e[1] * blocks.T_REF >= 0.2e-3]
    fig["dr06_step_flagged"] = 1 if flagged else 0
    if flagged:
        fig["dr06_step_flag_us"] = (flagged[0][1] * blocks.T_REF - 0.2e-3) * 1e6
    log(f"model: DR-06 done: {len(losses)} losses in 1 ms, step flagged {fig['dr06_step_flagged']}")

    # --- DR-02 and DR-03: pull-in from +-10 MHz and from +-4 MHz (at the DCO, the DCO fast for +) -----
    # the DCO offset so that the channel's word is 32, the preset word off by the frequency error
    to_mid = (32 - cr.word) * cr.kdco
    for tag, df in (("dr02_plus10mhz", 10e6), ("dr02_minus10mhz", -10e6), ("dr03_plus4mhz", 4e6),
                    ("dr03_minus4mhz", -4e6)):
        rec, top = tracking_run(cr, gains, 40e-6, seed=31, offset_hz=to_mid,
                                preset=32 - df / cr.kdco)
        t_end, ppm = window_errors_ppm(rec.t_div, rec.n_i, cr.f_lo)
        t_in = hop.settle_time(t_end, ppm)
        fig[f"{tag}_settled"] = 0 if math.isinf(t_in) else 1
        fig[f"{tag}_us"] = 40.0 if math.isinf(t_in) else t_in * 1e6
    log("model: DR-02, DR-03 done")

    # --- DR-10 ------------------------------------------------------------------------------------
    for tag, beta in (("old", BETA_OLD), ("chosen", bt)):
        alpha = noise.alpha_for(beta, noise.bandwidth_hz(noise.k_bb(st), beta, b.f_dco))
        s_lin = b.self_consistent(beta, alpha)
        g = cr.gainset(beta, alpha)
        bw, sig, _ = dr10_bandwidth(cr, (g_a, g, g_f), step_s=s_lin, budget=b, beta=beta, alpha=alpha)
        fig[f"dr10_{tag}_beta_khz"] = beta / 1e3
        fig[f"dr10_{tag}_bw_step_khz"] = bw / 1e3
        fig[f"dr10_{tag}_bw_linear_khz"] = noise.bandwidth_hz(noise.k_bb(s_lin), beta, b.f_dco) / 1e3
        fig[f"dr10_{tag}_sigma_ps"] = sig * 1e12
        fig[f"dr10_{tag}_sigma_linear_ps"] = s_lin * 1e12
    log("model: DR-10 done")

    # --- drift over -40 to 85 C -----------------------------------------------------------------
    # the DCO's measured frequency against temperature, warmed at a rate whose steepest part moves it
    # by 5 kHz/us, a quarter of the tracking set's slew (alpha f_ref); then held for 50 us
    times, shifts = drift_schedule(cr.temps_c, cr.temp_hz, DRIFT_MAX_HZ_S)
    searches, windows, segs = drift_run(cr, gains, setup, (times, shifts), times[-1] + 50e-6,
                                        max_segments=int(abs(shifts[-1]) / 5e6) + 4)
    fig["drift_range_mhz"] = float(shifts[-1]) / 1e6
    fig["drift_rate_khz_us"] = float(np.min(np.diff(shifts) / np.diff(times)) if shifts[-1] < 0
                                     else np.max(np.diff(shifts) / np.diff(times))) * 1e-9
    fig["drift_span_ms"] = float(times[-1]) * 1e3
    fig["drift_segments"] = segs
    fig["drift_searches"] = len(searches)
    fig["drift_band_changes"] = sum(1 for s in searches if s[2] != s[1])
    back = sum(1 for i in range(1, len(searches)) if searches[i][2] == searches[i - 1][1])
    fig["drift_band_returns"] = back
    fig["drift_final_err_ppm"] = float(np.max(np.abs(windows[-1][1][-50:])))
    fig["drift_reached_end"] = 1 if windows[-1][0][-1] >= times[-1] else 0
    if searches:
        fig["drift_search_at_us"] = searches[0][0] * 1e6
        fig["drift_relock_err_ppm"] = float(np.max(np.abs(windows[-1][1][windows[-1][0] > windows[-1][0][0] + 20e-6])))
    log(f"model: drift done: {len(searches)} searches")

    (folder / "model_figures.json").write_text(json.dumps(fig, indent=1, default=float))
    bad = [k for k, v in fig.items() if not math.isfinite(float(v))]
    if bad:
        raise ValueError("model: figures not finite: " + ", ".join(bad))
    return {k: float(v) for k, v in fig.items()}
