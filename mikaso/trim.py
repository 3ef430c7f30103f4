"""Production trim of Mikaso's main detector offset.

With the input shorted (VINP = VINN) and the DAC at D = 512, TRIM[4:0] loads line P of the delay
pair with binary-weighted capacitance. More trim makes line P slower, so the main detector's
answer PM falls from 1 to 0 as the code rises. The search finds the flip: five successive-
approximation steps find the highest code that still answers 1, then the neighbour above it is
tried and must answer 0. The result is that highest code with PM = 1; the flip lies between it
and the next code, within one trim step.

`compare(code)` is any function that sets TRIM to `code`, makes one comparison and returns the
main detector's answer (0/1 or a bool): an ngspice run here, a tester on silicon.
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


def search(compare, falling=True, report=None):
    """Return the TRIM code at the main detector's flip.

    falling: True when PM falls as the code rises (the product's polarity); False for the other.
    report: called as report(step, code, pm) for each comparison made.
    Raises TrimError when the answer never flips inside 0..31, when an answer is not 0/1, or when
    the answers contradict each other (a comparator whose answer is not monotonic in the code).
    """
    seen = {}
    step = 0

    def ask(code):
        nonlocal step
        step += 1
        pm = _answer(compare(code), code)
        if report:
            report(step, code, pm)
        if code in seen and seen[code] != pm:
            raise TrimError(f"TRIM = {code} answered {seen[code]} and then {pm}")
        seen[code] = pm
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
    if ask(code + 1):
        raise TrimError(f"no flip between TRIM = {code} and {code + 1}: the answers are not monotonic")
    for tried, pm in seen.items():
        expected = 1 if tried <= code else 0
        if (pm if falling else 1 - pm) != expected:
            raise TrimError(f"TRIM = {tried} answered {pm}, which contradicts a flip above {code}")
    return code
