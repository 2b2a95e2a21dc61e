# Settling check of the loop deck's chunks
import pytest

from benches.loop_settled import PASSES, verdict, write_raw

PS = 1e-12


def test_stops_after_passes_in_a_row():
    history = []
    done, history = verdict(None, history, 0.3 * PS)
    assert not done
    done, history = verdict(0.2 * PS, history, 0.3 * PS)
    assert not done
    done, history = verdict(0.25 * PS, history, 0.3 * PS)
    assert done and PASSES == 2


def test_a_dip_between_misses_does_not_stop():
    history = []
    for remaining in (0.8 * PS, 0.1 * PS, 0.5 * PS, 0.2 * PS):
        done, history = verdict(remaining, history, 0.3 * PS)
        assert not done


def test_a_run_that_cannot_give_figures_goes_on():
    done, history = verdict(None, [True], 0.3 * PS)
    assert not done
    assert history == [True, False]


@pytest.mark.parametrize("done, value", [(True, "1"), (False, "0")])
def test_rawfile_holds_done(tmp_path, done, value):
    path = tmp_path / "settled.raw"
    write_raw(path, done)
    lines = path.read_text().splitlines()
    assert "No. Variables: 1" in lines and lines[-1] == f"0\t{value}"
    assert "\t0\tdone\tnotype" in lines
