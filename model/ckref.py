"""belfry_logic's ckref domain, bit-true: regs, seq and band_search, one class a module.

As in model/logic.py, each class keeps the module's registers as attributes and has clock(...) for
its rising edge, the inputs being the values just before the edge. The parameters and the register
block's reset values are read from the RTL source (belfry_logic's parameter list and seq's channel
table), so that the model cannot run on values the product no longer holds.
"""
import re
from pathlib import Path

from .logic import signed, wrap

RTL = Path(__file__).resolve().parent.parent / "rtl"

# belfry_logic's parameters that the model reads
PARAMETERS = ("DTC_OFFSET", "BOUND", "KF", "H_KHZ", "S_KHZ", "T_BIAS", "T_DCO", "T_SHIFT",
              "ACQ_MAX", "CHAN_RESET", "KP_ACQ_RESET", "KI_ACQ_RESET", "KP_TRK_RESET",
              "KI_TRK_RESET", "KP_FIX_RESET", "KI_FIX_RESET", "MU_RESET", "DTC_RESET", "OVR_RESET",
              "LOL_RESET")

_PARAM = re.compile(r"^\s*parameter\s+(?:int|logic(?:\s*\[\d+:0\])?)\s+([A-Z][A-Z0-9_]*)\s*=\s*"
                    r"([^,\s)]+)\s*[,)]?\s*(?://.*)?$")
_NUMBER = re.compile(r"^(?:(\d+)'([dhb]))?([0-9a-fA-F_]+)$")


def _number(text):
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    width, base, digits = match.groups()
    value = int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2}[base or "d"])
    if width is not None and value >> int(width):
        raise ValueError(f"{text!r} does not fit its width")
    return value


def parse_parameters(text, module):
    """The parameter list of `module` in SystemVerilog source text, as {name: int}. A parameter
    line that is not a plain number, or a module without a parameter list, is refused."""
    head = re.search(r"\bmodule\s+" + module + r"\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not head:
        raise ValueError(f"module {module}: no parameter list")
    values = {}
    for line in head.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = _PARAM.match(line)
        if not match:
            raise ValueError(f"module {module}: parameter line not understood: {line.strip()!r}")
        values[match.group(1)] = _number(match.group(2))
    return values


def parse_channel_table(text):
    """seq's chan_frac: {channel: round(frac 2^16)} for channels 11..26, each exactly once."""
    pairs = re.findall(r"5'd(\d+):\s*return\s+16'd(\d+);", text)
    table = {}
    for k, frac in pairs:
        if int(k) in table:
            raise ValueError(f"seq: channel {k} twice in chan_frac")
        table[int(k)] = int(frac)
    if sorted(table) != list(range(11, 27)):
        raise ValueError("seq: chan_frac does not hold channels 11..26 exactly")
    return table


def rtl_parameters(folder=RTL):
    """belfry_logic's parameters (the product's settings and regs' reset values)."""
    values = parse_parameters((Path(folder) / "belfry_logic.sv").read_text(), "belfry_logic")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError("belfry_logic: no parameter " + ", ".join(missing))
    return values


def channel_table(folder=RTL):
    return parse_channel_table((Path(folder) / "seq.sv").read_text())


class RegsRtl:
    """rtl/regs.sv: the register block; reset values are belfry_logic's parameters. The loop's
    words go to ckdiv one at a time: a write marks its word dirty, and while the last transfer is
    acknowledged (cfg_ack_s) the lowest marked word is sent with cfg_index and cfg_data and
    cfg_req toggles."""
    RESET_NAMES = {"chan": "CHAN_RESET", "kp_acq": "KP_ACQ_RESET", "ki_acq": "KI_ACQ_RESET",
                   "kp_trk": "KP_TRK_RESET", "ki_trk": "KI_TRK_RESET", "kp_fix": "KP_FIX_RESET",
                   "ki_fix": "KI_FIX_RESET", "mu": "MU_RESET", "ovr": "OVR_RESET",
                   "dtc_gain": "DTC_RESET", "lol_run": "LOL_RESET"}
    WORDS = ("chan", "fixed_mode", "kp_acq", "ki_acq", "kp_trk", "ki_trk", "kp_fix", "ki_fix",
             "mu", "ovr", "dtc_gain")
    SENT = ("kp_acq", "ki_acq", "kp_trk", "ki_trk", "kp_fix", "ki_fix", "mu", "ovr", "dtc_gain",
            "lol_run")

    def __init__(self, params):
        self.params = params
        self.reset()

    def reset(self):
        for attr, name in self.RESET_NAMES.items():
            setattr(self, attr, self.params[name])
        self.fixed_mode = self.refused = self.rdata = 0
        self.dirty = self.cfg_req = self.cfg_index = self.cfg_data = 0

    @property
    def ovr_band(self):
        return self.ovr & 1

    @property
    def ovr_fine(self):
        return (self.ovr >> 1) & 1

    @property
    def ovr_dtc(self):
        return (self.ovr >> 2) & 1

    @property
    def open_loop(self):
        return (self.ovr >> 3) & 1

    @property
    def band_ovr(self):
        return (self.ovr >> 4) & 63

    @property
    def fine_ovr(self):
        return (self.ovr >> 10) & 63

    def clock(self, wr, addr, wdata, st_state, st_locked, st_tracking, st_band, st_fine,
              st_cal_fail=0, cfg_ack_s=0):
        status = (st_cal_fail << 13) | (st_band << 7) | (self.refused << 6) | (st_tracking << 5) \
            | (st_locked << 4) | st_state
        read = {0xB: status, 0xC: st_fine, 0xD: self.lol_run}
        rdata = read[addr] if addr in read else getattr(self, self.WORDS[addr]) if addr < 11 else 0

        # the sender, on the words as they were before this edge's write
        written = 0
        if wr and 2 <= addr <= 0xA:
            written = 1 << (addr - 2)
        elif wr and addr == 0xD:
            written = 1 << 9
        if self.cfg_req == cfg_ack_s and self.dirty:
            pick = self.dirty & -self.dirty
            index = pick.bit_length() - 1
            self.cfg_index, self.cfg_data = index, getattr(self, self.SENT[index])
            self.cfg_req ^= 1
            self.dirty = (self.dirty & ~pick) | written
        else:
            self.dirty |= written

        if wr:
            wdata = wrap(wdata, 16)
            if addr == 0:
                if 11 <= wdata <= 26:
                    self.chan = wdata
                else:
                    self.refused = 1
            elif addr == 1:
                self.fixed_mode = wdata & 1
            elif addr < 11:
                setattr(self, self.WORDS[addr], wdata)
            elif addr == 0xB and (wdata >> 6) & 1:
                self.refused = 0
            elif addr == 0xD:
                self.lol_run = wdata & 255
        self.rdata = rdata


class SeqRtl:
    """rtl/seq.sv. Its status inputs arrive through clock()'s keywords, synchronised (the '_s'
    inputs) as belfry_logic gives them."""
    RESET, BIAS, DCO, HOP, HOPW, SEARCH, ACQ, SHIFT, TRACK, RELOOP, CALFAIL = range(11)

    def __init__(self, params, chan_frac):
        self.t_bias, self.t_dco = params["T_BIAS"], params["T_DCO"]
        self.t_shift, self.acq_max = params["T_SHIFT"], params["ACQ_MAX"]
        self.chan_frac = chan_frac
        self.reset()

    def reset(self):
        self.state = self.RESET
        self.n = self.bias_en = self.dco_en = self.loop_run = self.search_start = 0
        self.hop_req = self.chan_cur = self.lock = 0
        self.frac_hop = 26214

    def clock(self, chan, ovr_band, open_loop, search_done, locked_s, lol_s, lol_sat_s,
              hop_ack_s, cal_fail_s=0):
        st, n = self.state, self.n
        new = dict(search_start=0, n=wrap(n + 1, 14))
        to_search = dict(state=self.SEARCH, search_start=1)
        to_acq = dict(state=self.ACQ, loop_run=1, n=0)
        if st >= self.HOP and st not in (self.HOP, self.HOPW) and chan != self.chan_cur:
            new.update(state=self.HOP, loop_run=0, lock=0)
        elif st == self.RESET:
            new.update(state=self.BIAS, bias_en=1, n=0)
        elif st == self.BIAS:
            if n == wrap(self.t_bias - 1, 14):
                new.update(state=self.DCO, dco_en=1, n=0)
        elif st == self.DCO:
            if n == wrap(self.t_dco - 1, 14):
                new["state"] = self.HOP
        elif st == self.HOP:
            new.update(loop_run=0, lock=0)
            if hop_ack_s == self.hop_req:
                new.update(frac_hop=self.chan_frac.get(chan, 26214), chan_cur=chan,
                           hop_req=1 - self.hop_req, state=self.HOPW)
        elif st == self.HOPW:
            if hop_ack_s == self.hop_req:
                if chan != self.chan_cur:
                    new["state"] = self.HOP
                else:
                    new.update(to_acq if ovr_band else to_search)
        elif st == self.SEARCH:
            if search_done and not self.search_start:
                new.update(to_acq)
        elif st == self.ACQ:
            if lol_sat_s or (not open_loop and n == wrap(self.acq_max - 1, 14)):
                new.update(loop_run=0, n=0)
                new.update(dict(state=self.RELOOP) if ovr_band else to_search)
            elif cal_fail_s:
                new["state"] = self.CALFAIL
            elif locked_s:
                new.update(state=self.SHIFT, n=0)
        elif st in (self.SHIFT, self.TRACK, self.CALFAIL):
            if lol_sat_s and not ovr_band:
                new.update(to_search, loop_run=0, lock=0)
            elif lol_s or lol_sat_s:
                new.update(state=self.RELOOP, loop_run=0, lock=0, n=0)
            elif cal_fail_s:
                new.update(state=self.CALFAIL, lock=0)
            elif st == self.CALFAIL:
                new.update(state=self.SHIFT if locked_s else self.ACQ, n=0)
            elif st == self.SHIFT and n == wrap(self.t_shift - 1, 14):
                new.update(state=self.TRACK, lock=1)
        elif st == self.RELOOP:
            if n == 3:
                new.update(to_acq)
        else:
            new["state"] = self.RESET
        self.__dict__.update(new)


class BandSearchRtl:
    """rtl/band_search.sv: the binary search of the band, the step to the nearest band and the
    fine preset, from bandcnt's k read while held and its MSB's falls through two flops."""
    IDLE, SET, COUNT, HOLD = range(4)
    SETTLE, SETTLE2 = 3, 1
    PRESET_MID = 524288                       # 32.0 in 6.14
    PRESET_LOW, PRESET_HIGH = 131072, 917504  # 8.0 and 56.0 in 6.14

    def __init__(self, params):
        self.h_khz, self.s_khz, self.kf = params["H_KHZ"], params["S_KHZ"], params["KF"]
        self.rs = (163840000 + self.s_khz // 2) // self.s_khz
        self.pre_step = (self.s_khz * self.kf * 1024 + 1250) // 2500
        self.reset()

    def reset(self):
        self.state = self.IDLE
        self.step = self.n = self.set_len = self.k0 = self.wraps = self.tgt = 0
        self.k7_s1 = self.k7_s2 = self.k7_s3 = 0
        self.c, self.c_base = 32, 0
        self.cnt_en = self.done = 0
        self.fine_preset = self.PRESET_MID

    @staticmethod
    def win(step):
        return (12, 20, 40, 80)[step] if step < 4 else 160

    def half2(self, step):
        return wrap((self.win(step) * self.h_khz * 131072 + 200000) // 400000, 24)

    def clock(self, start, frac, k):
        wrapped = self.k7_s3 & (1 - self.k7_s2)
        cnt = signed((wrap(self.wraps + wrapped, 4) << 8) + k - self.k0, 14)
        keep = cnt * 131072 >= self.tgt - self.half2(self.step)
        delta_fp = cnt * 131072 - self.tgt
        delta = 16383 if delta_fp > 8388607 else -16384 if delta_fp < -8388608 else delta_fp >> 9
        jump = signed((delta * self.rs + (1 << 23)) >> 24, 9)
        c_jump = self.c + jump
        pre = signed(signed(delta * wrap(self.kf, 8), 24) * 4 + self.PRESET_MID, 22)
        new = dict(k7_s1=(k >> 7) & 1, k7_s2=self.k7_s1, k7_s3=self.k7_s2)
        if start:
            new.update(state=self.SET, step=0, n=0, set_len=self.SETTLE - 1, c_base=0, c=32,
                       cnt_en=0, fine_preset=self.PRESET_MID, done=0)
        elif self.state == self.SET:
            new["n"] = wrap(self.n + 1, 8)
            if self.n == self.set_len:
                new.update(n=0, k0=k, wraps=0, tgt=0, cnt_en=1, state=self.COUNT)
        elif self.state == self.COUNT:
            new.update(n=wrap(self.n + 1, 8), wraps=wrap(self.wraps + wrapped, 4),
                       tgt=wrap(self.tgt + 24 * 65536 + wrap(frac, 16), 29))
            if self.n == self.win(self.step) - 1:
                new.update(n=0, cnt_en=0, state=self.HOLD)
        elif self.state == self.HOLD:
            new.update(n=wrap(self.n + 1, 8), wraps=wrap(self.wraps + wrapped, 4))
            if self.n == self.SETTLE - 1:
                new.update(n=0, step=wrap(self.step + 1, 3), set_len=self.SETTLE2 - 1,
                           state=self.SET)
                base = self.c if keep else self.c_base
                if self.step <= 2:
                    new.update(c_base=base, c=base | (16 >> self.step))
                elif self.step == 3:
                    new["c"] = base | 2
                elif self.step == 4:
                    new["c"] = min(63, max(0, c_jump))
                else:
                    # a preset beyond 8 .. 56: the next band toward the target, a band step of
                    # preset back toward mid code
                    up = pre > self.PRESET_HIGH and self.c < 63
                    down = pre < self.PRESET_LOW and self.c > 0
                    moved = pre - self.pre_step if up else pre + self.pre_step if down else pre
                    new.update(step=self.step, done=1, state=self.IDLE,
                               c=self.c + 1 if up else self.c - 1 if down else self.c,
                               fine_preset=min(1048575, max(0, moved)))
        self.__dict__.update(new)
