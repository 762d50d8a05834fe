"""The loop's logic as the model runs it.

BelfryLogic is rtl/belfry_logic.sv: the ckref domain (regs, seq, band_search, model.ckref) and
the ckdiv domain (model.cycles.LogicTop), wired as the RTL wires them, with the crossings between
them, the two resets of the ckdiv domain and the reference count's reset. Its parameters, and so
the register block's reset values, are belfry_logic's own, read from the RTL source; a testbench
top may set some (belfry_cosim does).

Top is the earlier top that the model's tracking runs still use: belfry_cosim's loop path
(model.logic.Cosim) with the architecture's gear, lock_det, lms_dtc and seq around it as rules
(model.logic part 2).

In Top, each ckdiv rising edge: the gear gives KP and KI (acquisition, tracking or fixed set), Ki raised by
phase_align's ki_shift and held at the 6.14 word's top (gear.sv); once the trim is frozen
(phase_align's settled), lock_det watches s (shift to tracking; loss of lock back to acquisition);
lms_dtc moves the DTC gain, only while locked (tracking), with the sign of the residue that set the
decision's DTC code; a fine word saturated for seq.saturation_cycles in a row once the filter
integrates (the lock-in included) before lock, or any saturated cycle in tracking, asks for a full
band search (lock_det's lol_sat; second review, case 4).
"""
from collections import deque

from .ckref import BandSearchRtl, RegsRtl, SeqRtl, channel_table, rtl_parameters
from .cycles import STATE_MAP, WORDS, LogicTop
from .logic import (Cosim, CosimParams, Gear, LmsDtc, LockDet, PhaseAlign, ResetSync, SeqRule,
                    wrap)

FRAC_RESET = 26214              # the hop receiver's frac at reset (channel 18)
PRESET_MID = 524288             # 32.0 in 6.14: the fine word with the band override alone
COPY_RESETS = ("KP_ACQ_RESET", "KI_ACQ_RESET", "KP_TRK_RESET", "KI_TRK_RESET", "KP_FIX_RESET",
               "KI_FIX_RESET", "MU_RESET", "OVR_RESET", "DTC_RESET", "LOL_RESET")


class Top(Cosim):
    def __init__(self, prm: CosimParams, gear: Gear, lock: LockDet, lms_mu=4, seq=None,
                 lms_on=True):
        super().__init__(prm)
        self.gear, self.lock = gear, lock
        self.lms = LmsDtc(prm.dtc_gain, lms_mu)
        self.lms_on = lms_on
        self.seq = seq or SeqRule()
        self.e_hist = deque(maxlen=2)
        self.events = []            # (kind, ckdiv edge index): shift, loss, search_request
        self.k = 0
        self.sat_run = 0
        self.search_request = False
        self.s_hist = []            # s as used at each rising edge once acquisition runs
        self.lock_in_done = False

    def div_rise(self, t=0.0):
        if not self.rs_div.rst_n:
            super().div_rise(t)
            return
        self.k += 1
        g = self.gear.gains()
        self.prm.kp, self.prm.ki = g.kp, g.ki
        s = self.s()
        slip = self.det.slip
        self.e_hist.append(self.mash.e)
        integrating = self.pa.state == PhaseAlign.ACQ
        if integrating:
            self.s_hist.append(s)
            if self.lms_on and self.gear.tracking and len(self.e_hist) == 2:
                self.lms.clock(s, self.e_hist[0])
                self.prm.dtc_gain = self.lms.g
            if not self.gear.tracking:
                if self.gear.mode == "gear" and self.lock.clock_acquire(s, slip):
                    self.gear.tracking = True
                    self.events.append(("shift", self.k))
            else:
                if self.lock.clock_track(s, slip, self.pi.saturated):
                    self.events.append(("loss", self.k))
                    self.gear.tracking = False
                    self.lock.n = self.lock.sum = 0
        # lol_sat: before lock, a word saturated saturation_cycles in a row once the filter
        # integrates (the lock-in's few saturated cycles are no band change); in tracking, any
        # saturated cycle; either asks seq for a full band search
        if self.pa.integrate:
            self.sat_run = self.sat_run + 1 if self.pi.saturated else 0
            tracking = integrating and self.gear.tracking
            if ((tracking and self.pi.saturated) or self.sat_run >= self.seq.saturation_cycles) \
                    and not self.search_request:
                self.search_request = True
                self.events.append(("search_request", self.k))
        super().div_rise(t)

    def gains(self):
        """gear.sv: Kp as set, Ki << ki_shift held at the 6.14 word's top."""
        up = wrap(self.prm.ki, 16) << self.pa.ki_shift
        return wrap(self.prm.kp, 16), (1 << 20) - 1 if up >> 20 else up


class CkrefSide:
    """What the ckdiv domain reads of the ckref domain: regs' outputs and seq's hop request."""

    def __init__(self, regs, seq):
        self._regs, self._seq = regs, seq

    def __getattr__(self, name):
        if name.startswith("_"):              # a copy asks before _regs exists
            raise AttributeError(name)
        return getattr(self._regs, name)

    @property
    def hop_req(self):
        return self._seq.hop_req


class BelfryLogic:
    """rtl/belfry_logic.sv. Edges: ref_rise(t, k) and ref_fall(t) of ckref (k the band counter's
    output at the rising edge), div_rise(t) and div_fall(early) of ckdiv, set_reset(rst_n, t);
    write(addr, value) queues a register write for the next ckref edge. Outputs: c, f, p (N =
    16 + p), d, cnt_en, lock."""

    def __init__(self, **overrides):
        self.params = rtl_parameters()
        unknown = [name for name in overrides if name not in self.params]
        if unknown:
            raise ValueError("belfry_logic has no parameter " + ", ".join(unknown))
        self.params.update(overrides)
        self.regs = RegsRtl(self.params)
        self.seq = SeqRtl(self.params, channel_table())
        self.search = BandSearchRtl(self.params)
        row = {name: 0 for name in STATE_MAP}
        row["u_pi.live"] = 1
        self.div = LogicTop(row, self.params["DTC_OFFSET"], self.params["BOUND"])
        self.div.regs = CkrefSide(self.regs, self.seq)
        self.rs_div, self.rs_loop, self.rs_ref = ResetSync(), ResetSync(), ResetSync()
        self.writes = []
        self.rst_n = 1
        self.set_reset(0)

    # resets
    def set_reset(self, rst_n, t=None):
        self.rst_n = int(rst_n)
        if rst_n:
            return
        self.regs.reset()
        self.seq.reset()
        self.search.reset()
        self.locked_s1 = self.locked_s = self.lol_s1 = self.lol_s = self.sat_s1 = self.sat_s = 0
        self.ack_s1 = self.ack_s = self.tracking_s1 = self.tracking_s = 0
        self.cack_s1 = self.cack_s = self.cal_s1 = self.cal_s = 0
        self.rs_div.assert_()
        top = self.div.top
        for name, (part, attr, _) in STATE_MAP.items():
            if part == "top":
                setattr(top, attr, 0)
        top.frac_div = top.frac_prev = FRAC_RESET

        # the ckdiv copies of the loop's words start at regs' reset values
        for word, name in zip(WORDS, COPY_RESETS):
            setattr(top, word, self.params[name])
        self.div.lms.reset()
        self._reset_loop(t)

    def _reset_loop(self, t=None):
        """rst_loop_n and rst_loop_ref_n asserted: the loop's ckdiv registers and the reference
        count held."""
        self.rs_loop.assert_()
        self.rs_ref.assert_()
        self.pi_live = 0
        self._reset_loop_div()
        self.div.det.reset_ref(t)

    # outputs
    @property
    def c(self):
        return self.regs.band_ovr if self.regs.ovr_band else self.search.c

    @property
    def preset(self):
        """The fine word's preset, from the ckdiv copy of OVR."""
        ovr = self.div.top.ovr_div
        if (ovr >> 1) & 1:
            return ((ovr >> 10) & 63) << 14
        return PRESET_MID if ovr & 1 else self.search.fine_preset

    @property
    def fine_status(self):
        """STATUS's fine code, from regs' own OVR."""
        if self.regs.ovr_fine:
            return self.regs.fine_ovr
        return 32 if self.regs.ovr_band else self.search.fine_preset >> 14

    @property
    def f(self):
        return self.div.pi.f if self.pi_live else self.preset >> 14

    @property
    def p(self):
        return self.div.p

    @property
    def n_div(self):
        return 16 + self.p

    @property
    def d(self):
        return self.div.d

    @property
    def cnt_en(self):
        return self.search.cnt_en

    @property
    def lock(self):
        return self.seq.lock

    @property
    def loop_held(self):
        return int(not self.rs_loop.rst_n)

    def s(self):
        return self.div.s()

    def write(self, addr, value):
        self.writes.append((addr, value))

    # ckref
    def ref_rise(self, t=0.0, k=0):
        if not self.rst_n:
            return
        regs, seq, search, div = self.regs, self.seq, self.search, self.div
        wr, addr, wdata = (1, *self.writes.pop(0)) if self.writes else (0, 0, 0)
        run_before = seq.loop_run
        seq_in = dict(chan=regs.chan, ovr_band=regs.ovr_band, open_loop=regs.open_loop,
                      search_done=search.done, locked_s=self.locked_s, lol_s=self.lol_s,
                      lol_sat_s=self.sat_s, hop_ack_s=self.ack_s, cal_fail_s=self.cal_s)
        search_in = (seq.search_start, seq.frac_hop, k)
        status = (seq.state, seq.lock, self.tracking_s, self.c, self.fine_status, self.cal_s,
                  self.cack_s)
        self.locked_s1, self.locked_s = div.lock.locked, self.locked_s1
        self.lol_s1, self.lol_s = div.lock.lol, self.lol_s1
        self.sat_s1, self.sat_s = div.lock.lol_sat, self.sat_s1
        self.ack_s1, self.ack_s = div.top.hop_ack, self.ack_s1
        self.tracking_s1, self.tracking_s = div.gear.tracking, self.tracking_s1
        self.cack_s1, self.cack_s = div.top.cfg_ack, self.cack_s1
        self.cal_s1, self.cal_s = div.lms.cal_fail, self.cal_s1
        regs.clock(wr, addr, wdata, *status)
        seq.clock(**seq_in)
        search.clock(*search_in)
        if run_before and not seq.loop_run:
            self._reset_loop(t)

    def ref_fall(self, t=0.0):
        was = self.rs_ref.rst_n
        self.rs_ref.clock(self.rst_n and self.seq.loop_run)
        if was:
            self.div.ref_fall(t)

    # ckdiv
    def div_rise(self, t=0.0):
        was_div, was_loop = self.rs_div.rst_n, self.rs_loop.rst_n
        self.rs_div.clock(self.rst_n)
        self.rs_loop.clock(self.rst_n and self.seq.loop_run)
        if not was_div:
            return
        div, top = self.div, self.div.top
        if was_loop and not self.pi_live:
            div.pi.reset(self.preset)
        request = top.rq_s2 != top.rq_s3
        frac_div, have_f, hop_ack = top.frac_div, top.have_f, top.hop_ack
        div.div_rise(t)
        # the hop receiver's request branch (LogicTop runs between hops)
        if request:
            top.frac_prev, top.frac_div = frac_div, self.seq.frac_hop
            top.have_f, top.lms_hop, top.lms_first = 1, have_f, 1 - have_f
            top.pend, top.hop_ack = 1, hop_ack
        if was_loop:
            self.pi_live = 1
        else:
            self._reset_loop_div()

    def _reset_loop_div(self):
        """The loop's ckdiv registers back to reset after an edge they did not see."""
        div = self.div
        div.pi.reset(self.preset)
        div.mash.reset()
        div.det.reset_div()
        div.pa.reset()
        div.dtc.reset()
        div.gear.reset()
        div.lock = type(div.lock)(self.params["BOUND"])
        div.top.early_q = 0

    def div_fall(self, early):
        if self.rs_loop.rst_n:
            self.div.div_fall(early)

    def sample(self, early):
        """The sampler's latch changed early (read at ckdiv's fall)."""
