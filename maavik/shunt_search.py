"""Length of the rppd tank shunt that sets the gain to a target.

The shunt's conductance goes as 1/length and adds to the tank's own loss, so the
inverse of the linear gain is close to a straight line in 1/length. A secant on
that line lands within a few hundredths of a dB in three or four steps.
"""

import math

SHORTEST_M = 1e-6
LONGEST_M = 400e-6


class SearchError(RuntimeError):
    pass


def next_length(first, second, target_db):
    """Secant step from two (length, gain_db) points."""
    (length_1, gain_1), (length_2, gain_2) = first, second
    x_1, x_2 = 1 / length_1, 1 / length_2
    y_1, y_2, y_target = (10 ** (-gain / 20) for gain in (gain_1, gain_2, target_db))
    if math.isclose(y_1, y_2, rel_tol=1e-12):
        raise SearchError("two shunt lengths gave the same gain, so the shunt does not reach rfout")
    x_next = x_1 + (y_target - y_1) * (x_2 - x_1) / (y_2 - y_1)
    return min(max(1 / x_next if x_next > 0 else LONGEST_M, SHORTEST_M), LONGEST_M)


def search(gain_at, target_db, start=(100e-6, 10e-6), tolerance_db=0.01, steps=8):
    """gain_at(length) -> gain in dB. Returns (length, gain_db) within the tolerance."""
    points = [(length, gain_at(length)) for length in start]
    for _ in range(steps):
        length = next_length(points[-2], points[-1], target_db)
        points.append((length, gain_at(length)))
        if abs(points[-1][1] - target_db) <= tolerance_db:
            return points[-1]
    raise SearchError(f"no shunt within {tolerance_db} dB of {target_db} dB after {steps} steps: {points[-1]}")
