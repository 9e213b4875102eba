"""The block's node equations, written from the topology in bortune.reference, and their solution.

Unknowns: the voltage of every node but VDD and VSS (the stacks' inner nodes included) and, for
every transistor and every stack segment, the logarithm of its channel current per square (of
its conductance per square for a segment). Equations: for each device, the table's gate-source
voltage at that current equals the one its nodes give (the device law); for each node, the
currents into it sum to zero (Kirchhoff), with the junction leakage of every drain and source
in the sum. The solution needs no ngspice run of the block.
"""

from dataclasses import dataclass

import numpy as np

from bortune import reference
from bortune.solver import SolverError, tables as tables_module

SUPPLY_NODES = ("VDD", "VSS")
# KCL rows are in units of this current, so that they weigh like the device rows' volts
CURRENT_SCALE = 1e-7
# node voltages that start every solve; the inner stack nodes divide their stack evenly
START = {"A": 0.40, "B": 0.10, "C": 0.55, "D": 1.0, "E": -0.12, "F": -0.11, "G": -0.85,
         "VG": 1.25, "VREF": 0.48}


@dataclass
class Element:
    name: str
    table: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    squares: float


class Circuit:
    """The node equations of one sizing at one corner, supply and temperature."""

    def __init__(self, sizing, data, t_c, vdd, gate_override=None):
        self.sizing = sizing
        self.data = data
        self.t_c = t_c
        self.vdd = vdd
        self.library = tables_module.library(data, t_c)
        self.elements = []
        for device in reference.devices(sizing):
            if device.name in reference.CAPACITORS:
                continue
            table = device.stack or device.name
            if table not in self.library:
                raise SolverError(f"the tables hold no entry for {table}")
            entry = self.library[table]
            # written as agreement, so that a NaN never passes
            same = (abs(entry.w - device.w) <= 1e-6 and abs(entry.l - device.l) <= 1e-6
                    and (device.stack or entry.nf == device.nf))
            if not same:
                raise SolverError(
                    f"the tables hold {table} at W {entry.w:g} um, L {entry.l:g} um, nf "
                    f"{entry.nf}, but the sizing has W {device.w:g} um, L {device.l:g} um, nf "
                    f"{device.nf}: the fit must run again on this sizing")
            gate = device.g
            if device.stack and gate_override is not None:
                gate = "STACK_GATE"
            self.elements.append(Element(device.name, table, entry.kind, device.d, gate,
                                         device.s, device.b, device.w / device.l))
        nodes = []
        for element in self.elements:
            for node in (element.d, element.g, element.s, element.b):
                if node not in SUPPLY_NODES and node != "STACK_GATE" and node not in nodes:
                    nodes.append(node)
        self.nodes = nodes
        self.index = {node: k for k, node in enumerate(nodes)}
        self.gate_override = gate_override
        self.groups = {}
        for k, element in enumerate(self.elements):
            self.groups.setdefault(element.table, []).append(k)
        self.n_nodes = len(nodes)
        self.size = self.n_nodes + len(self.elements)
        self._prepare()

    # the equations, for a batch of unknown vectors at once (rows of X)

    def _prepare(self):
        names = self.nodes + ["VDD", "VSS", "STACK_GATE"]
        self.slot = {node: k for k, node in enumerate(names)}
        count = len(self.elements)
        self.terminal_slots = np.array([[self.slot[getattr(e, key)] for key in "dgsb"]
                                        for e in self.elements])
        self.sign = np.array([1.0 if e.kind == "nfet" else -1.0 for e in self.elements])
        self.squares = np.array([e.squares for e in self.elements])
        self.triode = np.array([self.library[e.table].law == "triode" for e in self.elements])
        self.incidence = {key: np.zeros((len(names), count)) for key in "dsb"}
        for k, e in enumerate(self.elements):
            for key in "dsb":
                self.incidence[key][self.slot[getattr(e, key)], k] += 1.0
        self.group_index = {name: np.array(members) for name, members in self.groups.items()}

    def extended(self, X):
        X = np.atleast_2d(np.asarray(X, float))
        fixed = np.array([self.vdd, 0.0,
                          self.gate_override if self.gate_override is not None else 0.0])
        return np.hstack([X[:, :self.n_nodes], np.broadcast_to(fixed, (len(X), 3))])

    def terminal_voltages(self, X):
        """Magnitudes vgs, vds, vsb, and the junction biases of drain and source, each (m, n)."""
        V = self.extended(X)
        d, g, s, b = (V[:, self.terminal_slots[:, k]] for k in range(4))
        sign = self.sign
        return (sign * (g - s), sign * (d - s), sign * (s - b), sign * (d - b), sign * (s - b))

    def evaluate(self, X, derivative=False):
        """Device rows (gate voltage wanted minus given) and the currents of every element; with
        derivative, their temperature slopes instead."""
        X = np.atleast_2d(np.asarray(X, float))
        U = X[:, self.n_nodes:]
        vgs, vds, vsb, vdb, vsb_junction = self.terminal_voltages(X)
        rows = np.zeros_like(U)
        channel = np.exp(U) * self.squares * np.where(self.triode, vds, 1.0)
        drain = np.zeros_like(U)
        source = np.zeros_like(U)
        for name, members in self.group_index.items():
            table = self.library[name]
            pick = (slice(None), members)
            shape = U[pick].shape
            args = [a[pick].ravel() for a in (U, vds, vsb)]
            if derivative:
                rows[pick] = table.gate_dt(*args).reshape(shape)
            else:
                rows[pick] = table.gate(*args).reshape(shape) - vgs[pick]
            drain[pick] = table.junction("drain", vdb[pick].ravel(), derivative).reshape(shape)
            source[pick] = table.junction("source", vsb_junction[pick].ravel(),
                                          derivative).reshape(shape)
        if derivative:
            channel = np.zeros_like(U)
        return rows, channel, drain, source

    def node_currents(self, channel, drain, source):
        """Currents into the devices at every node slot, (m, slots)."""
        nfet = self.sign > 0
        into_d = np.where(nfet, channel + drain, -(channel + drain))
        into_s = np.where(nfet, -channel + source, channel - source)
        into_b = np.where(nfet, -(drain + source), drain + source)
        return (into_d @ self.incidence["d"].T + into_s @ self.incidence["s"].T
                + into_b @ self.incidence["b"].T)

    def residuals(self, X):
        # a trial step of the damped Newton may overflow exp(); its residual is then not
        # finite and the step is halved, so numpy need not warn
        with np.errstate(over="ignore", invalid="ignore"):
            rows, channel, drain, source = self.evaluate(X)
        kcl = self.node_currents(channel, drain, source)[:, :self.n_nodes] / CURRENT_SCALE
        return np.hstack([kcl, rows])

    def residual(self, x):
        return self.residuals(x)[0]

    def temperature_rows(self, x):
        """d(residual)/dT at fixed unknowns: the tables' gate voltages and the junction currents
        are the only parts that hold temperature."""
        rows, channel, drain, source = self.evaluate(x, derivative=True)
        kcl = self.node_currents(channel, drain, source)[:, :self.n_nodes] / CURRENT_SCALE
        return np.hstack([kcl, rows])[0]

    def jacobian(self, x, step=1e-6):
        x = np.asarray(x, float)
        steps = np.eye(self.size) * step
        both = self.residuals(np.vstack([x + steps, x - steps]))
        return ((both[:self.size] - both[self.size:]) / (2 * step)).T

    def voltages(self, x):
        V = self.extended(x)[0]
        return {node: V[k] for node, k in self.slot.items()}

    def terminals(self, element, v):
        """Magnitudes of vgs, vds, vsb and the junction biases of drain and source."""
        d, g, s, b = (v[element.d], v[element.g], v[element.s], v[element.b])
        if element.kind == "nfet":
            return g - s, d - s, s - b, d - b, s - b
        return s - g, s - d, b - s, b - d, b - s

    # starting point and solution

    def start(self):
        x = np.zeros(self.size)
        v = {"VDD": self.vdd, "VSS": 0.0}
        for node, value in START.items():
            if node in self.index:
                v[node] = value + (self.vdd if value < 0 else 0.0)
        for name, (top, bottom) in reference.STACK_ENDS.items():
            count = self.sizing.stacks[name].segments
            for k in range(1, count):
                v[f"{name}_{k}"] = v[top] * (1 - k / count)
        for node, k in self.index.items():
            x[k] = v[node]
        if self.gate_override is not None:
            v["STACK_GATE"] = self.gate_override
        # each device starts at the current its table gives for the starting voltages, so
        # that only Kirchhoff's rows are off at the start
        for k, element in enumerate(self.elements):
            table = self.library[element.table]
            vgs, vds, vsb = self.terminals(element, v)[:3]
            x[self.n_nodes + k] = table.current(vgs, vds, vsb)[0]
        return x

    def newton(self, x, iterations=100, polish=3):
        """Damped Newton: node steps held to 0.1 V and log-current steps to 1, halved until the
        residual falls.

        Once the residual is below 1e-12 it takes up to polish more steps on the last Jacobian,
        while they still lower it. The solution is then as exact as the arithmetic allows, so
        that its last digits do not depend on where the iteration happened to stop on this host.
        """
        x = np.asarray(x, float).copy()
        norm = np.max(np.abs(self.residual(x)))
        jacobian = None
        for _ in range(iterations):
            if norm < 1e-12:
                if polish == 0 or norm == 0.0:
                    break
                polish -= 1
            if jacobian is None or norm >= 1e-12:
                jacobian = self.jacobian(x)
            step = np.linalg.lstsq(jacobian, -self.residual(x), rcond=None)[0]
            limit = max(np.max(np.abs(step[:self.n_nodes])) / 0.1,
                        np.max(np.abs(step[self.n_nodes:])) / 1.0, 1.0)
            step = step / limit
            for _ in range(30):
                trial = x + step
                trial_norm = np.max(np.abs(self.residual(trial)))
                if np.isfinite(trial_norm) and trial_norm < norm:
                    break
                if norm < 1e-12:
                    return x
                step = step / 2
            else:
                break
            x, norm = trial, trial_norm
        return x

    def solve(self, guess=None):
        from scipy.optimize import root

        x0 = self.start() if guess is None else np.asarray(guess, float)
        x = self.newton(x0)
        if np.max(np.abs(self.residual(x))) > 1e-11:
            result = root(self.residual, x, method="hybr", options={"xtol": 1e-14})
            if np.max(np.abs(self.residual(result.x))) < np.max(np.abs(self.residual(x))):
                x = result.x
        worst = float(np.max(np.abs(self.residual(x))))
        if not np.all(np.isfinite(x)) or worst > 1e-9:
            raise SolverError(f"the node equations did not converge at {self.t_c:g} C, "
                              f"{self.vdd:g} V (largest residual {worst:.3g})")
        self.check_window(x)
        return x

    def check_window(self, x):
        v = self.voltages(x)
        for table_name, members in self.groups.items():
            table = self.library[table_name]
            u = np.array([x[self.n_nodes + k] for k in members])
            terms = np.array([self.terminals(self.elements[k], v) for k in members])
            ok = table.inside(u, terms[:, 1], terms[:, 2])
            values = table.gate(u, terms[:, 1], terms[:, 2])
            for i, k in enumerate(members):
                if not ok[i] or not np.isfinite(values[i]):
                    raise SolverError(
                        f"{self.elements[k].name} leaves its characterised window at "
                        f"{self.t_c:g} C, {self.vdd:g} V (ln current or conductance per "
                        f"square {u[i]:.3g}, vds {terms[i, 1]:.3g} V, vsb {terms[i, 2]:.3g} V)")

    # figures of a solved point

    def point(self, x):
        """Node voltages, channel currents and the supply current of a solved point."""
        _, channel, drain, source = self.evaluate(x)
        into = self.node_currents(channel, drain, source)[0]
        return {"nodes": {node: float(x[k]) for node, k in self.index.items()},
                "currents": {e.name: float(channel[0, k]) for k, e in enumerate(self.elements)},
                "idd": float(into[self.slot["VDD"]])}
