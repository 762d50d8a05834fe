"""The loop's logic, bit-true, one class a module.

Part 1 copies rtl/*.sv register for register: each class keeps the module's registers as
attributes and has clock(...) for the edge that the module's always_ff uses; the inputs are the
values just before the edge (what the flops sample), the combinational outputs are methods. The
copies are checked against the RTL on shared vectors (tests/cases/model_vectors/, tests/unit/
test_model_rtl.py).

Part 1 also holds bit-true copies of gear and lms_dtc (GearRtl, LmsDtcRtl), checked the same way,
not yet wired into the model's top.

Part 2 holds the rules that model/top.py runs for the modules around belfry_cosim (gear, lock_det,
lms_dtc, band_search, seq; rtl/ has them now in belfry_logic): the architecture's rules (section 4,
DR-05, DR-06, DR-10 and the second review's cases 2 and 4), until each is replaced by its copy.
"""
from dataclasses import dataclass, field


def wrap(value, bits):
    """value modulo 2^bits, unsigned."""
    return value & ((1 << bits) - 1)


def _div(a, b):
    """SystemVerilog's integer division: the quotient truncated toward zero."""
    q = abs(a) // abs(b)
    return q if (a >= 0) == (b >= 0) else -q


def signed(value, bits):
    """The two's complement reading of the low `bits` bits of value."""
    value = wrap(value, bits)
    return value - (1 << bits) if value >> (bits - 1) else value


# ------------------------------------------------------------------------------------------------
# Part 1: copies of rtl/
# ------------------------------------------------------------------------------------------------

class Mash11:
    """rtl/mash11.sv, one division ahead (RV-15): the accumulators register y_ahead (the ratio of
    the cycle the next edge opens) and e_ahead (the residue of the edge after next); y and e are
    those one edge later: y = c1 + c2 - c2(z^-1) for the cycle this edge opens, e = a2(z^-1) - a2
    the residue of the next rising edge (periods of I, s1.W)."""

    def __init__(self, width=16):
        self.w = width
        self.reset()

    def reset(self):
        self.a1 = self.a2 = self.c2_q = 0
        self.y_ahead = self.e_ahead = 0
        self.y = 0            # N = 24 + y for the cycle the edge opens
        self.e = 0            # residue of the next rising edge, e / 2^W periods of I

    def clock(self, frac):
        w, mask = self.w, (1 << self.w) - 1
        s1 = self.a1 + wrap(frac, w)
        s2 = self.a2 + (s1 & mask)
        self.y, self.e = self.y_ahead, self.e_ahead
        self.y_ahead = (s1 >> w) + (s2 >> w) - self.c2_q
        self.e_ahead = self.a2 - (s2 & mask)
        self.a1, self.a2, self.c2_q = s1 & mask, s2 & mask, s2 >> w


class PiFilter:
    """rtl/pi_filter.sv: acc += Ki s, word = acc + Kp s (IW.FW, clamped), f = int(word) + MASH 1-1
    of frac(word)."""

    def __init__(self, iw=6, fw=14, preset=0):
        self.iw, self.fw, self.ww = iw, fw, iw + fw
        self.top = (1 << self.ww) - 1
        self.reset(preset)

    def reset(self, preset):
        self.acc = self.word = wrap(preset, self.ww)
        self.f = self.word >> self.fw
        self.b1 = self.b2 = self.d2_q = 0
        self.saturated = 0

    def _clamp(self, v):
        return 0 if v < 0 else self.top if v > self.top else v

    def clock(self, s, kp, ki):
        kp, ki = wrap(kp, self.ww), wrap(ki, self.ww)
        acc_raw = self.acc + ki if s == 1 else self.acc - ki if s == -1 else self.acc
        acc_cl = self._clamp(acc_raw)
        word_raw = acc_cl + kp if s == 1 else acc_cl - kp if s == -1 else acc_cl
        word_cl = self._clamp(word_raw)
        fmask = (1 << self.fw) - 1
        t1 = self.b1 + (word_cl & fmask)
        t2 = self.b2 + (t1 & fmask)
        y_sd = (t1 >> self.fw) + (t2 >> self.fw) - self.d2_q
        f_raw = (word_cl >> self.fw) + y_sd
        self.acc, self.word = acc_cl, word_cl
        self.b1, self.b2, self.d2_q = t1 & fmask, t2 & fmask, t2 >> self.fw
        self.saturated = int(acc_raw != acc_cl or word_raw != word_cl)
        self.f = 0 if f_raw < 0 else (1 << self.iw) - 1 if f_raw > (1 << self.iw) - 1 else f_raw


def gray(n, bits):
    n = wrap(n, bits)
    return n ^ (n >> 1)


def gray_to_binary(g, bits):
    n = 0
    for i in range(bits):
        n |= (bin(g >> i).count("1") & 1) << i
    return n


class Detector:
    """rtl/detector.sv: s from early, or from the cycle-count difference after a slip (DR-02,
    DR-07, second review case 3); dn_rel saturates at +-(2^(CW-1) - 1) (RV-06). n_ref counts
    ckref's falling edges; its Gray code reaches the synchroniser t_settle after the edge (the
    RTL's modelled clock-to-q, RV-07), then crosses to ckdiv through two flops. Times in s."""

    def __init__(self, cw=8, t_settle=500e-12):
        self.cw, self.t_settle = cw, t_settle
        self.dmax = (1 << (cw - 1)) - 1
        self.reset_ref()
        self.reset_div()
        self.g_seen = 0
        self.pending = []                 # (time the synchroniser sees it, Gray count)

    def reset_ref(self, t=None):
        if t is not None and self.g_ref != 0:
            self.pending.append((t + self.t_settle, 0))
        self.n_ref = self.g_ref = 0

    def reset_div(self):
        self.g_s1 = self.g_s2 = self.n_div = self.dn = self.dn_rel_q = self.dn_prev = 0
        self.active = self.cnt_mode = self.cnt_up = self.slip = 0

    def clock_ref_fall(self, t=0.0):
        self.n_ref = wrap(self.n_ref + 1, self.cw)
        self.g_ref = gray(self.n_ref, self.cw)
        self.pending.append((t + self.t_settle, self.g_ref))

    def seen(self, t):
        while self.pending and self.pending[0][0] <= t:
            self.g_seen = self.pending.pop(0)[1]
        return self.g_seen

    def dn_rel(self):
        return self.dn_rel_q

    def s(self, early_q):
        rel = self.dn_rel_q
        if self.active and rel != 0:
            return 1 if rel > 0 else -1
        if self.active and self.cnt_mode and early_q != self.cnt_up:
            return 1 if self.cnt_up else -1
        return 1 if early_q else -1

    def clock_div_rise(self, early_q, start, t=0.0):
        cw = self.cw
        rel = self.dn_rel_q
        n_ref_s = gray_to_binary(self.g_s2, cw)
        dstep = signed(self.n_div - n_ref_s - self.dn, cw)
        new = dict(g_s1=self.seen(t), g_s2=self.g_s1, n_div=wrap(self.n_div + 1, cw),
                   dn=wrap(self.n_div - n_ref_s, cw), dn_prev=self.dn,
                   slip=int(self.active and self.dn != self.dn_prev))
        if start:
            new.update(active=1, dn_rel_q=dstep, cnt_mode=0)
        elif self.active:
            dsum = rel + dstep
            new["dn_rel_q"] = max(-self.dmax, min(self.dmax, dsum))
            if rel != 0:
                new.update(cnt_mode=1, cnt_up=int(rel > 0))
            elif self.cnt_mode and early_q == self.cnt_up:
                new.update(cnt_mode=0)
        self.__dict__.update(new)


class PhaseAlign:
    """rtl/phase_align.sv: ref_d's phase searched as whole divider steps plus a DTC trim (RV-12).

    S_PRE takes pre_periods steps of +1 (two at a time where y_next <= 0) that undo the reset's
    shift, with the trim at pre_trim; S_SEARCH searches the trim (tau from g/4, halved at each
    reversal of early), a trial at an end of the window 0..w that still finds the target past it
    carrying a divider step of +-1 with the trim -+ g; S_TRACK follows ckdiv by tau codes a
    decision while the gear brings tau and Ki's octaves (ki_shift) down; S_ACQ ('settled') holds
    the trim frozen, inside the window w as the LMS moves g, and takes Ki's last octaves off
    every four edges. Steps keep y_next + step in
    -1..2 (RV-05). With a short window (w + 2 tf < g) the search leaves the trim at an end once
    tau < g/8, and tracking takes no carry: while the target is past the held end, 'slew' raises
    the filter's Kp by 2^kb. The trims are combinational (comb()), of the registers and this
    edge's inputs."""
    PRE, SEARCH, TRACK, ACQ = 0, 1, 2, 3

    def __init__(self, tf=6, ks0=6, tmax=24, kb=6):
        self.tf, self.ks0, self.tmax, self.kb = tf, ks0, tmax, kb
        self.reset()

    def reset(self):
        self.state = self.PRE
        self.n = self.taken = self.first = self.walked = self.last_c = 0
        self.lo_q = self.hi_q = self.t_prev = self.tau = self.e_prev = 0
        self.hist = 0x55
        self.n1 = self.held = self.step = self.acq = self.integrate = self.start = 0
        self.ki_shift = wrap(self.ks0, 3)

    @property
    def settled(self):
        return int(self.state == self.ACQ)

    def comb(self, early_q, y_next, g, w, pre_trim):
        """The module's always_comb: carries, the trial after them (t_w) and the two trims."""
        tf = self.tf
        t_cur = self.lo_q if early_q else self.hi_q
        ok_up, ok_dn = y_next <= 1, y_next >= 0
        up_req = dn_req = False
        if self.state in (self.SEARCH, self.TRACK) and not self.first:
            up_req = bool(early_q) and self.t_prev == 0 and ok_up
            dn_req = (not early_q) and self.t_prev == w and ok_dn
        short_w = w + 2 * tf < g
        gap = short_w and ((up_req and self.last_c == 2) or (dn_req and self.last_c == 1)
                           or (self.state == self.SEARCH and self.tau < (g >> 3)
                               and (up_req or dn_req)))
        pin = (short_w and self.state == self.TRACK and not self.first
               and ((bool(early_q) and self.t_prev == 0) or (not early_q and self.t_prev == w)))
        up, dn = up_req and not gap and not pin, dn_req and not gap and not pin
        t_s = t_cur + (g if up else 0) - (g if dn else 0)
        t_w = 0 if t_s < 0 else w if t_s > w else t_s
        wide = self.tau >= (g >> 2)
        if (up or dn) and self.state == self.SEARCH and wide:
            tau_use = (g >> 1) if self.walked else (g >> 3)
        else:
            tau_use = self.tau
        if self.state in (self.SEARCH, self.TRACK):
            lo = t_w - tau_use if t_w > tau_use else 0
            hi = t_w + tau_use if t_w + tau_use < w else w
        elif self.state == self.PRE:
            lo = hi = w if pre_trim > w else pre_trim
        else:                               # frozen, kept inside the window that g leaves
            lo = hi = w if self.lo_q > w else self.lo_q
        return dict(up=up, dn=dn, gap=gap, slew=int(pin), t_w=t_w, wide=wide, ok_up=ok_up,
                    trim_lo=lo, trim_hi=hi)

    def trims(self, early_q, y_next, g, w, pre_trim):
        c = self.comb(early_q, y_next, g, w, pre_trim)
        return c["trim_lo"], c["trim_hi"]

    def _ones(self, k):
        return bin(self.hist & ((1 << k) - 1)).count("1")

    def clock(self, early_q, y_next, g, w, pre_periods, pre_trim):
        tf, c = self.tf, self.comb(early_q, y_next, g, w, pre_trim)
        up, dn, t_w = c["up"], c["dn"], c["t_w"]
        h4 = self.hist & 0xF
        ones2 = self._ones(4) == 2
        level8 = self.n1 == 8 and 3 <= self._ones(8) <= 5
        new = dict(start=0, step=0, lo_q=c["trim_lo"], hi_q=c["trim_hi"], t_prev=t_w,
                   e_prev=early_q, hist=wrap((self.hist << 1) | early_q, 8))
        if up:
            new["last_c"] = 1
        elif dn:
            new["last_c"] = 2
        elif (w >> 3) < t_w < w - (w >> 3):
            new["last_c"] = 0
        if self.tau != 1:
            new["n1"] = 0
        elif self.n1 != 8:
            new["n1"] = self.n1 + 1
        go_track = dict(tau=wrap(tf, 10), state=self.TRACK, acq=1, integrate=1, start=1)
        if self.state == self.PRE:
            new["n"] = wrap(self.n + 1, 6)
            if self.taken != pre_periods:
                if wrap(pre_periods - self.taken, 3) >= 2 and y_next <= 0:
                    new.update(step=2, taken=wrap(self.taken + 2, 3))
                elif c["ok_up"]:
                    new.update(step=1, taken=wrap(self.taken + 1, 3))
            else:
                new.update(state=self.SEARCH, first=1, n=0, tau=g >> 2)
        elif self.state in (self.SEARCH, self.TRACK):
            new["first"] = 0
            if up or dn:
                new["n"] = 0
            elif self.n != self.tmax:
                new["n"] = wrap(self.n + 1, 6)
            if up:
                new["step"] = 1
            if dn:
                new["step"] = -1
            if self.state == self.SEARCH:
                if c["gap"]:
                    new.update(go_track)
                elif (up or dn) and c["wide"]:
                    new.update(tau=(g >> 2) if self.walked else (g >> 3), walked=1)
                elif up or dn:
                    pass
                elif (self.first or early_q == self.e_prev) and self.n != self.tmax:
                    pass
                elif (self.tau >> 1) > 2 * tf:
                    new["tau"] = self.tau >> 1
                else:
                    new.update(go_track)
            elif self.tau == 0:
                new["state"] = self.ACQ
            elif h4 in (0, 0xF):
                if self.tau < tf:
                    new["tau"] = min(tf, wrap((self.tau << 1) | 1, 10))
                elif self.ki_shift != wrap(self.ks0, 3):
                    new["ki_shift"] = wrap(self.ki_shift + 1, 3)
                new["held"] = 0
            elif self.held != 3:
                new["held"] = self.held + 1
            elif ones2:
                new["held"] = 0
                if self.tau > 1:
                    new.update(tau=self.tau >> 1, ki_shift=max(self.ki_shift - 1, 0))
                elif self.ki_shift > 2:
                    new["ki_shift"] = self.ki_shift - 1
                elif level8:
                    new["tau"] = 0
        else:
            new["held"] = wrap(self.held + 1, 2)
            if self.held == 3 and self.ki_shift != 0:
                new["ki_shift"] = self.ki_shift - 1
        self.__dict__.update(new)


class DtcCode:
    """rtl/dtc_code.sv: code = round(g (e + offset)) from the residue one division ahead, plus the
    trim after the multiply, in two candidates clamped to 0..1023 and registered on ckdiv's rising
    edge (code_q with trim_hi, code_lo_q with trim_lo); d loads one of them on the falling edge:
    code_lo_q if sel (early of the reference edge before) else code_q (RV-15, DR-04)."""

    def __init__(self, ef=16, gf=8):
        self.ef, self.gf = ef, gf
        self.reset()

    def reset(self):
        self.d = self.code_q = self.code_lo_q = 0

    def code(self, e, offset, g):
        x = signed(e, self.ef + 1) + signed(offset, self.ef + 2)
        prod = x * wrap(g, self.gf + 10)
        return (prod + (1 << (self.ef + self.gf - 1))) >> (self.ef + self.gf)   # arithmetic

    @staticmethod
    def _clamp(c):
        return 0 if c < 0 else 1023 if c > 1023 else c

    def clock_rise(self, e, offset, g, trim_lo=0, trim_hi=0):
        c = self.code(e, offset, g)
        self.code_q = self._clamp(c + wrap(trim_hi, 10))
        self.code_lo_q = self._clamp(c + wrap(trim_lo, 10))

    def clock_fall(self, sel=0):
        self.d = self.code_lo_q if sel else self.code_q


class ResetSync:
    """rtl/reset_sync.sv: asserts at once, releases after two edges of the domain's clock."""

    def __init__(self):
        self.q1 = self.rst_n = 0

    def assert_(self):
        self.q1 = self.rst_n = 0

    def clock(self, rst_n_in):
        if not rst_n_in:
            self.assert_()
        else:
            self.q1, self.rst_n = 1, self.q1


class GearRtl:
    """rtl/gear.sv: the gain set registered on ckdiv (acquisition until 'locked', then tracking;
    'fixed', two flops from ckref, keeps the fixed set), Kp as set and Ki << ki_shift held at the
    6.14 word's top. The set's words are 16 bits."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.fixed_s1 = self.fixed_s = self.tracking = self.kp_set = self.ki_set = 0

    def clock(self, fixed, locked, kp_acq, ki_acq, kp_trk, ki_trk, kp_fix, ki_fix):
        if self.fixed_s:
            kp, ki = kp_fix, ki_fix
        elif locked:
            kp, ki = kp_trk, ki_trk
        else:
            kp, ki = kp_acq, ki_acq
        self.tracking = int(bool(locked) and not self.fixed_s)
        self.fixed_s1, self.fixed_s = int(fixed), self.fixed_s1
        self.kp_set, self.ki_set = wrap(kp, 16), wrap(ki, 16)

    def kp(self):
        return self.kp_set

    def ki(self, ki_shift):
        up = wrap(self.ki_set << wrap(ki_shift, 3), 23)
        return (1 << 20) - 1 if up >> 20 else up


class LmsDtcRtl:
    """rtl/lms_dtc.sv: sign-sign LMS of the DTC gain, g <- g - mu s sign(e_d) while 'run' (e_d: e
    one rising edge late, the residue that set the decision's code), g u10.16 inside, u10.8 out
    (rounded, saturating); 'load' sets g_load (u10.6); 'hop' scales g by N_old / N_new with a
    shift-and-add multiply (22 edges) and a restoring division (26 edges) on one 49-bit register,
    'busy' meanwhile."""
    GW = 26

    def __init__(self):
        self.reset()

    def reset(self):
        self.g = self.e_d = self.pr = self.cnt = self.mul = self.busy = 0
        self.den = 1

    def clock(self, run, s, e, mu, load, g_load, hop, frac_old, frac_new):
        gw, gmax = self.GW, (1 << self.GW) - 1
        pr = self.pr
        total = (pr >> 22) + (self.g if pr & 1 else 0)                  # sum, 27 bits
        diff = wrap((((pr >> 26) & ((1 << 22) - 1)) << 1 | (pr >> 25) & 1) - self.den, 24)
        borrow = diff >> 23
        new = dict(e_d=signed(e, 17))
        if load:
            new.update(g=wrap(g_load, 16) << 10, busy=0)
        elif hop:
            new.update(pr=24 * 65536 + wrap(frac_old, 16), den=24 * 65536 + wrap(frac_new, 16),
                       cnt=21, mul=1, busy=1)
        elif self.busy and self.mul:
            new.update(pr=(wrap(total, 27) << 21) | ((pr >> 1) & ((1 << 21) - 1)),
                       cnt=wrap(self.cnt - 1, 5))
            if self.cnt == 0:
                new.update(mul=0, cnt=gw - 1)
        elif self.busy:
            rem = ((pr >> 26) & ((1 << 21) - 1)) << 1 | (pr >> 25) & 1 if borrow \
                else diff & ((1 << 22) - 1)
            low = wrap((pr & ((1 << 25) - 1)) << 1 | (1 - borrow), 26)
            new.update(pr=(pr & (1 << 48)) | rem << 26 | low, cnt=wrap(self.cnt - 1, 5))
            if self.cnt == 0:
                new.update(busy=0, g=low)
        elif run and s != 0 and self.e_d != 0:
            mu = wrap(mu, 16)
            if (s > 0) == (self.e_d > 0):
                new["g"] = self.g - mu if self.g > mu else 0
            else:
                new["g"] = self.g + mu if self.g < gmax - mu else gmax
        self.__dict__.update(new)

    @property
    def g_out(self):
        r = self.g + 128
        return (1 << 18) - 1 if r >> self.GW else (r >> 8) & ((1 << 18) - 1)


@dataclass
class CosimParams:
    """belfry_cosim's parameters (the register overrides until regs exists)."""
    band: int = 32
    fine: int = 32
    frac: int = 26214
    kp: int = 9830
    ki: int = 617
    dtc_gain: int = 87432
    dtc_offset: int = 65536


class Cosim:
    """rtl/belfry_cosim.sv: the modules wired as the co-simulated top wires them.

    div_rise(t) / div_fall(early) / ref_fall(t) are ckdiv's and ckref's edges (t in s, for the
    detector's modelled settling); set_reset(rst_n, t) is the asynchronous reset input. Outputs:
    c, f, p (N = 16 + p), d."""

    def __init__(self, prm: CosimParams):
        self.prm = prm
        self.rs_div, self.rs_ref = ResetSync(), ResetSync()
        self.pa, self.det = PhaseAlign(), Detector()
        self.pi = PiFilter(preset=wrap(prm.fine, 6) << 14)
        self.mash, self.dtc = Mash11(), DtcCode()
        self.early_q = 0
        self.rst_n = 0

    # asynchronous reset: every register of both domains back to its reset value
    def set_reset(self, rst_n, t=None):
        self.rst_n = rst_n
        if not rst_n:
            self.rs_div.assert_()
            self.rs_ref.assert_()
            self._reset_div()
            self.det.reset_ref(t)

    def _reset_div(self):
        self.pa.reset()
        self.det.reset_div()
        self.pi.reset(wrap(self.prm.fine, 6) << 14)
        self.mash.reset()
        self.dtc.reset()
        self.early_q = 0

    def s(self):
        return self.det.s(self.early_q)

    @property
    def p(self):
        return wrap(8 + self.mash.y + self.pa.step, 4)

    @property
    def n_div(self):
        return 16 + self.p

    @property
    def f(self):
        return self.pi.f

    @property
    def d(self):
        return self.dtc.d

    def align_inputs(self):
        """phase_align's constant inputs as belfry_cosim computes them from its parameters: g
        (codes a period), the trim's window w, and the reset's shift undone (PRE_P steps, PRE_T
        codes), in the RTL's integer arithmetic (all terms positive at the channels)."""
        prm = self.prm
        pre = prm.dtc_offset + 3 * prm.frac
        pre_p = _div(pre + 65535, 65536)
        pre_t = _div((pre_p * 65536 - pre) * _div(prm.dtc_gain, 16), 65536 * 16)
        w_top = 1023 - _div(2 * prm.dtc_gain + 255, 256)
        w_trim = min(w_top, _div(prm.dtc_gain, 256))
        return (wrap(_div(prm.dtc_gain, 256), 10), wrap(w_trim, 10), wrap(pre_p, 3),
                wrap(pre_t, 10))

    def gains(self):
        """pi_filter's kp and ki: KP as set, 20'(KI) << ki_shift (belfry_cosim keeps the low 20
        bits)."""
        return wrap(self.prm.kp, 20), wrap(wrap(self.prm.ki, 20) << self.pa.ki_shift, 20)

    def div_rise(self, t=0.0):
        was = self.rs_div.rst_n
        self.rs_div.clock(self.rst_n)
        if not was:                   # registers of the domain held in reset at this edge
            return
        s = self.s()
        g_codes, w_codes, pre_p, pre_t = self.align_inputs()
        kp, ki = self.gains()
        pa_start, early_q, y_ahead, e_ahead = self.pa.start, self.early_q, self.mash.y_ahead, self.mash.e_ahead
        pa_c = self.pa.comb(early_q, y_ahead, g_codes, w_codes, pre_t)
        trim_lo, trim_hi = pa_c["trim_lo"], pa_c["trim_hi"]
        if pa_c["slew"]:              # Kp x 2^KB while the DCO's phase slews to the trim's end
            kp = min(kp << self.pa.kb, (1 << 20) - 1)
        self.pi.clock(s if self.pa.acq else 0, kp, ki)
        self.dtc.clock_rise(e_ahead, self.prm.dtc_offset, self.prm.dtc_gain, trim_lo, trim_hi)
        self.mash.clock(self.prm.frac)
        self.det.clock_div_rise(early_q, pa_start, t)
        self.pa.clock(early_q, y_ahead, g_codes, w_codes, pre_p, pre_t)

    def div_fall(self, early):
        if not self.rs_div.rst_n:
            return
        self.early_q = int(early)
        self.dtc.clock_fall(int(early))     # sel: early as the falling edge reads it

    def ref_rise(self):
        """ckref's rising edge: no register of the top uses it (the DTC does, outside)."""

    def sample(self, early):
        """The sampler's latch changed early (read at ckdiv's fall)."""

    def ref_fall(self, t=0.0):
        was = self.rs_ref.rst_n
        self.rs_ref.clock(self.rst_n)
        if was:
            self.det.clock_ref_fall(t)


# ------------------------------------------------------------------------------------------------
# Part 2: the architecture's rules that the model's top still runs
# ------------------------------------------------------------------------------------------------

@dataclass
class GainSet:
    kp: int          # 6.14 words, fine LSB per s
    ki: int


class Gear:
    """gear (architecture section 4): acquisition set, tracking set, the shift keeping acc; fixed
    mode keeps one set."""

    def __init__(self, acq: GainSet, track: GainSet, fixed: GainSet, mode="gear"):
        self.acq, self.track, self.fixed, self.mode = acq, track, fixed, mode
        self.tracking = False

    def gains(self):
        if self.mode == "fixed":
            return self.fixed
        return self.track if self.tracking else self.acq


class LockDet:
    """lock_det (architecture section 4, second review case 2, DR-06).

    Shift: over a 64-cycle window |sum s| <= 16, no slip, and no run of equal s longer than 12.
    Loss of lock in tracking: a slip, a saturated word, or |sum s| over 4096 cycles above bound."""

    def __init__(self, bound=4096, window=64, sum_max=16, run_max=12, long_window=4096):
        self.bound, self.window, self.sum_max, self.run_max = bound, window, sum_max, run_max
        self.long_window = long_window
        self.reset()

    def reset(self):
        self.n = self.sum = self.run = self.last = 0
        self.slip_seen = False
        self.long_n = self.long_sum = 0
        self.long_max = 0

    def clock_acquire(self, s, slip):
        """One cycle of acquisition; True when the window's end shows lock."""
        self.run = self.run + 1 if s == self.last else 1
        self.last = s
        self.sum += s
        self.n += 1
        self.slip_seen |= bool(slip)
        ok = None
        if self.run > self.run_max:
            self.slip_seen = True              # a long run spoils this window
        if self.n == self.window:
            ok = abs(self.sum) <= self.sum_max and not self.slip_seen
            self.n = self.sum = 0
            self.slip_seen = False
        return bool(ok)

    def clock_track(self, s, slip, saturated):
        """One cycle of tracking; True on loss of lock."""
        self.long_sum += s
        self.long_n += 1
        lost = bool(slip) or bool(saturated)
        if self.long_n == self.long_window:
            self.long_max = max(self.long_max, abs(self.long_sum))
            lost |= abs(self.long_sum) > self.bound
            self.long_n = self.long_sum = 0
        return lost


class LmsDtc:
    """lms_dtc (architecture section 4): sign-sign LMS of the DTC gain, g in 10.8 codes a period.

    The decision s_k is taken on the reference edge that d(e_{k-1}) delayed; a gain too small
    leaves ref_d early when e > 0, ckdiv late, s = -1: so g moves by -mu s sign(e) (the
    architecture's g += mu s sign(e) with s read as ckdiv late)."""

    def __init__(self, g, mu=1):
        self.g, self.mu = g, mu

    def clock(self, s, e_used):
        if e_used > 0:
            self.g -= self.mu * s
        elif e_used < 0:
            self.g += self.mu * s
        self.g = max(0, min(self.g, (1 << 18) - 1))

    def hop(self, f_old, f_new):
        """DR-10: on a hop g is preset to g f_old / f_new (the period of I scales)."""
        self.g = int(round(self.g * f_old / f_new))


@dataclass
class BandSearchRule:
    """band_search (architecture section 4, DR-05), the algorithm of rtl/band_search.sv: N held at 24,
    the fine word at 32, the counter counting f_DCO/4. Bits 5..2 binary over windows of 12, 20, 40
    and 80 reference cycles, a bit kept while the count is at least the target less half a band step
    (h_hz); then the band with bit 1 set is counted over 160 cycles and c moves by round((count -
    target) / S) bands (s_hz a band step near the channels); that band is counted over 160 cycles
    again and the count presets the fine word: 32 + (count - target) kf, kf fine codes a count.
    h_hz, s_hz and kf are the corner's (the model sets them from the measured band table and fine
    LSB)."""
    s_hz: float = 10e6
    h_hz: float = 5e6
    kf: float = 7.0
    binary_windows: tuple = (12, 20, 40, 80)
    window: int = 160
    fine_search: int = 32
    cycles: int = 499                # 3 before the first window, 4 after each (the RTL's count)


@dataclass
class SeqRule:
    """seq (architecture section 4; second review case 4): on a saturated fine word in tracking
    run the full band search, never band +-1; the lock-in's saturated cycles are no band change.
    As rtl/lock_det.sv's lol_sat: before lock, saturation_cycles in a row once the filter
    integrates (SAT_ACQ); in tracking, any saturated cycle."""
    settle_cycles: int = 0
    saturation_cycles: int = 32     # SAT_ACQ: a word saturated this long before lock
    searches: list = field(default_factory=list)
