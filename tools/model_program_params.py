"""Parameters of the real-number model's program path and READY (model/finbrak_program.sv), from what the
parameter decks benches/model/program_*.inc and ready_*.inc print at one corner."""

import math

DECKS = ("program_interlock", "program_path", "program_channel", "ready_supplies")
# Share of a ramp's swing between its 10 and 90 % points
RAMP_SPAN = 0.8
# The limit case counts as limited only if the path alone would carry this much more than it did.
LIMIT_MARGIN = 1.5


def figure(values, name):
    """A finite number that a deck printed; a missing name raises KeyError, anything else ValueError."""
    if name not in values:
        raise KeyError(f"the deck printed no {name}")
    try:
        value = float(values[name])
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {values[name]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def positive(value, what):
    if not value > 0:
        raise ValueError(f"{what} is {value:g}, not positive")
    return value


# INTERLOCK AND GATE SUPPLY

def delay(interlock, name):
    """A delay of the interlock deck, in seconds."""
    return positive(figure(interlock, name), name)


def vwphi_above_vdd(path, corner):
    """VWPHI's static threshold on VWP, less VDD."""
    return positive(figure(path, "vwphi_threshold") - figure(corner, "vdd"), "VWPHI's threshold above VDD")


def vwphi_delay(interlock, path, corner):
    """Time from VWP falling through VWPHI's static threshold to VWPHI falling: the threshold less the level
    at which VWPHI fell in the pulse, over VWP's slope between its 10 and 90 % points."""
    swing = positive(figure(corner, "vpp") - figure(corner, "vdd"), "VPP less VDD")
    slope = RAMP_SPAN * swing / delay(interlock, "vwp_fall_time")
    late = figure(path, "vwphi_threshold") - figure(interlock, "vwphi_fall_level")
    if late < 0:
        raise ValueError(f"VWPHI fell with VWP {-late:g} V above VWPHI's threshold")
    return late / slope


# SELECTED CELL'S PATH

def cell_current(path, case):
    return (figure(path, f"{case}_wp") - figure(path, f"{case}_ch")) / positive(figure(path, f"{case}_ohms"), f"{case}_ohms")


def path_ohms(path):
    """(switch, driver, column) resistances from the rise of each drop between the blank cell and R_ON."""
    added = positive(cell_current(path, "ron") - cell_current(path, "blank"), "the current added by R_ON")
    switch = figure(path, "blank_vwp") - figure(path, "ron_vwp")
    driver = (figure(path, "ron_vwp") - figure(path, "ron_wp")) - (figure(path, "blank_vwp") - figure(path, "blank_wp"))
    column = figure(path, "ron_ch") - figure(path, "blank_ch")
    return tuple(positive(drop / added, what) for drop, what in
                 ((switch, "VWP's switch resistance"), (driver, "the row driver's resistance"),
                  (column, "the column's resistance")))


def column_limit(path, corner, ohms):
    """The column pull-down's current limit, from the limit case, which the path alone must not explain."""
    limit = positive(cell_current(path, "limit"), "the limit case's current")
    unlimited = figure(corner, "vpp") / (figure(path, "limit_ohms") + sum(ohms))
    if unlimited < LIMIT_MARGIN * limit:
        raise ValueError(f"the limit case carried {limit:g} A against {unlimited:g} A through the path alone, "
                         "so the pull-down did not limit it")
    return limit


# UNSELECTED CELLS

def precharge_drop(channel, corner):
    """VDD less the channel node's level as the gate line starts to rise."""
    vdd = figure(corner, "vdd")
    drop = vdd - figure(channel, "channel_precharged")
    if not 0 < drop < vdd:
        raise ValueError(f"the channel node precharged to {vdd - drop:g} V, outside 0 to VDD")
    return drop


def boost_ratio(channel):
    """The channel node's rise over the gate line's, between the ends of the ramp."""
    ratio = ((figure(channel, "channel_boosted") - figure(channel, "channel_precharged"))
             / positive(figure(channel, "ramp_end_v") - figure(channel, "ramp_start_v"), "the gate line's ramp"))
    if not 0 <= ratio < 1:
        raise ValueError(f"the boost ratio is {ratio:g}, outside 0 to 1")
    return ratio


# READY

def vpp_thresholds(ready):
    """(assert, release) VPP of READY, the first above the second."""
    asserted, released = figure(ready, "vpp_assert"), figure(ready, "vpp_release")
    if not asserted > released > 0:
        raise ValueError(f"READY asserts at {asserted:g} V and releases at {released:g} V")
    return asserted, released


def iok_threshold(ready):
    """IREF that raises IOK: the larger of the two with SAEN low and high."""
    return positive(max(figure(ready, "iok_threshold_saen_low"), figure(ready, "iok_threshold_saen_high")),
                    "IOK's threshold")


def clamp_vdd(ready, corner):
    vdd = positive(figure(ready, "clamp_vdd_good"), "the VPP clamp's VDD threshold")
    if vdd >= figure(corner, "vdd"):
        raise ValueError(f"the VPP clamp takes VDD as good only at {vdd:g} V, at or above the corner's VDD")
    return vdd


def parameters(measured, corner):
    """{parameter: value} of finbrak_program at one corner, from {deck: {name: value}} and the corner's
    vdd, vpp, temp and ron."""
    interlock, path = measured["program_interlock"], measured["program_path"]
    channel, ready = measured["program_channel"], measured["ready_supplies"]
    switch, driver, column = path_ohms(path)
    asserted, released = vpp_thresholds(ready)
    return {
        "program_arm_delay": delay(interlock, "arm_delay"),
        "program_strobe_delay": delay(interlock, "strobe_delay"),
        "program_vwp_rise_delay": delay(interlock, "vwp_rise_delay"),
        "program_vwp_rise_time": delay(interlock, "vwp_rise_time"),
        "program_vwp_fall_delay": delay(interlock, "vwp_fall_delay"),
        "program_vwp_fall_time": delay(interlock, "vwp_fall_time"),
        "program_vwphi_above_vdd": vwphi_above_vdd(path, corner),
        "program_vwphi_delay": vwphi_delay(interlock, path, corner),
        "program_discharge_delay": delay(interlock, "discharge_delay"),
        "program_switch_ohms": switch,
        "program_driver_ohms": driver,
        "program_column_ohms": column,
        "program_column_limit": column_limit(path, corner, (switch, driver, column)),
        "program_precharge_drop": precharge_drop(channel, corner),
        "program_boost_ratio": boost_ratio(channel),
        "ready_vpp_assert": asserted,
        "ready_vpp_release": released,
        "ready_iok_threshold": iok_threshold(ready),
        "ready_clamp_vdd": clamp_vdd(ready, corner),
        "ready_clamp_delay": positive(figure(ready, "clamp_release_delay"), "the VPP clamp's release delay"),
    }
