"""The loop deck's own scenario in the model, noise off, for the loop bench's step comparison.

    from model import deck
    out = deck.simulate(params)

params (a dict; the loop bench fills it from this corner's own runs):
  kdco_hz       fine LSB of the DCO at the channel, Hz at the DCO                      (required)
  f_dco_hz      the DCO's frequency at the preset band and fine word, Hz               (required)
  fine_preset   the preset fine word (0..63), the logic's FINE override                (required)
  dtc_lsb_s     the DTC's LSB, s                                                       (required)
  dtc_gain      the DTC gain code, DTC codes a period of I in 10.8 (DTC_GAIN)          (required)
  bbpd_offset_s the sampler's offset, s (lead at which early flips; bench bbpd's sign) (required)
  kp, ki        the PI gains, 6.14 words (KP, KI)                                      (required)
  frac          the modulator's fraction, round(frac 2^16); default channel 18's, 26214
  dtc_offset    DTC_OFFSET, periods of I in s2.16; default 65536 (one period)
  dtc_delay0_s  the DTC's delay at code 0 (placement only); default 0
  band          the c override (for the record only); default 32
  t_ref0_s      the reference's first rising edge; default 2 ns (the deck's pulse source)
  t_div0_s      ckdiv's first rising edge, as the deck's pre-run found it; default: ref_d's first
                edge, t_ref0_s + dtc_delay0_s
  t_reset_s     the logic leaves reset (rst_n rises); default 30 ns
  high_periods  ckdiv's high time in periods of I; default 12
  t_step_s, step_s  the reference's phase step: time and size; default 1.0 us, 10 ps
  t_stop_s      default 2.2 us

Returns a dict of numpy arrays, one entry per reference cycle (each ref_d edge):
  t_s                 the ref_d edge's time
  ckdiv_minus_refd_s  the nearest ckdiv rising edge minus ref_d (> 0: ckdiv late)
  fine                the fine code f at that edge
  s                   the detector's sign the logic takes at the next ckdiv rising edge
  early               the sampler's decision
and the scalars n_div_edges and f_i_end_hz (the frequency of I over the last 1 us).

The model here is the bit-true logic (model.logic.Cosim, the copy of rtl/belfry_cosim.sv) around an
ideal linear DCO (f = f_dco_hz - kdco_hz (fine - fine_preset)), a linear DTC, an ideal divider
and a sampler with its offset: the same scenario as the transistor deck, without noise.

    t, mean, members = deck.mean_step_response(params)

is the model's phase-step response as the loop bench compares it: the mean over ENSEMBLE runs whose
reference starts ENSEMBLE_SPACING_S apart about params' own placement. Without noise the model is
still a bang-bang loop: its ckdiv - ref_d dithers, and where that dither stands at the step moves
with a sub-ps change of the start (the deck places ref_d on ckdiv's first edge within a few ps,
RV-12). Two such runs, 0.5 ps apart, differ by 8 to 30 % of the step in the bench's 4-cycle
comparison (Design failures, "model_agreement at tt"); their mean is the loop's expected response.
"""
import numpy as np

from . import blocks
from .logic import Cosim, CosimParams
from .loop import Loop, window_errors_ppm

ENSEMBLE = 16                 # runs in the model's mean step response
ENSEMBLE_SPACING_S = 0.5e-12  # their reference placements: -4.0 .. +3.5 ps about the deck's own
REQUIRED = ("kdco_hz", "f_dco_hz", "fine_preset", "dtc_lsb_s", "dtc_gain", "bbpd_offset_s", "kp", "ki")


def simulate(params):
    missing = [k for k in REQUIRED if k not in params]
    if missing:
        raise ValueError("deck.simulate: missing " + ", ".join(missing))
    p = dict(frac=26214, dtc_offset=65536, dtc_delay0_s=0.0, band=32, t_ref0_s=2e-9,
             t_reset_s=30e-9, high_periods=12, t_step_s=1.0e-6, step_s=10e-12, t_stop_s=2.2e-6)
    p.update(params)
    if "t_div0_s" not in p:
        p["t_div0_s"] = p["t_ref0_s"] + p["dtc_delay0_s"]
    logic = Cosim(CosimParams(band=int(p["band"]), fine=int(p["fine_preset"]), frac=int(p["frac"]),
                              kp=int(p["kp"]), ki=int(p["ki"]), dtc_gain=int(p["dtc_gain"]),
                              dtc_offset=int(p["dtc_offset"])))
    dco = blocks.LinearDco(p["f_dco_hz"], p["kdco_hz"], int(p["fine_preset"]))
    dtc = blocks.Dtc.linear(p["dtc_lsb_s"], p["dtc_delay0_s"])
    loop = Loop(logic, dco, 0, dtc, blocks.Sampler(offset_s=p["bbpd_offset_s"]),
                blocks.Divider(high_periods=int(p["high_periods"])), t_ref0=p["t_ref0_s"],
                t_div0=p["t_div0_s"], t_reset=p["t_reset_s"], t_stop=p["t_stop_s"],
                ref_noise=None, dco_noise=False, ref_step=(p["t_step_s"], p["step_s"]))
    rec = loop.run()
    out = rec.arrays()
    out["n_div_edges"] = len(rec.t_div)
    f_target = (24 + p["frac"] / 2 ** 16) * blocks.F_REF
    t_end, ppm = window_errors_ppm(rec.t_div, rec.n_i, f_target)
    out["f_i_end_hz"] = f_target * (1 + ppm[-1] * 1e-6) if len(ppm) else float("nan")
    return out


def step_response(out, t_step_s=1.0e-6, span_s=1.0e-6, pre_s=0.1e-6):
    """The phase-step response as the loop bench compares it: ckdiv - ref_d after the step, minus
    its mean over pre_s before it, one value a reference cycle."""
    t, e = out["t_s"], out["ckdiv_minus_refd_s"]
    before = (t > t_step_s - pre_s) & (t < t_step_s)
    after = (t >= t_step_s) & (t < t_step_s + span_s)
    return t[after] - t_step_s, e[after] - np.mean(e[before])


def mean_step_response(params, members=ENSEMBLE, spacing_s=ENSEMBLE_SPACING_S, t_step_s=None,
                       span_s=1.0e-6):
    """The mean of step_response over `members` runs of simulate(params), the reference's first
    edge moved by (k - members / 2) spacing_s in run k. Returns the times after the step, the mean
    response and the list of each run's response (all cut to the shortest)."""
    if members < 1:
        raise ValueError("mean_step_response: at least one member")
    t_step = params.get("t_step_s", 1.0e-6) if t_step_s is None else t_step_s
    t0 = params.get("t_ref0_s", 2e-9)
    base = dict(params)
    if "t_div0_s" not in base:     # the divider's start stays where the unmoved reference puts it
        base["t_div0_s"] = t0 + base.get("dtc_delay0_s", 0.0)
    runs = []
    for k in range(members):
        p = dict(base)
        p["t_ref0_s"] = t0 + (k - members // 2) * spacing_s
        runs.append(step_response(simulate(p), t_step, span_s))
    n = min(len(r) for _, r in runs)
    if n == 0:
        raise RuntimeError("mean_step_response: no reference cycle after the step")
    t = runs[0][0][:n]
    each = [r[:n] for _, r in runs]
    return t, np.mean(each, axis=0), each
