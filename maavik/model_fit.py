"""Gain and cubic term of the LNA from a two-tone sweep at three or more input levels.

Two equal tones at f1 and f2 drive rfin with phasors X1 and X2. A memoryless cubic
y = a1 x + a3 x^3 puts (3/4) a3 X1^2 conj(X2) at 2 f1 - f2 and (3/4) a3 X2^2 conj(X1)
at 2 f2 - f1, so each product gives a3 by itself. The transistors' two products differ,
and the fit takes the worse one, so the model cannot read better than the circuit. The
products must rise 3:1 with the input between every pair of levels, because above that
region the intercept moves with level. IIP3 is the rfin amplitude sqrt(4 |a1| / (3 |a3|)),
given as the available power of the source that drives rfin to that amplitude.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from maavik.ngspice import read_wrdata

PHASORS = ("rfin_1", "rfin_2", "rfout_1", "rfout_2", "im3_lower", "im3_upper")
COLUMNS = ("source_dbm",) + tuple(f"{name}_{part}" for name in PHASORS for part in ("re", "im"))
# the levels' source-to-rfin coupling may drift with level, since zin moves under drive
LEVEL_SPREAD_DB = 1.0
# im3 in db per db of input between two levels
SLOPE_TOLERANCE = 0.3


class FitError(ValueError):
    pass


class RegionError(FitError):
    """The products do not rise 3:1 over the sweep's levels."""


@dataclass
class Side:
    a3: complex
    iip3_dbm: float
    slopes: list
    residual: float
    by_level: list


@dataclass
class Fit:
    a1: complex
    a3: complex
    a3_relative: complex
    iip3_dbm: float
    worse: str
    lower: Side
    upper: Side


def watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)


def dbm(power):
    return 10 * math.log10(power / 1e-3)


def phasors(time, values, frequencies, start, stop):
    """Amplitude phasors (cos reference) at the given frequencies over start..stop, with dc.

    A least-squares fit on the simulator's own time points, each weighted by the time it
    stands for, so that unequal steps need no interpolation and no window. The window must hold whole
    periods of every frequency for the components to come out free of each other.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise FitError("time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise FitError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise")
    slack = 1e-6 * (stop - start)
    inside = (time >= start - slack) & (time <= stop + slack)
    t = time[inside]
    frequencies = np.asarray(frequencies, dtype=float)
    if not stop > start or time[0] > start + slack or time[-1] < stop - slack or len(t) < 4 * len(frequencies) + 2:
        raise FitError(f"waveform does not cover {start:g} to {stop:g} s densely")

    weight = np.empty_like(t)
    weight[1:-1] = (t[2:] - t[:-2]) / 2
    weight[0] = (t[1] - t[0]) / 2
    weight[-1] = (t[-1] - t[-2]) / 2

    angle = 2 * np.pi * np.outer(t, frequencies)
    basis = np.hstack([np.ones((len(t), 1)), np.cos(angle), -np.sin(angle)])
    weighted = basis * weight[:, None]
    solution = np.linalg.solve(weighted.T @ basis, weighted.T @ values[inside])
    count = len(frequencies)
    return solution[1:count + 1] + 1j * solution[count + 1:]


def two_tone_products(time, signal, tones, start, stop, highest):
    """Phasors at f1, f2, 2 f1 - f2 and 2 f2 - f1 from a window that holds whole beat periods.

    Every component below highest on the grid of the tone spacing is fitted together, so the
    harmonics and the other products cannot leak into the four that are kept.
    """
    spacing = tones[1] - tones[0]
    if not spacing > 0:
        raise FitError("the second tone must lie above the first")
    grid = spacing * np.arange(1, round(highest / spacing) + 1)
    spectrum = phasors(time, signal, grid, start, stop)
    wanted = (tones[0], tones[1], 2 * tones[0] - tones[1], 2 * tones[1] - tones[0])
    indices = [round(frequency / spacing) - 1 for frequency in wanted]
    if min(indices) < 0 or max(indices) >= len(grid) or any(abs(grid[i] - f) > 1e-6 * f for i, f in zip(indices, wanted)):
        raise FitError("the tones and their products do not lie on the grid of the tone spacing")
    return [spectrum[index] for index in indices]


def read_waveform(path, columns):
    """Time and the given number of signals from a wrdata table (t v1 t v2 ...)."""
    data = read_wrdata(path, 2 * columns, error=FitError)
    if data.shape[0] < 2:
        raise FitError(f"{path}: needs at least two time points")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def write_sweep(path, source_dbm, *columns):
    rows = [" ".join(COLUMNS)]
    for index, level in enumerate(source_dbm):
        fields = [f"{level:.6f}"] + [f"{value[index].real:.9e} {value[index].imag:.9e}" for value in columns]
        rows.append(" ".join(fields))
    Path(path).write_text("\n".join(rows) + "\n")


def read_sweep(path):
    """source_dbm and the six phasor columns of a sweep table."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no sweep table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise FitError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as reason:
        raise FitError(f"{path}: unparsable row ({reason})") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise FitError(f"{path}: every row needs {len(COLUMNS)} numbers")
    return (data[:, 0],) + tuple(data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(len(PHASORS)))


def side(source_dbm, product, fundamental, drive, a1, coupling):
    """a3, intercept and im3 slopes of one product, drive being (3/4) X^2 conj(X') at each level."""
    if np.any(np.abs(product) == 0) or np.any(np.abs(fundamental) == 0):
        raise FitError("a level has no output tone or no im3 product")
    a3 = complex(np.vdot(drive, product) / np.vdot(drive, drive))
    misfit = np.abs(product - a3 * drive)
    residual = float(misfit.max() / np.abs(product).max())
    rise = 20 * np.log10(np.abs(product))
    slopes = list(np.diff(rise) / np.diff(source_dbm))
    by_level = list(source_dbm + 10 * np.log10(np.abs(fundamental) / np.abs(product)))
    iip3_v = math.sqrt(4 * abs(a1) / (3 * abs(a3)))
    return Side(a3, dbm(iip3_v ** 2 / coupling), slopes, residual, by_level)


def fit(source_dbm, rfin_1, rfin_2, rfout_1, rfout_2, im3_lower, im3_upper):
    source_dbm = np.asarray(source_dbm, dtype=float)
    columns = [np.asarray(column, dtype=complex) for column in (rfin_1, rfin_2, rfout_1, rfout_2, im3_lower, im3_upper)]
    rfin_1, rfin_2, rfout_1, rfout_2, im3_lower, im3_upper = columns

    # sweep checks
    if source_dbm.ndim != 1 or any(column.shape != source_dbm.shape for column in columns):
        raise FitError("levels and phasor columns differ in length")
    if len(source_dbm) < 3:
        raise FitError(f"a cubic and its slope need three levels, the sweep has {len(source_dbm)}")
    if not (np.all(np.isfinite(source_dbm)) and all(np.all(np.isfinite(column)) for column in columns)):
        raise FitError("sweep holds non-finite values")
    if np.any(np.diff(source_dbm) <= 0):
        raise FitError("source levels do not rise")
    if np.any(np.abs(rfin_1) == 0) or np.any(np.abs(rfin_2) == 0):
        raise FitError("a level has no signal at rfin")
    for rfin in (rfin_1, rfin_2):
        coupling = np.abs(rfin) ** 2 / watts(source_dbm)
        spread = 10 * np.log10(coupling.max() / coupling.min())
        if spread > LEVEL_SPREAD_DB:
            raise FitError(f"rfin does not follow the source levels (spread {spread:.2f} dB)")
    coupling = np.abs(rfin_1[0]) ** 2 / watts(source_dbm[0])

    # small-signal gain at f1, the intercept of the gain against input power, then one a3 from each product
    power = np.abs(rfin_1) ** 2
    basis = np.column_stack([np.ones_like(power), power]).astype(complex)
    (a1, _), *_ = np.linalg.lstsq(basis, rfout_1 / rfin_1, rcond=None)
    a1 = complex(a1)
    if a1 == 0:
        raise FitError("fit gives no gain")
    lower = side(source_dbm, im3_lower, rfout_1, 0.75 * rfin_1 ** 2 * np.conj(rfin_2), a1, coupling)
    upper = side(source_dbm, im3_upper, rfout_2, 0.75 * rfin_2 ** 2 * np.conj(rfin_1), a1, coupling)
    worse_name, worse = ("lower", lower) if lower.iip3_dbm <= upper.iip3_dbm else ("upper", upper)
    outside = [slope for slope in worse.slopes if abs(slope - 3) > SLOPE_TOLERANCE]
    if outside:
        raise RegionError(f"the {worse_name} im3 product rises {', '.join(f'{s:.2f}' for s in worse.slopes)} dB/dB, "
                       "not 3:1, so the levels lie outside the cubic region")
    a3 = worse.a3
    return Fit(a1, a3, complex(a3 * np.conj(a1) / abs(a1)), worse.iip3_dbm, worse_name, lower, upper)


def two_tone_iip3(source_dbm, fundamental, intermod):
    """IIP3 of one IM3 side from the output fundamental and product, each tone at source_dbm."""
    if not (abs(fundamental) > 0 and abs(intermod) > 0 and math.isfinite(source_dbm)):
        raise FitError("two-tone needs a finite level and non-zero products")
    return source_dbm + 10 * math.log10(abs(fundamental) / abs(intermod))


def report(result):
    lines = [
        f"a1_db = {20 * math.log10(abs(result.a1)):.4f}",
        f"a1_deg = {math.degrees(np.angle(result.a1)):.3f}",
        f"a3_re = {result.a3_relative.real:.6g}",
        f"a3_im = {result.a3_relative.imag:.6g}",
        f"iip3_fit_dbm = {result.iip3_dbm:.3f}",
        f"worse_product_upper = {int(result.worse == 'upper')}",
    ]
    for name in ("lower", "upper"):
        product = getattr(result, name)
        lines.append(f"iip3_{name}_dbm = {product.iip3_dbm:.3f}")
        lines.append(f"fit_residual_{name} = {product.residual:.4g}")
        lines += [f"im3_slope_{name}_{index} = {slope:.3f}" for index, slope in enumerate(product.slopes, 1)]
        lines += [f"iip3_{name}_level{index}_dbm = {value:.3f}" for index, value in enumerate(product.by_level, 1)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maavik.model_fit")
    parser.add_argument("sweep", help="table of source_dbm and the two-tone phasors")
    args = parser.parse_args(argv)
    try:
        result = fit(*read_sweep(args.sweep))
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
