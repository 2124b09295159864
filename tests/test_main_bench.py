import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import main_bench  # noqa: E402


def clean_pulse(row, column):
    """The target held 3.1 V over the pulse, every other antifuse peaked at 2.4 V and held 1 V."""
    values = {name: (2.4 if name.startswith("peak") else 1.0) for name in main_bench.wanted()}
    values[f"least{row}_{column}"] = 3.1
    return values


def test_clean_pulse_writes_its_target_only():
    assert main_bench.judged((3, 6), clean_pulse(3, 6), set()) == ({(3, 6)}, 0)


def test_target_below_program_voltage_is_a_write_error():
    values = clean_pulse(3, 6)
    values["least3_6"] = 2.94
    assert main_bench.judged((3, 6), values, set()) == (set(), 1)


def test_disturbed_cell_is_a_write_error_and_counts_as_written():
    values = clean_pulse(4, 1)
    values["peak12_5"] = 2.96
    assert main_bench.judged((4, 1), values, set()) == ({(4, 1), (12, 5)}, 1)


def test_cell_written_by_an_earlier_run_is_not_judged_again():
    """Row 2's written cell sits at R_ON and sees the row's gate line; that is no disturbance."""
    values = clean_pulse(5, 2)
    values["peak2_2"] = 3.3
    assert main_bench.judged((5, 2), values, {(2, 2)}) == ({(5, 2)}, 0)


def test_peak_of_a_target_does_not_count_as_written():
    """A target is judged by its least voltage over the pulse, not by a momentary peak."""
    values = clean_pulse(6, 0)
    values["least6_0"] = 1.2
    values["peak6_0"] = 3.5
    assert main_bench.judged((6, 0), values, set()) == (set(), 1)


def test_word_levels_set_the_address_and_one_data_bit():
    line = main_bench.word_levels((6, 3))
    assert "word_a0=0 word_a1=1 word_a2=1 word_a3=0" in line
    assert "word_d3=1" in line and line.count("=1") == 3


def test_targets_drive_every_address_pin_both_ways_and_each_its_own_column():
    rows = [row for row, _ in main_bench.TARGETS]
    assert all({row >> bit & 1 for row in rows} == {0, 1} for bit in range(4))
    assert len({column for _, column in main_bench.TARGETS}) == len(main_bench.TARGETS)


def test_resistances_put_r_on_only_where_written():
    text = main_bench.resistances({(0, 0), (7, 7)}, 50e3)
    assert ".param r_0_0=50000\n" in text and ".param r_7_7=50000\n" in text
    assert ".param r_7_6=1e+09\n" in text and text.count("=50000") == 2


def test_measured_reads_values_and_fails_on_a_missing_one():
    log = "peak0_0 = 2.500000e+00 at= 1e-06\nleast0_0           =  3.1e+00 from= 1 to= 2\n"
    assert main_bench.measured(log, ["peak0_0", "least0_0"]) == {"peak0_0": 2.5, "least0_0": 3.1}
    with pytest.raises(main_bench.BenchError, match="peak0_1"):
        main_bench.measured(log, ["peak0_0", "peak0_1"])


def test_garbled_value_is_missing():
    with pytest.raises(main_bench.BenchError, match="least0_0"):
        main_bench.measured("least0_0 = 3.1.2e+00x\n", ["least0_0"])


def test_outside_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "main_bench.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def fake_runs(monkeypatch, logs):
    """simulate() replaced by runs that print the given logs in turn; a log with 'Timestep' fails its run."""
    calls = []

    def simulate(path, minutes):
        log = logs[len(calls)]
        calls.append(path.read_text())
        path.with_suffix(".log").write_text(log)
        if "Timestep" in log or log == "timeout":
            raise main_bench.BenchError(f"{path.name} failed", "" if log == "timeout" else log)
        return log

    monkeypatch.setattr(main_bench, "simulate", simulate)
    return calls


def test_write_stopped_on_its_time_step_runs_again_from_zero(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["Timestep too small; trouble with node vdd", "written"])
    log = main_bench.write_bit(1, (10, 5), {(5, 2)}, 50e3, tmp_path, "net.spice", "head.spice", 1)
    assert log == "written" and len(calls) == 2
    assert ".param power_up=0" in calls[0] and ".param power_up=1" in calls[1]
    assert (tmp_path / "main_write1.stop0.log").is_file()


def test_write_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["timeout", "written"])
    with pytest.raises(main_bench.BenchError):
        main_bench.write_bit(1, (10, 5), set(), 50e3, tmp_path, "net.spice", "head.spice", 1)
    assert len(calls) == 1
