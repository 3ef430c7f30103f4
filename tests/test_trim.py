# ---------------------------------------------------------------------------
# test_trim.py  trim search against fake comparators of known flip
# ---------------------------------------------------------------------------
import pytest

from mikaso.trim import TrimError, search


def falling_at(flip):
    """PM = 1 up to and including `flip`, 0 above: the product's polarity."""
    return lambda code: int(code <= flip)


@pytest.mark.parametrize("flip", range(0, 31))
def test_flip_found_exactly(flip):
    assert search(falling_at(flip)) == flip


@pytest.mark.parametrize("flip", [0, 3, 15, 16, 17, 29, 30])
def test_flip_found_with_the_other_polarity(flip):
    assert search(lambda code: int(code > flip), falling=False) == flip


def test_flip_found_from_either_side_of_mid_code():
    # one flip below mid code and one above, so the first step (code 16) answers 0, then 1
    steps = []
    assert search(falling_at(9), report=lambda *a: steps.append(a)) == 9
    assert steps[0] == (1, 16, 0)
    steps.clear()
    assert search(falling_at(22), report=lambda *a: steps.append(a)) == 22
    assert steps[0] == (1, 16, 1)


def test_every_step_is_reported_and_the_neighbour_is_tried():
    steps = []
    search(falling_at(12), report=lambda *a: steps.append(a))
    codes = [code for _, code, _ in steps]
    # five steps, then the neighbour 13 once more, even though step 5 asked it already
    assert codes == [16, 8, 12, 14, 13, 13]


def test_offset_below_the_range_is_an_error():
    with pytest.raises(TrimError, match="never flips"):
        search(lambda code: 0)


def test_offset_above_the_range_is_an_error():
    with pytest.raises(TrimError, match="never flips"):
        search(lambda code: 1)


@pytest.mark.parametrize("garbled", [None, 2, -1, 0.5, "1", "x"])
def test_garbled_answer_fails(garbled):
    with pytest.raises(TrimError, match="garbled"):
        search(lambda code: garbled)


def test_numpy_integer_answers_are_taken():
    import numpy as np
    assert search(lambda code: np.int64(code <= 12)) == 12


def test_a_neighbour_that_disagrees_is_noise_not_an_error():
    # a comparator whose second answer at the neighbour differs, as a noisy one does at its flip
    calls = []

    def flaky(code):
        calls.append(code)
        return int(code <= 12) if calls.count(code) == 1 else int(code > 12)
    assert search(flaky) == 12


def noisy_die(flip, sigma, rng):
    """A tester's comparator on one die, with Gaussian noise of sigma codes on every comparison."""
    return lambda code: int(code + rng.gauss(0.0, sigma) < flip)


@pytest.mark.parametrize("votes", [1, 5])
def test_noisy_comparator_over_many_dies(votes):
    # 2,000 dies over the trim range, noise of a quarter step (design review R2). No die may fail
    # its trim, and each must land within one code of the code below its flip.
    import random
    rng = random.Random(20261225)
    failures, off_by = 0, {}
    for _ in range(2000):
        flip = rng.uniform(0.5, 30.5)
        try:
            code = search(noisy_die(flip, 0.25, rng), votes=votes)
        except TrimError:
            failures += 1
            continue
        err = code - int(flip)          # 0: the highest code below the flip, as without noise
        off_by[err] = off_by.get(err, 0) + 1
    print(f"votes {votes}: {failures} failures, code error spread {dict(sorted(off_by.items()))}")
    assert failures == 0
    assert set(off_by) <= {-1, 0, 1}
    assert off_by.get(0, 0) > 1500      # most dies land exactly; the rest are at the flip's noise


def test_votes_take_the_majority():
    # wrong once in three at every code, still exact with three votes
    calls = {}

    def one_wrong_in_three(code):
        calls[code] = calls.get(code, 0) + 1
        right = int(code <= 20)
        return 1 - right if calls[code] % 3 == 0 else right
    assert search(one_wrong_in_three, votes=3) == 20


@pytest.mark.parametrize("votes", [0, 2, -1, 1.0])
def test_votes_must_be_odd_and_positive(votes):
    with pytest.raises(ValueError):
        search(falling_at(5), votes=votes)


def test_wrong_polarity_is_an_error():
    # PM rising with the code, searched as falling: no flip is found, and no code is returned
    with pytest.raises(TrimError, match="never flips"):
        search(lambda code: int(code >= 16))


def test_a_factor_of_two_in_the_answer_is_caught():
    # a comparator flipping at 2*12 must not return 12
    assert search(falling_at(24)) == 24
    assert search(falling_at(12)) != 24
