"""Reading the project's JSON inputs and the locked limits."""

import json
import tomllib
from pathlib import Path


def read_json(path, error, what):
    """The JSON value in path; raises error with a plain message when it can't be read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"cannot read {what} {path}: {failure.strerror}") from None
    if not text.strip():
        raise error(f"{what} {path} is empty")
    try:
        return json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f"{what} {path} is not valid JSON: {failure}") from None


def limit_rows(cell, error, root="."):
    """Corners and spec rows by name of the cell's locked limits file."""
    path = Path(root) / "signoff" / f"{cell}.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise error(f"cannot read the limits {path}: {failure}") from None
    return limits.get("corner", []), {row.get("name"): row for row in limits.get("spec", [])}
