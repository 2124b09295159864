import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import main_bench  # noqa: E402


def clean_write():
    """Targets held 3.1 V over their pulses, every other antifuse peaked at 2.4 V."""
    values = {name: 2.4 for name in main_bench.wanted()}
    for row in range(8):
        for column in range(8):
            values[f"least{row}_{column}"] = 3.1 if row == column else 1.0
    return values


def test_clean_write_has_no_errors():
    written, errors = main_bench.written_cells(clean_write())
    assert written == {(row, row) for row in range(8)} and errors == 0


def test_target_below_program_voltage_is_a_write_error():
    values = clean_write()
    values["least3_3"] = 2.94
    written, errors = main_bench.written_cells(values)
    assert (3, 3) not in written and errors == 1


def test_disturbed_cell_is_a_write_error_and_reads_as_written():
    values = clean_write()
    values["peak12_5"] = 2.96
    written, errors = main_bench.written_cells(values)
    assert (12, 5) in written and errors == 1


def test_peak_of_a_target_does_not_count_as_written():
    """A target is judged by its least voltage over the pulse, not by a momentary peak."""
    values = clean_write()
    values["least6_6"] = 1.2
    values["peak6_6"] = 3.5
    assert main_bench.written_cells(values)[1] == 1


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
