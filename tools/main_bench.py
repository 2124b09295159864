#!/usr/bin/env python3
"""Main bench of the finbrak macro: write two bits through the pins, then read every word with the sequencer.

Runs as a command bench under signoff, in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Each bit is written in a run of its own, with the antifuses written by earlier runs at R_ON: the first run
starts from zero through the supplies' ramp, the others at the operating point. A target counts as written
when its antifuse held at least 2.95 V from 0.5 us after STROBE rose until STROBE fell, and any other
antifuse not yet written counts as disturbed (and written) when it reached 2.95 V at any time. The sequencer
then reads all 16 words in a read run. errors = write errors + read errors + a missing DONE.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROWS, COLUMNS = 16, 8
# (row, column) of each bit written, in order: every address pin takes both levels
TARGETS = ((5, 2), (10, 5))
PROGRAM_VOLTS = 2.95
RESISTANCE_OFF = 1e9
# Write run settings, tried in turn after a stop on the time step: start (1 from zero through the supplies'
# ramp, 0 at the operating point) and largest step. A relative tolerance of 1e-3 stopped on the time step in
# most write runs, and an operating point with three antifuses written failed once at the slow corner.
WRITE_SETTINGS = ((0, "20n"), (1, "20n"), (1, "10n"), (1, "5n"))
# The first bit's runs all start from zero, so that the bench passes through the power-up; at sf a 20 ns
# largest step stopped as VWP ramped up.
FIRST_SETTINGS = ((1, "10n"), (1, "5n"), (1, "2n"))
# Read run: no supply ramp or program edge to pass, so the sequencer's XSPICE devices need not hold
# the truncation-error tolerance at 1
READ_OPTIONS = ".option xtrtol=7 reltol=1e-3\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed", re.M)


class BenchError(Exception):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log  # what ngspice printed, where it ran


def measured(log, names):
    """{name: value} of the lines 'name = number' that the run printed, for every name asked."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})(?:\s|$)", log):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no value for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return {name: found[name] for name in names}


def judged(target, values, written):
    """(cells written by the run of this target, write errors). Cells written by earlier runs are not judged again."""
    new, errors = set(), 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column) in written:
                continue
            aimed = (row, column) == target
            held = values[f"{'least' if aimed else 'peak'}{row}_{column}"] >= PROGRAM_VOLTS
            if held:
                new.add((row, column))
            errors += held != aimed
    return new, errors


def wanted():
    return [f"{kind}{row}_{column}" for kind in ("peak", "least") for row in range(ROWS) for column in range(COLUMNS)]


def resistances(written, ron):
    """Antifuse resistances for a run: R_ON where written, R_OFF elsewhere."""
    return ".param use_list=1\n" + "".join(f".param r_{row}_{column}={ron if (row, column) in written else RESISTANCE_OFF:g}\n"
                                          for row in range(ROWS) for column in range(COLUMNS))


def word_levels(target):
    """Address and data pin levels (0 or 1) of the write of one bit."""
    row, column = target
    return (".param " + " ".join(f"word_a{bit}={row >> bit & 1}" for bit in range(4)) + " "
            + " ".join(f"word_d{bit}={int(bit == column)}" for bit in range(COLUMNS)) + "\n")


def write_bit(index, target, written, ron, folder, netlist, header, minutes):
    """Log of the write run of one bit, run again from zero or on a finer time grid after each stop on the time
    step."""
    body = ROOT / "benches" / "main_write.inc"
    copy = folder / body.name
    settings = FIRST_SETTINGS if index == 0 else WRITE_SETTINGS
    for attempt, (power_up, step) in enumerate(settings):
        write = deck(f"Finbrak main bench, write of bit {target}", body, folder, netlist, header,
                     extra=f".param power_up={power_up}\n" + word_levels(target) + resistances(written, ron),
                     name=f"main_write{index}")
        text = copy.read_text()
        if text.count(" 0 20n") != 2:
            raise BenchError(f"{copy.name} has no pair of tran lines with a 20n largest step to refine")
        copy.write_text(text.replace(" 0 20n", f" 0 {step}"))
        try:
            return simulate(write, minutes)
        except BenchError as error:
            # ngspice can stop with too small a time step where a slow ramp crosses a logic threshold,
            # and a run with another start or time grid passes the same edge. Any other failure ends the bench.
            if "Timestep too small" not in error.log or attempt + 1 == len(settings):
                raise
            log = write.with_suffix(".log")
            log.rename(log.with_suffix(f".stop{attempt}.log"))
            print(f"main: the write of bit {target} stopped on its time step; running it again "
                  "{} with a {} largest step".format("from zero" if settings[attempt + 1][0] else "at the operating point",
                                                     settings[attempt + 1][1]))


def local_copy(path, folder):
    """A copy of a bench file in the run folder, with its includes made absolute and the sequencer linked here."""
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = path.read_text()
    text = text.replace(".include sg13g2_stdcell.spice", f'.include "{kit_cells}"')
    text = text.replace("$ROOT/build/rtl/finbrak_seq.vvp", "./finbrak_seq.vvp")
    for name in ("cells.inc", "pattern.inc"):
        text = text.replace(f".include {name}", f'.include "{ROOT / "benches" / name}"')
    if ".include sequencer.inc" in text:
        text = text.replace(".include sequencer.inc", f'.include "{local_copy(ROOT / "benches" / "sequencer.inc", folder)}"')
    (folder / path.name).write_text(text)
    return folder / path.name


def deck(title, body, folder, netlist, header, extra="", after="", name=None):
    """A runnable deck: our netlist first (ngspice keeps a subcircuit's first definition), the header after the body
    (its .params win), and last the lines in after (the last .option wins)."""
    path = folder / f"{name or body.stem}.sp"
    path.write_text(f"{title}\n.include \"{netlist}\"\n.include \"{local_copy(body, folder)}\"\n{extra}"
                    f".include \"{header}\"\n{after}.end\n")
    return path


def simulate(path, minutes):
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        line = ERROR.search(log)
        raise BenchError(f"{path.name} failed: {line[0] if line else f'exit code {done.returncode}'}; see {path.with_suffix('.log')}",
                         log)
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ron", type=float, default=50e3, help="R_ON of a written cell, Ohm")
    parser.add_argument("--minutes", type=float, default=30, help="limit of each ngspice run")
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    except KeyError as missing:
        print(f"main: error: {missing} is not set; run this bench under signoff", file=sys.stderr)
        return 2
    try:
        written, write_errors, selected, others = set(), 0, [], []
        for index, target in enumerate(TARGETS):
            values = measured(write_bit(index, target, written, options.ron, folder, netlist, header, options.minutes),
                              wanted())
            new, errors = judged(target, values, written)
            selected.append(values["least{}_{}".format(*target)])
            others += [values[f"peak{row}_{column}"] for row in range(ROWS) for column in range(COLUMNS)
                       if (row, column) not in written and (row, column) != target]
            written |= new
            write_errors += errors

        vvp = folder / "finbrak_seq.vvp"
        vvp.unlink(missing_ok=True)
        vvp.symlink_to(ROOT / "build" / "rtl" / "finbrak_seq.vvp")
        read = deck("Finbrak main bench, read run", ROOT / "benches" / "main_read.inc", folder, netlist, header,
                    extra=resistances(written, options.ron), after=READ_OPTIONS)
        result = measured(simulate(read, options.minutes), ["bit_errors", "done_level", "vdd_end"])
    except BenchError as error:
        print(f"main: error: {error}", file=sys.stderr)
        return 2
    read_errors = result["bit_errors"]
    done_missing = int(result["done_level"] < 0.5 * result["vdd_end"])
    print(f"main: {len(written)} cells written: {sorted(written)}")
    print(f"selected_least_v = {min(selected):.4f}")
    print(f"unselected_peak_v = {max(others):.4f}")
    print(f"write_errors = {write_errors}")
    print(f"read_errors = {read_errors:g}")
    print(f"done_missing = {done_missing}")
    print(f"errors = {write_errors + read_errors + done_missing:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
