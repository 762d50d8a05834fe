"""Ten cycles of the loop from one state of the logic, for the loop bench's transistor cycles.

We count ckdiv's rising edges from the one after which the logic's state was taken (j = 0) and
reference edges with them. With f_j and N_j = 16 + p_j the fine code and ratio that rise j sets,

    F_j      = F(f_c) + gain (table[f_j] - table[f_c]) + offset    the DCO (Hz)
    I_{j+1}  = I_j + 2 N_j / F_j                                    the I edge ending division j
    C_{j+1}  = I_{j+1} + delay(N_{j-1}, N_j)                        ckdiv rises
    B_j      = C_j + 2 HIGH / F_j                                   ckdiv falls
    D_j      = R_j + t_dtc0 + lsb d_j                               ref_d, d_j loaded at B_{j-1}
    early_j  = 1 if C_j - D_j < flip else 0                         the sampler

table is the band's frequency at each fine code, offset the transistor DCO's measured departure
from it, f_c the code nearest the integrator (gain = 1 but for the record run), delay the mmd's
delay from I to ckdiv by ratio pair, R_j the reference's rising edges (the bench's), flip the
sampler's flip point in ckdiv - ref_d. The reference count steps at the reference's fall,
R_j + T_REF / 2. The logic is a bit-true copy of belfry_logic's ckdiv domain (LogicTop), loaded
from the state row; it captures early_j at B_j and acts on it at C_{j+1}.

Before j = 0 the transistor deck holds the logic in reset, so ref_d_0 comes with code 0 and ratio
N_{-1} = 24; early_0, taken at the flip point, is the transistor's own (a tie the model cannot
decide).
"""
import numpy as np

from .logic import (DtcCode, GearRtl, LmsDtcRtl, Mash11, PhaseAlign, PiFilter, Detector, signed,
                    wrap)

T_REF = 10e-9
N_RESET = 24                    # the ratio while the logic is held in reset
BOUND = 1024                    # belfry_logic's lock_det bound (its default)
LOL_RUN = 200                   # LOL_RUN's reset value
SAT_ACQ = 32


class DtcCodeRtl:
    """rtl/dtc_code.sv: the two candidate codes (and whether either was clamped) registered on
    ckdiv's rising edge, copied to d_lo and d_hi on the falling edge; d is d_lo while early_q
    (captured on that same edge) is high, else d_hi."""

    def __init__(self):
        self.core = DtcCode()
        self.reset()

    def reset(self):
        self.code_q = self.code_lo_q = self.clamped = self.d_lo = self.d_hi = 0

    def clock_rise(self, e, offset, g, trim_lo=0, trim_hi=0):
        c = self.core.code(e, offset, g)
        hi, lo = c + wrap(trim_hi, 10), c + wrap(trim_lo, 10)
        self.code_q, self.code_lo_q = DtcCode._clamp(hi), DtcCode._clamp(lo)
        self.clamped = int(not 0 <= hi <= 1023 or not 0 <= lo <= 1023)

    def clock_fall(self):
        self.d_lo, self.d_hi = self.code_lo_q, self.code_q

    def d(self, early_q):
        return self.d_lo if early_q else self.d_hi


def dtc_code_of(state):
    """The DTC code that a state row's registers put out."""
    return state["u_dtc.d_lo"] if state["early_q"] else state["u_dtc.d_hi"]


class LockDetRtl:
    """rtl/lock_det.sv: lock at the end of a good 64-cycle window if over it and the three good
    windows before it (the others left out) the LMS's asked updates (lms_dir, counted an edge
    late) balance within NET_MAX."""
    NET_MAX = 48

    def __init__(self, bound=BOUND, sat_acq=SAT_ACQ):
        self.bound, self.sat_acq = bound, sat_acq
        self.n64 = self.sum64 = self.run_len = self.bad = self.s_last = 0
        self.n4k = self.sum4k = self.run_trk = self.n_sat = self.locked = self.lol = 0
        self.lol_sat = self.n_good = self.net64 = self.dir_q = 0
        self.net_g0 = self.net_g1 = self.net_g2 = 0

    def clock(self, run, sat_run, s, slip, saturated, run_bound=LOL_RUN, lms_dir=0):
        sum64_n = signed(self.sum64 + s, 8)
        net64_n = signed(self.net64 + self.dir_q, 8)
        net_n = signed(self.net_g0 + self.net_g1 + self.net_g2 + net64_n, 10)
        same = s == self.s_last
        run_n = self.run_len + 1 if same and self.run_len != 13 else self.run_len if same else 0
        run_trk_n = (self.run_trk + 1 if self.run_trk != 255 else 255) if same else 1
        sum4k_n = signed(self.sum4k + s, 14)
        new = {"dir_q": lms_dir}
        if sat_run and not self.locked:
            new["n_sat"] = (self.n_sat if self.n_sat == self.sat_acq else self.n_sat + 1) \
                if saturated else 0
            if saturated and self.n_sat == self.sat_acq - 1:
                new["lol_sat"] = 1
        if run:
            new.update(s_last=s, run_len=run_n)
            if not self.locked:
                new["n64"] = wrap(self.n64 + 1, 6)
                if self.n64 == 63:
                    good = not self.bad and not slip and run_n <= 11 and -16 <= sum64_n <= 16
                    if good:
                        if self.n_good == 3 and -self.NET_MAX <= net_n <= self.NET_MAX:
                            new["locked"] = 1
                        new.update(n_good=min(self.n_good + 1, 3), net_g0=net64_n,
                                   net_g1=self.net_g0, net_g2=self.net_g1)
                    new.update(sum64=0, bad=0, net64=0)
                else:
                    new.update(sum64=sum64_n, bad=int(self.bad or slip or run_n > 11),
                               net64=net64_n)
            else:
                new["run_trk"] = run_trk_n
                if run_bound and run_trk_n >= run_bound:
                    new["lol"] = 1
                new["n4k"] = wrap(self.n4k + 1, 12)
                if self.n4k == 4095:
                    if abs(sum4k_n) > self.bound:
                        new["lol"] = 1
                    new["sum4k"] = 0
                else:
                    new["sum4k"] = sum4k_n
                if slip:
                    new["lol"] = 1
                if saturated:
                    new["lol_sat"] = 1
        self.__dict__.update(new)


class LmsCalRtl(LmsDtcRtl):
    """rtl/lms_dtc.sv with its calibration check and its gear: g's update stops at G_CAP (511.5
    codes, the most that spans two periods of I in 1023 codes); while adapting, a cycle is bad
    when a code was clamped or g sits at 0 or the cap, and over BAD_MAX bad cycles in a window of
    256 set cal_fail, which freezes g until the next load or hop. While 'fast' the step is at
    least MU_FAST; dir() is the update asked for on an edge (lock_det's lms_dir)."""
    G_CAP = 1023 << 15
    BAD_MAX = 32
    MU_FAST = 4096

    def reset(self):
        super().reset()
        self.n_win = self.n_bad = self.cal_fail = 0

    def dir(self, run, s, load=0, hop=0):
        """The module's 'dir' with these inputs and the registers as they are."""
        if not run or self.cal_fail or load or hop or self.busy or s == 0 or self.e_d == 0:
            return 0
        return -1 if (s > 0) == (self.e_d > 0) else 1

    def clock(self, run, s, e, mu, load, g_load, hop, frac_old, frac_new, clamped=0, fast=0):
        g, idle = self.g, not (load or hop or self.busy)
        asked = self.dir(run, s, load, hop)
        super().clock(False, s, e, mu, load, g_load, hop, frac_old, frac_new)
        if load or hop:
            self.n_win = self.n_bad = self.cal_fail = 0
        if not (idle and run and not self.cal_fail):
            return
        bad = int(bool(clamped) or g == 0 or g >= self.G_CAP)
        if self.n_win == 255:
            if self.n_bad + bad > self.BAD_MAX:
                self.cal_fail = 1
            self.n_bad = 0
        else:
            self.n_bad += bad
        self.n_win = wrap(self.n_win + 1, 8)
        mu = wrap(mu, 16)
        step = self.MU_FAST if fast and mu < self.MU_FAST else mu
        if asked < 0:
            self.g = g - step if g > step else 0
        elif asked > 0:
            if g < self.G_CAP - step:
                self.g = g + step
            elif g < self.G_CAP:
                self.g = self.G_CAP


# state row names (hierarchical inside belfry_logic) -> (part, attribute, signed width or 0)
STATE_MAP = {
    "early_q": ("top", "early_q", 0),
    "cq_s1": ("top", "cq_s1", 0), "cq_s2": ("top", "cq_s2", 0), "cq_s3": ("top", "cq_s3", 0),
    "cfg_ack": ("top", "cfg_ack", 0), "kp_acq": ("top", "kp_acq", 0),
    "ki_acq": ("top", "ki_acq", 0), "kp_trk": ("top", "kp_trk", 0), "ki_trk": ("top", "ki_trk", 0),
    "kp_fix": ("top", "kp_fix", 0), "ki_fix": ("top", "ki_fix", 0), "mu": ("top", "mu", 0),
    "ovr_div": ("top", "ovr_div", 0), "dtc_gain": ("top", "dtc_gain", 0),
    "lol_run": ("top", "lol_run", 0),
    "u_regs.cfg_req": ("regs", "cfg_req", 0), "u_regs.cfg_index": ("regs", "cfg_index", 0),
    "u_regs.cfg_data": ("regs", "cfg_data", 0),
    "rq_s1": ("top", "rq_s1", 0), "rq_s2": ("top", "rq_s2", 0), "rq_s3": ("top", "rq_s3", 0),
    "have_f": ("top", "have_f", 0), "pend": ("top", "pend", 0), "lms_hop": ("top", "lms_hop", 0),
    "lms_first": ("top", "lms_first", 0), "hop_ack": ("top", "hop_ack", 0),
    "frac_div": ("top", "frac_div", 0), "frac_prev": ("top", "frac_prev", 0),
    "g_codes": ("top", "g_codes", 0), "w_codes": ("top", "w_codes", 0),
    "pre_periods": ("top", "pre_periods", 0), "pre_trim": ("top", "pre_trim", 0),
    "u_regs.fixed_mode": ("regs", "fixed_mode", 0),
    "u_seq.hop_req": ("regs", "hop_req", 0),
    "u_pi.live": ("pi", "live", 0), "u_pi.acc_q": ("pi", "acc", 0),
    "u_pi.word_q": ("pi", "word", 0), "u_pi.f_q": ("pi", "f", 0), "u_pi.b1": ("pi", "b1", 0),
    "u_pi.b2": ("pi", "b2", 0),
    "u_pi.d2_q": ("pi", "d2_q", 0), "u_pi.saturated": ("pi", "saturated", 0),
    "u_mash.a1": ("mash", "a1", 0), "u_mash.a2": ("mash", "a2", 0),
    "u_mash.c2_q": ("mash", "c2_q", 0),
    "u_mash.y": ("mash", "y", 3), "u_mash.e": ("mash", "e", 17),
    "u_mash.y_ahead": ("mash", "y_ahead", 3), "u_mash.e_ahead": ("mash", "e_ahead", 17),
    "u_det.n_ref": ("det", "n_ref", 0), "u_det.g_ref": ("det", "g_ref", 0),
    "u_det.g_s1": ("det", "g_s1", 0), "u_det.g_s2": ("det", "g_s2", 0),
    "u_det.n_div": ("det", "n_div", 0), "u_det.dn": ("det", "dn", 0),
    "u_det.dn_prev": ("det", "dn_prev", 0), "u_det.dn_rel": ("det", "dn_rel_q", 8),
    "u_det.active": ("det", "active", 0), "u_det.cnt_mode": ("det", "cnt_mode", 0),
    "u_det.cnt_up": ("det", "cnt_up", 0), "u_det.slip": ("det", "slip", 0),
    "u_align.state": ("pa", "state", 0), "u_align.n": ("pa", "n", 0),
    "u_align.taken": ("pa", "taken", 0), "u_align.first": ("pa", "first", 0),
    "u_align.walked": ("pa", "walked", 0), "u_align.last_c": ("pa", "last_c", 0),
    "u_align.lo_q": ("pa", "lo_q", 0), "u_align.hi_q": ("pa", "hi_q", 0),
    "u_align.t_prev": ("pa", "t_prev", 0), "u_align.tau": ("pa", "tau", 0),
    "u_align.e_prev": ("pa", "e_prev", 0), "u_align.hist": ("pa", "hist", 0),
    "u_align.n1": ("pa", "n1", 0), "u_align.held": ("pa", "held", 0),
    "u_align.step": ("pa", "step", 3), "u_align.acq": ("pa", "acq", 0),
    "u_align.integrate": ("pa", "integrate", 0), "u_align.start": ("pa", "start", 0),
    "u_align.ki_shift": ("pa", "ki_shift", 0),
    "u_dtc.code_q": ("dtc", "code_q", 0), "u_dtc.code_lo_q": ("dtc", "code_lo_q", 0),
    "u_dtc.d_lo": ("dtc", "d_lo", 0), "u_dtc.d_hi": ("dtc", "d_hi", 0),
    "u_dtc.clamped": ("dtc", "clamped", 0),
    "u_gear.fixed_s1": ("gear", "fixed_s1", 0), "u_gear.fixed_s": ("gear", "fixed_s", 0),
    "u_gear.tracking": ("gear", "tracking", 0), "u_gear.kp_set": ("gear", "kp_set", 0),
    "u_gear.ki_set": ("gear", "ki_set", 0),
    "u_lock.n64": ("lock", "n64", 0), "u_lock.sum64": ("lock", "sum64", 8),
    "u_lock.run_len": ("lock", "run_len", 0), "u_lock.bad": ("lock", "bad", 0),
    "u_lock.s_last": ("lock", "s_last", 2), "u_lock.n4k": ("lock", "n4k", 0),
    "u_lock.sum4k": ("lock", "sum4k", 14), "u_lock.run_trk": ("lock", "run_trk", 0),
    "u_lock.n_sat": ("lock", "n_sat", 0),
    "u_lock.n_good": ("lock", "n_good", 0), "u_lock.net_g0": ("lock", "net_g0", 8),
    "u_lock.net_g1": ("lock", "net_g1", 8), "u_lock.net_g2": ("lock", "net_g2", 8),
    "u_lock.net64": ("lock", "net64", 8), "u_lock.dir_q": ("lock", "dir_q", 2),
    "u_lock.locked": ("lock", "locked", 0), "u_lock.lol": ("lock", "lol", 0),
    "u_lock.lol_sat": ("lock", "lol_sat", 0),
    "u_lms.g": ("lms", "g", 0), "u_lms.e_d": ("lms", "e_d", 17), "u_lms.pr": ("lms", "pr", 0),
    "u_lms.den": ("lms", "den", 0), "u_lms.cnt": ("lms", "cnt", 0), "u_lms.mul": ("lms", "mul", 0),
    "u_lms.busy": ("lms", "busy", 0), "u_lms.n_win": ("lms", "n_win", 0),
    "u_lms.n_bad": ("lms", "n_bad", 0), "u_lms.cal_fail": ("lms", "cal_fail", 0),
}


# the register words that cross to ckdiv, by their transfer index
WORDS = ("kp_acq", "ki_acq", "kp_trk", "ki_trk", "kp_fix", "ki_fix", "mu", "ovr_div", "dtc_gain",
         "lol_run")


class Registers:
    """A plain holder for the top's own flops and the ckref side's quasi-static registers."""


class LogicTop:
    """belfry_logic's ckdiv domain, loaded from a state row, clocked by ckdiv's and ckref's edges.
    The ckref side (regs, seq) holds still over ten cycles: its registers are read from the row."""

    def __init__(self, state, dtc_offset, bound=BOUND):
        self.dtc_offset = dtc_offset
        self.top, self.regs = Registers(), Registers()
        self.pi, self.mash, self.det = PiFilter(), Mash11(), Detector()
        self.pa, self.dtc, self.gear = PhaseAlign(), DtcCodeRtl(), GearRtl()
        self.lock, self.lms = LockDetRtl(bound), LmsCalRtl()
        missing = [name for name in STATE_MAP if name not in state]
        if missing:
            raise ValueError("state row without " + ", ".join(missing[:6])
                             + (" ..." if len(missing) > 6 else ""))
        for name, (part, attr, width) in STATE_MAP.items():
            value = int(state[name])
            setattr(getattr(self, part), attr, signed(value, width) if width else value)
        if not self.pi.live:
            raise ValueError("state row: the loop filter is still in reset (u_pi.live = 0)")
        if self.top.rq_s2 != self.top.rq_s3 or self.top.rq_s1 != self.regs.hop_req:
            raise ValueError("state row: a hop request is under way")
        self.det.g_seen = self.det.g_ref         # the count settled long before the row's edge
        self.det.pending = []

    # the overrides as the loop reads them, from its copy of OVR
    @property
    def open_loop(self):
        return (self.top.ovr_div >> 3) & 1

    @property
    def ovr_dtc(self):
        return (self.top.ovr_div >> 2) & 1

    @property
    def f(self):
        return self.pi.f

    @property
    def p(self):
        return wrap(8 + self.mash.y + self.pa.step, 4)

    @property
    def d(self):
        return self.dtc.d(self.top.early_q)

    def s(self):
        return self.det.s(self.top.early_q)

    def ref_fall(self, t):
        self.det.clock_ref_fall(t)

    def div_fall(self, early):
        self.top.early_q = int(early)
        self.dtc.clock_fall()

    def div_rise(self, t):
        top, pa = self.top, self.pa
        s = self.s()
        g = self.lms.g_out
        comb = pa.comb(top.early_q, self.mash.y_ahead, top.g_codes, top.w_codes, top.pre_trim)
        kp = self.gear.kp()
        ki = self.gear.ki(pa.ki_shift)
        if comb["slew"]:
            kp = (1 << 20) - 1 if (kp << 6) >> 20 else kp << 6
        ol, ovd = self.open_loop, self.ovr_dtc
        locked, slip, saturated = self.lock.locked, self.det.slip, self.pi.saturated
        clamped, words = self.dtc.clamped, dict((w, getattr(top, w)) for w in WORDS)
        e, e_ahead, y_ahead = self.mash.e, self.mash.e_ahead, self.mash.y_ahead
        start, settled, integrate = pa.start, pa.settled, pa.integrate

        # the top's own flops
        w_top = 1023 - wrap(((g << 1) + 255) >> 8, 10)
        pre = wrap(self.dtc_offset + 3 * top.frac_div, 20)
        pre_p = wrap((pre + 65535) >> 16, 3)
        pre_rem = wrap((pre_p << 16) - pre, 16)
        new_top = dict(g_codes=wrap(g >> 8, 10), pre_periods=pre_p,
                       pre_trim=wrap((pre_rem * (g >> 4)) >> 20, 10),
                       w_codes=0 if w_top < 0 else w_top if w_top < (g >> 8) else wrap(g >> 8, 10),
                       cq_s1=self.regs.cfg_req, cq_s2=top.cq_s1, cq_s3=top.cq_s2,
                       rq_s1=self.regs.hop_req, rq_s2=top.rq_s1, rq_s3=top.rq_s2,
                       lms_hop=0, lms_first=0)
        if top.pend and not top.lms_hop and not self.lms.busy:
            new_top.update(pend=0, hop_ack=top.rq_s3)
        if top.cq_s2 != top.cq_s3:
            index, data = self.regs.cfg_index, self.regs.cfg_data
            new_top["cfg_ack"] = top.cq_s2
            new_top[WORDS[min(index, 9)]] = wrap(data, 8) if index >= 9 else data

        lms_run = settled and not ol and not ovd
        lms_load, lms_hop = ovd or top.lms_first, top.lms_hop and not ovd
        lms_dir = self.lms.dir(lms_run, s, lms_load, lms_hop)
        self.pi.clock(s if (pa.acq and not ol) else 0, kp, ki)
        self.lock.clock(settled and not ol, integrate and not ol, s, slip, saturated,
                        words["lol_run"], lms_dir)
        self.gear.clock(self.regs.fixed_mode, locked, words["kp_acq"], words["ki_acq"],
                        words["kp_trk"], words["ki_trk"], words["kp_fix"], words["ki_fix"])
        self.dtc.clock_rise(e_ahead, self.dtc_offset, g, comb["trim_lo"], comb["trim_hi"])
        self.mash.clock(top.frac_div)
        self.det.clock_div_rise(top.early_q, start, t)
        pa.clock(top.early_q, y_ahead, top.g_codes, top.w_codes, top.pre_periods, top.pre_trim)
        self.lms.clock(lms_run, s, e, words["mu"], lms_load, words["dtc_gain"], lms_hop,
                       top.frac_prev, top.frac_div, clamped, fast=not locked)
        top.__dict__.update(new_top)


def read_rows(path):
    """Every row of a state log as ({name: value}, t_s). A row that does not match the header, a
    value that is not a whole number or a log without rows is refused."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    names, rows = None, []
    for line in lines:
        if line.startswith("#"):
            names = line[1:].split()
            if names[:1] != ["t_fs"]:
                raise ValueError(f"{path}: the header does not start with t_fs")
        elif line.strip():
            values = line.split()
            if names is None or len(values) != len(names):
                raise ValueError(f"{path}: {len(values)} values under {len(names or [])} names")
            try:
                whole = [int(float(values[0]))] + [int(v) for v in values[1:]]
            except ValueError as exc:
                raise ValueError(f"{path}: {exc}") from None
            rows.append((dict(zip(names[1:], whole[1:])), whole[0] * 1e-15))
    if not rows:
        raise ValueError(f"{path}: no row")
    return rows


def read_state(path):
    """The last row of a state log and its time (s)."""
    return read_rows(path)[-1]


def write_state(path, state, t_s=0.0):
    names = list(state)
    with open(path, "w") as out:
        out.write("# t_fs " + " ".join(names) + "\n")
        out.write(" ".join([str(round(t_s * 1e15))] + [str(int(state[n])) for n in names]) + "\n")


def frequency(setup, code):
    table = setup["fine_table_hz"]
    centre = setup.get("centre_code", 32)
    gain = setup.get("gain", 1.0)
    return table[centre] + gain * (table[code] - table[centre]) + setup.get("offset_hz", 0.0)


def pair_delay(setup, n_prev, n):
    try:
        return setup["pair_delays_s"][(n_prev, n)]
    except KeyError:
        raise ValueError(f"no ratio-pair delay for ({n_prev}, {n})") from None


def run(state, setup, ref_edges, early_0):
    """One run from the state row (after ckdiv's rising edge C_0 = setup['t_div0_s']) with the
    reference's rising edges ref_edges (R_0, R_1, ...). Returns one entry a reference edge:
    times of ref_d and ckdiv, ckdiv - ref_d, early, and the fine code, ratio and DTC code the
    logic set for it."""
    logic = LogicTop(state, setup["dtc_offset"], setup.get("bound", BOUND))
    table = setup["fine_table_hz"]
    if len(table) != 64:
        raise ValueError(f"fine table of {len(table)} codes, not 64")
    flip = setup["flip_s"]
    c_j = setup["t_div0_s"]
    n_prev2, n_prev = N_RESET, N_RESET
    i_j = c_j - pair_delay(setup, n_prev2, n_prev)
    code = 0                             # the DTC's code at R_0: the logic was in reset
    rows = {k: [] for k in ("t_refd", "t_ckdiv", "err", "early", "f", "n", "d")}
    for j, r_j in enumerate(ref_edges):
        f_j, n_j = logic.f, 16 + logic.p
        period_i = 2 / frequency(setup, f_j)
        i_next = i_j + n_j * period_i
        c_next = i_next + pair_delay(setup, n_prev, n_j)
        d_j = r_j + setup["dtc_delay0_s"] + setup["dtc_lsb_s"] * code
        err = c_j - d_j
        early = int(early_0) if j == 0 else int(err < flip)
        for key, value in zip(rows, (d_j, c_j, err, early, f_j, n_j, code)):
            rows[key].append(value)
        logic.ref_fall(r_j + T_REF / 2)
        logic.div_fall(early)
        code = logic.d
        logic.div_rise(c_next)
        i_j, c_j, n_prev = i_next, c_next, n_j
    return {k: np.array(v) for k, v in rows.items()}


def step_pair(state, setup, ref_plus, ref_minus, early_0):
    """The two runs of the steps +D and -D and their difference of ckdiv - ref_d."""
    plus = run(state, setup, ref_plus, early_0)
    minus = run(state, setup, ref_minus, early_0)
    return plus, minus, plus["err"] - minus["err"]
