"""Fits of the thesis's device laws to ngspice sweeps of the kit, per corner."""

from pathlib import Path

from bortune import files
# the solver and the tests take the fit files' reading and writing from the package
from bortune.fit.jsonfile import DIGITS, read_json, rounded, write_json
from bortune.fit.spice import FitError
from bortune.reference import CAPACITORS

GENERATOR = "python3 -m bortune fit (generated, do not edit)"


def fit_corner(corner, grid_result, own_result, biases, plan):
    """The nfet and pfet fit files of one corner, as dictionaries."""
    from bortune.fit import fitting, sweeps

    scale, values, instances = grid_result
    table = sweeps.grid_table(scale, values, instances)
    records = sweeps.own_table(*own_result, biases, corner, plan)
    devices = biases["devices"]
    regions = {name: entry["region"] for name, entry in biases["corners"][corner]["devices"].items()}
    fits = {kind: {"generator": GENERATOR, "corner": corner, "kind": kind,
                    "model": sweeps.spice.model_name(kind), "lengths": fitting.grid_fits(
                        kind, table, instances), "vref500": {}} for kind in ("nfet", "pfet")}
    mid = len(sweeps.OWN_TEMPS) // 2
    for name in sorted(devices):
        if "_" in name or name in CAPACITORS:
            continue
        device, record = devices[name], records[name]
        lifted = abs(record["vsb"][mid]) > sweeps.LIFTED
        p = fitting.own_fit({name: record}, devices, regions[name], lifted)
        p.update(w=device["w"], l=device["l"], nf=device["nf"],
                 budgets=fitting.budgets(p, record, device))
        fits[device["kind"]]["vref500"][name] = p
    stacks = sorted({name.rsplit("_", 1)[0] for name in devices if "_" in name})
    for stack in stacks:
        members = {name: records[name] for name in devices if name.rsplit("_", 1)[0] == stack}
        p = fitting.own_fit(members, devices, "triode", True)
        figures = {name: fitting.budgets(p, members[name], devices[name]) for name in members}
        top = devices[f"{stack}_1"]
        p.update(w=top["w"], l=top["l"], segments=len(members),
                 budgets={budget: value for budget, (_, value) in fitting.worst(figures).items()},
                 stack_current_percent=fitting.stack_check(p, stack, members, devices, biases,
                                                           corner))
        fits["nfet"]["vref500"][stack] = p
    return fits


def entries(kinds):
    """Every fit of one corner by a name that says where it is."""
    for kind, data in kinds.items():
        for length, laws in data["lengths"].items():
            for law, entry in laws.items():
                yield f"{kind} L={length} {law}", entry
        yield from data["vref500"].items()


def summary(fitted):
    """Each budget's worst figure and the device that gave it, and the worst condition, per
    corner; and every fit that left a parameter on a bound."""
    from bortune.fit import fitting

    out, bounded = {}, []
    for corner, kinds in fitted.items():
        figures = {name: entry["budgets"] for kind in kinds.values()
                   for name, entry in kind["vref500"].items()}
        for name, entry in entries(kinds):
            figures.setdefault(name, {})["condition"] = entry["condition"]
            bounded += [f"{corner} {name} {parameter}" for parameter in entry["bounded"]]
        out[corner] = fitting.worst(figures)
    return out, bounded


RUN_FOLDER = Path("build") / "fit-run"


def arguments(parser):
    parser.add_argument("--out", default="data/fits", help="folder of the fit files "
                        "(default data/fits)")
    parser.add_argument("--biases", action="store_true",
                        help="regenerate the own biases from build/views/vref500/vref500.spice "
                             "into the output folder and fit on them")
    parser.add_argument("--keep", action="store_true",
                        help=f"keep the run folders in {RUN_FOLDER} after a good run")
    parser.add_argument("--sweeps", metavar="DIR", help="fit on the runs that an earlier fit kept "
                        "in DIR (with --keep) instead of running ngspice; the own biases are read "
                        "from data/fits")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores "
                        "this process may use)")


# the design whose device tables the fit writes; its sizing gives the geometries
TABLE_DESIGN = Path("designs/vref500")


def table_name(cell):
    return f"{cell}_tables.json"


def targets(biases, cell="vref500"):
    from bortune.fit import bias
    from bortune.kit import CORNERS

    names = [f"{corner}/{kind}.json" for corner in CORNERS for kind in ("nfet", "pfet")]
    names += [f"{corner}/{table_name(cell)}" for corner in CORNERS]
    if biases:
        names.append(bias.BIAS_FILE.name)
    return names


def run(args):
    import shutil
    import time

    from bortune import sizing as sizing_module
    from bortune.fit import bias, spice, sweeps
    from bortune.kit import CORNERS, from_environment
    from bortune.solver import tables

    start = time.monotonic()
    out = Path(args.out)
    design = sizing_module.load(TABLE_DESIGN)
    names = targets(args.biases, design.cell)
    files.check_writable([(out / name, False) for name in names])
    kit = from_environment()
    if args.sweeps and args.biases:
        raise FitError("--sweeps fits on the biases of data/fits, so it takes no --biases")
    folder = Path(args.sweeps) if args.sweeps else RUN_FOLDER
    if args.sweeps and not folder.is_dir():
        raise FitError(f"the kept run folder {folder} is missing")
    if not args.sweeps and RUN_FOLDER.exists():
        shutil.rmtree(RUN_FOLDER)
    staging = files.staging("fit")
    jobs_count = files.workers(args.jobs, 3 * len(CORNERS))
    try:
        bias_file = bias.BIAS_FILE
        if args.biases:
            bias_file = bias.generate(out=staging / bias.BIAS_FILE.name,
                                      folder=RUN_FOLDER / "biases", kit=kit, workers=jobs_count)
        biases = bias.load(bias_file)
        jobs, plans, grids = [], [], []
        for corner in CORNERS:
            job, instances = sweeps.grid_job(corner, kit.models, folder)
            jobs.append(job)
            grids.append(instances)
            job, plan = sweeps.own_job(corner, kit.models, folder, biases)
            jobs.append(job)
            plans.append(plan)
        table_jobs = [tables.job(design, corner, kit.models, folder) for corner in CORNERS]
        results = spice.run_all(table_jobs + jobs, jobs_count, sweeps=bool(args.sweeps))
        table_results, results = results[:len(CORNERS)], results[len(CORNERS):]
        fitted, device_tables = {}, {}
        for k, corner in enumerate(CORNERS):
            grid, own = results[2 * k], results[2 * k + 1]
            fitted[corner] = fit_corner(corner, (*grid, grids[k]), own, biases, plans[k])
            device_tables[corner] = tables.build(design, corner, *table_results[k],
                                                 table_jobs[k][3])
    except FitError as error:
        if args.sweeps:
            raise
        raise FitError(f"{error} (the run folder {RUN_FOLDER} is kept)") from None
    for corner, kinds in fitted.items():
        for kind, data in kinds.items():
            write_json(staging / corner / f"{kind}.json", data)
        write_json(staging / corner / table_name(design.cell),
                   {"generator": tables.GENERATOR, "corner": corner, "cell": design.cell,
                    **device_tables[corner]}, compact=True)
    files.install([(staging / name, out / name) for name in names])
    files.remove(staging)
    if not args.keep and not args.sweeps:
        shutil.rmtree(RUN_FOLDER)
    worst, bounded = summary(fitted)
    for corner, figures in worst.items():
        print(corner, "  ".join(f"{budget} {value:.3g} ({name})"
                                for budget, (name, value) in sorted(figures.items())))
    for item in bounded:
        print(f"on a bound, a flat direction to hold: {item}")
    source = f"the runs kept in {folder}" if args.sweeps else f"{jobs_count} workers"
    print(f"wrote {len(names)} files into {out}; the fit took {time.monotonic() - start:.0f} s "
          f"with {source}")
