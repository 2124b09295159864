#!/usr/bin/env python3
"""Main bench of the finbrak macro: write word r bit r for r = 0 to 7 through the pins, then read every word.

Runs as a command bench under signoff, in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Each word is written in a run of its own, from power-up, with the antifuses written by earlier runs at R_ON.
A target counts as written when its antifuse held at least 2.95 V over the 10 us pulse window, and any other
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
PROGRAM_VOLTS = 2.95
RESISTANCE_OFF = 1e9
LARGEST_STEPS = ("20n", "10n", "5n", "2n")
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


def judged(word, values, written):
    """(cells written by the run of this word, write errors). The target is column word of row word;
    cells written by earlier runs are not judged again."""
    new, errors = set(), 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column) in written:
                continue
            target = (row, column) == (word, word)
            held = values[f"{'least' if target else 'peak'}{row}_{column}"] >= PROGRAM_VOLTS
            if held:
                new.add((row, column))
            errors += held != target
    return new, errors


def wanted():
    return [f"{kind}{row}_{column}" for kind in ("peak", "least") for row in range(ROWS) for column in range(COLUMNS)]


def resistances(written, ron):
    """Antifuse resistances for a run: R_ON where written, R_OFF elsewhere."""
    return ".param use_list=1\n" + "".join(f".param r_{row}_{column}={ron if (row, column) in written else RESISTANCE_OFF:g}\n"
                                          for row in range(ROWS) for column in range(COLUMNS))


def word_levels(word):
    """Address and data pin levels (0 or 1) of the write of word r bit r."""
    return (".param " + " ".join(f"word_a{bit}={word >> bit & 1}" for bit in range(4)) + " "
            + " ".join(f"word_d{bit}={int(bit == word)}" for bit in range(COLUMNS)) + "\n")


def write_word(word, written, ron, folder, netlist, header, minutes):
    """Log of the write run of one word, on a finer time grid after each stop on the time step."""
    body = ROOT / "benches" / "main_write.inc"
    write = deck(f"Finbrak main bench, write of word {word}", body, folder, netlist, header,
                 extra=word_levels(word) + resistances(written, ron), name=f"main_write{word}")
    copy = folder / body.name
    for attempt, step in enumerate(LARGEST_STEPS):
        try:
            return simulate(write, minutes)
        except BenchError as error:
            # ngspice can stop with too small a time step where a slow ramp crosses a logic threshold,
            # and a run on another time grid passes the same edge. Any other failure ends the bench.
            if "Timestep too small" not in str(error) or attempt + 1 == len(LARGEST_STEPS):
                raise
            following = LARGEST_STEPS[attempt + 1]
            print(f"main: the write of word {word} stopped on its time step; running it again with a {following} largest step")
            text = copy.read_text()
            if f" 0 {step} uic" not in text:
                raise BenchError(f"{copy.name} has no tran line with a {step} largest step to refine") from None
            copy.write_text(text.replace(f" 0 {step} uic", f" 0 {following} uic"))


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


def deck(title, body, folder, netlist, header, extra="", name=None):
    """A runnable deck: our netlist first (ngspice keeps a subcircuit's first definition), the header last (its .params win)."""
    path = folder / f"{name or body.stem}.sp"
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
        written, write_errors, selected, others = set(), 0, [], []
        for word in range(COLUMNS):
            values = measured(write_word(word, written, options.ron, folder, netlist, header, options.minutes), wanted())
            new, errors = judged(word, values, written)
            selected.append(values[f"least{word}_{word}"])
            others += [values[f"peak{row}_{column}"] for row in range(ROWS) for column in range(COLUMNS)
                       if (row, column) not in written and (row, column) != (word, word)]
            written |= new
            write_errors += errors

        vvp = folder / "finbrak_seq.vvp"
        vvp.unlink(missing_ok=True)
        vvp.symlink_to(ROOT / "build" / "rtl" / "finbrak_seq.vvp")
        read = deck("Finbrak main bench, read run", ROOT / "benches" / "sequenced_read.inc", folder, netlist, header,
                    extra=resistances(written, options.ron))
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
