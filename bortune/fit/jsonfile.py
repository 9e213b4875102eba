"""Reading and writing the generated JSON files of the fit and the solver."""

import json
import math
from pathlib import Path

from bortune import files
from bortune.fit.spice import FitError

DIGITS = 6


def rounded(value, digits=DIGITS):
    """value with every float rounded to digits significant digits, or kept whole for None."""
    if isinstance(value, bool) or value is None or isinstance(value, str):
        return value
    if isinstance(value, int):
        return value
    if isinstance(value, float):
        if not math.isfinite(value):
            raise FitError(f"a fitted figure is not finite: {value}")
        return float(value) if digits is None else float(f"{value:.{digits}g}")
    if isinstance(value, dict):
        return {str(key): rounded(value[key], digits) for key in sorted(value, key=str)}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if hasattr(value, "tolist"):
        return rounded(value.tolist(), digits)
    raise FitError(f"cannot write {type(value).__name__} into a fit file")


def write_json(path, data, digits=DIGITS, compact=False):
    """Generator first, every other key sorted, numbers rounded to the given digits (None keeps
    them whole)."""
    body = rounded({key: value for key, value in data.items() if key != "generator"}, digits)
    ordered = {"generator": data["generator"], **body}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(ordered, separators=(",", ":")) if compact else json.dumps(ordered, indent=1)
    path.write_text(text + "\n")
    return path


def read_json(path):
    data = files.read_json(path, FitError, "fit file")
    if not isinstance(data, dict) or "generator" not in data:
        raise FitError(f"fit file {path} has no generator key, so it was not written by the fit")
    return data
