import numpy as np
import pytest

from blandtail import loop


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_constant_of_a_known_approach(sign):
    time = np.linspace(0, 80e-9, 4001)
    value = 0.8 - sign * 0.5 * np.exp(-time / 12e-9)
    assert loop._settling_tau(time, value) == pytest.approx(12e-9, rel=0.05)


def test_settling_time_constant_tells_fast_from_slow():
    time = np.linspace(0, 80e-9, 4001)
    fast = loop._settling_tau(time, 0.8 - 0.5 * np.exp(-time / 3e-9))
    slow = loop._settling_tau(time, 0.8 - 0.5 * np.exp(-time / 15e-9))
    assert slow > 3 * fast


def test_flat_record_has_no_time_constant():
    time = np.linspace(0, 80e-9, 401)
    assert np.isnan(loop._settling_tau(time, np.full_like(time, 0.8)))
