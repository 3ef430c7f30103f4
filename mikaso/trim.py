"""Production trim of Mikaso's main detector offset.

With the input shorted (VINP = VINN) and the DAC at D = 512, TRIM[4:0] loads line P of the delay
pair with binary-weighted capacitance. More trim makes line P slower, so the main detector's
answer PM falls from 1 to 0 as the code rises. The search finds the flip: five successive-
approximation steps find the highest code that still answers 1, then the neighbour above it is
tried. The result is that highest code with PM = 1; the flip lies between it and the next code.

`compare(code)` is any function that sets TRIM to `code`, makes one comparison and returns the
main detector's answer (0/1 or a bool): an ngspice run here, a tester on silicon.

A tester's comparator is noisy, and at its flip by construction (design review R2): each answer
the search uses is the majority of `votes` comparisons (an odd number), and a neighbour that
disagrees with the five steps is taken as noise at the flip, not as an error: the five steps ask
each code once, so the neighbour is the only code asked twice, and it lies next to the flip. An
answer that is not 0/1, or a comparator that never flips, is an error.
"""

BITS = 5
TOP = (1 << BITS) - 1


class TrimError(RuntimeError):
    """No flip inside the trim range, or answers that cannot come from a comparator."""


def _answer(value, code):
    if isinstance(value, bool):
        return int(value)
    if isinstance(value, int) and value in (0, 1):
        return value
    raise TrimError(f"garbled comparator answer {value!r} at TRIM = {code}")


def search(compare, falling=True, votes=1, report=None):
    """Return the TRIM code at the main detector's flip.

    falling: True when PM falls as the code rises (the product's polarity); False for the other.
    votes: comparisons per answer, odd; the answer is their majority. A noiseless comparator
        (a simulator) needs 1; a tester's needs more (the tests use 5 at a quarter-step noise).
    report: called as report(step, code, pm) for each answer (after its vote).
    Raises TrimError when the answer never flips inside 0..31, or when an answer is not 0/1.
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

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if ask(trial):
            code = trial
    # code is now the highest code answering 1, if the answers are monotonic and there is a flip
    if code == 0 and not ask(0):
        raise TrimError("the answer never flips: 0 at every code tried, the offset lies below the trim range")
    if code == TOP:
        raise TrimError("the answer never flips: 1 at every code tried, the offset lies above the trim range")
    ask(code + 1)          # the neighbour: a 1 here is noise at the flip, which lies next to it
    return code
