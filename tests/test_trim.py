import math

import numpy as np
import pytest

from hoyladder import trim

# uneven steps, falling with code as the bank adds capacitance
STEPS = np.array([2.9, 1.1, 3.4, 0.6, 2.2, 1.8, 3.0, 0.9, 2.6, 1.4, 3.3, 0.7, 2.0, 2.8, 1.2, 3.1,
                  0.8, 2.4, 1.6, 3.2, 1.0, 2.7, 0.5, 2.1, 3.5, 1.3, 2.5, 0.9, 1.9, 3.0, 1.5]) * 1e-2
CUTOFFS = 26e6 * np.concatenate(([1.0], np.cumprod(1 - STEPS)))


class Counter:
    def __init__(self, target, cutoffs=CUTOFFS):
        self.target = target
        self.cutoffs = cutoffs
        self.codes = []

    def __call__(self, code):
        assert code not in self.codes, f"code {code} evaluated twice"
        self.codes.append(code)
        return 20 * math.log10(self.cutoffs[code] / self.target)


def truncated(target, cutoffs=CUTOFFS):
    above = np.nonzero(cutoffs > target)[0]
    return int(above[-1]) if above.size else 0


def nearest(target, cutoffs=CUTOFFS):
    return int(np.argmin(np.abs(np.log(cutoffs / target))))


def test_table_is_falling():
    assert np.all(np.diff(CUTOFFS) < 0) and len(CUTOFFS) == 32


@pytest.mark.parametrize("code, share", [(9, 0.75), (16, 0.8), (22, 0.9), (30, 0.85), (3, 0.3), (12, 0.2)])
def test_search_picks_nearer_code(code, share):
    target = (1 - share) * CUTOFFS[code] + share * CUTOFFS[code + 1]
    counter = Counter(target)
    result = trim.search(counter)
    assert result.code == nearest(target)
    if share > 0.5:
        assert truncated(target) != nearest(target)
    assert result.calls == len(counter.codes) <= 6
    assert [code for code, _ in result.trials] == counter.codes
    assert result.trials[0][0] == 16
    assert result.error == pytest.approx(20 * math.log10(CUTOFFS[result.code] / target))


def test_search_at_the_ends():
    counter = Counter(CUTOFFS[31] * 0.9)
    result = trim.search(counter)
    assert result.code == 31 and result.calls == 5

    counter = Counter(CUTOFFS[0] * 1.1)
    result = trim.search(counter)
    assert result.code == 0 and result.calls == 6
    assert counter.codes == [16, 8, 4, 2, 1, 0]

    target = 0.8 * CUTOFFS[0] + 0.2 * CUTOFFS[1]
    assert trim.search(Counter(target)).code == 0


def test_non_finite_error_raises():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: math.nan)
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 1.0 if code < 20 else math.inf)
