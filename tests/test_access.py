import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import access  # noqa: E402

TIME = np.linspace(0, 200e-9, 20001)


def ramp(at, low, high, edge=0.2e-9):
    return np.interp(TIME, [0, at, at + edge, 1], [low, low, high, high])


def two_words(q0_settle=8e-9, q1_settle=12e-9):
    """Word lines rise at 20 ns and 120 ns. q0 falls to 0 after a precharge; q1 dips and comes back."""
    nodes = {"vdd": np.full_like(TIME, 1.2), "xdut.wl0": ramp(20e-9, 0, 1.2) - ramp(80e-9, 0, 1.2),
             "xdut.wl1": ramp(120e-9, 0, 1.2) - ramp(180e-9, 0, 1.2)}
    nodes["q0"] = 1.2 - ramp(20e-9 + q0_settle, 0, 1.2) + ramp(100e-9, 0, 1.2) - ramp(120e-9 + q0_settle, 0, 1.2)
    dip = ramp(21e-9, 0, 1.2) - ramp(20e-9 + q1_settle, 0, 1.2)
    nodes["q1"] = 1.2 - dip - (ramp(121e-9, 0, 1.2) - ramp(120e-9 + q1_settle, 0, 1.2))
    return nodes


def measure(nodes):
    return access.access(TIME, nodes, ["xdut.wl0", "xdut.wl1"], ["q0", "q1"], 40e-9, "vdd")


def test_known_access_time():
    worst = max(measure(two_words()))
    assert worst[0] == pytest.approx(12.0e-9, abs=0.02e-9)  # both edges are taken halfway up their 0.2 ns ramps


@pytest.mark.parametrize("settles", [(6e-9, 14e-9), (14e-9, 6e-9)])
def test_slowest_output_in_both_orders(settles):
    worst = max(measure(two_words(*settles)))
    assert worst[0] == pytest.approx(14.0e-9, abs=0.02e-9)


def test_time_counts_from_the_rising_word_line():
    """Taking the falling edge would give a negative or a much larger time."""
    results = measure(two_words())
    assert [round(edge * 1e9) for _, _, edge, _ in results] == [20, 120]
    assert all(0 < value < 20e-9 for value, *_ in results)


def test_output_that_never_moves_is_valid_at_once():
    nodes = two_words()
    nodes["q0"] = np.full_like(TIME, 1.2)
    nodes["q1"] = np.full_like(TIME, 1.2)
    assert max(measure(nodes))[0] == 0


def run_cli(tmp_path, nodes, *extra):
    names = list(nodes)
    lines = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(TIME)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    table = np.column_stack([TIME] + [nodes[name] for name in names])
    (tmp_path / "read.raw").write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return subprocess.run([sys.executable, str(ROOT / "tools" / "access.py"), "--raw", str(tmp_path / "read.raw"),
                           "--word-lines", "xdut.wl0", "xdut.wl1", "--outputs", "q0", "q1", *extra],
                          capture_output=True, text=True)


def test_command_prints_nanoseconds(tmp_path):
    done = run_cli(tmp_path, two_words())
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("access_ns = ")[1].split()[0])
    assert value == pytest.approx(12.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "access.py"), "--raw", str(tmp_path / "none.raw"),
                           "--word-lines", "wl0", "--outputs", "q0"], capture_output=True, text=True)
    assert done.returncode != 0 and "not found" in done.stderr


def test_missing_output_fails(tmp_path):
    nodes = two_words()
    del nodes["q1"]
    done = run_cli(tmp_path, nodes)
    assert done.returncode != 0 and "q1" in done.stderr


def test_garbled_header_fails(tmp_path):
    run_cli(tmp_path, two_words())
    data = (tmp_path / "read.raw").read_bytes().replace(b"Variables:\n", b"Varbles\n", 1)
    (tmp_path / "read.raw").write_bytes(data)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "access.py"), "--raw", str(tmp_path / "read.raw"),
                           "--word-lines", "xdut.wl0", "--outputs", "q0"], capture_output=True, text=True)
    assert done.returncode != 0 and "not understood" in done.stderr


def test_run_too_short_for_the_latch_fails(tmp_path):
    done = run_cli(tmp_path, two_words(), "--latch", "90e-9")
    assert done.returncode != 0 and "ends before the latch" in done.stderr
