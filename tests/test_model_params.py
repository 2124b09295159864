import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_params  # noqa: E402

CORNER = {"vdd": 1.2, "vpp": 3.3, "temp": 27, "ron": 50e3}

# Figures of the three decks at typical, as they printed them
COLUMN = {
    "read_supply": 1.2, "read_near_level": 1.1, "read_middle_level": 0.722126,
    "read_cell_resistance": 50e3, "read_sink_current": 8.47675e-06, "read_precharge_level": 1.1846,
    "read_bitline_level": 0.216654, "read_bitline_threshold": 0.202286, "read_bottom_level": 0.0528882,
    "read_leakage": 8.61519e-12, "read_trip": 3.68708e-06, "read_threshold": 0.622126, "read_knee": 0.25739,
    "read_source_near": 2.74002e-06, "read_source_threshold": 4.90507e-06, "read_source_gain": 5.73858,
    "read_sense_top": 3.05451e-14, "read_sense_middle": 1.61348e-14, "read_source_top": 2.20484e-14,
    "read_source_middle": 9.42202e-16, "read_clamp_top": 4.69396e-15, "read_clamp_middle": 5.27021e-15,
    "read_source_sense_top": 2.28845e-14, "read_source_sense_middle": 2.11486e-14,
    "read_sink_sense_top": -2.1261e-13, "read_sink_sense_middle": -1.77813e-13, "read_clamp_follow": 3.21991e-14,
    "read_clamp_transconductance": 0.000174247, "read_bitline_capacitance": 5.21519e-14,
    "read_cell_capacitance": 1.22393e-14, "read_sink_gain": 15.4204, "read_sink_conductance": 0.442197,
    "read_cell_current": 1.88412e-05, "read_cell_settled": 9.72194e-06, "read_bitline_settled": 0.554131,
    "read_gate_level": 1.19827, "read_gate_settled": 1.19911, "read_gate_resistance": 91.9929,
    "read_gate_line_delay": 3.89479e-10, "read_select_charge": -4.95802e-16, "read_gate_line_charge": 1.02411e-15,
    "read_precharge_time": 8.6222e-11, "read_clamp_charge": -1.74577e-14, "read_source_charge": -4.45951e-15,
    "read_sink_charge": -6.9038e-15, "read_bitline_clamp_charge": -2.95534e-15,
    "read_bitline_sink_charge": -2.68996e-15, "read_release_kick": 0.018191, "read_output_charge": 3.34039e-15,
    "read_output_delay": 1.3937e-10,
}
REFERENCE = {
    "read_clamp_sink_tracking": -0.0262545, "read_reference_input": 1.2e-05, "read_reference_current": 8.7501e-05,
    "read_reference_idle_current": 1.72986e-05, "read_bias_vpp_current": 1.97132e-05, "read_bias_settle": 4.19712e-08,
    "read_clamp_line_capacitance": 4.74828e-13, "read_clamp_line_time": 8.0547e-09,
    "read_clamp_sink_coupling": 0.0295723, "read_clamp_sink_coupling_large": 0.0796228,
    "read_clamp_large_excursion": 0.239424, "read_source_line_capacitance": 5.13139e-13,
    "read_source_line_time": 4.7051e-09, "read_sink_line_capacitance": 3.82831e-12, "read_sink_line_time": 7.3354e-09,
}
DECODER = {"read_word_line_delay": 2.38664e-10, "read_precharge_delay": 9.89654e-11}


def column(**changes):
    figures = dict(COLUMN)
    figures.update(changes)
    return figures


def measured():
    return {"read_column": dict(COLUMN), "read_reference": dict(REFERENCE), "read_decoder": dict(DECODER)}


# FIGURES

def test_figure_missing_and_garbled():
    with pytest.raises(KeyError):
        model_params.figure({}, "read_trip")
    for garbled in (float("nan"), float("inf"), "3.7e-6", None, True):
        with pytest.raises(ValueError):
            model_params.figure({"read_trip": garbled}, "read_trip")


def test_positive_rejects_zero_and_negative():
    assert model_params.positive({"x": 2.5}, "x") == 2.5
    for value in (0.0, -1e-6):
        with pytest.raises(ValueError):
            model_params.positive({"x": value}, "x")


def test_charge_into_line_sign():
    assert model_params.into_line({"q": -4e-15}, "q") == pytest.approx(4e-15, rel=1e-12)
    with pytest.raises(ValueError):
        model_params.into_line({"q": 4e-15}, "q")


def test_supply_must_be_the_corners():
    assert model_params.check_supply(COLUMN, CORNER) == 1.2
    with pytest.raises(ValueError):
        model_params.check_supply(COLUMN, dict(CORNER, vdd=1.08))


# COLUMN

def test_source_current_known_answer():
    figures = column(read_sink_current=8.5e-6, read_leakage=1e-9, read_trip=3.7e-6)
    assert model_params.source_current(figures) == pytest.approx(4.801e-6, rel=1e-9)
    with pytest.raises(ValueError):
        model_params.source_current(column(read_trip=9e-6))
    with pytest.raises(KeyError):
        model_params.source_current({k: v for k, v in COLUMN.items() if k != "read_trip"})


def test_source_saturation_known_answer():
    # square law with V_sat = 0.3 V: 0.1 V below VDD the current is x (2 - x) = 5/9 of saturation
    figures = column(read_supply=1.2, read_near_level=1.1, read_source_near=5 / 9 * 4.8e-6, read_source_threshold=4.8e-6)
    assert model_params.source_saturation(figures) == pytest.approx(0.3, rel=1e-9)
    # twice the current near VDD is past saturation
    with pytest.raises(ValueError):
        model_params.source_saturation(column(read_source_near=2 * 5 / 9 * 4.8e-6, read_source_threshold=4.8e-6))


def test_clamp_drain_feedback_known_answer():
    figures = column(read_precharge_level=1.2, read_threshold=0.6, read_bitline_level=0.22, read_bitline_threshold=0.205)
    assert model_params.clamp_drain_feedback(figures) == pytest.approx(0.025, rel=1e-9)
    with pytest.raises(ValueError):
        model_params.clamp_drain_feedback(column(read_threshold=1.3))
    # the bitline rising as the sense node falls is the wrong sign
    with pytest.raises(ValueError):
        model_params.clamp_drain_feedback(column(read_bitline_threshold=0.3))


def test_sense_capacitance_known_answer():
    figures = column(read_sense_middle=16e-15, read_source_middle=1e-15, read_clamp_middle=5e-15,
                     read_bitline_capacitance=50e-15, read_precharge_level=1.2, read_threshold=0.6,
                     read_bitline_level=0.22, read_bitline_threshold=0.205)
    assert model_params.sense_capacitance(figures, "middle") == pytest.approx(10e-15 - 50e-15 * 0.025, rel=1e-9)
    with pytest.raises(ValueError):
        model_params.sense_capacitance(column(read_sense_middle=5e-15), "middle")


def test_sink_sense_coupling_known_answer():
    figures = column(read_sink_sense_middle=-200e-15, read_sink_gain=15.0, read_sink_current=8e-6,
                     read_bitline_capacitance=50e-15, read_clamp_transconductance=200e-6)
    # 200 fF less the gain's lag through the bitline, 15 * 8 uA * 50 fF / 200 uS = 30 fF
    assert model_params.sink_sense_coupling(figures, "middle") == pytest.approx(170e-15, rel=1e-9)


def test_line_charges_known_answers():
    figures = column(read_precharge_level=1.2, read_bottom_level=0.05, read_source_charge=-4.5e-15,
                     read_source_middle=1e-15, read_clamp_charge=-17.5e-15, read_clamp_middle=5e-15)
    assert model_params.source_channel_charge(figures) == pytest.approx(4.5e-15 - 1.15e-15, rel=1e-9)
    assert model_params.clamp_triode_charge(figures) == pytest.approx(17.5e-15 - 5.75e-15, rel=1e-9)
    with pytest.raises(ValueError):
        model_params.source_channel_charge(column(read_source_charge=4.5e-15))
    with pytest.raises(ValueError):
        model_params.clamp_triode_charge(column(read_clamp_charge=-1e-15))


def test_bitline_coupling_known_answer():
    figures = column(read_bitline_level=0.2, read_bitline_settled=0.55, read_bitline_clamp_charge=-3.5e-15)
    assert model_params.bitline_coupling(figures, "clamp") == pytest.approx(10e-15, rel=1e-9)
    with pytest.raises(ValueError):
        model_params.bitline_coupling(column(read_bitline_settled=0.1), "clamp")


def cell_figures(cutoff=0.6, path=2e3, settled=0.55):
    """A programmed cell at 50 kOhm and VDD 1.2 V with R_path = path (cutoff - 0.2) / (cutoff - V)."""
    settled_path = path * (cutoff - 0.2) / (cutoff - settled)
    return column(read_gate_level=1.2, read_gate_settled=1.2, read_bitline_level=0.2, read_bitline_settled=settled,
                  read_cell_resistance=50e3, read_cell_current=1.0 / (50e3 + path),
                  read_cell_settled=(1.2 - settled) / (50e3 + settled_path))


def test_path_known_answers():
    figures = cell_figures()
    assert model_params.path_resistance(figures) == pytest.approx(2e3, rel=1e-9)
    assert model_params.path_cutoff(figures) == pytest.approx(0.6, rel=1e-9)
    assert model_params.path_cutoff(cell_figures(cutoff=0.7)) == pytest.approx(0.7, rel=1e-9)
    with pytest.raises(ValueError):
        model_params.path_resistance(column(read_cell_current=1e-4))


def test_cell_off_resistance_known_answer():
    figures = column(read_bitline_level=0.2, read_leakage=1e-11, read_cell_resistance=50e3)
    assert model_params.cell_off_resistance(figures) == pytest.approx(2e10 - 50e3, rel=1e-12)
    with pytest.raises(ValueError):
        model_params.cell_off_resistance(column(read_leakage=1e-5))
    with pytest.raises(ValueError):
        model_params.cell_off_resistance(column(read_leakage=0.0))


def test_precharge_time_known_answer():
    figures = column(read_precharge_level=1.2, read_bottom_level=0.0, read_supply=1.2, read_precharge_time=0.1e-9)
    assert model_params.precharge_time(figures) == pytest.approx(0.1e-9 / math.log(2), rel=1e-9)
    with pytest.raises(ValueError):
        model_params.precharge_time(column(read_bottom_level=0.7))


# REFERENCE AND DECODER

def test_reference_known_answers_and_order():
    values = model_params.reference_parameters(REFERENCE)
    assert values["clamp_line_capacitance"] == 4.74828e-13
    assert values["clamp_sink_coupling_large"] == 0.0796228
    assert values["bias_settle_time"] == 4.19712e-08
    swapped = dict(REFERENCE, read_clamp_sink_coupling=0.0796228, read_clamp_sink_coupling_large=0.0295723)
    with pytest.raises(ValueError):
        model_params.reference_parameters(swapped)
    with pytest.raises(KeyError):
        model_params.reference_parameters({k: v for k, v in REFERENCE.items() if k != "read_sink_line_time"})


def test_decoder_rejects_negative_delay():
    assert model_params.decoder_parameters(DECODER)["word_line_delay"] == 2.38664e-10
    with pytest.raises(ValueError):
        model_params.decoder_parameters(dict(DECODER, read_precharge_delay=-1e-10))


# ALL PARAMETERS

def test_parameters_from_all_decks():
    values = model_params.parameters(measured(), CORNER)
    assert not [name for name in values if name.startswith(("program_", "ready_"))]
    assert all(isinstance(value, float) and math.isfinite(value) for value in values.values())
    assert values["source_current"] == pytest.approx(8.47675e-06 + 8.61519e-12 - 3.68708e-06, rel=1e-9)
    assert values["sink_current"] == 8.47675e-06
    assert values["gate_line_charge"] == 1.02411e-15
    assert values["sense_offset"] == 0.0


@pytest.mark.parametrize("deck", model_params.DECKS)
def test_parameters_missing_deck(deck):
    figures = measured()
    del figures[deck]
    with pytest.raises(KeyError):
        model_params.parameters(figures, CORNER)


@pytest.mark.parametrize("name", sorted(COLUMN))
def test_parameters_missing_column_figure(name):
    figures = measured()
    del figures["read_column"][name]
    with pytest.raises(KeyError):
        model_params.parameters(figures, CORNER)
