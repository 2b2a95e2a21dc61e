# Seeded device offsets
import argparse
import re

import numpy as np
import pytest

import benches.kielo_bench as bench
from benches.device_offsets import PUMP_SEEDS, SIGMA_ONE_FIN, OffsetError, device_offset, offset_cells

CELLS = """* leaf cells
.subckt kielo_line A B VDD VSS
N1 b a vss vss nmos_lvt l=20n nfin=4
.ends kielo_line
.subckt kielo_pfd REF FB UP DN VDD VSS
N1 ref_in REF VSS VSS nmos_rvt l=20n nfin=4 $ buffer load
N2 ref_in REF VDD VDD pmos_rvt l=20n nfin=4
.ends kielo_pfd
.subckt kielo_cp UP DN VC VDD VSS
* mirror pair
N1 icp_stack ICP VDD VDD pmos_slvt l=20n nfin=48 $ upper half
N2 ICP ICP icp_stack VDD pmos_slvt l=20n nfin=48
Cc VC VSS 200f
.ends kielo_cp
"""


def offsets(text):
    """delvtrand of every device line, by cell and device name."""
    found = {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        match = re.search(r"delvtrand=(\S+)", line)
        if match:
            found[cell, words[0]] = float(match.group(1))
    return found


def cells_of(text):
    """The cell each line of text lies in, or None outside every cell."""
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        yield cell
        if words and words[0].lower().startswith(".ends"):
            cell = None


def test_sigma_scales_with_the_root_of_nfin():
    seeds = range(20000)
    print(f"drawing {len(seeds)} offsets of one device at 1 and 4 fins")
    one = np.array([device_offset(seed, "kielo_cp", "N1", 1) for seed in seeds])
    four = np.array([device_offset(seed, "kielo_cp", "N1", 4) for seed in seeds])
    np.testing.assert_allclose(four, one / 2, rtol=1e-12)
    assert np.std(four) == pytest.approx(SIGMA_ONE_FIN / 2, rel=0.02)
    assert abs(np.mean(four)) < 4 * SIGMA_ONE_FIN / 2 / np.sqrt(len(seeds))


def test_netlist_offset_matches_the_device_draw():
    text, counts = offset_cells(CELLS, PUMP_SEEDS[2])
    assert counts == {"kielo_pfd": 2, "kielo_cp": 2}
    found = offsets(text)
    assert found["kielo_cp", "N1"] == pytest.approx(device_offset(PUMP_SEEDS[2], "kielo_cp", "N1", 48), rel=1e-6)
    assert found["kielo_pfd", "N2"] == pytest.approx(device_offset(PUMP_SEEDS[2], "kielo_pfd", "N2", 4), rel=1e-6)


def test_device_keeps_its_offset_when_another_is_added():
    grown = CELLS.replace("Cc VC VSS 200f", "N3 dn_bias ICP VDD VDD pmos_slvt l=20n nfin=46\nCc VC VSS 200f")
    before = offsets(offset_cells(CELLS, PUMP_SEEDS[0])[0])
    after = offsets(offset_cells(grown, PUMP_SEEDS[0])[0])
    assert set(after) - set(before) == {("kielo_cp", "N3")}
    for key, value in before.items():
        assert after[key] == value


def test_only_the_named_cells_change():
    text, _ = offset_cells(CELLS, PUMP_SEEDS[1])
    changed = {(cell, new.split()[0]) for cell, old, new in zip(cells_of(CELLS), CELLS.splitlines(), text.splitlines())
               if new != old}
    assert changed == {("kielo_pfd", "N1"), ("kielo_pfd", "N2"), ("kielo_cp", "N1"), ("kielo_cp", "N2")}
    assert "$ buffer load" in text and "$ upper half" in text


def test_missing_cell_fails():
    with pytest.raises(OffsetError, match="no subcircuit kielo_wide"):
        offset_cells(CELLS, PUMP_SEEDS[0], cells=("kielo_pfd", "kielo_cp", "kielo_wide"))
    without = re.sub(r"(?s)\.subckt kielo_cp.*?\.ends kielo_cp\n", "", CELLS)
    with pytest.raises(OffsetError, match="no subcircuit kielo_cp"):
        offset_cells(without, PUMP_SEEDS[0])


def test_device_without_nfin_fails():
    text = CELLS.replace("pmos_rvt l=20n nfin=4", "pmos_rvt l=20n")
    with pytest.raises(OffsetError, match="N2 has no nfin"):
        offset_cells(text, PUMP_SEEDS[0])


def test_device_already_offset_fails():
    text = CELLS.replace("l=20n nfin=48 $ upper half", "l=20n nfin=48 delvtrand=0.01 $ upper half")
    with pytest.raises(OffsetError, match="N1 already carries delvtrand"):
        offset_cells(text, PUMP_SEEDS[0])


# Loop bench option

def loop_setting(sample, folder=None):
    args = argparse.Namespace(bench="loop", corner="tt", fref=1e9, wake_error=-50.0, dir=folder, pump_sample=sample)
    return bench.Setting(args, env={})


def test_sample_names_the_default_folder():
    assert loop_setting(2).folder.name == "loop_tt_1000MHz_-50ps_s02"
    assert loop_setting(None).folder.name == "loop_tt_1000MHz_-50ps"


@pytest.mark.parametrize("seed", [None, PUMP_SEEDS[2]])
def test_simulate_offsets_only_its_own_deck(tmp_path, monkeypatch, seed):
    def prepare(folder, *args):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(CELLS)
        return folder

    # Lay out the cells without the PDK and skip ngspice
    monkeypatch.setattr(bench, "prepare", prepare)
    monkeypatch.setattr(bench, "metered_run", lambda *args: "")
    setting = loop_setting(2, str(tmp_path))
    print(f"simulating with seed {seed}")
    folder, _ = setting.simulate("loop_s02", "* deck\n", seed=seed)
    other, _ = setting.simulate("wake_b0_c100", "* deck\n")
    text = (folder / "cells.spice").read_text()
    assert (other / "cells.spice").read_text() == CELLS
    if seed is None:
        assert text == CELLS
        return
    changed = {cell for cell, old, new in zip(cells_of(CELLS), CELLS.splitlines(), text.splitlines()) if new != old}
    assert changed == {"kielo_pfd", "kielo_cp"}


def test_simulate_fails_on_a_missing_cell(tmp_path, monkeypatch):
    def prepare(folder, *args):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(re.sub(r"(?s)\.subckt kielo_pfd.*?\.ends kielo_pfd\n", "", CELLS))
        return folder

    monkeypatch.setattr(bench, "prepare", prepare)
    monkeypatch.setattr(bench, "metered_run", lambda *args: "")
    with pytest.raises(OffsetError, match="no subcircuit kielo_pfd"):
        loop_setting(2, str(tmp_path)).simulate("loop_s02", "* deck\n", seed=PUMP_SEEDS[2])
