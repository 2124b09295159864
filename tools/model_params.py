"""Read-path parameters of the finbrak real-number model from what its parameter decks print."""

import math

DECKS = ("read_column", "read_reference", "read_decoder")


def figure(figures, name):
    """One printed figure of a deck, which must be there and be a finite number."""
    if name not in figures:
        raise KeyError(f"the deck printed no {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a number: {value!r}")
    return float(value)


def positive(figures, name):
    value = figure(figures, name)
    if value <= 0:
        raise ValueError(f"{name} is {value:g}, not positive")
    return value


def into_line(figures, name):
    """Charge that the column pushed into a bias line. The deck integrates the pin current, which flows
    from the line into the column, so the charge is its negative and must be positive."""
    value = -figure(figures, name)
    if value <= 0:
        raise ValueError(f"{name} is {-value:g} C: the column took charge from the line")
    return value


# COLUMN

def check_supply(column, corner):
    supply = positive(column, "read_supply")
    if abs(supply - corner["vdd"]) > 1e-3:
        raise ValueError(f"the column ran at VDD = {supply:g} V, the corner is at {corner['vdd']:g} V")
    return supply


def source_current(column):
    """I_P at the trip point: the trip current is I_B - I_P plus one programmed cell's leakage."""
    sink = positive(column, "read_sink_current")
    value = sink + figure(column, "read_leakage") - positive(column, "read_trip")
    if not 0 < value < sink:
        raise ValueError(f"the source current {value:g} A is not between 0 and the sink's {sink:g} A")
    return value


def source_saturation(column):
    """Saturation voltage of the reference source from its current 0.1 V below VDD against its
    current at the threshold, for a square-law triode: I / I_sat = x (2 - x), x = V_SD / V_sat."""
    offset = positive(column, "read_supply") - figure(column, "read_near_level")
    ratio = positive(column, "read_source_near") / positive(column, "read_source_threshold")
    if offset <= 0 or not 0 < ratio < 1:
        raise ValueError(f"the source's current {offset:g} V below VDD is {ratio:g} of its saturated current")
    return offset / (1 - math.sqrt(1 - ratio))


def clamp_drain_feedback(column):
    """Fall of V_BL per volt of sense-node fall while the clamp conducts."""
    fall = figure(column, "read_precharge_level") - positive(column, "read_threshold")
    if fall <= 0:
        raise ValueError(f"the threshold is {-fall:g} V above the precharge level")
    value = (figure(column, "read_bitline_level") - figure(column, "read_bitline_threshold")) / fall
    if not 0 <= value < 1:
        raise ValueError(f"the bitline falls {value:g} V per volt of the sense node")
    return value


def sense_capacitance(column, level):
    """Sense-node capacitance to everything but VPB and VCLAMP, at the precharge level ("top") or the
    middle level ("middle"), less the bitline's share that the clamp's drain feedback adds, which the
    model carries on the bitline."""
    value = (positive(column, f"read_sense_{level}") - positive(column, f"read_source_{level}")
             - positive(column, f"read_clamp_{level}")
             - positive(column, "read_bitline_capacitance") * clamp_drain_feedback(column))
    if value <= 0:
        raise ValueError(f"the sense node's own capacitance at the {level} level is {value:g} F")
    return value


def sink_sense_coupling(column, level):
    """Coupling from VNB into the sense node. The deck's figure includes the lag of the sink's gain
    through the bitline, which the model has of its own, so that share (gain times the bitline's time
    constant) is taken off."""
    lag = (positive(column, "read_sink_gain") * positive(column, "read_sink_current")
           * positive(column, "read_bitline_capacitance") / positive(column, "read_clamp_transconductance"))
    return -figure(column, f"read_sink_sense_{level}") - lag


def swing(column):
    value = figure(column, "read_precharge_level") - figure(column, "read_bottom_level")
    if value <= 0:
        raise ValueError(f"the sense node swings {value:g} V between its bottom and its precharge level")
    return value


def source_channel_charge(column):
    """Charge that the source's channel gives VPB as the sense node leaves its triode region: the
    precharge's charge into VPB less the overlap coupling over the swing."""
    value = into_line(column, "read_source_charge") - positive(column, "read_source_middle") * swing(column)
    if value <= 0:
        raise ValueError(f"the source's channel charge is {value:g} C")
    return value


def clamp_triode_charge(column):
    """Charge into VCLAMP below the clamp's knee, where the clamp is in triode: the precharge's charge
    into VCLAMP less the coupling over the swing."""
    value = into_line(column, "read_clamp_charge") - positive(column, "read_clamp_middle") * swing(column)
    if value <= 0:
        raise ValueError(f"the clamp's triode charge is {value:g} C")
    return value


def bitline_coupling(column, line):
    """Coupling of the bitline into VCLAMP ("clamp") or VNB ("sink") as a programmed cell lifts it from
    V_BL to its settled level."""
    rise = figure(column, "read_bitline_settled") - figure(column, "read_bitline_level")
    if rise <= 0:
        raise ValueError(f"the programmed bitline settled {rise:g} V above V_BL")
    return into_line(column, f"read_bitline_{line}_charge") / rise


def path_resistance(column):
    """R_path at V_BL: AT, BM and the gate line's share, from the programmed cell's current with the
    bitline held at V_BL."""
    value = ((figure(column, "read_gate_level") - figure(column, "read_bitline_level")) / positive(column, "read_cell_current")
             - positive(column, "read_cell_resistance"))
    if value <= 0:
        raise ValueError(f"the path resistance is {value:g} Ohm")
    return value


def path_cutoff(column):
    """Bitline level at which the access device cuts the path off, for R_path = R_0 (V_cut - V_BL) /
    (V_cut - V), from R_path at V_BL and at the settled level of a programmed read."""
    settled = figure(column, "read_bitline_settled")
    level = figure(column, "read_bitline_level")
    resistance = ((figure(column, "read_gate_settled") - settled) / positive(column, "read_cell_settled")
                  - positive(column, "read_cell_resistance"))
    ratio = resistance / path_resistance(column)
    if ratio <= 1 or settled <= level:
        raise ValueError(f"R_path grew by {ratio:g} from V_BL to the settled bitline")
    return (ratio * settled - level) / (ratio - 1)


def cell_off_resistance(column):
    """Resistance of an unselected cell's access device at V_BL, from the leakage of a programmed cell
    less its antifuse."""
    value = (positive(column, "read_bitline_level") / positive(column, "read_leakage")
             - positive(column, "read_cell_resistance"))
    if value <= 0:
        raise ValueError(f"an unselected programmed cell leaks more than its antifuse passes at V_BL")
    return value


def precharge_time(column):
    """Time constant of the precharge, from the time the sense node takes from its bottom to VDD/2."""
    top = figure(column, "read_precharge_level")
    bottom = figure(column, "read_bottom_level")
    half = positive(column, "read_supply") / 2
    if not bottom < half < top:
        raise ValueError(f"VDD/2 = {half:g} V is not between the bottom {bottom:g} V and the precharge {top:g} V")
    return positive(column, "read_precharge_time") / math.log((top - bottom) / (top - half))


def column_parameters(column, corner):
    check_supply(column, corner)
    return {
        "sink_current": positive(column, "read_sink_current"),
        "source_current": source_current(column),
        "sense_offset": 0.0,
        "cell_off_resistance": cell_off_resistance(column),
        "bitline_level": positive(column, "read_bitline_level"),
        "precharge_level": positive(column, "read_precharge_level"),
        "release_kick": figure(column, "read_release_kick"),
        "bottom_level": positive(column, "read_bottom_level"),
        "middle_level": positive(column, "read_middle_level"),
        "inverter_threshold": positive(column, "read_threshold"),
        "clamp_knee": positive(column, "read_knee"),
        "source_saturation": source_saturation(column),
        "source_gain": positive(column, "read_source_gain"),
        "sink_gain": positive(column, "read_sink_gain"),
        "sink_conductance": positive(column, "read_sink_conductance"),
        "clamp_transconductance": positive(column, "read_clamp_transconductance"),
        "clamp_drain_feedback": clamp_drain_feedback(column),
        "sense_capacitance": sense_capacitance(column, "middle"),
        "sense_precharged_capacitance": sense_capacitance(column, "top"),
        "source_coupling": positive(column, "read_source_middle"),
        "source_triode_coupling": positive(column, "read_source_top") - positive(column, "read_source_middle"),
        "source_channel_charge": source_channel_charge(column),
        "clamp_coupling": positive(column, "read_clamp_middle"),
        "clamp_triode_charge": clamp_triode_charge(column),
        "sink_triode_charge": into_line(column, "read_sink_charge"),
        "source_sense_coupling": positive(column, "read_source_sense_middle"),
        "source_sense_precharged_coupling": positive(column, "read_source_sense_top"),
        "sink_sense_coupling": sink_sense_coupling(column, "middle"),
        "sink_sense_precharged_coupling": sink_sense_coupling(column, "top"),
        "clamp_follow_capacitance": positive(column, "read_clamp_follow"),
        "bitline_capacitance": positive(column, "read_bitline_capacitance"),
        "cell_capacitance": positive(column, "read_cell_capacitance"),
        "bitline_clamp_coupling": bitline_coupling(column, "clamp"),
        "bitline_sink_coupling": bitline_coupling(column, "sink"),
        "path_resistance": path_resistance(column),
        "path_cutoff": path_cutoff(column),
        "gate_resistance": positive(column, "read_gate_resistance"),
        "gate_line_delay": positive(column, "read_gate_line_delay"),
        "select_charge": figure(column, "read_select_charge"),
        "gate_line_charge": figure(column, "read_gate_line_charge"),
        "precharge_time": precharge_time(column),
        "output_charge": positive(column, "read_output_charge"),
        "output_delay": positive(column, "read_output_delay"),
    }


# REFERENCE AND DECODER

def reference_parameters(reference):
    values = {name: positive(reference, f"read_{name}") for name in (
        "clamp_line_capacitance", "clamp_line_time", "source_line_capacitance", "source_line_time",
        "sink_line_capacitance", "sink_line_time", "clamp_large_excursion", "reference_current",
        "reference_idle_current", "bias_vpp_current", "reference_input")}
    small = positive(reference, "read_clamp_sink_coupling")
    large = positive(reference, "read_clamp_sink_coupling_large")
    if large < small:
        raise ValueError(f"VNB's coupling from VCLAMP fell from {small:g} to {large:g} with a larger step")
    values["clamp_sink_coupling"] = small
    values["clamp_sink_coupling_large"] = large
    values["clamp_sink_tracking"] = figure(reference, "read_clamp_sink_tracking")
    values["bias_settle_time"] = positive(reference, "read_bias_settle")
    return values


def decoder_parameters(decoder):
    return {name: positive(decoder, f"read_{name}") for name in ("word_line_delay", "precharge_delay")}


def parameters(measured, corner):
    """{parameter: value} of the model's read path at one corner, from {deck: {figure: value}}."""
    for deck in DECKS:
        if deck not in measured:
            raise KeyError(f"no figures from the {deck} deck")
    values = column_parameters(measured["read_column"], corner)
    values.update(reference_parameters(measured["read_reference"]))
    values.update(decoder_parameters(measured["read_decoder"]))
    return values
