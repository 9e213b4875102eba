"""The upward DC sweep of a block under ngspice's own default behaviour, its hysteresis, and its
working point in the kit's mode.

signoff runs its decks with ngbehavior=hsa, and under that setting ngspice restarts the upward
sweep of the reference with gmin stepping at most points of the working region, where the block
draws about 1 uA. The sweep rule refuses any restart after the first point, so the dc_start rows
can't be judged there. This check runs the same dcsweep deck, the same measurement and the same
limits on the extracted netlist of `signoff extract`, in ngspice's default mode, at every corner
and temperature the rows name, and stands in for those rows until that is settled.

At each of those points a second run looks for a second DC solution (doc/continuation.md): it
solves the working point at 1.98 V, sweeps VDD down to 0 V and back up to 1.98 V, each point
from the last, and from 1.62 to 1.98 V both sweeps must agree with the upward one. A third run,
in the kit's mode, solves the block at supplies from 1.62 to 1.98 V from the upward sweep's node
voltages there, and the two modes must agree on VREF and the supply current.
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from bortune import files, measure
from bortune.kit import from_environment, library_lines, spice_environment
from bortune.sizing import cell_argument

ROWS = ("dc_start_current", "dc_start_vref")
FIGURES = {"dc_start_current": "idd_min_ua", "dc_start_vref": "vref_min_mv"}
TIMEOUT_S = 600

# The hysteresis run: the supply's top and step, the files its two sweeps write, and the marks
# that cut its log into the lone solution and the sweep of each leg.
TOP_V = measure.VDD_RANGE[1]
STEP_V = measure.VDD_STEP_MAX
LEGS = ("downward", "return")
TABLES = {"downward": "hysteresis_down.txt", "return": "hysteresis_return.txt"}
MARKS = {"downward": ("bortune: downward op starts", "bortune: downward sweep starts"),
         "return": ("bortune: return op starts", "bortune: return sweep starts")}
END_MARK = "bortune: hysteresis sweeps done"
# ngspice's last resort for a point that Newton, gmin and source stepping all failed: it keeps
# the state at the end of a 10 us transient and solves no DC point after it, so that point need
# not be a DC solution. Gmin and source stepping end on a converged DC solution.
TRANSIENT_OP = measure.TRANSIENT_OP

# How far a leg may sit from the upward sweep at the same supply and still be the same solution.
# ngspice accepts a Newton step when each node moved less than reltol (1e-3) of its value plus
# vntol (1 uV) and each branch current less than reltol of its value plus abstol (1 pA), so one
# solution reached from two sides may differ by up to about 0.5 mV on a VREF of 0.5 V and 0.1 %
# of the current. In the 15 corner and temperature points of the first cut the legs sat at most
# 65 uV and 0.0023 % from the upward sweep (doc/continuation.md). 1 mV is twice that Newton
# bound and 15 times the largest difference seen; 1 % is ten times the bound and 400 times the
# largest seen. A second solution sits far outside: in a dead-state copy of the first cut
# (doc/dead_state.md) the downward leg sits 42 mV off in VREF and draws 0.26 uA where the upward
# sweep draws pA. The 1 nA floor keeps the leakage-level currents of a block that is off from
# failing on their relative noise; at dc_start_current's bound of 0.1 uA it is 1 % of that
# bound, so a working branch can't pass for a dead one.
VREF_TOLERANCE_V = 1e-3
CURRENT_TOLERANCE = 0.01
CURRENT_FLOOR_A = 1e-9
# Supplies of two sweeps count as the same when they differ by less than this; the sweeps share
# the 10 mV grid from 0 V, and ngspice's summed steps stray from it by about 1e-15 V.
SAME_SUPPLY_V = 1e-6

# The mode comparison: the supplies at which the kit's mode solves the block again, and the
# files that carry the node voltages of the upward sweep and of the kit's solution.
MODE_SUPPLIES_V = (1.62, 1.71, 1.8, 1.89, 1.98)
NODES_TABLE = "nodes.txt"
MODES_TABLE = "modes.txt"
BENCH_COPY = "bortune_bench_copy"
NODESETS_PER_LINE = 8
VREF_NODE = "vref"
SUPPLY_BRANCH = "vsup#branch"

# How far the kit's mode may move VREF and the supply current at one supply. Each mode's solution
# stops within ngspice's Newton bound, about 0.5 mV on a VREF of 0.5 V and 0.1 % of the current,
# as for the hysteresis legs. On top of that the modes differ for real at ss and ff, even for
# single-finger devices (an nfet of W = 1 um, L = 10 um carries 1.9 % less current in the kit's
# mode at ss), while tt, sf and fs agree within 0.001 %. On the extracted netlist of the landed
# core that moved VREF by 0.86 mV at most (ss, 125 C) and the supply current by 0.33 % (ff,
# -40 C), and doc/continuation.md gives every point. 2 mV and 1 % hold the sum of the bound and
# the largest difference seen (1.4 mV and 0.43 %) with room to spare. A mirror whose output device
# has four fingers sits far outside: in tests/cases/continuation/multi_finger_mirror.spice the
# kit's mode raises VREF by 126 to 232 mV and the supply current by 7 to 10 %. The 1 nA floor is
# the legs' one, for a block that is off.
MODE_VREF_TOLERANCE_V = 2e-3
MODE_CURRENT_TOLERANCE = 0.01


class ContinuationError(RuntimeError):
    pass


class Crash(str):
    """What went wrong in a run that measured nothing."""


class Refused(str):
    """Why the sweep rule refused a run that finished."""


class OneBranch(str):
    """The downward and return sweeps agree with the upward one."""


class TwoBranches(str):
    """Where a downward or return sweep leaves the upward one: a second DC solution."""


class NotCompared(str):
    """Why the legs were not compared with the upward sweep."""


class Agree(str):
    """The kit's mode and the default one give the same working point at every supply."""


class Disagree(str):
    """Where the kit's mode moves VREF or the supply current past its tolerance."""


class Sweep:
    """A finished sweep's columns (supply, VREF, supply current) and whether a transient op ran."""

    def __init__(self, table, transient):
        self.table, self.transient = table, transient


class KitSolution:
    """The kit's op at each supply, under the upward sweep's names, and whether it stepped."""

    def __init__(self, nodes, stepped):
        self.nodes, self.stepped = nodes, stepped


class Legs:
    """A finished hysteresis run: a Sweep and the restarts after the first point of each leg."""

    def __init__(self, sweeps, restarts):
        self.sweeps, self.restarts = sweeps, restarts


def limits(cell, root):
    corners, rows = files.limit_rows(cell, ContinuationError, root)
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ContinuationError(f"the limits of {cell} lack the rows {missing}")
    if not corners:
        raise ContinuationError(f"the limits of {cell} name no corner")
    rows = {name: rows[name] for name in ROWS}
    try:
        return corners, rows, rows[ROWS[0]]["at"]["temp"]
    except KeyError:
        raise ContinuationError(f"the row {ROWS[0]} of {cell} names no temperatures") from None


# decks

def assemble(lines, kit, corner, temp, netlist):
    """A deck's lines with the models, temperature, supply and netlist added after its title."""
    title, body = lines[0], lines[1:]
    models = library_lines(kit.models, corner["process"])
    return "\n".join([title, *models, f".temp {temp}", f".param vdd={corner['vdd']}",
                      f".include {netlist}"] + body) + "\n"


def deck_text(bench, kit, corner, temp, netlist):
    """The built dcsweep deck with the models, temperature, supply and netlist added."""
    return assemble(Path(bench).read_text().splitlines(), kit, corner, temp, netlist)


def upward_lines(bench):
    """The dcsweep deck's lines with every vector of its sweep written to the node table.

    The table follows the deck's own dc line, before any measurement adds vectors of another
    length to the plot.
    """
    lines = Path(bench).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    sweeps = [index for index, line in enumerate(lines)
              if starts and index > starts[0] and line.split()[:1] and
              line.split()[0].lower() == "dc"]
    if not sweeps:
        raise ContinuationError(f"{bench} has no dc sweep in a .control section")
    return lines[:sweeps[0] + 1] + [f"wrdata {NODES_TABLE} all"] + lines[sweeps[0] + 1:]


def upward_text(bench, kit, corner, temp, netlist):
    """The dcsweep deck with the models, temperature, supply and netlist, and its node table."""
    return assemble(upward_lines(bench), kit, corner, temp, netlist)


def bench_header(bench):
    """The dcsweep deck's lines before its .control section: title, DUT, options and sources."""
    lines = Path(bench).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise ContinuationError(f"{bench} has no .control section")
    header = lines[:starts[0]]
    if not any(line.split()[:1] and line.split()[0].upper() == "VSUP" for line in header):
        raise ContinuationError(f"{bench} has no source VSUP before its .control section")
    return header


def hysteresis_control():
    """The control section of the hysteresis run.

    ngspice solves the first point of every dc sweep afresh, from its own junction guesses and
    with any stepping that needs, whatever ran before (MODEINITJCT in its dctrcurv.c). The lone
    op before each sweep solves that same point the same way, so that the restart rule can tell
    its stepping from later restarts, as in the dcsweep deck. The downward sweep thus starts
    from the working point that ngspice finds at 1.98 V; should that be another solution than
    the one the upward sweep reached, the two differ at 1.98 V already and the check fails, as
    it must. At 0 V every node sits at 0 V, so the return sweep starts where the downward one
    ended.
    """
    top, step = f"{TOP_V:g}", f"{STEP_V:g}"
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f'echo "{MARKS["downward"][0]}"', f"alter VSUP dc = {top}", "op",
            f'echo "{MARKS["downward"][1]}"', f"dc VSUP {top} 0 -{step}",
            f"wrdata {TABLES['downward']} v(VREF) i(VSUP)",
            f'echo "{MARKS["return"][0]}"', "alter VSUP dc = 0", "op",
            f'echo "{MARKS["return"][1]}"', f"dc VSUP 0 {top} {step}",
            f"wrdata {TABLES['return']} v(VREF) i(VSUP)",
            f'echo "{END_MARK}"', ".endc", ".end"]


def hysteresis_text(bench, kit, corner, temp, netlist):
    """The hysteresis deck: the dcsweep deck's header and DUT with a control section of its own."""
    return assemble(bench_header(bench) + hysteresis_control(), kit, corner, temp, netlist)


def split_header(lines):
    """The header's control lines and its elements, each with its continuation lines."""
    controls, elements, group = [], [], None
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if not text.startswith("+"):
            group = controls if text.startswith(".") else elements
        if group is not None:
            group.append(line)
    return controls, elements


def modes_text(bench, kit, corner, temp, netlist, nodes):
    """The deck of the mode comparison: the bench's DUT, supply and load once for each supply.

    nodes holds the upward sweep's node voltages at each supply. Each copy gets its own as
    nodesets, so that its first Newton iterations hold every node at the default mode's solution
    and then let go, and one op solves every copy in the kit's mode.
    """
    header = bench_header(bench)
    controls, elements = split_header(header[1:])
    lines = [header[0], *controls, f".subckt {BENCH_COPY}", *elements, ".ends"]
    for index, supply in enumerate(MODE_SUPPLIES_V):
        lines.append(f"Xcopy{index} {BENCH_COPY}")
        settings = [f"v(xcopy{index}.{name})={value:.9g}"
                    for name, value in nodes[supply].items() if "#" not in name]
        for start in range(0, len(settings), NODESETS_PER_LINE):
            lines.append(".nodeset " + " ".join(settings[start:start + NODESETS_PER_LINE]))
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    control += [f"alter v.xcopy{index}.vsup dc = {supply:g}"
                for index, supply in enumerate(MODE_SUPPLIES_V)]
    control += ["op", f"wrdata {MODES_TABLE} all", ".endc", ".end"]
    return assemble(lines + control, kit, corner, temp, netlist)


# runs

def ngspice(folder, text, kit_mode=False):
    """Runs one deck in folder, in the kit's mode or the default one; a Crash when ngspice did
    not finish, else None.

    ngspice writes its stepping notes to stderr and the deck's marks to stdout. Both go into one
    pipe, in the order ngspice wrote them, so that the restart rule finds each note on its side
    of the marks.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    environment = spice_environment(folder, kit_mode)
    try:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck.resolve())],
                                cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return Crash(f"timed out after {TIMEOUT_S} s")
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        return Crash(f"ngspice exited with {result.returncode}")
    return None


def run_one(job):
    """What one run gave: for an upward run its figures, for a hysteresis run its Legs, for a
    mode comparison its verdict; or a Crash or Refused saying why there are none."""
    kind, bench, kit, corner, temp, netlist, folder, *nodes = job
    if kind == "hysteresis":
        crash = ngspice(folder, hysteresis_text(bench, kit, corner, temp, netlist))
        return crash or read_legs(folder)
    if kind == "modes":
        crash = ngspice(folder, modes_text(bench, kit, corner, temp, netlist, nodes[0]),
                        kit_mode=True)
        return crash or compare_modes(nodes[0], read_modes(folder, nodes[0]))
    crash = ngspice(folder, upward_text(bench, kit, corner, temp, netlist))
    if crash:
        return crash
    try:
        return measure.figures("dcsweep", folder, None)
    except measure.SweepRestart as error:
        return Refused(str(error))
    except measure.MeasureError as error:
        return Crash(str(error))


# what the runs wrote

def leg_logs(log_text):
    """Each leg's part of the hysteresis log, as (lone solution, sweep)."""
    marks = [*MARKS["downward"], *MARKS["return"], END_MARK]
    places, start = [], 0
    for mark in marks:
        place = log_text.find(mark, start)
        if place < 0:
            raise measure.MeasureError(f"the hysteresis log has no mark '{mark}'")
        places.append(place)
        start = place + len(mark)
    pieces = [log_text[begin + len(mark):end]
              for mark, begin, end in zip(marks, places, places[1:])]
    return {"downward": (pieces[0], pieces[1]), "return": (pieces[2], pieces[3])}


def check_leg(leg, vdd):
    """The downward leg falls from 1.98 to 0 V, the return leg rises back, by at most 10 mV."""
    falling = leg == "downward"
    try:
        measure.check_sweep(vdd[::-1] if falling else vdd, 0.0, TOP_V, STEP_V, leg)
    except measure.MeasureError:
        course = f"fall from {TOP_V:g} to 0" if falling else f"rise from 0 to {TOP_V:g}"
        raise measure.MeasureError(
            f"the {leg} sweep runs from {vdd[0]:g} to {vdd[-1]:g} V; it must {course} V in "
            f"steps of at most {STEP_V:g} V") from None


def read_legs(folder):
    """The Legs of a finished hysteresis run, or a Crash naming what is wrong.

    Each leg's lone solution and sweep are read by the dcsweep deck's restart rule, as if they
    were that deck's whole log, so that stepping in the other leg never counts for this one.
    """
    try:
        logs = leg_logs(measure.read_log(folder))
        sweeps, restarts = {}, {}
        for leg in LEGS:
            table = measure.read_table(folder / TABLES[leg], 3)
            check_leg(leg, table[0])
            alone, sweep = logs[leg]
            restarts[leg] = measure.sweep_restarts(alone + measure.SWEEP_MARK + sweep)
            sweeps[leg] = Sweep(table, TRANSIENT_OP in alone + sweep)
    except measure.MeasureError as error:
        return Crash(str(error))
    return Legs(sweeps, restarts)


def read_upward(folder):
    """The upward run's Sweep, or None if it wrote no whole sweep."""
    try:
        table = measure.read_table(folder / "dcsweep.txt", 3)
        measure.check_sweep(table[0], 0.0, TOP_V, STEP_V, "supply")
        log = measure.read_log(folder)
    except measure.MeasureError:
        return None
    return Sweep(table, TRANSIENT_OP in log)


def read_nodes(folder):
    """The upward sweep's node voltages and supply current at each supply of the mode comparison.

    Device-internal nodes (named with a #) are left out; the copies in the kit's deck find their
    own from the terminals.
    """
    path = Path(folder) / NODES_TABLE
    names, table = measure.read_columns(path)
    for name in (VREF_NODE, SUPPLY_BRANCH):
        if name not in names:
            raise measure.MeasureError(f"{path} holds no vector {name}")
    kept = [index for index, name in enumerate(names)
            if name != names[0] and ("#" not in name or name == SUPPLY_BRANCH)]
    nodes = {}
    for supply in MODE_SUPPLIES_V:
        rows = np.nonzero(np.abs(table[0] - supply) < SAME_SUPPLY_V)[0]
        if len(rows) == 0:
            raise measure.MeasureError(f"{path} has no point at {supply:.2f} V")
        nodes[supply] = {names[index]: float(table[index, rows[0]]) for index in kept}
    return nodes


def kit_name(index, name):
    """The name of a node or of the supply's current in the copy at the index-th supply."""
    return f"v.xcopy{index}.{name}" if name == SUPPLY_BRANCH else f"xcopy{index}.{name}"


def read_modes(folder, nodes):
    """The KitSolution that the mode comparison wrote, or a Crash naming what is wrong."""
    names = {supply: {name: kit_name(index, name) for name in nodes[supply]}
             for index, supply in enumerate(MODE_SUPPLIES_V)}
    try:
        point = measure.read_point(Path(folder) / MODES_TABLE,
                                   [kit for copy in names.values() for kit in copy.values()])
        log = measure.read_log(folder)
    except measure.MeasureError as error:
        return Crash(str(error))
    solution = {supply: {name: point[kit] for name, kit in copy.items()}
                for supply, copy in names.items()}
    return KitSolution(solution, bool(measure.STEPPING.search(log)))


# the comparisons

def in_window(vdd):
    """Whether supplies lie from 1.62 to 1.98 V, as measure's supply window counts them."""
    return (vdd >= measure.VDD_RANGE[0] - 1e-9) & (vdd <= measure.VDD_RANGE[1] + 1e-9)


def differences(upward, leg, table):
    """(excess, text) for each point of a leg from 1.62 to 1.98 V that leaves the upward sweep.

    excess is the larger of the VREF and the current difference, each over its tolerance, so
    that the worst point has the largest; the text names the supply and the two values.
    """
    up_vdd, up_vref, up_current = upward
    found = []
    for vdd, vref, current in zip(*table):
        if not in_window(vdd):
            continue
        nearest = int(np.argmin(np.abs(up_vdd - vdd)))
        if abs(up_vdd[nearest] - vdd) > SAME_SUPPLY_V:
            raise measure.MeasureError(f"the upward sweep has no point at {vdd:.3f} V to compare "
                                       f"the {leg} sweep with")
        vref_up, current_up = up_vref[nearest], up_current[nearest]
        by_vref = abs(vref - vref_up) / VREF_TOLERANCE_V
        by_current = abs(current - current_up) / (CURRENT_TOLERANCE * abs(current_up) +
                                                  CURRENT_FLOOR_A)
        if by_vref <= 1 and by_current <= 1:
            continue
        if by_vref >= by_current:
            values = f"VREF {vref * 1e3:.1f} mV, the upward one {vref_up * 1e3:.1f} mV"
        else:
            values = (f"a supply current of {-current * 1e6:.4g} uA, the upward one "
                      f"{-current_up * 1e6:.4g} uA")
        found.append((max(by_vref, by_current), f"at {vdd:.2f} V the {leg} sweep gives {values}"))
    return found


def compare(upward, legs):
    """The verdict of a hysteresis run against the upward run at the same point.

    upward is the upward run's Sweep, or None when it wrote none; legs is what run_one gave for
    the hysteresis run. Each point that Newton, gmin stepping or source stepping gave is a DC
    solution, so a leg that leaves the upward sweep shows a second one whatever the restarts,
    unless a transient op ran in either run. A leg that agrees shows one branch only when
    neither of its sweeps restarted after its first point: else the sweep rule refuses it.
    """
    if isinstance(legs, Crash):
        return legs
    if upward is None:
        return NotCompared("the upward run wrote no sweep to compare with")
    try:
        found = [item for leg in LEGS
                 for item in differences(upward.table, leg, legs.sweeps[leg].table)]
    except measure.MeasureError as error:
        return Crash(str(error))
    restarted = " and ".join(f"the {leg} sweep restarted {legs.restarts[leg]} time(s)"
                             for leg in LEGS if legs.restarts[leg])
    if found:
        compared = sum(int(np.sum(in_window(sweep.table[0]))) for sweep in legs.sweeps.values())
        worst = max(found, key=lambda item: item[0])[1]
        where = f"{worst} ({len(found)} of {compared} points differ"
        if upward.transient or any(sweep.transient for sweep in legs.sweeps.values()):
            return Refused(f"{where}), but a transient op ran, and the point it gave need not be "
                           "a DC solution")
        return TwoBranches(f"{where}; {restarted} after the first point)" if restarted else
                           f"{where})")
    if restarted:
        return Refused(f"{restarted} after the first point (gmin or source stepping), so the "
                       "hysteresis run is no continuation")
    low, high = measure.VDD_RANGE
    return OneBranch(f"the downward and return sweeps agree with the upward one from {low:g} to "
                     f"{high:g} V")


def amount(value):
    return f"{value:.2g}" if value < 10 else f"{value:.0f}"


def volts(value):
    return f"{amount(value * 1e6)} uV" if value < 1e-3 else f"{amount(value * 1e3)} mV"


def compare_modes(default, kit):
    """The verdict of the kit's solution against the upward sweep's at every supply.

    default holds the upward sweep's nodes at each supply; kit is what read_modes gave. The
    text gives VREF's difference and the supply current's, relative to the upward sweep's, at
    each supply, and for a disagreement both values at the worst supply first.
    """
    if isinstance(kit, Crash):
        return kit
    parts, worst = [], None
    for supply in MODE_SUPPLIES_V:
        ours, theirs = default[supply], kit.nodes[supply]
        vref_apart = abs(theirs[VREF_NODE] - ours[VREF_NODE])
        current_apart = abs(theirs[SUPPLY_BRANCH] - ours[SUPPLY_BRANCH])
        share = current_apart / abs(ours[SUPPLY_BRANCH]) * 100 if ours[SUPPLY_BRANCH] else np.inf
        excess = max(vref_apart / MODE_VREF_TOLERANCE_V,
                     current_apart / (MODE_CURRENT_TOLERANCE * abs(ours[SUPPLY_BRANCH]) +
                                      CURRENT_FLOOR_A))
        if not parts:
            parts.append(f"VREF {volts(vref_apart)} and {amount(share)} % of the supply "
                         f"current apart at {supply:.2f} V")
        else:
            parts.append(f"{volts(vref_apart)} and {amount(share)} % at {supply:.2f} V")
        if worst is None or excess > worst[0]:
            worst = (excess, supply, ours, theirs)
    text = ", ".join(parts)
    if kit.stepped:
        text += " (the kit's op stepped from the nodesets)"
    excess, supply, ours, theirs = worst
    if excess <= 1:
        return Agree(text)
    return Disagree(f"at {supply:.2f} V the kit's mode gives VREF "
                    f"{theirs[VREF_NODE] * 1e3:.1f} mV and {-theirs[SUPPLY_BRANCH] * 1e6:.4g} uA, "
                    f"the default one {ours[VREF_NODE] * 1e3:.1f} mV and "
                    f"{-ours[SUPPLY_BRANCH] * 1e6:.4g} uA; {text}")


# verdicts

def pending_keys(root):
    path = Path(root) / "signoff" / "pending"
    try:
        text = path.read_text()
    except OSError as error:
        raise ContinuationError(f"cannot read {path}: {error.strerror}") from None
    keys = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


class Judgement:
    """The lines to print and what the final line counts.

    rows holds each row's verdict at each point; crashed the runs that crashed; split the points
    with a second DC solution; apart the points where the two modes disagree; unlisted the misses
    and refusals that no pending row covers.
    """

    def __init__(self):
        self.lines, self.rows, self.crashed, self.split, self.unlisted = [], [], [], [], []
        self.apart = []


BRANCH_WORDS = {OneBranch: "one branch", TwoBranches: "two branches", Crash: "crashed",
                Refused: "refused", NotCompared: "not compared"}
MODE_WORDS = {Agree: "agree", Disagree: "disagree", Crash: "crashed",
              NotCompared: "not compared"}


def judge(cell, rows, outcomes, listed):
    """The Judgement of every point.

    outcomes holds (where, upward, branches, modes) tuples: what run_one gave for the upward run,
    what compare gave for the hysteresis run and what compare_modes gave for the kit's mode. A
    crash, a second DC solution or a disagreement of the modes always counts against the check;
    a refusal or a figure under its limit counts only when signoff/pending has no row for it.
    """
    verdict = Judgement()
    for where, upward, branches, modes in outcomes:
        if isinstance(upward, Crash):
            verdict.crashed.append(where)
        if isinstance(branches, Crash):
            verdict.crashed.append(f"{where} hysteresis")
        if isinstance(modes, Crash):
            verdict.crashed.append(f"{where} modes")
        if isinstance(branches, TwoBranches):
            verdict.split.append(where)
        if isinstance(modes, Disagree):
            verdict.apart.append(where)
        if isinstance(upward, Crash):
            text = f"crashed: {upward}"
        elif isinstance(branches, Crash):
            text = "crashed: the hysteresis run, see its line"
        elif isinstance(modes, Crash):
            text = "crashed: the mode comparison, see the modes line"
        elif isinstance(branches, TwoBranches):
            text = "failed: a second DC solution, see the hysteresis line"
        elif isinstance(modes, Disagree):
            text = "failed: the two modes disagree, see the modes line"
        elif isinstance(upward, Refused):
            text = f"refused: {upward}"
        elif isinstance(branches, Refused):
            text = "refused: the hysteresis run, see its line"
        else:
            text = None
        for row in ROWS:
            if text is None:
                value, low = upward[FIGURES[row]], rows[row]["min"]
                outcome = f"{'met' if value >= low else 'missed'}: {value:.4g} " \
                          f"{rows[row]['unit']} (at least {low:g})"
            else:
                outcome = text
            verdict.lines.append(f"{row} {where}: {outcome}")
            verdict.rows.append(outcome)
            if outcome.startswith(("missed", "refused")) and \
                    f"continuation:{cell}:{row}" not in listed:
                verdict.unlisted.append(f"{row} {where}")
        verdict.lines.append(f"hysteresis {where}: {BRANCH_WORDS[type(branches)]}: {branches}")
        verdict.lines.append(f"modes {where}: {MODE_WORDS[type(modes)]}: {modes}")
    return verdict


def mode_jobs(points, upward, upward_jobs):
    """The mode comparison's job at each point, or what stands for it when it can't run."""
    standing, wanted = [], []
    for (corner, temp), result, job in zip(points, upward, upward_jobs):
        _, bench, kit, _, _, netlist, folder = job
        if isinstance(result, Crash):
            standing.append(NotCompared("the upward run crashed"))
            continue
        try:
            nodes = read_nodes(folder)
        except measure.MeasureError as error:
            standing.append(Crash(f"the upward run's node table: {error}"))
            continue
        standing.append(None)
        wanted.append(("modes", bench, kit, corner, temp, netlist,
                       folder.with_name(f"{folder.name}_modes"), nodes))
    return standing, wanted


def hysteresis_jobs(upward, sweeps, upward_jobs):
    """The hysteresis job at each point, or what stands for it where it can't change a verdict.

    Where the upward sweep is refused and ran ngspice's transient op, its points need not be DC
    solutions, so no leg can show a second one and the rows stay refused whatever the legs
    give. Those runs are the slowest of the check, so they are left out and say so.
    """
    standing, wanted = [], []
    for result, sweep, job in zip(upward, sweeps, upward_jobs):
        if isinstance(result, Refused) and sweep is not None and sweep.transient:
            standing.append(NotCompared("not run, because the upward sweep is refused and ran "
                                        "ngspice's transient op, so no leg could show a second "
                                        "DC solution"))
            continue
        standing.append(None)
        folder = job[-1]
        wanted.append(("hysteresis", *job[1:-1], folder.with_name(f"{folder.name}_hysteresis")))
    return standing, wanted


def fill(standing, results):
    """standing with each None replaced by the next of results."""
    results = iter(results)
    return [next(results) if item is None else item for item in standing]


def check(cell, root=".", jobs=None):
    """Runs the upward run at every corner and temperature, then the hysteresis run wherever it
    can change a verdict and the mode comparison from each upward run's nodes; the Judgement."""
    root = Path(root)
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise ContinuationError(f"{tool} is not on the PATH")
    kit = from_environment()
    netlist = (root / "build" / "extracted" / f"{cell}.spice").resolve()
    bench = root / "build" / "views" / cell / "benches" / "dcsweep.sp"
    for path in (netlist, bench):
        if not path.is_file():
            raise ContinuationError(f"{path} is missing")
    bench_header(bench)
    upward_lines(bench)
    corners, rows, temps = limits(cell, root)
    listed = pending_keys(root)
    work = root / "build" / "continuation" / cell
    if work.exists():
        shutil.rmtree(work)
    points = [(corner, temp) for corner in corners for temp in temps]
    upward_jobs = [("upward", bench, kit, corner, temp, netlist, work / f"{corner['name']}_{temp}")
                   for corner, temp in points]
    upward = files.run_all(run_one, upward_jobs, files.workers(jobs, len(upward_jobs)),
                           "continuation")
    sweeps = [None if isinstance(result, Crash) else read_upward(job[-1])
              for result, job in zip(upward, upward_jobs)]

    # hysteresis and the kit's mode, both from the upward runs
    legs, hysteresis_wanted = hysteresis_jobs(upward, sweeps, upward_jobs)
    modes, modes_wanted = mode_jobs(points, upward, upward_jobs)
    wanted = hysteresis_wanted + modes_wanted
    if wanted:
        second = files.run_all(run_one, wanted, files.workers(jobs, len(wanted)),
                               "hysteresis and modes")
        legs = fill(legs, second[:len(hysteresis_wanted)])
        modes = fill(modes, second[len(hysteresis_wanted):])

    outcomes = []
    for (corner, temp), result, sweep, leg, mode in zip(points, upward, sweeps, legs, modes):
        if isinstance(leg, NotCompared):
            branches = leg
        elif sweep is None and not isinstance(result, Crash) and not isinstance(leg, Crash):
            branches = Crash("the upward run's sweep or log can't be read again")
        else:
            branches = compare(sweep, leg)
        outcomes.append((f"{corner['name']} temp={temp}", result, branches, mode))
    return judge(cell, rows, outcomes, listed)


def arguments(parser):
    parser.add_argument("cell", type=cell_argument,
                        help="cell whose extracted netlist build/extracted holds")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores "
                        "this process may use)")


def run(args):
    verdict = check(args.cell, jobs=args.jobs)
    for line in verdict.lines:
        print(line)
    if verdict.crashed:
        print(f"CONTINUATION FAIL: {len(verdict.crashed)} run(s) crashed or wrote no vectors "
              f"({', '.join(verdict.crashed)})")
        return 1
    if verdict.split:
        print(f"CONTINUATION FAIL: {len(verdict.split)} point(s) with a second DC solution "
              f"({', '.join(verdict.split)})")
        return 1
    if verdict.apart:
        print(f"CONTINUATION FAIL: {len(verdict.apart)} point(s) where the kit's mode and the "
              f"default one disagree ({', '.join(verdict.apart)})")
        return 1
    if verdict.unlisted:
        print(f"CONTINUATION FAIL: {len(verdict.unlisted)} unmet and not in signoff/pending")
        return 1
    open_rows = sum(not text.startswith("met") for text in verdict.rows)
    print(f"CONTINUATION {'OPEN' if open_rows else 'PASS'}: {len(verdict.rows) - open_rows} met, "
          f"{open_rows} open")
    return 0
