"""Shared parts of the model records: where the parameters come from, and the model binary."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from godtsc import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff" / "godtsc" / "spec" / "model"
FILE = "model_parameters.txt"


def parameter_files(paths):
    """Corner and parameter file of each run, from the paths given or the last signoff run."""
    if not paths:
        paths = [RUNS / corner / FILE for corner in CORNERS]
    found = []
    for path in map(Path, paths):
        if path.is_dir():
            path = path / FILE
        if not path.is_file():
            raise model.ModelError(f"there is no parameter file {path}; run the model bench first")
        first = path.read_text().split("\n", 1)[0]
        corner = re.search(r"corner (\S+)", first)
        found.append((corner.group(1) if corner else path.parent.name, path))
    return found


def shown(path):
    """A path as the records print it, relative to the project where it can be."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def binary(folder):
    return model.build(Path(folder) / "verilator")
