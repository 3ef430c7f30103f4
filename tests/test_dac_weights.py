# ---------------------------------------------------------------------------
# test_dac_weights.py  the MSB step error of the dac_weights bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_weights  # noqa: E402

BINARY = [2.0 ** i for i in range(10)]


def carry_and_full(weights):
    """(step 511 to 512, step 0 to 1023) of a DAC with these bit weights, bit 0 first."""
    return weights[9] - sum(weights[:9]), sum(weights)


def test_binary_weights_step_by_one_lsb():
    assert dac_weights.msb_step_error_lsb(*carry_and_full(BINARY)) == pytest.approx(0.0, abs=1e-12)
    scaled = [0.37e-3 * w for w in BINARY]
    assert dac_weights.msb_step_error_lsb(*carry_and_full(scaled)) == pytest.approx(0.0, abs=1e-9)


def test_one_msb_unit_of_sixteen_missing():
    # bit 9 at 15/16: the step from 511 to 512 is 480 - 511 = -31 units, the LSB 991/1023 of a unit
    weights = BINARY[:9] + [480.0]
    assert dac_weights.msb_step_error_lsb(*carry_and_full(weights)) == pytest.approx(-31 * 1023 / 991 - 1, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_heavy_or_light_msb_gives_its_sign(sign):
    weights = BINARY[:9] + [512.0 + sign * 2.0]
    error = dac_weights.msb_step_error_lsb(*carry_and_full(weights))
    assert sign * error == pytest.approx(2044 / (1023 + 2 * sign), rel=1e-9)     # about 2 LSB


@pytest.mark.parametrize("step, full", [(1.0, 0.0), (1.0, -1023.0), (float("nan"), 1023.0), (1.0, float("inf"))])
def test_garbled_steps_fail(step, full):
    with pytest.raises(ValueError):
        dac_weights.msb_step_error_lsb(step, full)


def test_reads_of_each_half():
    # half P rises with the code, half N falls (it takes ~D); both give the same steps
    v = {f"p{j}": 0.0 for j in range(12)} | {f"n{j}": 0.0 for j in range(12)}
    v.update(p4=1.0e-3, n4=-1.0e-3, p9=1.023, n9=-1.023)
    assert dac_weights.steps(v, "p") == pytest.approx((1.0e-3, 1.023))
    assert dac_weights.steps(v, "n") == pytest.approx((1.0e-3, 1.023))
