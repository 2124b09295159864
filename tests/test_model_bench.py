import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from main_bench import BenchError  # noqa: E402

HEADER = """* slow
.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4 klu
.temp -40
.param vdd=1.08
.param vpp=3.0
"""


def test_corner_reads_supplies_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    assert model_bench.corner(header) == {"vdd": 1.08, "vpp": 3.0, "temp": -40.0}


def test_corner_without_vpp_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".param vpp=3.0\n", ""))
    with pytest.raises(BenchError, match="vpp"):
        model_bench.corner(header)


def test_corner_with_garbled_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("vdd=1.08", "vdd=1.o8"))
    with pytest.raises(BenchError, match="vdd"):
        model_bench.corner(header)


def test_printed_takes_name_value_lines_only():
    log = "transistor_cell_ua = 10.0807\nNote: x = y\nlevel = -1.1e-05 at= 3e-07\n  trip = 3.687493e-06\n"
    assert model_bench.printed(log) == {"transistor_cell_ua": 10.0807, "level": -1.1e-05, "trip": 3.687493e-06}


def test_error_is_relative_to_the_transistors():
    assert model_bench.error_pct(4.4, 4.0) == pytest.approx(10.0)
    assert model_bench.error_pct(3.6, 4.0) == pytest.approx(10.0)
    # a model twice as slow is 100% off, not 50%
    assert model_bench.error_pct(8.0, 4.0) == pytest.approx(100.0)


def test_error_against_no_access_time_fails():
    with pytest.raises(BenchError):
        model_bench.error_pct(4.0, 0.0)
