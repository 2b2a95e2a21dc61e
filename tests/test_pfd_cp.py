# PFD and pump bench tests
import argparse

import pytest

import benches.pfd_cp as bench

ICP = 50e-6
VDD = 0.7
FC = 1e-15


def measured(zero_fc=0.05, slope=1.0, change_fc=0.0, drift=0.0):
    """Measures of a run whose held copies deliver the given charge into VC at 0 and +4 ps.

    The deck integrates the current into the pump's VC pin, which is a DN charge, so the
    measures carry the opposite sign.
    """
    found = {}
    for index, error in enumerate(bench.ERRORS_PS):
        charge = zero_fc * FC + slope * ICP * error * 1e-12
        found[f"q_h{index}_{bench.CYCLES - 1}"] = -(charge - change_fc * FC)
        found[f"q_h{index}_{bench.CYCLES}"] = -charge
        found[f"vbp_h{index}"] = 0.45 + drift
        found[f"vbp0_h{index}"] = 0.45
    for tag in [f"h{index}" for index in range(len(bench.ERRORS_PS))] + ["f"]:
        found.update({f"upmax_{tag}": VDD, f"dnmax_{tag}": VDD, f"upbmin_{tag}": 0.0, f"dnbmin_{tag}": 0.0,
                      f"upw_{tag}": 57e-12, f"dnw_{tag}": 58e-12})
    found.update(vc_before=0.35, vc_after=0.3504, vc_max=0.3521, vc_min=0.3490)
    return found


# Charge per cycle

def test_known_charge_gives_its_figure():
    figures, failures = bench.charge_figures(measured(), ICP, VDD)
    assert failures == []
    assert figures["net_charge_signed_ps"] == pytest.approx(1.0)
    assert figures["net_charge_ps"] == pytest.approx(1.0)
    assert figures["q_zero_fc"] == pytest.approx(0.05)
    assert figures["slope_over_icp"] == pytest.approx(1.0)


def test_a_dn_charge_is_negative_and_its_magnitude_positive():
    figures, _ = bench.charge_figures(measured(zero_fc=-0.1), ICP, VDD)
    assert figures["net_charge_signed_ps"] == pytest.approx(-2.0)
    assert figures["net_charge_ps"] == pytest.approx(2.0)


def test_the_pump_current_scales_the_figure():
    figures, _ = bench.charge_figures(measured(), 2 * ICP, VDD)
    assert figures["net_charge_ps"] == pytest.approx(0.5)
    assert figures["slope_over_icp"] == pytest.approx(0.5)


def test_a_charge_that_moves_between_cycles_voids_the_run():
    _, failures = bench.charge_figures(measured(change_fc=0.01), ICP, VDD)
    assert any("from one cycle to the next" in text for text in failures)
    _, failures = bench.charge_figures(measured(change_fc=-0.01), ICP, VDD)
    assert any("from one cycle to the next" in text for text in failures)


def test_a_swapped_or_halved_slope_voids_the_run():
    for slope in (-1.0, 0.5, 2.0):
        _, failures = bench.charge_figures(measured(slope=slope), ICP, VDD)
        assert any("charge slope" in text for text in failures)


def test_a_moving_amplifier_voids_the_run():
    _, failures = bench.charge_figures(measured(drift=2e-3), ICP, VDD)
    assert any("amplifier output moved" in text for text in failures)


def test_a_gate_short_of_the_rails_voids_the_run():
    found = measured()
    found["upmax_h0"] = 0.9 * VDD
    _, failures = bench.charge_figures(found, ICP, VDD)
    assert any("reach only" in text for text in failures)


def test_a_missing_charge_fails():
    found = measured()
    del found[f"q_h0_{bench.CYCLES}"]
    with pytest.raises(bench.BenchError):
        bench.charge_figures(found, ICP, VDD)


def test_no_pump_current_fails():
    with pytest.raises(bench.BenchError):
        bench.charge_figures(measured(), 0.0, VDD)


# VC kick

def test_kick_is_the_largest_excursion_outside_the_end_values():
    assert bench.kick(0.350, 0.351, 0.353, 0.349) == pytest.approx(2e-3)
    assert bench.kick(0.351, 0.350, 0.353, 0.349) == pytest.approx(2e-3)
    assert bench.kick(0.350, 0.351, 0.3515, 0.347) == pytest.approx(3e-3)
    assert bench.kick(0.350, 0.351, 0.351, 0.350) == pytest.approx(0.0)


def test_kick_needs_all_four_values():
    with pytest.raises(bench.BenchError):
        bench.kick(0.35, None, 0.36, 0.34)
    with pytest.raises(bench.BenchError):
        bench.kick(0.35, float("nan"), 0.36, 0.34)
    with pytest.raises(bench.BenchError):
        bench.kick(0.35, 0.36, 0.355, 0.34)


# Saved states

def test_last_values_reads_the_last_row_by_name(tmp_path):
    path = tmp_path / "reset.txt"
    path.write_text(" time up_r xpr.up_n\n 0 0.1 0.2\n 1e-10 0.0 0.7\n")
    assert bench.last_values(path) == {"time": 1e-10, "up_r": 0.0, "xpr.up_n": 0.7}


def test_last_values_refuses_a_short_row(tmp_path):
    path = tmp_path / "reset.txt"
    path.write_text(" time up_r xpr.up_n\n 0 0.1 0.2\n 1e-10 0.0\n")
    with pytest.raises(bench.BenchError):
        bench.last_values(path)
    path.write_text("")
    with pytest.raises(bench.BenchError):
        bench.last_values(path)


def test_reset_state_keeps_the_pfd_and_its_pins():
    values = {"time": 1e-10, "xpr.up_n": 0.7, "up_r": 0.0, "lup_r": 0.7, "vdd": 0.7, "ref_s": 0.7, "n.xpr.n1#di": 0.1}
    assert bench.reset_state(values) == {"xpr.up_n": 0.7, "up_r": 0.0, "lup_r": 0.7}
    with pytest.raises(bench.BenchError):
        bench.reset_state({"up_r": 0.0})


def test_pump_state_reads_the_idle_pump():
    log = "iup = 4.7e-05\nxidle.vbp = 4.7e-01\nxidle.dummy = 3.55e-01\nicp_idle = 4.6e-01\nxup.vbp = 1\n"
    nodes, pin = bench.pump_state(log)
    assert nodes == {"vbp": 0.47, "dummy": 0.355}
    assert pin == pytest.approx(0.46)
    with pytest.raises(bench.BenchError):
        bench.pump_state("xidle.vbp = 0.47\n")


def test_initial_names_each_copy_and_holds_vc_at_the_offset():
    line = bench.initial("h0", 0.1, {"xpr.up_n": 0.7, "up_r": 0.0}, ({"vbp": 0.47}, 0.46))
    assert line.startswith(".ic ")
    for part in ("v(xph0.up_n)=0.7", "v(up_h0)=0", "v(xch0.vbp)=0.47", "v(icp_h0)=0.46", "v(vc_h0)={vdd/2+0.1}"):
        assert part in line.split()


# Run setting

def options(**values):
    args = dict(corner="tt", vc_offset=0.0, fref=1e9, dir=None, temp=None, vdd=None, param=[])
    args.update(values)
    return argparse.Namespace(**args)


def test_a_signoff_run_needs_the_offset():
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_DIR": "/tmp/x"}
    with pytest.raises(bench.BenchError):
        bench.setting_from(options(), env)
    setting = bench.setting_from(options(), dict(env, SIGNOFF_VC_OFFSET_MV="-100"))
    assert setting["offset"] == pytest.approx(-0.1)
    assert setting["corner"] == "ss" and setting["fref"] == bench.DEFAULT_FREF
    with pytest.raises(bench.BenchError):
        bench.setting_from(options(), dict(env, SIGNOFF_VC_OFFSET_MV="many"))


def test_the_options_set_a_run_outside_signoff():
    setting = bench.setting_from(options(corner="ff", vc_offset=100.0), {})
    assert setting["offset"] == pytest.approx(0.1)
    assert setting["vdd"] == pytest.approx(0.735)
    assert setting["folder"].name == "ff_+100mV"


# Decks

def test_each_copy_holds_or_frees_vc_and_measures_its_own_charge():
    pfd = {"xpr.up_n": 0.7, "up_r": 0.0}
    pump = ({"vbp": 0.47}, 0.46)
    for tag, error, hold in bench.copies():
        deck = bench.charge_deck(1e-9, ICP, 0.1, tag, error, hold, pfd, pump)
        assert f"xc{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp_{tag}" in deck
        assert "\n.ic " in deck and " uic" not in deck
        if tag == "f":
            assert "rfree vc vc_f" in deck and ".meas tran vc_max" in deck
        else:
            assert f"vsense_{tag} vc hold_{tag} 0" in deck
            assert f".meas tran q_{tag}_{bench.CYCLES} integ i(vsense_{tag})" in deck


def test_a_ramping_vc_that_peaks_just_short_of_its_end_value_has_no_kick():
    assert bench.kick(0.350, 0.360, 0.36 - 0.2 * bench.KICK_RESOLUTION, 0.350) == pytest.approx(0.0)
    assert bench.kick(0.360, 0.350, 0.360, 0.35 + 0.2 * bench.KICK_RESOLUTION) == pytest.approx(0.0)
    with pytest.raises(bench.BenchError):
        bench.kick(0.350, 0.360, 0.36 - 2 * bench.KICK_RESOLUTION, 0.350)


def test_a_longer_run_is_read_at_its_own_last_cycles():
    found = measured()
    for index in range(len(bench.ERRORS_PS)):
        for cycle in (bench.CYCLES - 1, bench.CYCLES):
            found[f"q_h{index}_{cycle + bench.LONG_CYCLES - bench.CYCLES}"] = found.pop(f"q_h{index}_{cycle}")
    figures, failures = bench.charge_figures(found, ICP, VDD, bench.LONG_CYCLES)
    assert failures == [] and figures["net_charge_signed_ps"] == pytest.approx(1.0)
    with pytest.raises(bench.BenchError, match="not measured"):
        bench.charge_figures(found, ICP, VDD)
