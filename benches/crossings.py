#!/usr/bin/env python3
# Block benches at the corners and crossings
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.bias_settle import EVENTS, PUMP_EVENTS, settle  # noqa: E402
from benches.bias_sweep import DECK as BIAS_DC_DECK, control as bias_dc_control  # noqa: E402
from benches.combiner_run import cycles as combiner_cycles  # noqa: E402
from benches.refbuf_run import LINE_TOLERANCE, STEADY_TOLERANCE  # noqa: E402
from benches.spicerun import measures  # noqa: E402

PYTHON = sys.executable or "python3"

# Process corner, supply, temperature and R and C spread of every condition
CONDITIONS = {
    "tt": ("tt", 0.70, 25, 1.0, "TT, 0.70 V, 25 C, R and C x1.0"),
    "ss": ("ss", 0.665, 125, 1.2, "SS, 0.665 V, 125 C, R and C x1.2"),
    "ff": ("ff", 0.735, -40, 0.8, "FF, 0.735 V, -40 C, R and C x0.8"),
    "ss_cold": ("ss", 0.665, -40, 1.2, "SS, 0.665 V, -40 C, R and C x1.2"),
    "ff_hot_lowv": ("ff", 0.665, 125, 0.8, "FF, 0.665 V, 125 C, R and C x0.8"),
    "ff_rc_high": ("ff", 0.735, -40, 1.2, "FF, 0.735 V, -40 C, R and C x1.2"),
    "ss_rc_low": ("ss", 0.665, 125, 0.8, "SS, 0.665 V, 125 C, R and C x0.8"),
}

# Limits taken from the architecture's budgets and the blocks' own design notes
WCOMP_TRIP_MV = 5.0
WCOMP_HYSTERESIS_MV = (2.5, 10.0)
WCOMP_DELAY_NS = 4.0
FLOP_APERTURE_PS = 10.0
SIGN_RESOLUTION_PS = 6
DIV_DUTY_PCT = (45.0, 55.0)
BIAS_G_PER_V = (0.45, 0.75)
BIAS_ENABLE_NS = 64.0
BIAS_STEP_NS = 16.0
DUTY_PCT = (47.0, 53.0)
RAIL_FRACTION = 0.95
GAIN_TOLERANCE = 0.2
PFD_NONLINEARITY_PS = 2.0
PUMP_STATIC_PS = 1.5
PFD_PUMP_STATIC_PS = 3.0
PUMP_LEAK_PS = 0.2
PRESET_PS = 1000.0
FIRST_EDGE_PS = 2.0
LINE_SPREAD = 0.10


class BenchError(RuntimeError):
    pass


class Condition:
    def __init__(self, name):
        self.name = name
        self.corner, self.vdd, self.temp, self.spread, self.text = CONDITIONS[name]

    def options(self):
        return ["--corner", self.corner, "--temp", str(self.temp), "--vdd", str(self.vdd),
                "--param", f"rspread={self.spread}", "--param", f"cspread={self.spread}"]


class Row:
    def __init__(self, label, value, criterion="", passed=None, digits=2):
        self.label, self.value, self.criterion, self.digits = label, value, criterion, digits
        self.passed = None if passed is None else bool(passed)

    def text(self):
        if isinstance(self.value, str):
            cell = self.value
        else:
            cell = f"{self.value:.{self.digits}f}"
        return cell + (" !" if self.passed is False else "")


def deck(name, condition, folder):
    return [PYTHON, str(ROOT / "benches" / "spicerun.py"), str(name), *condition.options(), "--dir", str(folder)]


def script(name, condition, folder, *extra):
    return [PYTHON, str(ROOT / "benches" / name), *condition.options(), "--dir", str(folder), *extra]


def figure(found, name):
    if name not in found:
        raise BenchError(f"missing figure {name}")
    return found[name]


def within(value, low, high):
    return low <= value <= high


def limit_text(low, high, unit=""):
    return f"{low:g} to {high:g}{unit}"


# Reference buffer

def refbuf_commands(condition, folder):
    return [script("refbuf_run.py", condition, folder)]


def refbuf_judge(condition, folder, text):
    found = measures(text)
    vdd = condition.vdd
    period_ps = figure(found, "period_ps")
    rows = [Row("band, code", f"{figure(found, 'band'):.0f}, {figure(found, 'code'):.0f}")]
    line = figure(found, "line_delay_ps")
    rows.append(Row("line delay at VMID, TAP0N to TAP8N fall (ps)", line,
                    f"within {LINE_TOLERANCE * 100:g} % of {period_ps:g}", abs(line / period_ps - 1) <= LINE_TOLERANCE, 1))
    for name, label in (("ref_to_tap0n_fall_ps", "REF rise to TAP0N fall (ps)"),
                        ("ref_to_tap0p_rise_ps", "REF rise to TAP0P rise (ps)"),
                        ("ref_fall_to_tap0p_fall_ps", "REF fall to TAP0P fall (ps)"),
                        ("ref_fall_to_tap0n_rise_ps", "REF fall to TAP0N rise (ps)"),
                        ("tap0p_rise_20_80_ps", "TAP0P rise, 20 to 80 % (ps)"),
                        ("tap0n_fall_20_80_ps", "TAP0N fall, 20 to 80 % (ps)"),
                        ("tap1p_rise_20_80_ps", "TAP1P rise, 20 to 80 % (ps)"),
                        ("tap0n_to_tap1p_rise_ps", "TAP0N fall to TAP1P rise (ps)")):
        value = figure(found, name)
        rows.append(Row(label, value, "> 0", value > 0, 1))
    rows.append(Row("REF rise to BUF0N fall (ps)", figure(found, "ref_to_buf0n_fall_ps"), "", None, 1))
    rows.append(Row("tap 0 skew, P rise to N fall (ps)", figure(found, "tap0_skew_rise_ps"), "", None, 1))
    rows.append(Row("tap 0 skew, P fall to N rise (ps)", figure(found, "tap0_skew_fall_ps"), "", None, 1))

    # Judge the first gated edge at BUF0N, the PFD's input, as the blocks bench judges the line's
    spread = figure(found, "buf0n_steady_spread_ps")
    rows.append(Row("REF to BUF0N, spread of steady edges 5 to 7 (ps)", spread,
                    f"<= {STEADY_TOLERANCE * 1e12:g}", spread <= STEADY_TOLERANCE * 1e12))
    shift = figure(found, "buf0n_first_ps")
    rows.append(Row("REF to BUF0N, first gated edge minus steady (ps)", shift, f"within +-{FIRST_EDGE_PS:g}",
                    abs(shift) <= FIRST_EDGE_PS))
    rows.append(Row("REF to BUF0N, second gated edge minus steady (ps)", figure(found, "buf0n_second_ps"), "", None))
    rows.append(Row("REF to TAP0N, first gated edge minus steady (ps)", figure(found, "tap0n_first_ps"), "", None))
    rows.append(Row("REF to TAP0P, first gated edge minus steady (ps)", figure(found, "tap0p_first_ps"), "", None))
    rows.append(Row("line, first gated edge minus steady (ps)", figure(found, "line_first_ps"), "", None))
    rows.append(Row("line, spread of steady edges 5 to 7 (ps)", figure(found, "line_steady_spread_ps"), "", None))

    # Check the gate and the swing
    settle_ps = figure(found, "en_settle_ps")
    rows.append(Row("LINE_EN high after REF fall (ps)", settle_ps, f"< {period_ps / 2 - 20:g} (REF low)",
                    settle_ps < period_ps / 2 - 20, 1))
    for key, text in (("before", "before"), ("after", "after")):
        value = figure(found, f"tap0p_shut_{key}_mv")
        rows.append(Row(f"TAP0P while gated, {text} (mV)", value, f"<= {0.1 * vdd * 1e3:.0f}",
                        value <= 0.1 * vdd * 1e3, 1))
        value = figure(found, f"tap0n_shut_{key}_mv")
        rows.append(Row(f"TAP0N while gated, {text} (mV)", value, f">= {0.9 * vdd * 1e3:.0f}",
                        value >= 0.9 * vdd * 1e3, 1))
    for name in ("tap0p", "tap0n", "tap1p", "tap1n"):
        high, low = figure(found, f"{name}_high_mv"), figure(found, f"{name}_low_mv")
        rows.append(Row(f"{name.upper()} high, steady cycle (mV)", high, f">= {0.9 * vdd * 1e3:.0f}",
                        high >= 0.9 * vdd * 1e3, 1))
        rows.append(Row(f"{name.upper()} low, steady cycle (mV)", low, f"<= {0.1 * vdd * 1e3:.0f}",
                        low <= 0.1 * vdd * 1e3, 1))
    rows.append(Row("refbuf supply current (uA)", figure(found, "supply_current_ua"), "", None, 0))
    return rows


# Delay line

def line_commands(condition, folder):
    return [deck(ROOT / "benches" / "tb_line.sp", condition, folder)]


def line_judge(condition, folder, text):
    found = measures(text)
    rows = []
    total = figure(found, "dline") * 1e12
    rows.append(Row("TAP0P to TAP8P rise (ps)", total, "> 0", total > 0, 1))
    delays = [figure(found, f"d{k}") * 1e12 for k in range(1, 9)]
    middle = np.mean(delays[1:7])
    for k, value in enumerate(delays, start=1):
        if 2 <= k <= 7:
            passed = value > 0 and abs(value / middle - 1) <= LINE_SPREAD
            rows.append(Row(f"cell {k} delay (ps)", value, f"within {LINE_SPREAD * 100:.0f} % of cells 2 to 7",
                            passed, 1))
        else:
            rows.append(Row(f"cell {k} delay (ps)", value, "> 0", value > 0, 1))
    return rows


# Window comparator

def wcomp_commands(condition, folder):
    return [deck(ROOT / "benches" / "tb_wcomp.sp", condition, folder)]


def wcomp_judge(condition, folder, text):
    found = measures(text)
    vdd = condition.vdd
    rows = []
    for name, label in (("above_rise_offset", "ABOVE rises, VC - VHI (mV)"),
                        ("above_fall_offset", "ABOVE falls, VC - VHI (mV)"),
                        ("below_rise_offset", "BELOW rises, VC - VLO (mV)"),
                        ("below_fall_offset", "BELOW falls, VC - VLO (mV)")):
        value = figure(found, name) * 1e3
        rows.append(Row(label, value, f"within +-{WCOMP_TRIP_MV:g}", abs(value) <= WCOMP_TRIP_MV))
    for name, label in (("above_hysteresis", "ABOVE hysteresis (mV)"), ("below_hysteresis", "BELOW hysteresis (mV)")):
        value = figure(found, name) * 1e3
        rows.append(Row(label, value, limit_text(*WCOMP_HYSTERESIS_MV), within(value, *WCOMP_HYSTERESIS_MV)))
    for name, label in (("above_delay_rise", "ABOVE rise, 10 mV overdrive (ns)"),
                        ("above_delay_fall", "ABOVE fall, 10 mV overdrive (ns)"),
                        ("below_delay_rise", "BELOW rise, 10 mV overdrive (ns)"),
                        ("below_delay_fall", "BELOW fall, 10 mV overdrive (ns)")):
        value = figure(found, name) * 1e9
        rows.append(Row(label, value, f"< {WCOMP_DELAY_NS:g}", 0 < value < WCOMP_DELAY_NS, 3))
    rows.append(Row("supply current, enabled (uA)", -figure(found, "idd_on") * 1e6, "", None))
    rows.append(Row("supply current, disabled (nA)", -figure(found, "idd_off") * 1e9, "", None))
    for name, label in (("above_off", "ABOVE while disabled (mV)"), ("below_off", "BELOW while disabled (mV)")):
        value = figure(found, name)
        rows.append(Row(label, value * 1e3, f"<= {0.1 * vdd * 1e3:.0f}", value <= 0.1 * vdd, 1))
    return rows


# Retiming flop

def rtflop_commands(condition, folder):
    return [deck(ROOT / "benches" / "tb_rtflop.sp", condition, folder)]


def sign_resolution(decisions):
    """Smallest offset from which every larger offset sets the right flop of the sign pair alone."""
    def right(offset, late, early):
        return (late and not early) if offset < 0 else (early and not late)

    wrong = [abs(offset) for offset, late, early in decisions if offset != 0 and not right(offset, late, early)]
    steps = sorted({abs(offset) for offset, _, _ in decisions if offset != 0})
    for step in steps:
        if all(value < step for value in wrong):
            return step
    return None


def rtflop_judge(condition, folder, text):
    found = measures(text)
    rows = []
    for name, label in (("setup_rise_ps", "setup, D rising (ps)"), ("setup_fall_ps", "setup, D falling (ps)"),
                        ("hold_rise_ps", "hold, D rising (ps)"), ("hold_fall_ps", "hold, D falling (ps)")):
        value = figure(found, name)
        rows.append(Row(label, value, f"<= {FLOP_APERTURE_PS:g}", value <= FLOP_APERTURE_PS, 1))
    for name, label in (("tcq_rise_ps", "clock to Q rise, 20 ps clock (ps)"),
                        ("tcq_fall_ps", "clock to Q fall, 20 ps clock (ps)"),
                        ("tcq_slow_rise_ps", "clock to Q rise, 100 ps clock (ps)"),
                        ("tcq_slow_fall_ps", "clock to Q fall, 100 ps clock (ps)")):
        value = figure(found, name)
        rows.append(Row(label, value, "> 0", value > 0, 1))
    rows.append(Row("clear to Q (ps)", figure(found, "clear_q_ps"), "", None, 1))
    held = figure(found, "clear_held")
    rows.append(Row("clear holds through a clock edge", "yes" if held > 0.5 else "no", "yes", held > 0.5))

    decisions = [(int(match.group(1)), int(float(match.group(2))) == 1, int(float(match.group(3))) == 1)
                 for match in re.finditer(r"(?m)^sign_offset_ps = (-?\d+) late = (\S+) early = (\S+)", text)]
    if len(decisions) != 15:
        raise BenchError(f"{len(decisions)} of 15 sign pair decisions printed")
    resolution = sign_resolution(decisions)
    unresolved = [offset for offset, late, early in decisions if offset != 0 and late == early]
    wrong = [offset for offset, late, early in decisions if late != early and late != (offset < 0) and offset != 0]
    rows.append(Row("sign pair correct from (ps)", "never" if resolution is None else f"{resolution}",
                    f"<= {SIGN_RESOLUTION_PS}", resolution is not None and resolution <= SIGN_RESOLUTION_PS))
    rows.append(Row("offsets with both or neither set (ps)", " ".join(str(v) for v in unresolved) or "none"))
    rows.append(Row("offsets with the wrong sign (ps)", " ".join(str(v) for v in wrong) or "none"))
    return rows


# Divide-by-4

def div4_commands(condition, folder):
    return [deck(ROOT / "benches" / "tb_div4.sp", condition, folder)]


def printed_all(text, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)]


def div4_judge(condition, folder, text):
    vdd = condition.vdd
    names = ("ratio", "duty_pct", "tcq_ps", "clear_q_ps", "q_in_reset", "q_after_clear")
    values = {name: printed_all(text, name) for name in names}
    for name, found in values.items():
        if len(found) != 2:
            raise BenchError(f"{name} printed {len(found)} times, not once for each of two frequencies")
    rows = []
    for index, (label, period_ps) in enumerate((("1 GHz", 1000.0), ("600 MHz", 1e6 / 600))):
        ratio = values["ratio"][index]
        rows.append(Row(f"{label}: output over input period", ratio, "4 +- 0.01", abs(ratio - 4) <= 0.01, 3))
        duty = values["duty_pct"][index]
        rows.append(Row(f"{label}: duty (%)", duty, limit_text(*DIV_DUTY_PCT), within(duty, *DIV_DUTY_PCT)))
        tcq = values["tcq_ps"][index]
        rows.append(Row(f"{label}: CK rise at 7.5 T to second Q rise (ps)", tcq, f"0 to {period_ps / 2:.0f}",
                        0 < tcq < period_ps / 2, 1))
        rows.append(Row(f"{label}: RN fall to Q low (ps)", values["clear_q_ps"][index], "", None, 1))
        for name, text_label in (("q_in_reset", "Q in reset"), ("q_after_clear", "Q after the clear")):
            value = values[name][index]
            rows.append(Row(f"{label}: {text_label} (mV)", value * 1e3, f"<= {0.1 * vdd * 1e3:.0f}",
                            value <= 0.1 * vdd, 1))
    return rows


# Bias

def bias_commands(condition, folder):
    folder.mkdir(parents=True, exist_ok=True)
    data = "\n".join(f"VD{k} d{k} 0 0" for k in range(8))
    data += "\n" + "\n".join(f"VBAND{k} band{k} 0 0" for k in range(1, 5))
    dc = folder / "bias_sweep.sp"
    dc.write_text(BIAS_DC_DECK.format(data=data, steps=bias_dc_control(condition.vdd), pump_fins=24))
    return [deck(ROOT / "benches" / "tb_bias.sp", condition, folder), deck(dc, condition, folder)]


def bias_g(found, code):
    steps = 31
    middle = steps // 2
    volts = [figure(found, f"vcm_c{code}_{index}") for index in (middle - 1, middle, middle + 1)]
    amps = [figure(found, f"ibvc_c{code}_{index}") for index in (middle - 1, middle, middle + 1)]
    return (amps[2] - amps[0]) / (volts[2] - volts[0]) / amps[1]


def bias_judge(condition, folder, text):
    found = measures(text)
    rows = []
    for name, label in (("ib_0", "I_B at code 0 (uA)"), ("ib_128", "I_B at code 128 (uA)"),
                        ("ib_255", "I_B at code 255 (uA)"), ("icp_b0", "ICP at band 0, code 128 (uA)"),
                        ("icp_b4", "ICP at band 4, code 128 (uA)")):
        rows.append(Row(label, abs(figure(found, name)) * 1e6, "", None))
    wave = folder / "tb_bias_wave.txt"
    if not wave.exists():
        raise BenchError("tb_bias_wave.txt was not written")
    data = np.loadtxt(wave)
    time_axis, current, pump = data[:, 0], -data[:, 1], data[:, 5]
    for series, events, prefix in ((current, EVENTS, "I_B"), (pump, PUMP_EVENTS, "ICP")):
        for name, start, stop, tolerance in events:
            delay, _, _ = settle(time_axis, series, start, stop, tolerance)
            limit = BIAS_ENABLE_NS if name == "enable" else BIAS_STEP_NS
            rows.append(Row(f"{prefix} settles after {name} to {tolerance * 100:.0f} % (ns)", delay * 1e9,
                            f"< {limit:g}", delay * 1e9 < limit))
    for code in (0, 128, 255):
        value = bias_g(found, code)
        rows.append(Row(f"g at code {code} (1/V)", value, limit_text(*BIAS_G_PER_V), within(value, *BIAS_G_PER_V), 3))
    vmid = figure(found, "vmid_v")
    rows.append(Row("VMID (mV)", vmid * 1e3, "", None, 1))
    rows.append(Row("VHI - VMID (mV)", (figure(found, "vhi_v") - vmid) * 1e3, "", None, 1))
    rows.append(Row("VMID - VLO (mV)", (vmid - figure(found, "vlo_v")) * 1e3, "", None, 1))
    return rows


# Combiner and output buffer

def combiner_commands(condition, folder):
    return [deck(ROOT / "benches" / "tb_combiner.sp", condition, folder)]


def combiner_judge(condition, folder, text):
    found = measures(text)
    vdd = condition.vdd
    period = 1e-9
    path = folder / "edges.txt"
    if not path.exists():
        raise BenchError("edges.txt was not written")
    data = np.loadtxt(path, skiprows=1)
    try:
        output, delay = combiner_cycles(data[:, 0], data[:, 1], vdd / 2, period)
        internal, _ = combiner_cycles(data[:, 0], data[:, 2], vdd / 2, period)
    except Exception as error:
        raise BenchError(f"output cycles not found: {error}") from error
    rows = []
    for index, (high, duty) in enumerate(output):
        rows.append(Row(f"Y cycle {index} duty (%)", duty * 100, limit_text(*DUTY_PCT), within(duty * 100, *DUTY_PCT)))
    highs = [high * 1e12 for high, _ in output]
    rows.append(Row("Y high times, largest minus smallest (ps)", max(highs) - min(highs), "", None))
    rows.append(Row("CKI duty, cycles 0 to 3 (%)", " ".join(f"{duty * 100:.2f}" for _, duty in internal)))
    rows.append(Row("TAP0 to Y rise (ps)", delay * 1e12, "", None, 1))
    last = data[:, 0] >= 200e-12 + 3 * period
    top, bottom = data[last, 1].max(), data[last, 1].min()
    rows.append(Row("Y high level, last period (mV)", top * 1e3, f">= {RAIL_FRACTION * vdd * 1e3:.0f}",
                    top >= RAIL_FRACTION * vdd, 1))
    rows.append(Row("Y low level, last period (mV)", bottom * 1e3, f"<= {(1 - RAIL_FRACTION) * vdd * 1e3:.0f}",
                    bottom <= (1 - RAIL_FRACTION) * vdd, 1))
    park = figure(found, "ypark")
    rows.append(Row("Y while parked (mV)", park * 1e3, f"<= {0.1 * vdd * 1e3:.0f}", park <= 0.1 * vdd, 1))
    rows.append(Row("combiner power (uW)", -figure(found, "icomb") * vdd * 1e6, "", None, 1))
    rows.append(Row("buffer power (uW)", -figure(found, "ibuf") * vdd * 1e6, "", None, 1))
    return rows


# Phase detector

def pfd_commands(condition, folder):
    return [script("tb_pfd.py", condition, folder)]


def pfd_judge(condition, folder, text):
    found = measures(text)
    key = f"pfd_{condition.corner}"
    vdd = condition.vdd
    rows = []
    gain = figure(found, f"{key}_gain")
    rows.append(Row("UP - DN width over offset", gain, f"1 +- {GAIN_TOLERANCE:g}", abs(gain - 1) <= GAIN_TOLERANCE, 3))
    linear = figure(found, f"{key}_nonlinearity_ps")
    rows.append(Row("worst residual from the fit (ps)", linear, f"<= {PFD_NONLINEARITY_PS:g}",
                    linear <= PFD_NONLINEARITY_PS, 3))
    rows.append(Row("UP - DN width at zero offset (ps)", figure(found, f"{key}_zero_offset_ps"), "", None))
    rows.append(Row("pulse at zero offset (ps)", figure(found, f"{key}_pulse_ps"), "", None, 1))
    rows.append(Row("reset pulse (ps)", figure(found, f"{key}_reset_ps"), "", None, 1))
    for name, label in (("en_up_max_mv", "UP before the first REF fall after EN (mV)"),
                        ("en_dn_max_mv", "DN before the first REF fall after EN (mV)")):
        value = figure(found, f"{key}_{name}")
        rows.append(Row(label, value, f"< {vdd * 500:.0f}", value < vdd * 500, 1))
    first = figure(found, f"{key}_en_first_up_ns")
    rows.append(Row("first UP after EN (ns)", first, "1.5 to 1.9 (REF fall at 1.5)", within(first, 1.5, 1.9), 3))
    rows.append(Row("first UP - DN width, 30 ps offset (ps)", figure(found, f"{key}_en_up_minus_dn_ps"), "", None))
    return rows


# Charge pump

def cp_commands(condition, folder):
    return [script("tb_cp.py", condition, folder)]


def cp_judge(condition, folder, text):
    found = measures(text)
    key = f"cp_{condition.corner}"
    rows = []
    for name, label in (("iup_mid_ua", "UP current at VMID (uA)"), ("idn_mid_ua", "DN current at VMID (uA)"),
                        ("iup_low_ua", "UP current at 0.2 V (uA)"), ("idn_low_ua", "DN current at 0.2 V (uA)"),
                        ("iup_high_ua", "UP current at 0.5 V (uA)"), ("idn_high_ua", "DN current at 0.5 V (uA)")):
        rows.append(Row(label, figure(found, f"{key}_{name}"), "", None))
    rows.append(Row("UP - DN at VMID (%)", figure(found, f"{key}_mismatch_pct"), "", None))
    for name, label in (("qup_ratio", "UP charge of a 50 ps pulse over I_cp t"),
                        ("qdn_ratio", "DN charge of a 50 ps pulse over I_cp t")):
        value = figure(found, f"{key}_{name}")
        rows.append(Row(label, value, f"1 +- {GAIN_TOLERANCE:g}", abs(value - 1) <= GAIN_TOLERANCE, 3))
    offset = figure(found, f"{key}_lock_offset_ps")
    rows.append(Row("net charge of matched 30 ps pulses over I_cp (ps)", offset, f"within +-{PUMP_STATIC_PS:g}",
                    abs(offset) <= PUMP_STATIC_PS, 3))
    offset = figure(found, f"{key}_pfd_lock_offset_ps")
    rows.append(Row("net charge with the PFD at zero error over I_cp (ps)", offset,
                    f"within +-{PFD_PUMP_STATIC_PS:g}", abs(offset) <= PFD_PUMP_STATIC_PS, 3))
    leak = figure(found, f"{key}_ileak_window_na")
    limit = PUMP_LEAK_PS * 1e-12 * 50e-6 / 1.667e-9 * 1e9
    rows.append(Row("idle leakage in the window (nA)", leak, f"<= {limit:.1f}", abs(leak) <= limit, 3))
    for side in ("low", "mid", "high"):
        rows.append(Row(f"follower error, VC {side} (mV)", figure(found, f"{key}_follower_error_{side}_mv"), "", None))
    rows.append(Row("disabled drift (uV/ns)", figure(found, f"{key}_disabled_drift_uv_per_ns"), "", None, 1))
    for side in ("high", "low"):
        value = figure(found, f"{key}_preset_{side}_ps")
        rows.append(Row(f"preset from VMID {'+' if side == 'high' else '-'}150 mV to 1 mV (ps)", value,
                        f"< {PRESET_PS:g}", 0 < value < PRESET_PS, 1))
    return rows


# Phase detector and pump together

def pfdcp_commands(condition, folder):
    return [script("pfd_cp_sweep.py", condition, folder)]


def pfdcp_judge(condition, folder, text):
    found = measures(text)
    vdd = condition.vdd
    rows = []
    for label in ("600MHz", "1GHz"):
        key = f"{condition.corner}_{label}".lower()
        name = label.replace("MHz", " MHz").replace("GHz", " GHz")
        rows.append(Row(f"{name}: I_cp (uA)", figure(found, f"{key}_icp_ua"), "", None))
        rows.append(Row(f"{name}: UP - DN (%)", figure(found, f"{key}_pump_mismatch_pct"), "", None))
        slope = figure(found, f"{key}_slope_over_icp")
        rows.append(Row(f"{name}: slope over I_cp", slope, f"1 +- {GAIN_TOLERANCE:g}",
                        abs(slope - 1) <= GAIN_TOLERANCE, 3))
        near = figure(found, f"{key}_slope_near_zero_over_icp")
        rows.append(Row(f"{name}: slope within 4 ps over whole fit", near / slope, f"1 +- {GAIN_TOLERANCE:g}",
                        abs(near / slope - 1) <= GAIN_TOLERANCE, 3))
        low, high = figure(found, f"{key}_local_slope_min"), figure(found, f"{key}_local_slope_max")
        rows.append(Row(f"{name}: local slopes over I_cp", f"{low:.2f} to {high:.2f}", "> 0", low > 0))
        static = figure(found, f"{key}_static_error_ps")
        rows.append(Row(f"{name}: net charge at zero error over I_cp (ps)", static,
                        f"within +-{PFD_PUMP_STATIC_PS:g}", abs(static) <= PFD_PUMP_STATIC_PS, 3))
        swing = figure(found, f"{key}_worst_swing")
        rows.append(Row(f"{name}: pump gate swing over VDD", swing, ">= 0.95", swing >= 0.95, 3))
        rows.append(Row(f"{name}: shortest UP, DN pulse (ps)",
                        f"{figure(found, f'{key}_up_min_ps'):.1f}, {figure(found, f'{key}_dn_min_ps'):.1f}"))
        rows.append(Row(f"{name}: reset (ps)", figure(found, f"{key}_reset_ps"), "", None, 1))
        wake = figure(found, f"{key}_wake_first_up_mv")
        rows.append(Row(f"{name}: UP from the first tap 0 edge after wake (mV)", wake, f"< {vdd * 500:.0f}",
                        wake < vdd * 500, 1))
        rows.append(Row(f"{name}: charge change over one cycle (ps)", figure(found, f"{key}_cycle_change_ps"), "", None))
    failures = re.findall(r"(?m)^\[pfd_cp\] FAIL (.*)$", text)
    broken = [line for line in failures if re.search(r"ngspice|not printed|'", line)]
    if broken:
        raise BenchError("; ".join(broken))
    return rows


BLOCKS = {
    "refbuf": ("benches/tb_refbuf.sp through benches/refbuf_run.py", refbuf_commands, refbuf_judge),
    "line": ("benches/tb_line.sp", line_commands, line_judge),
    "pfd": ("benches/tb_pfd.py", pfd_commands, pfd_judge),
    "cp": ("benches/tb_cp.py", cp_commands, cp_judge),
    "pfdcp": ("benches/pfd_cp_sweep.py", pfdcp_commands, pfdcp_judge),
    "bias": ("benches/tb_bias.sp and the DC deck of benches/bias_sweep.py", bias_commands, bias_judge),
    "wcomp": ("benches/tb_wcomp.sp", wcomp_commands, wcomp_judge),
    "rtflop": ("benches/tb_rtflop.sp", rtflop_commands, rtflop_judge),
    "div4": ("benches/tb_div4.sp", div4_commands, div4_judge),
    "combiner": ("benches/tb_combiner.sp (kielo_obuf into 50 fF)", combiner_commands, combiner_judge),
}


def clean_environment():
    """The caller's environment without signoff's header and start-up file, which would override the condition."""
    return {name: value for name, value in os.environ.items()
            if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}


def execute(command, folder, index):
    """Run one command, keep its output in the run folder, and return its exit code, output and CPU seconds."""
    out_path = folder / f"step{index}.out"
    err_path = folder / f"step{index}.err"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=err, env=clean_environment())
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, out_path.read_text(), err_path.read_text(), usage.ru_utime + usage.ru_stime


LOCK = threading.Lock()


def report(text):
    with LOCK:
        print(text, flush=True)


def run_one(block, condition_name, root):
    bench, commands, judge = BLOCKS[block]
    condition = Condition(condition_name)
    folder = root / block / condition_name
    if folder.exists():
        for path in folder.iterdir():
            if path.is_file():
                path.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    report(f"[crossings] {block} at {condition_name}: running")
    start = time.time()
    result = dict(block=block, condition=condition_name, folder=str(folder.relative_to(ROOT)), cpu_s=0.0,
                  rows=[], verdict="ERROR", problems=[])
    text = ""
    try:
        for index, command in enumerate(commands(condition, folder)):
            code, out, err, cpu = execute(command, folder, index)
            result["cpu_s"] += cpu
            text += out
            if code != 0 and block != "pfdcp":
                lines = [line for line in (err + out).splitlines() if line.strip()]
                raise BenchError(f"step {index} exited {code}: " + " | ".join(lines[-3:]))
            if code != 0 and not re.search(r"(?m)^\[pfd_cp\] FAIL", out):
                lines = [line for line in (err + out).splitlines() if line.strip()]
                raise BenchError(f"step {index} exited {code}: " + " | ".join(lines[-3:]))
        rows = judge(condition, folder, text)
        result["rows"] = [dict(label=row.label, value=row.value if isinstance(row.value, str) else float(row.value),
                               text=row.text(), criterion=row.criterion,
                               passed=row.passed) for row in rows]
        failed = [row for row in rows if row.passed is False]
        result["problems"] = [f"{row.label} = {row.text().rstrip(' !')} (needs {row.criterion})" for row in failed]
        result["verdict"] = "FAIL" if failed else "PASS"
    except BenchError as error:
        result["problems"] = [str(error)]
    except Exception as error:  # a garbled output must show up as an error of its run, not stop the others
        result["problems"] = [f"{type(error).__name__}: {error}"]
    result["wall_s"] = time.time() - start
    report(f"[crossings] {block} at {condition_name}: {result['verdict']} in {result['cpu_s']:.0f} s of CPU"
           + "".join(f"\n[crossings]   {problem}" for problem in result["problems"]))
    return result


def revision():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head or "unknown", dirty


def tables(results, blocks, conditions):
    """Markdown tables of every block: one row a figure, one column a condition."""
    lines = []
    for block in blocks:
        runs = {result["condition"]: result for result in results if result["block"] == block}
        labels = []
        criteria = {}
        for name in conditions:
            for row in runs[name]["rows"]:
                if row["label"] not in labels:
                    labels.append(row["label"])
                    criteria[row["label"]] = row["criterion"]
        lines += [f"### {block} ({BLOCKS[block][0]})", "",
                  "| Figure | Criterion | " + " | ".join(conditions) + " |",
                  "|---|---|" + "---|" * len(conditions)]
        for label in labels:
            cells = []
            for name in conditions:
                match = [row for row in runs[name]["rows"] if row["label"] == label]
                cells.append(match[0]["text"] if match else "")
            lines.append(f"| {label} | {criteria[label]} | " + " | ".join(cells) + " |")
        lines.append("| verdict | | " + " | ".join(runs[name]["verdict"] for name in conditions) + " |")
        lines.append("| CPU (s) | | " + " | ".join(f"{runs[name]['cpu_s']:.0f}" for name in conditions) + " |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the corners and crossings")
    parser.add_argument("--blocks", help="comma-separated blocks, of " + ", ".join(BLOCKS))
    parser.add_argument("--conditions", help="comma-separated conditions, of " + ", ".join(CONDITIONS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"), help="folder of the run folders")
    args = parser.parse_args()
    blocks = args.blocks.split(",") if args.blocks else list(BLOCKS)
    conditions = args.conditions.split(",") if args.conditions else list(CONDITIONS)
    unknown = [name for name in blocks if name not in BLOCKS] + [name for name in conditions if name not in CONDITIONS]
    if unknown:
        parser.error("unknown block or condition: " + ", ".join(unknown))
    root = pathlib.Path(args.out).resolve()
    root.mkdir(parents=True, exist_ok=True)
    head, dirty = revision()
    report(f"[crossings] netlists of commit {head}" + (" with uncommitted changes:\n" + dirty if dirty else ""))
    for name in conditions:
        report(f"[crossings] {name}: {CONDITIONS[name][4]}")

    # run two benches at a time
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run_one, block, name, root) for block in blocks for name in conditions]
        results = [job.result() for job in jobs]

    # tabulate and keep the results
    text = tables(results, blocks, conditions)
    print("\n" + text, flush=True)
    cpu = {block: sum(r["cpu_s"] for r in results if r["block"] == block) for block in blocks}
    print("CPU time per block (s): " + ", ".join(f"{block} {seconds:.0f}" for block, seconds in cpu.items()))
    command = "python3 benches/crossings.py" + (f" --blocks {args.blocks}" if args.blocks else "") \
        + (f" --conditions {args.conditions}" if args.conditions else "")
    summary = ["<!-- Generated by benches/crossings.py; rerun it rather than editing. -->", "",
               f"Command: {command}", f"Commit: {head}" + (" (uncommitted changes in spice/ or benches/)" if dirty else ""),
               "", text]
    (root / "summary.md").write_text("\n".join(summary) + "\n")
    (root / "results.json").write_text(json.dumps(dict(command=command, commit=head, dirty=dirty, results=results),
                                                  indent=1) + "\n")
    bad = [r for r in results if r["verdict"] != "PASS"]
    for result in bad:
        print(f"{result['verdict']} {result['block']} at {result['condition']} ({result['folder']}): "
              + "; ".join(result["problems"]))
    passed = len(results) - len(bad)
    print(f"crossings: {passed} passed, {len(bad)} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
