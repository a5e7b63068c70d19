import math

import numpy as np
import pytest

from hoyladder import trim

# uneven steps, falling with code as the bank adds capacitance
STEPS = np.array([2.9, 1.1, 3.4, 0.6, 2.2, 1.8, 3.0, 0.9, 2.6, 1.4, 3.3, 0.7, 2.0, 2.8, 1.2, 3.1,
                  0.8, 2.4, 1.6, 3.2, 1.0, 2.7, 0.5, 2.1, 3.5, 1.3, 2.5, 0.9, 1.9, 3.0, 1.5]) * 1e-2
CUTOFFS = 26e6 * np.concatenate(([1.0], np.cumprod(1 - STEPS)))

# a bank whose every unit adds exactly the known step of the code-16 total
EVEN = 20e6 / (1 + trim.UNIT_STEP * (np.arange(32) - 16))


class Counter:
    def __init__(self, cutoffs=CUTOFFS):
        self.cutoffs = cutoffs
        self.codes = []
        self.decks = 0

    def __call__(self, codes):
        self.decks += 1
        for code in codes:
            assert code not in self.codes, f"code {code} measured twice"
            self.codes.append(code)
        return {code: float(self.cutoffs[code]) for code in codes}


def truncated(target, cutoffs=CUTOFFS):
    above = np.nonzero(cutoffs > target)[0]
    return int(above[-1]) if above.size else 0


def nearest(target, cutoffs=CUTOFFS):
    return int(np.argmin(np.abs(np.log(cutoffs / target))))


def test_tables_are_falling():
    assert np.all(np.diff(CUTOFFS) < 0) and len(CUTOFFS) == 32
    assert np.all(np.diff(EVEN) < 0) and EVEN[16] == 20e6


def test_predict_known_answer():
    # 9 % above the target needs four units of 2.25 %
    assert trim.predict(21.8e6, 20e6) == pytest.approx(20.0)
    assert trim.predict(18.2e6, 20e6) == pytest.approx(12.0)
    assert trim.predict(20e6, 20e6, step=0.045) == pytest.approx(16.0)
    assert trim.predict(21.8e6, 20e6, step=0.045) == pytest.approx(18.0)


@pytest.mark.parametrize("code, share", [(9, 0.75), (16, 0.8), (22, 0.9), (30, 0.85), (3, 0.3), (12, 0.2)])
def test_search_picks_nearer_code(code, share):
    target = (1 - share) * CUTOFFS[code] + share * CUTOFFS[code + 1]
    counter = Counter()
    result = trim.search(counter, target)
    assert result.code == nearest(target)
    if share > 0.5:
        assert truncated(target) != nearest(target)
    assert result.calls == len(counter.codes)
    assert [code for code, _ in result.trials] == counter.codes
    assert result.trials[0][0] == 16
    assert result.cutoff == CUTOFFS[result.code]


@pytest.mark.parametrize("code, share", [(4, 0.3), (4, 0.7), (16, 0.1), (16, 0.9), (27, 0.45), (27, 0.55), (30, 0.9)])
def test_even_bank_takes_two_decks(code, share):
    target = math.exp((1 - share) * math.log(EVEN[code]) + share * math.log(EVEN[code + 1]))
    counter = Counter(EVEN)
    result = trim.search(counter, target)
    assert result.code == nearest(target, EVEN)
    assert result.code == (code if share < 0.5 else code + 1)
    assert result.calls <= 3 and counter.decks == 2


def test_search_walks_where_the_prediction_is_off():
    # uneven steps put the prediction near code 6 for a target between codes 3 and 4
    target = 0.7 * CUTOFFS[3] + 0.3 * CUTOFFS[4]
    assert round(trim.predict(CUTOFFS[16], target)) == 6
    counter = Counter()
    result = trim.search(counter, target)
    assert result.code == 3 == nearest(target)
    assert counter.codes == [16, 5, 6, 4, 3]


def test_search_at_the_ends():
    counter = Counter()
    result = trim.search(counter, CUTOFFS[31] * 0.9)
    assert result.code == 31 and 31 in counter.codes

    counter = Counter()
    result = trim.search(counter, CUTOFFS[0] * 1.1)
    assert result.code == 0 and 0 in counter.codes

    target = 0.8 * CUTOFFS[0] + 0.2 * CUTOFFS[1]
    assert trim.search(Counter(), target).code == 0


def test_known_cutoffs_are_not_measured_again():
    target = 0.5 * CUTOFFS[8] + 0.5 * CUTOFFS[9]
    counter = Counter()
    known = {code: float(CUTOFFS[code]) for code in (16, 0, 31)}
    result = trim.search(counter, target, known=known)
    assert result.code == nearest(target)
    assert 16 not in counter.codes and result.calls == len(counter.codes)


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -20e6, None, "20e6"])
def test_garbled_cutoff_raises(bad):
    with pytest.raises(trim.TrimError):
        trim.search(lambda codes: {code: bad for code in codes}, 20e6)
    with pytest.raises(trim.TrimError):
        trim.search(lambda codes: {code: (bad if code != 16 else 22e6) for code in codes}, 20e6)


def test_missing_cutoff_and_bad_target_raise():
    with pytest.raises(trim.TrimError):
        trim.search(lambda codes: {}, 20e6)
    with pytest.raises(trim.TrimError):
        trim.search(lambda codes: [20e6 for _ in codes], 20e6)
    for target in (0.0, -1.0, math.nan):
        with pytest.raises(trim.TrimError):
            trim.search(Counter(), target)
    with pytest.raises(trim.TrimError):
        trim.predict(20e6, 20e6, step=0.0)
