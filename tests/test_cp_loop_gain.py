import math

import pytest

from benches import cp_loop_gain as bench

CELL = """* other
.subckt kielo_other A
N1 A A 0 0 nmos_rvt l=20n nfin=1
.ends kielo_other
.subckt kielo_cp UP VC VDD VSS
NA1a m dummy t VSS nmos_lvt l=20n nfin=64 $ input
NA2a o VC t VSS nmos_lvt l=20n nfin=64 $ input
N12 dummy UP s VDD pmos_slvt l=20n nfin=48 $ switch
.ends kielo_cp
"""


def test_open_loop_cell_moves_only_dummy_gates():
    text = bench.open_loop_cell(CELL)
    assert ".subckt kielo_cp_open UP VC VDD VSS" in text
    assert "NA1a m amp_sense t VSS" in text
    assert "N12 dummy UP s VDD" in text
    assert "Vloop amp_sense dummy dc 0 ac 1" in text
    assert text.rstrip().endswith(".ends kielo_cp_open")
    assert "kielo_other" not in text


def test_open_loop_cell_needs_a_dummy_gate():
    with pytest.raises(bench.BenchError):
        bench.open_loop_cell(CELL.replace("m dummy t", "m VC t"))


def write_loop(path, gain, pole_hz, zero_hz=None):
    """An integrator with a real pole (and an optional zero) as wrdata rows."""
    rows = []
    for k in range(200):
        f = 10 ** (4 + 7 * k / 199)
        s = 2j * math.pi * f
        t = gain / s / (1 + s / (2 * math.pi * pole_hz))
        if zero_hz:
            t *= 1 + s / (2 * math.pi * zero_hz)
        rows.append(f"{f:.6e} {t.real:.9e} {t.imag:.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_margins_of_an_integrator_with_a_pole(tmp_path):
    # unity gain near 1/(2 pi) * 2 pi * 1e8 = 100 MHz, pole at 100 MHz gives 45 degrees
    path = tmp_path / "t.txt"
    write_loop(path, 2 * math.pi * 1e8 * math.sqrt(2), 1e8)
    found = bench.margins(path, "t")
    assert found["margin"] == pytest.approx(45, abs=1)
    assert found["ugf"] == pytest.approx(1e8, rel=0.05)


def test_margins_fail_without_a_crossing(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("1e4 0.5 0\n1e5 0.4 0\n")
    with pytest.raises(bench.BenchError):
        bench.margins(path, "t")
