"""Regeneration time constant of the detector"""

import math

import numpy as np

from model.measure import MeasureError

# A regenerating latch settles in t0 + tau ln(1 ps / d), d the skew's distance from the turn. Far
# from the turn the input pair decides more of the imbalance and the law bends, so the fit takes the
# points within FIT_RANGE of the turn.
UNIT = 1e-12
FIT_RANGE = 0.5e-12
MIN_POINTS = 3
TURN_GRID = 200


def transitions(sweeps):
    """(skew, rising, settle) of each point whose decision differs from the one before it in its sweep.

    sweeps lists each sweep's rows in run order, as model.detector.decisions gives them: (skew,
    decision, settle, source skew), with -1 for an undecided point.
    """
    points = []
    for rows in sweeps:
        for before, row in zip(rows, rows[1:]):
            if len(row) < 3 or len(before) < 3:
                raise MeasureError("a detector row has no settling time")
            if before[1] in (0, 1) and row[1] in (0, 1) and row[1] != before[1]:
                points.append((row[0], row[1] == 1, row[2]))
    return points


def _checked(points):
    if not points:
        raise MeasureError("no point of the sweep changed its decision")
    skews, rising, settles = [], [], []
    for point in points:
        if len(point) != 3:
            raise MeasureError(f"settling point {point!r} is not (skew, rising, settle)")
        skew, up, settle = point
        try:
            skew, settle = float(skew), float(settle)
        except (TypeError, ValueError):
            raise MeasureError(f"settling point {point!r} holds a value that is not a number") from None
        if not (math.isfinite(skew) and math.isfinite(settle)) or settle <= 0 or up not in (True, False):
            raise MeasureError(f"settling point {point!r} is not a finite skew, a sense and a positive time")
        skews.append(skew)
        rising.append(bool(up))
        settles.append(settle)
    return np.array(skews), np.array(rising), np.array(settles)


def fit(points, polarity, fit_range=FIT_RANGE):
    """Fit t0 + tau ln(1 ps / d) to the settling times around the turn, with the turn itself free.

    points are (skew, rising, settle) in seconds, rising when late rose. polarity is 1 when late
    is high above the turn. Rises and falls take their own t0, since the set-reset and hold latches
    pass them through different devices, and share tau. The turn is searched between the last
    point below it and the first above it. Returns tau, both t0, the turn, the rms residual, tau's
    standard error and the count of points.
    """
    skews, rising, settles = _checked(points)
    if polarity not in (0, 1):
        raise MeasureError(f"detector polarity {polarity!r}")
    above = rising if polarity == 1 else ~rising
    if not above.any() or above.all():
        raise MeasureError("the settling points lie on one side of the turn only")
    low, high = skews[~above].max(), skews[above].min()
    if not low < high:
        raise MeasureError(f"the sweep decides both ways between {high / UNIT:+.3f} and {low / UNIT:+.3f} ps")

    # Keep the points near the turn, enough of them on each side
    middle = (low + high) / 2
    near = np.abs(skews - middle) <= fit_range
    for side, name in ((above, "above"), (~above, "below")):
        if np.count_nonzero(near & side) < MIN_POINTS:
            raise MeasureError(f"{np.count_nonzero(near & side)} settling points {name} the turn within "
                               f"{fit_range / UNIT:g} ps, need {MIN_POINTS}")
    skews, rising, settles = skews[near], rising[near], settles[near]

    # Least squares at each candidate turn between the bracketing points
    best = None
    for turn in np.linspace(low, high, TURN_GRID + 2)[1:-1]:
        design = np.column_stack([np.log(UNIT / np.abs(skews - turn)), rising, ~rising]).astype(float)
        solution, _, rank, _ = np.linalg.lstsq(design, settles, rcond=None)
        if rank < 3:
            raise MeasureError("the settling points cannot separate tau from t0")
        residual = settles - design @ solution
        total = float(residual @ residual)
        if best is None or total < best[0]:
            best = (total, turn, solution, design)
    total, turn, (tau, t0_rise, t0_fall), design = best
    count = settles.size
    if not tau > 0:
        raise MeasureError(f"the settling time does not grow towards the turn (tau {tau / UNIT:+.2f} ps)")
    variance = total / max(count - 4, 1)
    error = math.sqrt(variance * np.linalg.inv(design.T @ design)[0, 0])
    return {"tau": float(tau), "t0_rise": float(t0_rise), "t0_fall": float(t0_fall), "turn": float(turn),
            "rms": math.sqrt(total / count), "tau_error": error, "points": count}


def window(found, allowed):
    """Skew range around the turn whose decision is not settled within allowed, in seconds."""
    if not allowed > 0:
        raise MeasureError(f"allowed time {allowed!r} is not positive")
    tau = found["tau"]
    return sum(UNIT * math.exp((found[key] - allowed) / tau) for key in ("t0_rise", "t0_fall"))
