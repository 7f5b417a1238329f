"""Model against transistors after a phase step"""

import numpy as np

from model.measure import MeasureError, _number, _vector


def _rows(rows, count):
    """The model's rows for cycles 0 to count - 1, in order."""
    if not isinstance(rows, list):
        raise MeasureError("model cycles: not a list")
    found = {}
    for row in rows:
        try:
            found[int(row["cycle"])] = row
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"model cycles: unreadable row {row!r}") from None
    missing = [cycle for cycle in range(count) if cycle not in found]
    if missing:
        raise MeasureError(f"model cycles: no row for cycle {missing[0]} of {count}")
    return [found[cycle] for cycle in range(count)]


def trajectory_error(transistor, rows, step, lsb, phase_step):
    """Largest difference of the line code over the run, in % of the phase step.

    The line code is coarse x step + fine in LSB. transistor holds the coarse and fine codes of
    each cycle, rows the model's cycles. lsb and phase_step are in ps. Returns the percentage and
    the worst cycle with its difference in LSB.
    """
    coarse = _vector(transistor.get("coarse"), "transistor coarse codes")
    fine = _vector(transistor.get("fine"), "transistor fine codes")
    if coarse.shape != fine.shape:
        raise MeasureError(f"{coarse.size} coarse codes but {fine.size} fine codes")
    step = _number(step, "step", positive=True)
    lsb = _number(lsb, "lsb", positive=True)
    phase_step = _number(phase_step, "phase step", positive=True)
    model = _rows(rows, coarse.size)
    try:
        model_code = np.array([row["coarse"] * step + row["fine"] for row in model], dtype=float)
    except (KeyError, TypeError) as error:
        raise MeasureError(f"model cycles: no code in a row ({error})") from None
    difference = np.abs(model_code - (coarse * step + fine))
    worst = int(np.argmax(difference))
    return float(difference[worst] * lsb / phase_step * 100), {"cycle": worst, "difference": float(difference[worst])}


def settled_error(transistor_ps, rows, first, count, phase_step):
    """Difference of the mean settled line errors over cycles first to count - 1, in % of the phase step."""
    transistor_ps = _number(transistor_ps, "transistor settled error")
    phase_step = _number(phase_step, "phase step", positive=True)
    if not 0 <= first < count:
        raise MeasureError(f"judged cycles {first} to {count - 1} are empty")
    model = _rows(rows, count)[first:]
    try:
        errors = _vector([row["error_ps"] for row in model], "model errors")
    except (KeyError, TypeError) as error:
        raise MeasureError(f"model cycles: no error in a row ({error})") from None
    mean = float(np.mean(errors))
    return {"model_ps": mean, "pct": abs(mean - transistor_ps) / phase_step * 100}
