#!/usr/bin/env python3
"""Main bench of the finbrak macro: write word r bit r for r = 0 to 7 through the pins, then read every word.

Runs as a command bench under signoff, in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
A cell counts as written when its antifuse held at least 2.95 V over its row's 10 us pulse window,
and as disturbed when any other antifuse reached 2.95 V at any time. Written cells get R_ON for the
read run, in which the sequencer reads all 16 words. errors = write errors + read errors.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROWS, COLUMNS = 16, 8
PROGRAM_VOLTS = 2.95
RESISTANCE_OFF = 1e9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed", re.M)


class BenchError(Exception):
    pass


def measured(log, names):
    """{name: value} of the lines 'name = number' that the run printed, for every name asked."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})(?:\s|$)", log):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no value for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return {name: found[name] for name in names}


def written_cells(values):
    """(cells written, write errors): the target of row r is column r, on rows 0 to 7."""
    written, errors = set(), 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            target = row < COLUMNS and column == row
            if target:
                held = values[f"least{row}_{column}"] >= PROGRAM_VOLTS
            else:
                held = values[f"peak{row}_{column}"] >= PROGRAM_VOLTS
            if held:
                written.add((row, column))
            errors += held != target
    return written, errors


def wanted(row_count=ROWS):
    names = [f"peak{row}_{column}" for row in range(row_count) for column in range(COLUMNS)]
    return names + [f"least{row}_{column}" for row in range(COLUMNS) for column in range(COLUMNS)]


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


def deck(title, body, folder, netlist, header, extra=""):
    """A runnable deck: our netlist first (ngspice keeps a subcircuit's first definition), the header last (its .params win)."""
    path = folder / f"{body.stem}.sp"
    path.write_text(f"{title}\n.include \"{netlist}\"\n.include \"{local_copy(body, folder)}\"\n{extra}.include \"{header}\"\n.end\n")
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
        raise BenchError(f"{path.name} failed: {line[0] if line else f'exit code {done.returncode}'}; see {path.with_suffix('.log')}")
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
        write = deck("Finbrak main bench, write run", ROOT / "benches" / "main_write.inc", folder, netlist, header)
        try:
            log = simulate(write, options.minutes)
        except BenchError as error:
            # ngspice can stop with too small a time step at an edge; a second run on a finer time grid
            # usually passes it. Any other failure, or a second one, ends the bench.
            if "Timestep too small" not in str(error):
                raise
            print("main: the write run stopped on its time step; running it again with a 10 ns largest step")
            body = folder / "main_write.inc"
            body.write_text(body.read_text().replace(" 0 20n uic", " 0 10n uic"))
            log = simulate(write, options.minutes)
        values = measured(log, wanted())
        written, write_errors = written_cells(values)

        resistances = ".param use_list=1\n" + "".join(f".param r_{row}_{column}={options.ron if (row, column) in written else RESISTANCE_OFF:g}\n"
                              for row in range(ROWS) for column in range(COLUMNS))
        vvp = folder / "finbrak_seq.vvp"
        vvp.unlink(missing_ok=True)
        vvp.symlink_to(ROOT / "build" / "rtl" / "finbrak_seq.vvp")
        read = deck("Finbrak main bench, read run", ROOT / "benches" / "sequenced_read.inc", folder, netlist, header,
                    extra=resistances)
        result = measured(simulate(read, options.minutes), ["bit_errors", "done_level", "vdd_end"])
    except BenchError as error:
        print(f"main: error: {error}", file=sys.stderr)
        return 2
    read_errors = result["bit_errors"]
    done_missing = int(result["done_level"] < 0.5 * result["vdd_end"])
    selected = [values[f"least{row}_{row}"] for row in range(COLUMNS)]
    others = [values[f"peak{row}_{column}"] for row in range(ROWS) for column in range(COLUMNS) if row >= COLUMNS or column != row]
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
