import re
import subprocess
from pathlib import Path

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
ERROR = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small|can not be reused|mismatched XSPICE", re.M | re.I)


class SimulationError(RuntimeError):
    pass


def read_wrdata(path, columns, error=ValueError):
    """A table that wrdata wrote, with at least the given number of finite columns."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such table")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as reason:
        raise error(f"{path}: not a wrdata table ({reason})") from None
    if data.shape[0] == 0 or data.shape[1] < columns or not np.all(np.isfinite(data[:, :columns])):
        raise error(f"{path}: needs rows of {columns} finite columns")
    return data


def figures(text):
    """Every 'name = number' line of an ngspice log, the last one winning."""
    return {name: float(value) for name, value in VALUE.findall(text)}


def run(deck, folder, name, timeout=1800):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (bad := ERROR.search(log)):
        reason = bad[0] if done.returncode == 0 else f"exit {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return figures(log)


def need(values, *names, source="ngspice"):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]
