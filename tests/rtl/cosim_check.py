"""Check the VCD of cosim_ports.cir: belfry_cosim's ports as ngspice's d_cosim sees them.

Usage: cosim_check.py cosim.vcd BAND FINE
c must equal BAND throughout (BAND not a bit palindrome, so a reversed bus shows), f equal FINE
until acquisition starts, cnt_en stay 0; p must stay in 7..10 (ratios 23..26, RV-05) and change only within 20 ps after a ckdiv rising edge; d only within 20 ps after a falling
edge (d_cosim's output delay is 10 ps). Prints one RESULT line.
"""
import re
import sys


def read_vcd(path):
    names, vals, events, t = {}, {}, [], 0
    for line in open(path):
        line = line.strip()
        m = re.match(r"\$var wire 1 (\S+) (\S+) \$end", line)
        if m:
            names[m.group(1)] = m.group(2)
        elif line.startswith("#"):
            t = int(line[1:])
        elif len(line) > 1 and line[0] in "01xz" and line[1:] in names:
            events.append((t, names[line[1:]], line[0]))
    return events


def main():
    path, band, fine = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    if format(band, "06b") == format(band, "06b")[::-1]:
        print("RESULT FAIL band %d is a bit palindrome: a reversed c bus would pass" % band)
        return
    state, rises, falls, problems = {}, [], [], []
    last = {}
    bus = {"c": 6, "f": 6, "p": 4, "d": 10}
    changes = {b: [] for b in bus}
    for t, name, v in read_vcd(path):
        old = state.get(name)
        state[name] = v
        if name == "ddiv" and old is not None and old != v:
            (rises if v == "1" else falls).append(t)
        for b, w in bus.items():
            if re.fullmatch(b + r"\d", name):
                bits = [state.get("%s%d" % (b, i), "0") for i in range(w)]
                if all(x in "01" for x in bits):
                    val = sum(int(x) << i for i, x in enumerate(bits))
                    if last.get(b) != val:
                        changes[b].append((t, val))
                        last[b] = val
        if name == "cnt_en" and v != "0":
            problems.append("cnt_en %s at %d fs" % (v, t))
    # settle: values after the first 20 ps, at the end of each time point
    def final(b):
        out, seen = [], {}
        for t, v in changes[b]:
            seen[t] = v
        return sorted(seen.items())
    c_vals = {v for t, v in final("c") if t > 20000}
    if c_vals - {band} or last.get("c") != band:
        problems.append("c %s, expected %d" % (sorted(c_vals | {last.get("c")}), band))
    f_first = [v for t, v in final("f") if t <= 100_000_000]
    if not f_first or f_first[-1] != fine:
        problems.append("f before acquisition %s, expected %d" % (f_first, fine))
    p_changes = [(t, v) for t, v in final("p") if t > 20000]
    d_changes = [(t, v) for t, v in final("d") if t > 20000]
    for t, v in p_changes:
        if not 7 <= v <= 10:
            problems.append("p = %d at %d fs" % (v, t))
        if not any(0 <= t - r <= 20000 for r in rises):
            problems.append("p changed at %d fs, not just after a rising edge" % t)
    for t, v in d_changes:
        if not any(0 <= t - f <= 20000 for f in falls):
            problems.append("d changed at %d fs, not just after a falling edge" % t)
    if len(p_changes) < 10 or len(d_changes) < 10 or len(rises) < 50:
        problems.append("too few events: p %d, d %d, ckdiv rises %d"
                        % (len(p_changes), len(d_changes), len(rises)))
    summary = "c=%s f0=%s p_changes=%d d_changes=%d" % (
        last.get("c"), f_first[-1] if f_first else None, len(p_changes), len(d_changes))
    if problems:
        print("RESULT FAIL " + summary + "; " + "; ".join(problems[:5]))
    else:
        print("RESULT PASS " + summary)


main()
