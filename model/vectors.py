"""Shared vectors for the bit-true check of model/logic.py against rtl/.

    python3 -m model.vectors            writes tests/cases/model_vectors/*.vec (fixed seeds)

Each vector file drives one module edge by edge (the formats are at the top of each harness in
tests/unit/model_vectors_tb.sv). replay(name, path) runs the model on a file and returns the lines
the RTL harness prints for it; tests/unit/test_model_rtl.py compares the two.
"""
import sys
from pathlib import Path

import numpy as np

from . import blocks, ckref, logic, top
from .ckref import parse_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_vectors"
MODULES = ("mash11", "pi_filter", "detector", "phase_align", "dtc_code", "belfry_cosim", "gear",
           "lms_dtc", "band_search", "seq", "regs")
SEARCH = dict(H_KHZ=5000, S_KHZ=9200, KF=112)
SEQ = dict(T_BIAS=3, T_DCO=2, T_SHIFT=5, ACQ_MAX=40)


# --- writers -------------------------------------------------------------------------------------

def write_mash(rng):
    lines = ["0 0", "0 26214"]
    for frac in (3277, 26214, 52429, 1, 65535):              # channels 11, 18, 26 and the ends
        lines += [f"1 {frac}"] * 300
    lines += ["0 0"] + [f"1 {int(v)}" for v in rng.integers(0, 2 ** 16, 400)]
    return lines


def write_pi(rng):
    lines = [f"preset {24 << 14}", "0 0 9830 617"]
    for _ in range(1500):
        s = int(rng.choice([-1, 1, 1, -1, 0]))
        kp = int(rng.choice([9830, 9830 << 5, 1 << 19, int(rng.integers(0, 2 ** 20))]))
        ki = int(rng.choice([617, 617 << 5, 3, int(rng.integers(0, 2 ** 16))]))
        lines.append(f"1 {s} {kp} {ki}")
    # long runs of one sign: both clamps
    lines += ["1 1 300000 20000"] * 100 + ["1 -1 300000 20000"] * 200 + ["0 0 0 0", "1 1 9830 617"]
    return lines


def write_det(rng):
    """Reference falls every 10 ns; ckdiv rises with its own period, 10 ns plus a drift that
    changes by segments (slips both ways, enough of one sign to saturate the count difference,
    RV-06), some edges inside the count's 0.5 ns settling after a fall (RV-07)."""
    lines = ["R 500 0", "D 1500 0 0 0"]
    t_ref, t_div, k = 10000, 13000, 0
    segments = [(0, 200), (1500, 1500), (-1500, 700), (37, 300), (-900, 400), (0, 300)]
    for drift, count in segments:
        for _ in range(count):
            period = 10000 + drift + int(rng.normal(0, 40))
            while t_ref < t_div:                           # reference edges before this ckdiv edge
                lines.append(f"R {t_ref} 1")
                t_ref += 10000
            if t_div - (t_ref - 10000) < 50:               # no tie with the reference's edge
                t_div = t_ref - 10000 + 60
            k += 1
            lines.append(f"D {t_div} 1 {int(rng.random() < 0.5)} {int(k == 40)}")
            t_div += max(period, 2000)
    return lines


def write_align(rng):
    """Runs of a rough closed loop around the model's phase_align (the stimulus only: the check
    is the RTL against the model on these lines): ref_d leads ckdiv by target + trim - periods g
    codes, early when that is positive, with a drift (the frequency error, codes a cycle) and
    noise; y_next random over -1..2 so that steps wait (RV-05). The windows: tt's (339 of 341),
    a whole period (ss) and ff's short one (257 of 383, the gap between windows); some runs flip
    early at random, to reach the gear's corners; in some of the later runs g rises by a code
    every four edges once the trim is frozen (as the LMS raises it on a DTC faster than the reset
    gain), so that the window 1023 - 2 g shrinks under the frozen trim."""
    lines = []
    windows = [(341, 339), (341, 341), (383, 257), (300, 300)]
    for run in range(24):
        g, w = windows[run % len(windows)]
        pre_p, pre_t = int(rng.integers(0, 5)), int(rng.integers(0, 1024))
        target = float(rng.uniform(-3 * g, 3 * g))
        drift = float(rng.choice([0.0, 0.3, -0.3, 2.0, -2.0, 8.0, -8.0]))
        sigma = float(rng.choice([0.0, 0.5, 3.0]))
        wild = run % 6 == 5
        rising = run >= 12 and run % 4 in (0, 2)
        a = logic.PhaseAlign()
        lines.append(f"0 0 0 {g} {w} {pre_p} {pre_t}")
        periods, early_q, early_r = 0, 0, 0
        for i in range(400):
            # rising edge k with early_q of reference edge k-1; the falling edge after it picks
            # the trim of reference edge k+1 with early of edge k
            y_next = int(rng.choice([-1, 0, 1, 2]))
            if rising and a.settled and i % 4 == 0:
                g += 1
                w = max(0, min(g, 1023 - 2 * g))
            lines.append(f"1 {early_q} {y_next} {g} {w} {pre_p} {pre_t}")
            a.clock(early_q, y_next, g, w, pre_p, pre_t)
            periods += a.step
            trim = a.lo_q if early_r else a.hi_q
            early_q = early_r
            target += drift
            lead = target + trim - periods * g + sigma * rng.standard_normal()
            early_r = int(lead > 0) if not wild or rng.random() < 0.5 else int(rng.random() < 0.5)
    return lines


def write_dtc(rng):
    """Rising edges with the two trims (random, the window's ends, and equal), falling edges with
    sel of either value; the clamps at both ends."""
    lines = ["E 0 0 65536 87432 0 0", "F 0 0"]
    for i in range(2000):
        e = int(rng.integers(-(2 ** 16) + 1, 2 ** 16))
        offset = int(rng.choice([65536, 0, -20000, int(rng.integers(-(2 ** 17), 2 ** 17))]))
        g = int(rng.choice([87432, 1 << 17, int(rng.integers(0, 2 ** 18))]))
        lo = int(rng.choice([0, 339, int(rng.integers(0, 1024))]))
        hi = int(rng.choice([lo, 341, 1023, int(rng.integers(0, 1024))]))
        lines.append(f"E {int(i != 1000)} {e} {offset} {g} {lo} {hi}")
        lines.append(f"F {int(i != 1000)} {int(rng.random() < 0.5)}")
    return lines


# dtc_gain: 358.55 codes a period (1.143 ps a code, the loop bench's tt figure): a trim window short
# of a period, so that the run holds phase_align's pin and the filter's Kp boost (slew)
COSIM = dict(band=37, fine=22, frac=26214, kp=10923, ki=686, dtc_gain=91789, dtc_offset=65536)
COSIM_RUN_S, COSIM_STEP_S, COSIM_STEP_HZ = 11e-6, 6e-6, 20e6


def write_cosim(rng):
    """din changes of a model closed loop through belfry_cosim's logic (the deck's scenario with
    noise on the DCO and sampler): the sequencer's start and the hop handshake, every state of
    phase_align (the reset's steps, the search, tracking down the gear's octaves, the frozen
    trim), lock, the shift to tracking and the LMS; then a step of the DCO's frequency that the
    tracking gains cannot follow, so that the detector slips, lock is lost and the loop is held
    and acquires again."""
    from .hop import PlantLoop
    top = DinRecorder(cosim_top(COSIM))
    dco = blocks.LinearDco(2 * 2.44e9 + 10 * 300e3, 300e3, COSIM["fine"])
    dco.noise = blocks.DcoNoise(white_c=1e2, flicker_c=0.0)   # a noisy DCO, to stir the logic
    loop = PlantLoop(top, dco, blocks.Dtc.linear(1.143e-12, 1.1e-9), blocks.Sampler(0, 3e-12),
                     blocks.Divider(), seed=7, t_ref0=2e-9, t_div0=5.5e-9, t_reset=30e-9,
                     t_stop=COSIM_RUN_S, f_lo_hz=2.44e9)
    loop.run(until=COSIM_STEP_S)
    loop.freq_offset = COSIM_STEP_HZ
    loop.run()
    head = "P " + " ".join(str(COSIM[k]) for k in COSIM_KEYS)
    return [head] + [f"{t} {v}" for t, v in top.din_log]


def write_gear(rng):
    """locked and fixed toggled in runs (fixed through its two flops), ki_shift over 0..7 with
    gains up to the 16-bit top (Ki's saturation at the 6.14 word's top)."""
    lines = ["0 0 0 0 9830 617 1638 103 3000 200"]
    fixed = locked = 0
    for i in range(1200):
        if rng.random() < 0.05:
            locked ^= 1
        if rng.random() < 0.03:
            fixed ^= 1
        sets = [int(v) for v in rng.integers(0, 2 ** 16, 6)] if rng.random() < 0.3 else \
            [9830, 617, 1638, 103, 3000, 200]
        rst = int(not (i % 400 == 399))
        lines.append(f"{rst} {fixed} {locked} {int(rng.integers(0, 8))} " + " ".join(map(str, sets)))
    return lines


def write_lms(rng):
    """Loads, hops between channels 11, 18 and 26 (and random fractions), each followed by its 48
    busy edges, then adaptation runs with s and e random (e = 0 at times), mu from 1 to the
    clamps at both ends of g, and the gear ('fast', the last column) on in some runs and toggled
    now and then in others."""
    lines = ["0 0 1 0 256 0 0 0 0 0 0", "1 0 1 0 256 1 21858 0 0 0 0"]
    fracs = [3277, 26214, 52429]
    frac_old = 26214
    for k in range(30):
        if k % 5 == 0:
            g_load = int(rng.choice([21858, 0, 65535, int(rng.integers(0, 2 ** 16))]))
            lines.append(f"1 0 1 0 256 1 {g_load} 0 0 0 0")
        frac_new = int(rng.choice(fracs + [int(rng.integers(0, 2 ** 16))]))
        lines.append(f"1 0 1 0 256 0 0 1 {frac_old} {frac_new} 0")
        for _ in range(50):
            lines.append(f"1 {int(rng.random() < 0.2)} 1 5 256 0 0 0 {frac_old} {frac_new} 1")
        frac_old = frac_new
        mu = int(rng.choice([1, 256, 4096, 8192, 65535]))
        run_len = int(rng.integers(50, 400))
        fast = int(rng.random() < 0.5)
        for _ in range(run_len):
            s = int(rng.choice([-1, 1, 1, -1, 0]))
            e = 0 if rng.random() < 0.1 else int(rng.integers(-(2 ** 16) + 1, 2 ** 16))
            if rng.random() < 0.02:
                fast ^= 1
            lines.append(f"1 {int(rng.random() < 0.9)} {s} {e} {mu} 0 0 0 {frac_old} {frac_old} "
                         f"{fast}")
    lines.append("0 1 1 100 256 0 0 0 0 0 1")
    return lines


COSIM_KEYS = ("band", "fine", "frac", "kp", "ki", "dtc_gain", "dtc_offset")


def cosim_top(values):
    """The model's belfry_logic with the parameters benches/belfry_cosim.sv gives it (its own
    defaults read from its source, the vector file's first line over them)."""
    prm = parse_parameters((ROOT / "benches" / "belfry_cosim.sv").read_text(), "belfry_cosim")
    prm.update({k.upper(): v for k, v in values.items()})
    chan = 10 + (prm["FRAC"] * 20 + 32768) // 65536
    ovr = ((prm["FINE"] & 63) << 10) | ((prm["BAND"] & 63) << 4) | ((prm["OPEN_LOOP"] & 1) << 3) \
        | ((prm["OVR_DTC"] & 1) << 2) | 3
    return top.BelfryLogic(
        DTC_OFFSET=prm["DTC_OFFSET"], T_BIAS=prm["T_BIAS"], T_DCO=prm["T_DCO"], CHAN_RESET=chan,
        OVR_RESET=ovr, KP_ACQ_RESET=prm["KP"] & 0xFFFF, KI_ACQ_RESET=prm["KI"] & 0xFFFF,
        KP_TRK_RESET=prm["KP_TRK"] & 0xFFFF, KI_TRK_RESET=prm["KI_TRK"] & 0xFFFF,
        DTC_RESET=((prm["DTC_GAIN"] + 2) // 4) & 0xFFFF)


def write_search(rng):
    """Searches against a band counter on an LC tank's bands (a higher c lower), the counter's
    phase random at each window: channels 11..26 and random fractions, tanks from 5 % low to 5 %
    high (the ends of the band range and the preset's clamps) with band steps up to 1.5 times the
    search's S (the last band's move), restarts mid-search and resets."""
    lines = ["0 0 26214 0"]
    fracs = list(ckref.channel_table().values())
    for run in range(40):
        frac = int(rng.choice(fracs + [int(rng.integers(0, 2 ** 16))]))
        cu = float(rng.uniform(0.0036, 0.0070))      # steps up to 1.5 S, as the DCO's at ss
        scale = float(rng.choice([1.0, 1.0, 0.95, 1.05, rng.uniform(0.97, 1.03)]))
        band = lambda c: scale * 5.18e9 / np.sqrt(1 + cu * c) - 32 * 340e3
        m = ckref.BandSearchRtl(SEARCH)
        count, phase = int(rng.integers(0, 256)), 0.0
        cycles = 510 if run % 5 else int(rng.integers(20, 400))
        for i in range(cycles):
            start = int(i == 0)
            lines.append(f"1 {start} {frac} {count & 255}")
            was = m.cnt_en
            m.clock(start, frac, count & 255)
            if m.cnt_en and not was:
                phase = float(rng.random())
            if m.cnt_en:
                phase += band(m.c) / 4 * 10e-9
                count += int(phase)
                phase -= int(phase)
        if run % 7 == 6:
            lines.append(f"0 0 {frac} {count & 255}")
    return lines


def write_seq(rng):
    """seq with short waits against a rough model of the rest: the hop's acknowledgement two to
    six cycles after the request, the search's done, lock some cycles into acquisition, loss of
    lock, saturation and the DTC's calibration failure (held for a while) at random, the channel,
    band override and open loop changed now and then, and resets."""
    lines = []
    chans = list(range(11, 27))
    m = ckref.SeqRtl(SEQ, ckref.channel_table())
    chan, ovr_band, open_loop = 18, 0, 0
    ack, ack_due, done, done_due, locked, lol, lol_sat = 0, -1, 0, -1, 0, 0, 0
    cal_fail = 0
    for i in range(4000):
        rst = int(i % 1300 != 1299)
        if rng.random() < 0.004:
            chan = int(rng.choice(chans))
        if rng.random() < 0.002:
            ovr_band ^= 1
        if rng.random() < 0.002:
            open_loop ^= 1
        if ack != m.hop_req and ack_due < 0:
            ack_due = i + int(rng.integers(2, 7))
        if i == ack_due:
            ack, ack_due = m.hop_req, -1
        if m.search_start:
            done, done_due = 0, i + int(rng.integers(3, 30))
        if i == done_due:
            done, done_due = 1, -1
        if cal_fail and rng.random() < 0.1:
            cal_fail = 0
        elif m.state in (m.ACQ, m.SHIFT, m.TRACK) and rng.random() < 0.02:
            cal_fail = 1
        if not m.loop_run:
            locked = lol = lol_sat = 0
        elif m.state == m.ACQ and rng.random() < 0.08:
            locked = 1
        elif rng.random() < 0.01:
            lol = 1
        elif rng.random() < 0.005:
            lol_sat = 1
        lines.append(f"{rst} {chan} {ovr_band} {open_loop} {done} {locked} {lol} {lol_sat} {ack} "
                     f"{cal_fail}")
        if rst:
            m.clock(chan, ovr_band, open_loop, done, locked, lol, lol_sat, ack, cal_fail)
        else:
            m.reset()
            ack = ack_due = done = cal_fail = 0
            done_due = -1
            ack_due = -1
    return lines


def write_regs(rng):
    """Register writes to every address (CHAN in and out of range, bursts of the loop's words so
    that the sender queues them), the acknowledgement returned two to six cycles after each
    request, the status inputs at random, and resets."""
    lines = []
    m = ckref.RegsRtl(regs_parameters())
    ack, ack_due = 0, -1
    for i in range(3000):
        rst = int(i % 1100 != 1099)
        burst = (i // 50) % 4 == 1
        wr = int(rng.random() < (0.7 if burst else 0.2))
        addr = int(rng.choice([2, 3, 8, 9, 10, 13]) if burst else rng.integers(0, 16))
        wdata = int(rng.choice([int(rng.integers(0, 2 ** 16)), int(rng.integers(0, 40)), 64]))
        if ack != m.cfg_req and ack_due < 0:
            ack_due = i + int(rng.integers(2, 7))
        if i == ack_due:
            ack, ack_due = m.cfg_req, -1
        status = [int(rng.integers(0, 11)), int(rng.random() < 0.5), int(rng.random() < 0.5),
                  int(rng.integers(0, 64)), int(rng.integers(0, 64)), int(rng.random() < 0.2)]
        lines.append(" ".join(str(v) for v in [rst, wr, addr, wdata, ack] + status))
        if rst:
            m.clock(wr, addr, wdata, *status[:5], status[5], ack)
        else:
            m.reset()
            ack, ack_due = 0, -1
    return lines


def regs_parameters():
    return parse_parameters((ROOT / "rtl" / "regs.sv").read_text(), "regs")


class DinRecorder:
    """A logic top that forwards to the model's belfry_logic and logs belfry_cosim's din after each
    change, with its time in whole ps (at least 2 ps after the last): din[0] ckref, din[1] ckdiv,
    din[2] early, din[3] rst_n. The loop tells it of every edge with its time."""

    def __init__(self, logic):
        self.logic = logic
        self.din = 0
        self.din_log = []
        self.t_ps = 0

    def _set(self, bit, value, t):
        new = (self.din & ~(1 << bit)) | (int(value) << bit)
        if new != self.din:
            self.din = new
            self.t_ps = max(int(round(t * 1e12)), self.t_ps + 2)
            self.din_log.append((self.t_ps, new))
        return self.t_ps * 1e-12

    def set_reset(self, rst_n, t=0.0):
        t = self._set(3, rst_n, t if t is not None else 0.0)
        self.logic.set_reset(rst_n, t)

    def ref_rise(self, t=0.0, k=0):
        self.logic.ref_rise(self._set(0, 1, t), k)

    def ref_fall(self, t=0.0):
        self.logic.ref_fall(self._set(0, 0, t))

    def sample(self, early, t=0.0):
        self._set(2, early, t)

    def div_rise(self, t=0.0):
        self.logic.div_rise(self._set(1, 1, t))

    def div_fall(self, early, t=0.0):
        self._set(2, early, t)
        self._set(1, 0, t)
        self.logic.div_fall(early)

    def __getattr__(self, name):
        return getattr(self.logic, name)


WRITERS = {"mash11": write_mash, "pi_filter": write_pi, "detector": write_det,
           "phase_align": write_align, "dtc_code": write_dtc, "belfry_cosim": write_cosim,
           "gear": write_gear, "lms_dtc": write_lms, "band_search": write_search,
           "seq": write_seq, "regs": write_regs}


def write_all(folder=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    for i, name in enumerate(MODULES):
        rng = np.random.default_rng(1000 + i)
        (folder / f"{name}.vec").write_text("\n".join(WRITERS[name](rng)) + "\n")


# --- the model on a vector file ------------------------------------------------------------------

def replay(name, path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    out = []
    if name == "mash11":
        m = logic.Mash11()
        for rst, frac in rows:
            if rst == "0":
                m.reset()
            else:
                m.clock(int(frac))
            out.append(f"{m.y} {m.e} {m.y_ahead} {m.e_ahead}")
    elif name == "pi_filter":
        preset = int(rows[0][1])
        f = logic.PiFilter(preset=preset)
        for rst, s, kp, ki in rows[1:]:
            if rst == "0":
                f.reset(preset)
            else:
                f.clock(int(s), int(kp), int(ki))
            out.append(f"{f.acc} {f.word} {f.f} {f.saturated}")
    elif name == "detector":
        d = logic.Detector()
        d.reset_ref(1e-12)                # the harness's reset edge at 1 ps
        early_q = 0
        for row in rows:
            t = int(row[1]) * 1e-12
            if row[0] == "R":
                if row[2] == "0":
                    d.reset_ref(t)
                else:
                    d.clock_ref_fall(t)
            else:
                rst, early_q, start = int(row[2]), int(row[3]), int(row[4])
                if not rst:
                    d.reset_div()
                else:
                    d.clock_div_rise(early_q, start, t)
            out.append(f"{d.s(early_q)} {d.slip} {d.dn_rel()}")
    elif name == "phase_align":
        a = logic.PhaseAlign()
        for row in rows:
            rst, early_q, y_next, g, w, pre_p, pre_t = (int(v) for v in row)
            if not rst:
                a.reset()
            else:
                a.clock(early_q, y_next, g, w, pre_p, pre_t)
            c = a.comb(early_q, y_next, g, w, pre_t)
            out.append(f"{a.step} {c['trim_lo']} {c['trim_hi']} {a.acq} {a.integrate} "
                       f"{a.ki_shift} {a.settled} {a.start} {c['slew']}")
    elif name == "dtc_code":
        c = logic.DtcCode()
        for row in rows:
            if row[1] == "0":
                c.reset()
            elif row[0] == "E":
                c.clock_rise(*(int(v) for v in row[2:7]))
            else:
                c.clock_fall(int(row[2]))
            out.append(f"{c.d}")
    elif name == "belfry_cosim":
        c = cosim_top(dict(zip(COSIM_KEYS, (int(v) for v in rows[0][1:]))))
        c.set_reset(1, 0.0)               # the harness starts with rst_n high, then low at 1 ps
        c.set_reset(0, 1e-12)
        din = 0
        for t_ps, value in rows[1:]:
            t, new = int(t_ps) * 1e-12, int(value)
            changed = new ^ din
            early = (new >> 2) & 1
            if changed & 8:
                c.set_reset((new >> 3) & 1, t)
            if changed & 1:
                if new & 1:
                    c.ref_rise(t, 0)
                else:
                    c.ref_fall(t)
            if changed & 2:
                if new & 2:
                    c.div_rise(t)
                else:
                    c.div_fall(early)
            din = new
            dout = (c.cnt_en << 26) | (c.d << 16) | (c.p << 12) | (c.f << 6) | c.c
            out.append(f"{dout}")
    elif name == "gear":
        gr = logic.GearRtl()
        for row in rows:
            rst, fixed, locked, ki_shift, *sets = (int(v) for v in row)
            if not rst:
                gr.reset()
            else:
                gr.clock(fixed, locked, *sets)
            out.append(f"{gr.kp()} {gr.ki(ki_shift)} {gr.tracking}")
    elif name == "lms_dtc":
        from .cycles import LmsCalRtl      # the LMS with its calibration check, clamped tied low
        m = LmsCalRtl()
        for row in rows:
            rst, run, s, e, mu, load, g_load, hop, frac_old, frac_new, fast = (int(v) for v in row)
            if not rst:
                m.reset()
            else:
                m.clock(run, s, e, mu, load, g_load, hop, frac_old, frac_new, fast=fast)
            out.append(f"{m.g_out} {m.busy} {m.dir(run, s, load, hop)} {m.cal_fail}")
    elif name == "band_search":
        m = ckref.BandSearchRtl(SEARCH)
        for row in rows:
            rst, start, frac, k = (int(v) for v in row)
            if not rst:
                m.reset()
            else:
                m.clock(start, frac, k)
            out.append(f"{m.c} {m.cnt_en} {m.fine_preset} {m.done}")
    elif name == "seq":
        m = ckref.SeqRtl(SEQ, ckref.channel_table())
        for row in rows:
            rst, *inputs = (int(v) for v in row)
            if not rst:
                m.reset()
            else:
                m.clock(*inputs)
            out.append(f"{m.state} {m.bias_en} {m.dco_en} {m.loop_run} {m.search_start} "
                       f"{m.hop_req} {m.frac_hop} {m.lock}")
    elif name == "regs":
        m = ckref.RegsRtl(regs_parameters())
        for row in rows:
            rst, wr, addr, wdata, ack, *status = (int(v) for v in row)
            if not rst:
                m.reset()
            else:
                m.clock(wr, addr, wdata, *status, cfg_ack_s=ack)
            out.append(f"{m.rdata} {m.chan} {m.fixed_mode} {m.ovr} {m.lol_run} {m.cfg_req} "
                       f"{m.cfg_index} {m.cfg_data}")
    else:
        raise ValueError(name)
    return out


if __name__ == "__main__":
    write_all()
    sys.exit(0)
