"""The predict command; the solver lives in bortune.solver."""

from bortune.solver.predict import arguments, run

__all__ = ["arguments", "run"]
