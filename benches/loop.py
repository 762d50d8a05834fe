"""loop: the loop's rows at the corner, by the two runs that stand in for the whole transistor
deck (architecture section 6): the settling run (benches/loop_settle.py, the DCO, quad and mmd
behavioural and fitted to their own decks at this corner) and the ten transistor cycles
(benches/loop_cycles.py) started from its state. Each run works in its own folder."""
from pathlib import Path

import run as runner

# rows of the settling run's state.log before lock_det's lock that the cycles start from
LOCK_MARGIN = 32
S_ACQ_SEQ = 6            # seq: acquire
S_ACQ_ALIGN = 3          # phase_align: its trim frozen, the PI loop acquiring


def acquisition_row(log, out, margin=LOCK_MARGIN):
    """Write the header and the row LOCK_MARGIN ckdiv edges before lock_det's lock of the
    settling run's state.log to `out`; return the row's time (s). The ten cycles need the
    acquisition gains: by the run's end the gear has shifted to tracking, whose gains would move
    the two runs' difference by about 1.5 ps in ten cycles instead of about 10."""
    lines = [line for line in Path(log).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("# t_fs"):
        raise runner.BenchError(f"{Path(log).name}: no header or no row")
    names = lines[0].split()[1:]
    need = ("u_seq.state", "u_align.state", "u_gear.tracking", "u_lock.locked")
    if any(n not in names for n in need):
        raise runner.BenchError(f"{Path(log).name}: its header lacks one of {need}")
    index = {n: names.index(n) for n in need}
    rows = [line.split() for line in lines[1:]]
    if any(len(r) != len(names) for r in rows):
        raise runner.BenchError(f"{Path(log).name}: a row does not match its header")
    first_lock = next((k for k, r in enumerate(rows) if r[index["u_lock.locked"]] == "1"), None)
    if first_lock is None:
        raise runner.BenchError("the settling run's logic never locked")
    k = first_lock - margin
    if k < 0:
        raise runner.BenchError("lock came fewer than LOCK_MARGIN edges into the settling run")
    row = rows[k]
    acquiring = (row[index["u_seq.state"]] == str(S_ACQ_SEQ)
                 and row[index["u_align.state"]] == str(S_ACQ_ALIGN)
                 and row[index["u_gear.tracking"]] == "0")
    if not acquiring:
        raise runner.BenchError(f"the settling run's row {k + 1} is not in acquisition with the "
                                "phase alignment done")
    Path(out).write_text(lines[0] + "\n" + lines[k + 1] + "\n")
    return int(row[0]) * 1e-15


def run(ctx):
    import loop_cycles
    import loop_settle
    settle_ctx = loop_cycles.sub_context(ctx, "settle")
    figures, handover = loop_settle.settle(settle_ctx)
    row = settle_ctx.dir / "settle_acquisition_state.log"
    figures["settle_handover_ns"] = acquisition_row(settle_ctx.dir / "state.log", row) * 1e9
    handover["state_file"] = row
    figures.update(loop_cycles.cycles(loop_cycles.sub_context(ctx, "cycles"), handover))
    return figures
