#!/usr/bin/env python3
"""Oxide stress of every MOS in a program run of the finbrak macro.

Reads the run's netlist (flattened here) and its ngspice raw file, and prints the
program rows over the pulse and the whole-sequence maxima as "name = value" lines.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from rawfile import RawError, read_raw

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
PASSIVE = re.compile(r"rppd|rhigh|rsil|cparasitic|cap_cmim|cap_rfcmim|[np]tap1|af_model$")
GROUNDS = {"0", "gnd"}
PULSE_DELAY = 0.5e-6  # the selected cell's 10 us start this long after STROBE rises
PULSE_LENGTH = 10e-6
RAMP_DOWN = 0.5e-6  # the other limits hold from STROBE rising until this long after it falls
HOLD_TIME = 1e-9


class StressError(RawError):
    pass


# NETLIST

def logical_lines(path, seen=()):
    """The lines of a SPICE file and its includes, lower case, joined and without comments."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"netlist file {path} not found")
    if path.resolve() in seen:
        return
    seen = (*seen, path.resolve())
    lines, control = [], False
    for raw in path.read_text(errors="replace").split("\n"):
        line = re.sub(r"(;|\$\s).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for line in lines[1:] if lines and not lines[0].startswith(".") else lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            child = path.parent / name
            if child.is_file():
                yield from logical_lines(child, seen)
            elif not Path(name).is_absolute() or Path(name).is_file():
                raise StressError(f"{path}: included file {name} not found")
            continue
        yield line.lower()


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, subcircuit)])} and the top level under the name ''."""
    circuits, stack = {"": ([], [])}, [""]
    for path in paths:
        for line in logical_lines(path):
            words = re.sub(r"\s*=\s*", "=", line).split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                if words[1] not in circuits:
                    circuits[words[1]] = (ports, [])
                    stack.append(words[1])
                else:
                    stack.append(None)  # ngspice keeps the first definition
            elif words[0] == ".ends":
                if len(stack) < 2:
                    raise StressError(f"{path}: .ends without .subckt")
                stack.pop()
            elif words[0][0] == "x" and stack[-1] is not None:
                positional = [word for word in words[1:] if "=" not in word and word != "params:"]
                if len(positional) < 2:
                    raise StressError(f"{path}: instance line not understood: {line}")
                circuits[stack[-1]][1].append((words[0], positional[:-1], positional[-1]))
    if len(stack) != 1:
        raise StressError(f"subcircuit {stack[-1]} has no .ends")
    return circuits


def flatten(circuits):
    """Every MOS as (path, kind, d, g, s, b), with nodes named as ngspice names them."""
    devices = []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise StressError(f"subcircuit {name} nests too deep")
        for instance, nodes, model in circuits[name][1]:
            path = prefix + instance
            where = [node if node in GROUNDS else mapping.get(node, (prefix + node)) for node in nodes]
            kit = MOS.match(model)
            if kit:
                if len(where) != 4:
                    raise StressError(f"{path}: a MOS needs four nodes, has {len(where)}")
                devices.append((path, f"{kit[1]}_{kit[2]}", *where))
            elif PASSIVE.match(model):
                continue
            elif model in circuits:
                ports = circuits[model][0]
                if len(ports) != len(where):
                    raise StressError(f"{path}: {len(where)} nodes for {model}, which has {len(ports)} ports")
                walk(model, path + ".", dict(zip(ports, where)), depth + 1)
            else:
                raise StressError(f"{path}: subcircuit {model} is not defined in the netlist")

    walk("", "", {}, 0)
    if not devices:
        raise StressError("the netlist holds no MOS")
    return devices


# MEASUREMENT

def oxide_voltage(kind, d, g, s, b):
    """The larger of |Vgs| and |Vgd|, and |Vgb| while the channel is in accumulation."""
    vgb = g - b
    accumulated = vgb < 0 if kind.endswith("nmos") else vgb > 0
    return np.maximum.reduce([np.abs(g - s), np.abs(g - d), np.where(accumulated, np.abs(vgb), 0.0)])


def held(time, values, hold=HOLD_TIME):
    """The largest level that the piecewise-linear signal keeps for at least `hold`."""
    starts = np.union1d(time, time - hold)
    starts = starts[(starts >= time[0]) & (starts + hold <= time[-1])]
    if not len(starts):
        raise StressError("the window is shorter than the hold time")
    first = np.searchsorted(time, starts, side="right")
    last = np.searchsorted(time, starts + hold, side="left")
    edges = np.minimum(np.interp(starts, time, values), np.interp(starts + hold, time, values))
    best = -math.inf
    for index, low in enumerate(edges):
        if first[index] < last[index]:
            low = min(low, values[first[index]:last[index]].min())
        best = max(best, low)
    return best


def crossing(time, values, rising, after=-math.inf):
    """First time after `after` that the signal crosses half its range in the given direction."""
    level = 0.5 * (values.min() + values.max())
    if values.max() - values.min() < 0.1:
        raise StressError("a control signal never switches")
    above = values > level
    steps = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    steps = steps[time[steps + 1] > after]
    if not len(steps):
        raise StressError(f"no {'rising' if rising else 'falling'} edge found")
    index = steps[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def classify(kind, drain, gate, source, row, column):
    """selected, row (unselected antifuse on the programmed row), thin or thick. An antifuse is told by its
    terminals, which survive extraction where instance names do not: a thin-oxide device on gate line WPr
    with drain and source both on channel node CHr_c."""
    channel = re.search(r"(?:^|\.)ch(\d+)_(\d+)$", drain)
    line = re.search(r"(?:^|\.)wp(\d+)$", gate)
    if kind.startswith("lv") and channel and line and drain == source and channel[1] == line[1]:
        if int(channel[1]) == row:
            return "selected" if int(channel[2]) == column else "row"
    return "thin" if kind.startswith("lv") else "thick"


def split(devices, macro):
    """The macro's devices, under the instance `macro`, and the bench's own (pin buffers, loads)."""
    inside = [device for device in devices if device[0].startswith(macro + ".")]
    if not inside:
        raise StressError(f"no MOS under the macro instance {macro}")
    return inside, [device for device in devices if not device[0].startswith(macro + ".")]


def measure(devices, time, nodes, row, column, strobe, wlen, pgm, bench=()):
    """The program rows of the macro's devices, and the bench's own devices' peaks over the pulse apart
    (bench_thin_max_v, bench_thick_max_v), which no row judges."""
    def node(name):
        if name in GROUNDS:
            return np.zeros_like(time)
        if name not in nodes:
            raise StressError(f"node {name} is not in the run")
        return nodes[name]

    rise = crossing(time, node(strobe), True)
    fall = crossing(time, node(strobe), False, after=rise)
    start, stop = rise + PULSE_DELAY, rise + PULSE_DELAY + PULSE_LENGTH
    if fall < stop:
        raise StressError(f"STROBE falls {fall - rise:.4g} s after it rises, before the 10 us window closes")
    if fall + RAMP_DOWN > time[-1]:
        raise StressError(f"the run ends at {time[-1]:.4g} s, before the pulse and its ramp end")
    sequence_start = crossing(time, node(wlen), True)
    sequence_stop = crossing(time, node(pgm), False, after=sequence_start)

    # Resample each window so that both ends are exact
    def window(first, last):
        inner = time[(time > first) & (time < last)]
        return np.concatenate(([first], inner, [last]))

    selected_time, pulse_time = window(start, stop), window(rise, fall + RAMP_DOWN)
    sequence_time = window(sequence_start, sequence_stop)
    groups = {name: [] for name in ("selected", "row", "thin", "thick")}
    for path, kind, *terminals in devices:
        voltages = [node(terminal) for terminal in terminals]
        stress = oxide_voltage(kind, *voltages)
        groups[classify(kind, *terminals[:3], row, column)].append((path, stress))
    if len(groups["selected"]) != 1:
        raise StressError(f"{len(groups['selected'])} antifuses at row {row}, column {column}; one expected")
    if not groups["row"]:
        raise StressError(f"no unselected antifuse on row {row}")

    results = []
    pulse = lambda stress: np.interp(pulse_time, time, stress)  # noqa: E731
    sequence = lambda stress: np.interp(sequence_time, time, stress)  # noqa: E731
    path, stress = groups["selected"][0]
    results.append(("selected_min_v", np.interp(selected_time, time, stress).min(), path))
    for group, figure in (("row", "row_unselected_max_v"), ("thin", "thin_max_v"), ("thick", "thick_max_v")):
        results.append((figure, *worst(groups[group], lambda stress: pulse(stress).max())))
    for group, figure in (("row", "row_unselected"), ("thin", "thin"), ("thick", "thick")):
        results.append((f"sequence_{figure}_max_v", *worst(groups[group], lambda stress: sequence(stress).max())))
        results.append((f"sequence_{figure}_held_v", *worst_held(groups[group], sequence_time, sequence)))

    own = {"thin": [], "thick": []}
    for path, kind, *terminals in bench:
        own["thin" if kind.startswith("lv") else "thick"].append((path, oxide_voltage(kind, *map(node, terminals))))
    for group in ("thin", "thick"):
        if own[group]:
            results.append((f"bench_{group}_max_v", *worst(own[group], lambda stress: pulse(stress).max())))
    return results


def worst(group, figure):
    value, path = max(((figure(stress), path) for path, stress in group), key=lambda pair: pair[0])
    return value, path


def worst_held(group, window_time, resample):
    """Largest 1 ns level in a group; devices are taken in order of their peaks, which bound their held levels."""
    peaks = sorted(((resample(stress).max(), path, stress) for path, stress in group), key=lambda item: -item[0])
    best, where = -math.inf, ""
    for peak, path, stress in peaks:
        if peak <= best:
            break
        level = held(window_time, resample(stress))
        if level > best:
            best, where = level, path
    return best, where


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", required=True, help="ngspice raw file of the program run")
    parser.add_argument("--netlist", required=True, nargs="+", help="the deck and any files that define its subcircuits")
    parser.add_argument("--row", type=int, required=True, help="programmed row")
    parser.add_argument("--column", type=int, required=True, help="programmed column")
    parser.add_argument("--strobe", default="strobe", help="STROBE pin node")
    parser.add_argument("--wlen", default="wlen", help="WLEN pin node")
    parser.add_argument("--pgm", default="pgm", help="PGM pin node")
    parser.add_argument("--macro", default="xdut", help="instance of the macro in the deck")
    options = parser.parse_args(argv)
    try:
        macro, bench = split(flatten(read_subcircuits(options.netlist)), options.macro.lower())
        time, nodes = read_raw(options.raw)
        results = measure(macro, time, nodes, options.row, options.column, options.strobe.lower(),
                          options.wlen.lower(), options.pgm.lower(), bench)
    except RawError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 2
    print(f"stress: {len(macro)} MOS devices of the macro read, and {len(bench)} of the bench")
    for name, value, path in results:
        if name.startswith("bench_"):
            print(f"stress: the bench's own devices, not judged: {name[6:]} {value:.6g} at {path}")
        else:
            print(f"{name} = {value:.6g}")
            print(f"stress: {name} at {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
