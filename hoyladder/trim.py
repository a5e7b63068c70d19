"""Cutoff trim search. A higher code adds capacitance and lowers the cutoff."""

import dataclasses
import math


class TrimError(ValueError):
    pass


@dataclasses.dataclass
class TrimResult:
    code: int
    trials: list
    calls: int

    @property
    def error(self):
        return dict(self.trials)[self.code]


def search(error, bits=5):
    """Successive approximation from the MSB, then the nearer of the result and the next code up.

    error(code) must be positive while the cutoff at that code is still above the target.
    """
    if int(bits) != bits or bits < 1:
        raise TrimError(f"bits must be a positive integer, got {bits!r}")
    bits = int(bits)
    known = {}
    trials = []

    def evaluate(code):
        if code not in known:
            value = float(error(code))
            if not math.isfinite(value):
                raise TrimError(f"error at code {code} is {value}")
            known[code] = value
            trials.append((code, value))
        return known[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if evaluate(trial) > 0:
            code = trial

    # a truncated code can sit almost a whole step above the target
    if code + 1 < (1 << bits):
        lower = evaluate(code)
        upper = evaluate(code + 1)
        if abs(upper) < abs(lower):
            code += 1
    return TrimResult(code, trials, len(trials))
