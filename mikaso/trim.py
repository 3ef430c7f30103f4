# ---------------------------------------------------------------------------
# trim.py  production trim search of the main detector's offset
# ---------------------------------------------------------------------------
# More trim slows line P, so PM falls from 1 to 0 as the code rises. A tester's comparator is noisy
# and sits at its flip by construction (design review R2), so each answer is a majority vote and
# the one code asked twice may disagree without being an error.

import numbers

BITS = 5
TOP = (1 << BITS) - 1


class TrimError(RuntimeError):
    """No flip inside the trim range, or answers that cannot come from a comparator."""


def _answer(value, code):
    if isinstance(value, bool):
        return int(value)
    if isinstance(value, numbers.Integral) and value in (0, 1):
        return int(value)
    raise TrimError(f"garbled comparator answer {value!r} at TRIM = {code}")


def search(compare, falling=True, votes=1, report=None):
    """The TRIM code just below the main detector's flip.

    compare(code) sets TRIM, makes one comparison and returns PM. A simulator needs one vote, a
    tester more. Raises TrimError when PM never flips inside 0..31 or an answer is not 0/1.
    """
    if not (isinstance(votes, int) and votes >= 1 and votes % 2 == 1):
        raise ValueError(f"votes must be a positive odd number, not {votes!r}")
    step = 0

    def ask(code):
        nonlocal step
        step += 1
        ones = sum(_answer(compare(code), code) for _ in range(votes))
        pm = int(2 * ones > votes)
        if report:
            report(step, code, pm)
        return pm if falling else 1 - pm        # 1: the flip lies above this code

    # five steps
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if ask(trial):
            code = trial

    # range ends
    if code == 0 and not ask(0):
        raise TrimError("the answer never flips: 0 at every code tried, the offset lies below the trim range")
    if code == TOP:
        raise TrimError("the answer never flips: 1 at every code tried, the offset lies above the trim range")

    # The neighbour lies next to the flip, so a 1 there is noise and is only reported.
    ask(code + 1)
    return code
