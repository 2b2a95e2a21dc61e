# Loop model tests
import numpy as np
import pytest

from model.loop import phase_step


def test_step_decays_by_one_minus_gain():
    errors = phase_step(50e-12, 2e-12, 0.27, 6)
    assert errors[0] == pytest.approx(50e-12)
    assert (errors[1] - 2e-12) / (errors[0] - 2e-12) == pytest.approx(0.73)
    assert errors[-1] == pytest.approx(2e-12 + 48e-12 * 0.73 ** 5)


def test_negative_step_keeps_its_sign():
    errors = phase_step(-50e-12, 0.0, 0.3, 10)
    assert np.all(errors < 0)
    assert np.all(np.diff(errors) > 0)


@pytest.mark.parametrize("gain", [0.0, -0.1, 2.0, float("nan")])
def test_unstable_or_missing_gain_fails(gain):
    with pytest.raises(ValueError):
        phase_step(50e-12, 0.0, gain, 4)


def test_first_edge_offset_is_seen_once():
    # The pump answers the whole first error, but the line keeps only its steady part
    errors = phase_step(50e-12, 2e-12, 0.2, 5, first_offset=6e-12)
    assert errors[0] == pytest.approx(50e-12)
    assert errors[1] == pytest.approx(2e-12 + 0.8 * 48e-12 - 6e-12)
    assert (errors[3] - 2e-12) / (errors[2] - 2e-12) == pytest.approx(0.8)


def test_zero_offset_matches_the_plain_step():
    np.testing.assert_allclose(phase_step(-50e-12, 1e-12, 0.3, 8, first_offset=0.0),
                               1e-12 - 51e-12 * 0.7 ** np.arange(8))
