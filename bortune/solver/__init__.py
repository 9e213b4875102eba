"""Solve and predict: the block's node equations from its sizing and the committed device tables.

`tables` characterises every device geometry of a sizing alone in ngspice (never the block) and
reads the tables back; `circuit` writes the node equations of the topology in bortune.reference
and solves them; `slope` differentiates the solved point in temperature; `predict` writes the
predictions file that the tc bench's post step holds against ngspice.
"""


class SolverError(RuntimeError):
    pass
