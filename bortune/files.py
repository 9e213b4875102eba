"""Reading the project's JSON inputs."""

import json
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
