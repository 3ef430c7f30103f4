"""Tests of the production trim search with fake comparators of known flip point."""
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
    # a flip below mid code and one above: the first step (code 16) answers 0, resp. 1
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


def test_answers_that_change_on_repeat_fail():
    # a comparator that gives a different answer each time it is asked the same code
    calls = []

    def flaky(code):
        calls.append(code)
        return int(code <= 12) if calls.count(code) == 1 else int(code > 12)
    with pytest.raises(TrimError):
        search(flaky)


def test_wrong_polarity_is_an_error():
    # PM rising with the code, searched as falling: no flip is found, and no code is returned
    with pytest.raises(TrimError, match="never flips"):
        search(lambda code: int(code >= 16))


def test_a_factor_of_two_in_the_answer_is_caught():
    # a comparator flipping at 2*12 must not return 12
    assert search(falling_at(24)) == 24
    assert search(falling_at(12)) != 24
