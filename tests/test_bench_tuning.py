# Tuning table tests
import pytest

from benches.kielo_bench import CODE_TOP, band_overlaps, choose_codes
from model.measure import MeasureError
from benches.spicerun import SimulationError


def table_from(delays):
    return {(band, code): delay for band, pair in enumerate(delays) for code, delay in zip((0, CODE_TOP), pair)}


def test_overlap_known_answer():
    # Band 0 spans 1.0 to 0.6 ns, band 1 spans 1.5 to 0.9 ns, so band 1 reaches 4/0.9 GHz
    table = table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9)])
    overlap = band_overlaps(table)[0]
    assert overlap == pytest.approx((4 / 0.9 - 4 / 1.0) / (4 / 1.0) * 100)
    assert overlap == pytest.approx(11.111, abs=1e-3)


def test_gap_gives_negative_overlap():
    table = table_from([(1.0e-9, 0.6e-9), (1.8e-9, 1.1e-9)])
    assert band_overlaps(table)[0] < 0


def test_overlap_missing_band_fails():
    table = table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9)])
    del table[1, 0]
    table[2, 0] = 2e-9
    table[2, CODE_TOP] = 1.2e-9
    with pytest.raises(MeasureError):
        band_overlaps(table)


@pytest.mark.parametrize("order", [0, 1])
def test_choose_band_with_most_headroom(order):
    # 1.0 ns sits in both bands; band 1 has it nearer its geometric centre
    delays = [(1.05e-9, 0.62e-9), (1.4e-9, 0.8e-9)]
    if order:
        delays = [(1.4e-9, 0.8e-9), (1.05e-9, 0.62e-9)]
    band, code = choose_codes(table_from(delays), 1.0e-9)
    assert band == (1 if order == 0 else 0)
    assert 0 < code < CODE_TOP


def test_chosen_code_follows_current_law():
    # Delay in inverse proportion to 384 + code: 1.0 ns needs 384 * 1.2 = 460.8 units, code 77
    table = table_from([(1.2e-9, 1.2e-9 * 384 / 639)])
    assert choose_codes(table, 1.0e-9) == (0, 77)


def test_unreachable_period_fails():
    with pytest.raises(SimulationError):
        choose_codes(table_from([(1.2e-9, 0.8e-9)]), 2.0e-9)
