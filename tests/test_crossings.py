import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

LOG = """Circuit: test
wlen_delay          =  2.062965e-07 targ=  1.906424e-06 trig=  1.700128e-06
read0_row           =  5.000000e+00
margin_blank_ua = 3.381000e+00
read0_row           =  6.000000e+00
Note: no compatibility mode selected
"""
TYPICAL = crossings.CROSSINGS["typical"]
LOW = crossings.CROSSINGS["ff_1v08_m40c"]


def test_figures_of_meas_and_print_lines():
    values = crossings.figures(LOG)
    assert values["wlen_delay"] == pytest.approx(2.062965e-07)
    assert values["margin_blank_ua"] == pytest.approx(3.381)
    assert values["read0_row"] == 6  # the last of two
    assert "note" not in values and "circuit" not in values


def test_bound_in_supply_units():
    assert crossings.limit("0.95*vpp", LOW) == pytest.approx(2.85)
    assert crossings.limit("0.95*vdd", TYPICAL) == pytest.approx(1.14)
    assert crossings.limit(2, LOW) == 2.0
    with pytest.raises(crossings.CrossingError):
        crossings.limit("vpp-0.1", LOW)


def test_logic_figure_against_reference():
    reference = {"read0_row": 5.0, "two_bits_pd": 4.0, "wlen_delay": 2e-7, "dis_delay": 5.4e-8}
    run = dict(reference, read0_row=5.2, two_bits_pd=3.9, wlen_delay=2.1e-7)
    assert crossings.judge("decoder", run, reference, LOW) == []
    misses = crossings.judge("decoder", dict(reference, read0_row=6.0), reference, LOW)
    assert misses == ["read0_row 6 (typical 5)"]


@pytest.mark.parametrize("values, missed", [((2.5, 1.5), ["margin_programmed_ua 1.5 (at least 2)"]),
                                            ((1.5, 2.5), ["margin_blank_ua 1.5 (at least 2)"])])
def test_lower_bound_in_both_orders(values, missed):
    run = {"margin_blank_ua": values[0], "margin_programmed_ua": values[1]}
    assert crossings.judge("read_column", run, run, TYPICAL) == missed


def test_upper_bound_and_missing_figure():
    run = {"assert_vpp": 2.97}
    misses = crossings.judge("supply_monitor", run, run, TYPICAL)
    assert misses == ["assert_vpp 2.97 (at most 2.95)", "release_vpp missing"]


def test_reference_without_logic_figures_fails():
    with pytest.raises(crossings.CrossingError, match="no figure matching"):
        crossings.judge("decoder", {"wlen_delay": 2e-7}, {"wlen_delay": 2e-7}, LOW)


def test_stopped_run_is_counted():
    results = {("supply_monitor", "typical"): {"assert_vpp": 2.6, "release_vpp": 2.5},
               ("supply_monitor", "ss_1v32_125c"): crossings.CrossingError("Error: timestep too small")}
    text, missed = crossings.table(["supply_monitor"], ["typical", "ss_1v32_125c"], results)
    assert missed == 1
    assert "| supply_monitor | works | stopped: Error: timestep too small |" in text


def test_corner_include_names_the_crossing():
    text = crossings.CROSSINGS["ss_1v32_125c"].include()
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerRES.lib res_bcs" in text
    assert ".temp 125" in text and ".param vdd=1.32 vpp=3.6" in text


@pytest.mark.parametrize("name, mos, dio", [("ss_1v08_m40c_vpp3v6", "ss", "ss"), ("sf_1v08_m40c_vpp3v6", "sf", "tt")])
def test_cold_crossings_at_low_vdd_and_high_vpp(name, mos, dio):
    assert crossings.CROSSINGS[name] == crossings.Corner(mos, "typ", "typ", dio, 1.08, 3.6, -40)
    text = crossings.CROSSINGS[name].include()
    assert f".lib cornerMOShv.lib mos_{mos}" in text and ".temp -40" in text and ".param vdd=1.08 vpp=3.6" in text


def test_short_discharge_misses():
    reference = {"read0_row": 5.0, "wlen_delay": 2e-7, "dis_delay": 5.4e-8}
    run = dict(reference, dis_delay=1.5e-8)
    assert crossings.judge("decoder", run, reference, LOW) == ["dis_delay 1.5e-08 (at least 2e-08)"]


def test_failing_run_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nx1 a b nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(crossings.CrossingError):
        crossings.simulate(deck, 1)
