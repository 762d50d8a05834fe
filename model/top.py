"""The whole loop logic as the model runs it: belfry_cosim's bit-true modules (model.logic.Cosim)
with the architecture's gear, lock_det, lms_dtc and seq around them (model.logic part 2), wired as
rtl/belfry_logic.sv wires them.

Each ckdiv rising edge: the gear gives KP and KI (acquisition, tracking or fixed set), Ki raised by
phase_align's ki_shift and held at the 6.14 word's top (gear.sv); once the trim is frozen
(phase_align's settled), lock_det watches s (shift to tracking; loss of lock back to acquisition);
lms_dtc moves the DTC gain, only while locked (tracking), with the sign of the residue that set the
decision's DTC code; a fine word saturated for seq.saturation_cycles in a row once the filter
integrates (the lock-in included) before lock, or any saturated cycle in tracking, asks for a full
band search (lock_det's lol_sat; second review, case 4).
"""
from collections import deque

from .logic import Cosim, CosimParams, Gear, LmsDtc, LockDet, PhaseAlign, SeqRule, wrap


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
