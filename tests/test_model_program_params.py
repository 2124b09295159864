import copy
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_program_params as params  # noqa: E402

CORNER = {"vdd": 1.2, "vpp": 3.3, "temp": 27.0, "ron": 50e3}
# Round figures near the typical corner's
MEASURED = {
    "program_interlock": {
        "arm_delay": 268e-9, "strobe_delay": 1.6e-9, "vwp_rise_delay": 60e-9, "vwp_rise_time": 48e-9,
        "vwp_fall_delay": 125e-9, "vwp_fall_time": 60e-9, "vwphi_fall_level": 1.77, "discharge_delay": 54e-9,
        "release": 201e-9,
    },
    "program_path": {
        "blank_ohms": 1e9, "blank_vwp": 3.3, "blank_wp": 3.3, "blank_ch": 0.0,
        "ron_ohms": 50e3, "ron_vwp": 3.292, "ron_wp": 3.26, "ron_ch": 0.18,
        "limit_ohms": 5e3, "limit_vwp": 3.283, "limit_wp": 3.2175, "limit_ch": 2.5925,
        "vwphi_threshold": 1.91,
    },
    "program_channel": {
        "channel_precharged": 0.9, "channel_boosted": 1.11, "ramp_start_v": 1.21, "ramp_end_v": 3.29,
        "unselected_oxide_peak": 2.18,
    },
    "ready_supplies": {
        "vpp_release": 2.54, "vpp_assert": 2.6, "iok_threshold_saen_low": 6.1e-6, "iok_threshold_saen_high": 6.0e-6,
        "clamp_vdd_good": 0.84, "clamp_release_delay": 1.1e-6,
    },
}
# Printed for comparison with other benches, and not used by the model
UNUSED = ("release", "unselected_oxide_peak", "limit_vwp")
BLANK_CURRENT = 3.3 / 1e9
RON_CURRENT = (3.26 - 0.18) / 50e3


def measured(**changes):
    """MEASURED with changes given as deck__name=value."""
    values = copy.deepcopy(MEASURED)
    for key, value in changes.items():
        deck, name = key.split("__")
        values[deck][name] = value
    return values


# INTERLOCK AND GATE SUPPLY

def test_delays_pass_through_in_seconds():
    result = params.parameters(MEASURED, CORNER)
    assert result["program_arm_delay"] == pytest.approx(268e-9)
    assert result["program_strobe_delay"] == pytest.approx(1.6e-9)
    assert result["program_vwp_fall_time"] == pytest.approx(60e-9)
    assert result["program_discharge_delay"] == pytest.approx(54e-9)


def test_vwphi_threshold_above_vdd():
    assert params.vwphi_above_vdd(MEASURED["program_path"], CORNER) == pytest.approx(0.71)


def test_vwphi_delay_from_level_and_slope():
    # VWP falls 0.8 x 2.1 V in 60 ns, 28 mV/ns, and VWPHI fell 0.14 V below its threshold: 5 ns
    assert params.vwphi_delay(MEASURED["program_interlock"], MEASURED["program_path"], CORNER) == pytest.approx(5e-9)


def test_vwphi_delay_follows_the_fall_time_and_the_swing():
    slower = measured(program_interlock__vwp_fall_time=120e-9)
    assert params.vwphi_delay(slower["program_interlock"], slower["program_path"], CORNER) == pytest.approx(10e-9)
    wider = dict(CORNER, vpp=1.2 + 4.2)
    assert params.vwphi_delay(MEASURED["program_interlock"], MEASURED["program_path"], wider) == pytest.approx(2.5e-9)


def test_vwphi_falling_above_its_threshold_is_refused():
    early = measured(program_interlock__vwphi_fall_level=1.95)
    with pytest.raises(ValueError, match="above VWPHI's threshold"):
        params.vwphi_delay(early["program_interlock"], early["program_path"], CORNER)


def test_delays_must_be_positive():
    for value in (0.0, -268e-9):
        with pytest.raises(ValueError):
            params.parameters(measured(program_interlock__arm_delay=value), CORNER)


# SELECTED CELL'S PATH

def test_path_resistances_from_the_added_current():
    switch, driver, column = params.path_ohms(MEASURED["program_path"])
    added = RON_CURRENT - BLANK_CURRENT
    assert switch == pytest.approx(0.008 / added)
    assert driver == pytest.approx(0.032 / added)
    assert column == pytest.approx(0.18 / added)
    assert column == pytest.approx(2922.4, rel=1e-4)


def test_path_resistances_follow_their_drops():
    doubled = measured(program_path__ron_ch=0.36)
    column = params.path_ohms(doubled["program_path"])[2]
    assert column == pytest.approx(0.36 / ((3.26 - 0.36) / 50e3 - BLANK_CURRENT))


def test_a_path_drop_of_the_wrong_sign_is_refused():
    with pytest.raises(ValueError, match="switch"):
        params.path_ohms(measured(program_path__ron_vwp=3.301)["program_path"])
    with pytest.raises(ValueError, match="added by R_ON"):
        params.path_ohms(measured(program_path__ron_wp=0.18)["program_path"])


def test_column_limit_from_the_limit_case():
    ohms = params.path_ohms(MEASURED["program_path"])
    limit = params.column_limit(MEASURED["program_path"], CORNER, ohms)
    assert limit == pytest.approx(125e-6)


def test_a_limit_case_that_the_path_explains_is_refused():
    # 3.3 V over 5 kOhm and the path carries about 380 uA, so 350 uA is no limit.
    low_case = measured(program_path__limit_wp=3.2, program_path__limit_ch=3.2 - 5e3 * 350e-6)
    ohms = params.path_ohms(low_case["program_path"])
    with pytest.raises(ValueError, match="did not limit"):
        params.column_limit(low_case["program_path"], CORNER, ohms)


# UNSELECTED CELLS

def test_precharge_drop_and_boost_ratio():
    channel = MEASURED["program_channel"]
    assert params.precharge_drop(channel, CORNER) == pytest.approx(0.3)
    assert params.boost_ratio(channel) == pytest.approx(0.21 / 2.08)


def test_boost_ratio_halves_with_half_the_rise():
    half = measured(program_channel__channel_boosted=1.005)
    assert params.boost_ratio(half["program_channel"]) == pytest.approx(0.105 / 2.08)


def test_channel_levels_outside_the_supply_are_refused():
    with pytest.raises(ValueError, match="precharged"):
        params.precharge_drop(measured(program_channel__channel_precharged=1.25)["program_channel"], CORNER)
    with pytest.raises(ValueError, match="boost ratio"):
        params.boost_ratio(measured(program_channel__channel_boosted=0.8)["program_channel"])


# READY

def test_vpp_thresholds_and_their_order():
    assert params.vpp_thresholds(MEASURED["ready_supplies"]) == pytest.approx((2.6, 2.54))
    swapped = measured(ready_supplies__vpp_assert=2.54, ready_supplies__vpp_release=2.6)
    with pytest.raises(ValueError, match="asserts"):
        params.vpp_thresholds(swapped["ready_supplies"])


def test_iok_threshold_is_the_larger_in_either_order():
    assert params.iok_threshold(MEASURED["ready_supplies"]) == pytest.approx(6.1e-6)
    swapped = measured(ready_supplies__iok_threshold_saen_low=6.0e-6, ready_supplies__iok_threshold_saen_high=6.1e-6)
    assert params.iok_threshold(swapped["ready_supplies"]) == pytest.approx(6.1e-6)


def test_clamp_threshold_below_the_corner_vdd():
    assert params.clamp_vdd(MEASURED["ready_supplies"], CORNER) == pytest.approx(0.84)
    with pytest.raises(ValueError, match="clamp"):
        params.clamp_vdd(MEASURED["ready_supplies"], dict(CORNER, vdd=0.8))


# WHOLE SET

def test_each_parameter_from_its_own_figure():
    added = RON_CURRENT - BLANK_CURRENT
    expected = {
        "program_arm_delay": 268e-9, "program_strobe_delay": 1.6e-9, "program_vwp_rise_delay": 60e-9,
        "program_vwp_rise_time": 48e-9, "program_vwp_fall_delay": 125e-9, "program_vwp_fall_time": 60e-9,
        "program_vwphi_above_vdd": 0.71, "program_vwphi_delay": 5e-9, "program_discharge_delay": 54e-9,
        "program_switch_ohms": 0.008 / added, "program_driver_ohms": 0.032 / added, "program_column_ohms": 0.18 / added,
        "program_column_limit": 125e-6, "program_precharge_drop": 0.3, "program_boost_ratio": 0.21 / 2.08,
        "ready_vpp_assert": 2.6, "ready_vpp_release": 2.54, "ready_iok_threshold": 6.1e-6, "ready_clamp_vdd": 0.84,
        "ready_clamp_delay": 1.1e-6,
    }
    result = params.parameters(MEASURED, CORNER)
    assert result == pytest.approx(expected, rel=1e-9)


def test_every_parameter_of_the_model_and_no_other():
    text = (ROOT / "model" / "finbrak_program.sv").read_text()
    listed = re.search(r"parameter_names \[PARAMETER_COUNT\] = '\{(.*?)\};", text, re.S)[1]
    names = set(re.findall(r'"(\w+)"', listed))
    result = params.parameters(MEASURED, CORNER)
    assert set(result) == names
    assert all(name.startswith(("program_", "ready_")) for name in result)
    assert all(math.isfinite(value) for value in result.values())


def test_decks_are_the_benches_of_this_model():
    for deck in params.DECKS:
        assert (ROOT / "benches" / "model" / f"{deck}.inc").exists()
        assert deck.startswith(("program_", "ready_"))
    assert set(params.DECKS) == set(MEASURED)


@pytest.mark.parametrize("deck,name", [(deck, name) for deck in MEASURED for name in MEASURED[deck] if name not in UNUSED])
def test_a_missing_figure_raises(deck, name):
    values = copy.deepcopy(MEASURED)
    del values[deck][name]
    with pytest.raises(KeyError):
        params.parameters(values, CORNER)


@pytest.mark.parametrize("garbled", ["", "1.2.3", None, float("nan"), float("inf")])
def test_a_garbled_figure_raises(garbled):
    with pytest.raises(ValueError):
        params.parameters(measured(program_path__ron_ch=garbled), CORNER)
    with pytest.raises(ValueError):
        params.parameters(measured(ready_supplies__clamp_release_delay=garbled), CORNER)


def test_a_missing_deck_or_corner_value_raises():
    values = copy.deepcopy(MEASURED)
    del values["program_channel"]
    with pytest.raises(KeyError):
        params.parameters(values, CORNER)
    with pytest.raises(KeyError):
        params.parameters(MEASURED, {"vdd": 1.2, "temp": 27.0, "ron": 50e3})


# MODEL

def run_testbench(tmp_path, lines):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("".join(f"{line}\n" for line in lines))
    binary = tmp_path / "program_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "model" / "finbrak_program.sv"),
                    str(ROOT / "model" / "program_tb.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", "+vdd=1.2", "+vpp=3.3"],
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def test_model_testbench_passes_on_these_parameters(tmp_path):
    lines = ["# written by the test", "vdd 1.2", "model_other_name 1"]
    lines += [f"{name} {value:.9g}" for name, value in params.parameters(MEASURED, CORNER).items()]
    code, log = run_testbench(tmp_path, lines)
    assert code == 0, log
    assert "program_tb_failures = 0" in log
    assert "release_time = " in log and "FAIL" not in log


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_model_stops_on_a_missing_or_garbled_parameter(tmp_path, broken):
    lines = [f"{name} {value:.9g}" for name, value in params.parameters(MEASURED, CORNER).items()]
    lines[3] = "" if broken == "missing" else lines[3].replace("e-", "x-")
    code, log = run_testbench(tmp_path, lines)
    assert code != 0
    assert "FATAL" in log and "program_tb_failures" not in log
