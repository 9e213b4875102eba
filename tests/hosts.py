"""python3 -m bortune ARGS with every figure that the fit or the predictions write also dumped
whole, unrounded, into the folder named first; tests/test_hosts.py runs it under each host."""

import json
import sys
from pathlib import Path

import bortune.fit as fit
from bortune.cli import main
from bortune.fit import jsonfile
from bortune.solver import predict

RAW = Path(sys.argv[1])


def dump(name, data):
    path = RAW / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fit.rounded(data, None)))


def write_both(path, data, digits=fit.DIGITS, compact=False):
    path = Path(path)
    dump(f"{path.parent.name}/{path.name}", {k: v for k, v in data.items() if k != "generator"})
    return write_json(path, data, digits, compact)


def quantize_both(value, step=None, key=""):
    if not key:
        dump("predictions.json", value)
    return quantized(value, step, key)


# the fit writes through the package's name, the bias file through the module's
write_json, fit.write_json, jsonfile.write_json = jsonfile.write_json, write_both, write_both
quantized, predict.quantized = predict.quantized, quantize_both
sys.exit(main(sys.argv[2:]))
