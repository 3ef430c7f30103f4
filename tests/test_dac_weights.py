# ---------------------------------------------------------------------------
# test_dac_weights.py  the MSB step error of the dac_weights bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_weights  # noqa: E402

BINARY = [2.0 ** i for i in range(10)]


def test_binary_weights_step_by_one_lsb():
    assert dac_weights.msb_step_error_lsb(BINARY) == pytest.approx(0.0, abs=1e-12)
    assert dac_weights.msb_step_error_lsb([0.37e-3 * w for w in BINARY]) == pytest.approx(0.0, abs=1e-9)


def test_one_msb_unit_of_sixteen_missing():
    # bit 9 at 15/16: the step from 511 to 512 is 480 - 511 = -31 units, the LSB 991/1023 of a unit
    weights = BINARY[:9] + [480.0]
    assert dac_weights.msb_step_error_lsb(weights) == pytest.approx(-31 * 1023 / 991 - 1, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_heavy_or_light_msb_gives_its_sign(sign):
    weights = BINARY[:9] + [512.0 + sign * 2.0]
    error = dac_weights.msb_step_error_lsb(weights)
    assert sign * error == pytest.approx(2044 / (1023 + 2 * sign), rel=1e-9)     # about 2 LSB


@pytest.mark.parametrize("weights", [BINARY[:9], BINARY + [1024.0], BINARY[:9] + [0.0], [-1.0] + BINARY[1:]])
def test_garbled_weights_fail(weights):
    with pytest.raises(ValueError):
        dac_weights.msb_step_error_lsb(weights)
