"""Cutoff trim search. A higher code adds capacitance and lowers the cutoff."""

import dataclasses
import math

# one trim unit as a share of the bank's code-16 total at node B
UNIT_STEP = 0.0225
MID_CODE = 16


class TrimError(ValueError):
    pass


@dataclasses.dataclass
class TrimResult:
    code: int
    trials: list
    calls: int

    @property
    def cutoff(self):
        return dict(self.trials)[self.code]


def predict(cutoff_mid, target, step=UNIT_STEP, mid=MID_CODE):
    """Fractional code that brings the mid code's cutoff to the target, with every unit adding step of the total."""
    for name, value in (("cutoff", cutoff_mid), ("target", target), ("step", step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TrimError(f"{name} must be a positive number, got {value!r}")
    return mid + (cutoff_mid / target - 1) / step


def search(cutoffs, target, bits=5, step=UNIT_STEP, known=None):
    """The code whose cutoff lies nearest the target, on a log scale.

    cutoffs(codes) returns {code: cutoff in Hz} for a list of codes, so that one deck can serve several.
    The mid code is measured first and the bank's known step predicts the code; that code and its neighbour
    on the target's side are then measured, and the search walks on only while the two do not bracket it.
    """
    if int(bits) != bits or bits < 1:
        raise TrimError(f"bits must be a positive integer, got {bits!r}")
    top = (1 << int(bits)) - 1
    mid = (top + 1) // 2
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise TrimError(f"target must be a positive number, got {target!r}")
    found = {}
    trials = []
    calls = 0

    def keep(code, value):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TrimError(f"cutoff at code {code} is {value!r}")
        found[code] = float(value)

    for code, value in (known or {}).items():
        keep(code, value)

    def measure(codes):
        nonlocal calls
        wanted = [code for code in codes if code not in found]
        if wanted:
            calls += len(wanted)
            values = cutoffs(wanted)
            for code in wanted:
                keep(code, values.get(code) if isinstance(values, dict) else None)
        for code in codes:
            if code not in dict(trials):
                trials.append((code, found[code]))

    def distance(code):
        return abs(math.log(found[code] / target))

    measure([mid])
    estimate = predict(found[mid], target, step, mid)
    first = min(max(round(estimate), 0), top)
    second = first + 1 if estimate > first else first - 1
    if not 0 <= second <= top:
        second = first - 1 if first == top else first + 1
    pair = sorted((first, second))
    measure(pair)

    # a higher code lowers the cutoff, so a pair that is still above the target moves up
    while True:
        above = [found[code] > target for code in pair]
        if above[0] != above[1]:
            break
        if above[0] and pair[1] < top:
            pair = [pair[1], pair[1] + 1]
        elif not above[0] and pair[0] > 0:
            pair = [pair[0] - 1, pair[0]]
        else:
            break
        measure(pair)

    code = min(pair, key=distance)
    return TrimResult(code, trials, calls)
