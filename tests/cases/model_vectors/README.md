# Shared vectors of the model's bit-true check

Generated files: every `*.vec` here is written by `model/vectors.py` (fixed seeds) and read both by
the RTL harnesses of `tests/unit/model_vectors_tb.sv` (under Icarus) and by the model's copy of the
logic (`model/logic.py`, `model/cycles.py` and `model/ckref.py`); `tests/unit/test_model_rtl.py` checks that the two agree line for line,
and that these files are what `model/vectors.py` writes now. Regenerate them with that script, never
by hand.
