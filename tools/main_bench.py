#!/usr/bin/env python3
"""Main bench of the finbrak macro: write word r bit r for r = 0 to 7 through the pins, reading each word back
after its pulse, then read every word with the sequencer.

Runs as a command bench under signoff, in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Each bit is written in a run of its own from the operating point, with every antifuse at R_OFF; the eight runs go
side by side. The target's antifuse ruptures to R_ON halfway through the pulse, and the run ends with a read of
the word at the datasheet's shortest program-then-read timing. A target counts as written when its antifuse held at
least 2.95 V from 0.5 us after STROBE rose until it ruptured, and any other antifuse counts as disturbed (and
written) when it reached 2.95 V at any time in any run. A read-back bit counts as wrong when Q is more than a
quarter of VDD away from the word (the target's bit high, the others low). The written antifuses are then set to
R_ON, and the sequencer reads all 16 words in a read run.
errors = write errors + read-back errors + read errors + a missing DONE.
"""

import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_netlists import RUPTURE_AFTER, TIMING, readback_window, write_events, write_window  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ROWS, COLUMNS = 16, 8
# (row, column) of the bit written in each word: word r bit r
TARGETS = tuple((word, word) for word in range(8))
PROGRAM_VOLTS = 2.95
RESISTANCE_OFF = 1e9
# Write run settings, tried in turn after a stop on the time step: options placed after the header, the largest
# step, and a pause (us after STROBE falls, or None) that puts a time point there. The 1 TOhm shunts give the nodes
# that only reverse junctions and off channels touch a path to ground, where the matrix was found singular. A run
# that stops where the discharge ends after the pulse mostly passes on another time grid
# (doc/failures/write-run-time-step.md); the last is the earlier write runs' slower setting. The trapezoidal rule
# took 35% fewer Newton iterations than gear on a write that passed, but stopped on 4 of 16 bits at typical and
# sf, one of them on every loose grid, so the writes stay on gear. The first setting lets the step grow to 100 ns
# on the pulse's plateau, where a 7 ns limit had spent half the time points, and takes currents as converged
# within 100 pA, a thousandth of the smallest current that a write judges. Its pause 50 ns after STROBE falls,
# before the discharge ends, is a choice of time grid and not a cure: over the eight writes at each of the five
# corners it left 7 of 40 runs stopped, against 14 of 40 without it, at about the same CPU time.
LOOSE = ".option trtol=7 reltol=1e-3 rshunt=1e12\n"
PLATEAU = ".option trtol=7 reltol=1e-3 rshunt=1e12 abstol=1e-10\n"
WRITE_SETTINGS = ((PLATEAU, "100n", 0.05), (LOOSE, "20n", None), (LOOSE, "7n", None), (LOOSE, "13n", None),
                  (LOOSE, "4n", None), (".option trtol=1 reltol=1e-4 rshunt=1e12\n", "10n", None))
# Read run: no supply ramp or program edge to pass, so the sequencer's XSPICE devices need not hold
# the truncation-error tolerance at 1. It stays on gear: with the trapezoidal rule ngspice went back in time
# after Icarus had advanced ("time reversal in Icarus Shim VPI").
READ_OPTIONS = ".option xtrtol=7 reltol=1e-3\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|failed", re.M)


class BenchError(Exception):
    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log  # what ngspice printed, where it ran


def printed(log):
    """{name: value} of every line 'name = number' that a run printed."""
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", log)}


def measured(log, names):
    """{name: value} of the lines 'name = number' that the run printed, for every name asked."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})(?:\s|$)", log):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no value for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return {name: found[name] for name in names}


def combined(targets, runs):
    """One set of figures from the write runs, runs[k] being the run of targets[k]: each target's least voltage over
    its own pulse, and every other antifuse's peak over all runs."""
    values = {f"peak{row}_{column}": max(run[f"peak{row}_{column}"] for run in runs)
              for row in range(ROWS) for column in range(COLUMNS)}
    for (row, column), run in zip(targets, runs):
        values[f"least{row}_{column}"] = run[f"least{row}_{column}"]
    return values


def judged(targets, values):
    """(cells written, write errors): each target by its least voltage over its own pulse, every other cell by its
    peak."""
    written, errors = set(), 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            aimed = (row, column) in targets
            held = values[f"{'least' if aimed else 'peak'}{row}_{column}"] >= PROGRAM_VOLTS
            if held:
                written.add((row, column))
            errors += held != aimed
    return written, errors


def wanted(target):
    """Names of a write run's figures: every antifuse's peak, the target's least, the read-back's Q levels and VDD,
    and the time from STROBE falling to the sense's release."""
    return ([f"peak{row}_{column}" for row in range(ROWS) for column in range(COLUMNS)] + ["least{}_{}".format(*target)]
            + [f"readback{bit}" for bit in range(COLUMNS)] + ["readback_vdd", "sense_release"])


def readback_errors(target, run):
    """Wrong bits of a write run's read-back: the target's column should read high and every other column low."""
    return sum(abs(run[f"readback{bit}"] / run["readback_vdd"] - (bit == target[1])) > 0.25 for bit in range(COLUMNS))


def resistances(written, ron):
    """Antifuse resistances for a run: R_ON where written, R_OFF elsewhere."""
    return "".join(f".param r_{row}_{column}={ron if (row, column) in written else RESISTANCE_OFF:g}\n"
                                          for row in range(ROWS) for column in range(COLUMNS))


def word_levels(target):
    """Address and data pin levels (0 or 1) of the write of one bit."""
    row, column = target
    return (".param " + " ".join(f"word_a{bit}={row >> bit & 1}" for bit in range(4)) + " "
            + " ".join(f"word_d{bit}={int(bit == column)}" for bit in range(COLUMNS)) + "\n")


def events(timing):
    """The write run's pin events for its timing, set after the header so that they win."""
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in write_events(timing).items()) + "\n"


def analysis(target, step, pause=None, ron=50e3, timing=TIMING):
    """A write run's control block: the transient from the operating point, paused when the target's antifuse
    ruptures to ron; every antifuse's peak oxide voltage, the target's least from 0.5 us after STROBE rose until
    it ruptured, the read-back's Q levels, and the time from STROBE falling to SAEN reaching the array. With a
    pause, the run also stops that long after STROBE falls and resumes at once."""
    _, rise, fall, end = write_window(timing)
    rupture = rise + RUPTURE_AFTER
    row, column = target
    run = [f"stop when time = {rupture:g}u"]
    if pause is not None:
        run.append(f"stop when time = {fall + pause:g}u")
    run += [f"tran 1n {end:g}u 0 {step}", f"alter @r.xdut.xarray.xaf{row}_{column}.roxide[resistance] = {ron:g}", "resume"]
    if pause is not None:
        run.append("resume")
    lines = [".control", *run]
    for each_row in range(ROWS):
        for each_column in range(COLUMNS):
            lines += [f"let oxide{each_row}_{each_column} = abs(v(xdut.xarray.wp{each_row}) - v(xdut.xarray.ch{each_row}_{each_column}))",
                      f"meas tran peak{each_row}_{each_column} max oxide{each_row}_{each_column}"]
    lines.append(f"meas tran least{row}_{column} min oxide{row}_{column} from={rise + 0.5:g}u to={rupture:g}u")
    taken = readback_window(timing)[2]
    lines += [f"meas tran readback{bit} find v(q{bit}) at={taken:g}u" for bit in range(COLUMNS)]
    lines += [f"meas tran readback_vdd find v(vdd) at={taken:g}u", "let half = v(vdd)[0] / 2",
              "meas tran sense_release trig v(strobe) val=$&half fall=1 targ v(xdut.saen_on) val=$&half rise=1"]
    return "\n".join(lines + [".endc", ""])


def write_bit(index, target, folder, netlist, header, minutes, ron=50e3, timing=TIMING):
    """Log of the write run of one bit, run again with the next settings after each stop on the time step."""
    body = ROOT / "benches" / "main_write.inc"
    for attempt, (options, step, pause) in enumerate(WRITE_SETTINGS):
        write = deck(f"Finbrak main bench, write of bit {target}", body, folder, netlist, header,
                     extra=word_levels(target), after=events(timing) + options + analysis(target, step, pause, ron, timing),
                     name=f"main_write{index}")
        try:
            return simulate(write, minutes)
        except BenchError as error:
            # ngspice can stop with too small a time step where a slow ramp crosses a logic threshold, and a run
            # on another time grid passes the same edge. Any other failure ends the bench.
            if "Timestep too small" not in error.log or attempt + 1 == len(WRITE_SETTINGS):
                raise
            log = write.with_suffix(".log")
            log.rename(log.with_suffix(f".stop{attempt}.log"))
            options, step, _ = WRITE_SETTINGS[attempt + 1]
            print(f"main: the write of bit {target} stopped on its time step; running it again with "
                  f"{options.replace('.option ', '').strip()} and a {step} largest step")


def write_all(targets, folder, netlist, header, minutes, workers, ron=50e3, timing=TIMING):
    """Figures of every target's write run, the runs side by side."""
    def one(index):
        return measured(write_bit(index, targets[index], folder, netlist, header, minutes, ron, timing), wanted(targets[index]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(targets))))


def header_numbers(header, names):
    """{name: value} of the header's .param lines for the names asked that it sets; a value that is not a number
    fails."""
    found = {}
    for name, value in re.findall(r"(?mi)^\.param\s+(\w+)\s*=\s*(\S+)", Path(header).read_text()):
        name = name.lower()
        if name in names:
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"the header's {name} is not a number: {value}") from None
    return found


def header_settings(header):
    """The write timing, with any of its names that the header sets (.param NAME=VALUE) in place of the defaults,
    and whether the header asks for the write runs alone (.param readback_only=1)."""
    found = header_numbers(header, (*TIMING, "readback_only"))
    readback_only = found.pop("readback_only", 0) != 0
    return {**TIMING, **found}, readback_only


def local_copy(path, folder):
    """A copy of a bench file in the run folder, with its includes made absolute and the sequencer linked here."""
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = path.read_text()
    text = text.replace(".include sg13g2_stdcell.spice", f'.include "{kit_cells}"')
    text = text.replace("$ROOT/build/rtl/finbrak_seq.vvp", "./finbrak_seq.vvp")
    for name in ("cells.inc", "pattern.inc", "array_read.inc"):
        text = text.replace(f".include {name}", f'.include "{ROOT / "benches" / name}"')
    if ".include sequencer.inc" in text:
        text = text.replace(".include sequencer.inc", f'.include "{local_copy(ROOT / "benches" / "sequencer.inc", folder)}"')
    # written under a name of its own and then renamed, since runs side by side copy the same file
    part = folder / f"{path.name}.{threading.get_ident()}"
    part.write_text(text)
    os.replace(part, folder / path.name)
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
    parser.add_argument("--workers", type=int, default=min(len(TARGETS), len(os.sched_getaffinity(0))),
                        help="write runs side by side")
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    except KeyError as missing:
        print(f"main: error: {missing} is not set; run this bench under signoff", file=sys.stderr)
        return 2
    try:
        timing, readback_only = header_settings(header)
        runs = write_all(TARGETS, folder, netlist, header, options.minutes, options.workers, options.ron, timing)
        values = combined(TARGETS, runs)
        written, write_errors = judged(TARGETS, values)
        wrong_back = sum(readback_errors(target, run) for target, run in zip(TARGETS, runs))
        release = max(run["sense_release"] for run in runs)
        selected = [values["least{}_{}".format(*target)] for target in TARGETS]
        others = [values[f"peak{row}_{column}"] for row in range(ROWS) for column in range(COLUMNS)
                  if (row, column) not in TARGETS]
        if readback_only:
            print("main: the header asks for the write runs alone (readback_only), so the sequencer's read is not run "
                  "and errors counts the writes and their read-backs only")
            result = None
        else:
            vvp = folder / "finbrak_seq.vvp"
            vvp.unlink(missing_ok=True)
            vvp.symlink_to(ROOT / "build" / "rtl" / "finbrak_seq.vvp")
            read = deck("Finbrak main bench, read run", ROOT / "benches" / "main_read.inc", folder, netlist, header,
                        extra=resistances(written, options.ron), after=READ_OPTIONS)
            result = measured(simulate(read, options.minutes), ["bit_errors", "done_level", "vdd_end"])
    except BenchError as error:
        print(f"main: error: {error}", file=sys.stderr)
        return 2
    print(f"main: {len(written)} cells written: {sorted(written)}")
    print(f"selected_least_v = {min(selected):.4f}")
    print(f"unselected_peak_v = {max(others):.4f}")
    print(f"write_errors = {write_errors}")
    print(f"readback_errors = {wrong_back}")
    print(f"sense_release_ns = {release * 1e9:.1f}")
    errors = write_errors + wrong_back
    if result is not None:
        read_errors = result["bit_errors"]
        done_missing = int(result["done_level"] < 0.5 * result["vdd_end"])
        print(f"read_errors = {read_errors:g}")
        print(f"done_missing = {done_missing}")
        errors += read_errors + done_missing
    print(f"errors = {errors:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
