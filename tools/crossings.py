#!/usr/bin/env python3
"""Runs each block testbench at the crossings of the specification's ranges and judges what it gave."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
FIGURE = re.compile(r"^([a-z][a-z_0-9]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURE = re.compile(r"^(?:error\b.*|.*\bfailed\b.*|.*timestep too small.*)$", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    cap: str
    dio: str
    vdd: float
    vpp: float
    temp: float

    def include(self):
        return "\n".join([
            f"* Kit models and conditions of one crossing, written by tools/crossings.py",
            f".lib cornerMOSlv.lib mos_{self.mos}", f".lib cornerMOShv.lib mos_{self.mos}",
            f".lib cornerRES.lib res_{self.res}", f".lib cornerCAP.lib cap_{self.cap}",
            f".lib cornerDIO.lib dio_{self.dio}", f".temp {self.temp:g}",
            f".param vdd={self.vdd:g} vpp={self.vpp:g}", ".option method=gear reltol=1e-4", ""])


# CROSSINGS
# Slow transistors meet fast passives and the reverse, and each process corner meets the supply and
# temperature that its own corner row does not pair it with. ss and sf also run cold at the lowest VDD
# with the highest VPP.
REFERENCE = "typical"
CROSSINGS = {
    REFERENCE: Corner("tt", "typ", "typ", "tt", 1.2, 3.3, 27),
    "ss_1v32_125c": Corner("ss", "bcs", "bcs", "ss", 1.32, 3.6, 125),
    "ff_1v08_m40c": Corner("ff", "wcs", "wcs", "ff", 1.08, 3.0, -40),
    "fs_1v08_m40c": Corner("fs", "typ", "typ", "tt", 1.08, 3.0, -40),
    "sf_1v32_125c": Corner("sf", "typ", "typ", "tt", 1.32, 3.6, 125),
    "vpp3v6_vdd1v08": Corner("tt", "typ", "typ", "tt", 1.08, 3.6, 27),
    "ss_1v08_m40c_vpp3v6": Corner("ss", "typ", "typ", "ss", 1.08, 3.6, -40),
    "sf_1v08_m40c_vpp3v6": Corner("sf", "typ", "typ", "tt", 1.08, 3.6, -40),
}


# RULES
# ("same", pattern): every figure whose name matches holds the reference run's logic value (rounded).
# ("min", name, value) and ("max", name, value): the block's own requirement, in the bench's units.
LOGIC = r".*_(row|count|pd|pu|fire|pa|dis|off)$|two_bits_.*|sense_.*"
RULES = {
    "decoder": [("same", LOGIC), ("min", "wlen_delay", 100e-9), ("min", "dis_delay", 20e-9)],
    "power_up": [("max", "wp0_max", 0.3), ("max", "wp1_max", 0.3), ("min", "hold_min_early", "0.95*vpp"),
                 ("min", "early_wp_after_hold", 0), ("min", "gated_ready_after_hold", 0)],
    "program_path": [("max", "vwp_rise1", 100e-9), ("max", "vwp_fall1", 100e-9), ("max", "vwp_rise2", 100e-9),
                     ("max", "vwp_fall2", 100e-9), ("max", "drop_100u", 0.05), ("max", "bl_5u", 0.05),
                     ("min", "bl_pullup", "0.95*vdd")],
    "read_column": [("min", "margin_blank_ua", 2), ("min", "margin_programmed_ua", 2)],
    "sequencer": [("same", r"address_word\d+|first_.*|second_.*"), ("min", "saen_to_first_wlen", 320e-9)],
    "supply_monitor": [("max", "assert_vpp", 2.95), ("min", "release_vpp", 2.2)],
}


class CrossingError(Exception):
    pass


def figures(log):
    """{name: value} of the "name = value" lines a run printed (meas and print); a name printed twice keeps its
    last value."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def limit(value, corner):
    """A rule's bound: a number, or an expression in vdd and vpp such as "0.95*vpp"."""
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"([0-9.]+)\*(vdd|vpp)", value)
    if not match:
        raise CrossingError(f"bound {value!r} not understood")
    return float(match[1]) * getattr(corner, match[2])


def judge(bench, values, reference, corner):
    """The misses of one run against its bench's rules, as readable strings; an absent figure is a miss."""
    misses = []
    for rule in RULES[bench]:
        if rule[0] == "same":
            names = sorted(name for name in reference if re.fullmatch(rule[1], name))
            if not names:
                raise CrossingError(f"{bench}: the reference run printed no figure matching {rule[1]}")
            for name in names:
                if name not in values:
                    misses.append(f"{name} missing")
                elif round(values[name]) != round(reference[name]):
                    misses.append(f"{name} {values[name]:.3g} (typical {reference[name]:.3g})")
        else:
            kind, name, bound = rule
            bound = limit(bound, corner)
            if name not in values:
                misses.append(f"{name} missing")
            elif (kind == "min" and values[name] < bound) or (kind == "max" and values[name] > bound):
                misses.append(f"{name} {values[name]:.4g} ({'at least' if kind == 'min' else 'at most'} {bound:.4g})")
    return misses


def deck(bench, crossing, folder):
    """The bench's deck in its run folder, with the crossing's models and absolute paths."""
    text = (BLOCKS / f"{bench}.sp").read_text()
    if ".include typical.inc" not in text:
        raise CrossingError(f"{bench}.sp does not include typical.inc")
    text = text.replace(".include typical.inc", ".include corner.inc")
    text = text.replace("../../cells/", f"{ROOT}/cells/").replace("../../rtl/", f"{ROOT}/build/rtl/")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(CROSSINGS[crossing].include())
    path = folder / f"{bench}.sp"
    path.write_text(text)
    return path


def simulate(path, minutes):
    """The run's log; a run that fails, stops or times out raises."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "spiceinit"))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise CrossingError(f"ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (path.parent / "run.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        raise CrossingError(failure[0].strip() if failure else f"exit code {done.returncode}")
    return log


def run_all(benches, crossings, folder, minutes, workers):
    """{(bench, crossing): figures or CrossingError}."""
    def one(job):
        bench, crossing = job
        try:
            return job, figures(simulate(deck(bench, crossing, folder / crossing / bench), minutes))
        except CrossingError as error:
            return job, error
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


def table(benches, crossings, results):
    """Markdown table of what each bench gave at each crossing, and the count of runs that missed."""
    lines = ["| bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    missed = 0
    for bench in benches:
        reference = results[(bench, REFERENCE)]
        cells = []
        for crossing in crossings:
            result = results[(bench, crossing)]
            if isinstance(result, Exception):
                cells.append(f"stopped: {result}")
            elif isinstance(reference, Exception):
                cells.append("no reference run")
            else:
                misses = judge(bench, result, reference, CROSSINGS[crossing])
                cells.append("works" if not misses else "; ".join(misses))
            missed += cells[-1] != "works"
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines), missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="+", default=sorted(RULES), choices=sorted(RULES))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"), help="run folders")
    parser.add_argument("--minutes", type=float, default=15, help="limit of each ngspice run")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(argv)
    results = run_all(options.bench, list(CROSSINGS), Path(options.out), options.minutes, options.workers)
    text, missed = table(options.bench, list(CROSSINGS), results)
    print(text)
    print(f"crossings: {missed} of {len(options.bench) * len(CROSSINGS)} runs stopped or missed a rule")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
