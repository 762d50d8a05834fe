"""loop: the loop's rows at the corner. Until the settling run and the ten transistor cycles
take its place, the bench runs the whole transistor deck (benches/loop_full.py)."""
from loop_full import run   # noqa: F401
