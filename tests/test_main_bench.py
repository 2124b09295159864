import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import main_bench  # noqa: E402


def clean_run(targets):
    """Every target held 3.1 V over its pulse, and every antifuse peaked at 2.4 V (the targets at 3.3 V)."""
    values = {f"peak{row}_{column}": 2.4 for row in range(16) for column in range(8)}
    for row, column in targets:
        values[f"least{row}_{column}"] = 3.1
        values[f"peak{row}_{column}"] = 3.3
    return values


def test_clean_run_writes_its_targets_only():
    targets = ((3, 6), (9, 1))
    assert main_bench.judged(targets, clean_run(targets)) == ({(3, 6), (9, 1)}, 0)


def test_target_below_program_voltage_is_a_write_error():
    targets = ((3, 6), (9, 1))
    values = clean_run(targets)
    values["least9_1"] = 2.94
    assert main_bench.judged(targets, values) == ({(3, 6)}, 1)


def test_disturbed_cell_is_a_write_error_and_counts_as_written():
    targets = ((4, 1),)
    values = clean_run(targets)
    values["peak12_5"] = 2.96
    assert main_bench.judged(targets, values) == ({(4, 1), (12, 5)}, 1)


def test_peak_of_a_target_does_not_count_as_written():
    """A target is judged by its least voltage over its pulse, not by a momentary peak."""
    targets = ((6, 0),)
    values = clean_run(targets)
    values["least6_0"] = 1.2
    values["peak6_0"] = 3.5
    assert main_bench.judged(targets, values) == (set(), 1)


def one_run(target, least, peaks):
    values = {f"peak{row}_{column}": 1.0 for row in range(16) for column in range(8)}
    values.update(peaks)
    values["least{}_{}".format(*target)] = least
    return values


def test_combined_takes_each_peak_from_any_run_in_either_order():
    first = one_run((0, 0), 3.2, {"peak9_4": 2.96})
    second = one_run((1, 1), 3.1, {"peak9_4": 2.5})
    for runs, targets in (([first, second], ((0, 0), (1, 1))), ([second, first], ((1, 1), (0, 0)))):
        values = main_bench.combined(targets, runs)
        assert values["peak9_4"] == 2.96 and values["peak3_3"] == 1.0


def test_combined_takes_each_least_from_its_own_run_only():
    """Word 1's run has target 0's antifuse near 0 V; target 0 keeps the 3.2 V of its own pulse."""
    first = one_run((0, 0), 3.2, {})
    second = one_run((1, 1), 2.9, {})
    values = main_bench.combined(((0, 0), (1, 1)), [first, second])
    assert values["least0_0"] == 3.2 and values["least1_1"] == 2.9
    assert main_bench.judged(((0, 0), (1, 1)), values) == ({(0, 0)}, 1)


def test_word_levels_set_the_address_and_one_data_bit():
    line = main_bench.word_levels((6, 3))
    assert "word_a0=0 word_a1=1 word_a2=1 word_a3=0" in line
    assert "word_d3=1" in line and line.count("=1") == 3


def test_targets_are_word_r_bit_r_each_on_its_own_row_and_column():
    assert main_bench.TARGETS == tuple((word, word) for word in range(8))
    assert len({row for row, _ in main_bench.TARGETS}) == len({column for _, column in main_bench.TARGETS}) == 8


def test_analysis_judges_the_target_over_its_pulse_until_it_ruptures():
    """STROBE is high from 0.9 to 2.4 us and the target ruptures to R_ON at 1.9 us, so its least runs from 1.4 to
    1.9 us; the run ends at 3.2 us, after the read-back."""
    text = main_bench.analysis((6, 3), "20n", ron=40e3)
    assert (".control\nstop when time = 1.9u\ntran 1n 3.2u 0 20n\n"
            "alter @r.xdut.xarray.xaf6_3.roxide[resistance] = 40000\nresume\nlet oxide0_0") in text
    assert "meas tran least6_3 min oxide6_3 from=1.4u to=1.9u" in text
    assert text.count("meas tran peak") == 128 and text.count("meas tran least") == 1


def test_analysis_reads_back_at_the_datasheet_minimum_times():
    """STROBE falls at 2.4 us; PRE_N falls 0.7 us later for 20 ns and WLEN is high from 3.12 to 3.16 us, so Q is
    taken at 3.159 us. The sense's release is timed from STROBE's fall to SAEN_ON's rise."""
    assert main_bench.readback_window() == pytest.approx((3.1, 3.12, 3.159, 3.16))
    text = main_bench.analysis((6, 3), "20n")
    assert "meas tran readback0 find v(q0) at=3.159u" in text and "meas tran readback7 find v(q7) at=3.159u" in text
    assert "meas tran readback_vdd find v(vdd) at=3.159u" in text
    assert "trig v(strobe) val=$&half fall=1 targ v(xdut.saen_on) val=$&half rise=1" in text


def test_analysis_pauses_after_strobe_falls():
    """A pause of 0.05 us also stops the run at 2.45 us, 50 ns after STROBE falls at 2.4 us, after the rupture's
    stop, and each stop resumes at once."""
    text = main_bench.analysis((6, 3), "100n", 0.05)
    assert (".control\nstop when time = 1.9u\nstop when time = 2.45u\ntran 1n 3.2u 0 100n\n"
            "alter @r.xdut.xarray.xaf6_3.roxide[resistance] = 50000\nresume\nresume\n") in text


def test_readback_errors_count_each_wrong_bit():
    """Word 6 written at bit 3: bit 3 must read high and the others low, each within a quarter of VDD."""
    run = {f"readback{bit}": 0.0 for bit in range(8)} | {"readback3": 1.2, "readback_vdd": 1.2}
    assert main_bench.readback_errors((6, 3), run) == 0
    assert main_bench.readback_errors((6, 4), run) == 2
    assert main_bench.readback_errors((6, 3), run | {"readback3": 0.95, "readback0": 0.25}) == 0
    assert main_bench.readback_errors((6, 3), run | {"readback3": 0.95, "readback0": 0.35}) == 1
    assert main_bench.readback_errors((6, 3), run | {"readback3": 0.85}) == 1
    assert main_bench.readback_errors((6, 3), {f"readback{bit}": 1.2 for bit in range(8)} | {"readback_vdd": 1.2}) == 7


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


def test_write_stopped_on_its_time_step_runs_again_on_the_next_settings(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["Timestep too small; trouble with node vdd", "written"])
    log = main_bench.write_bit(1, (1, 1), tmp_path, "net.spice", "head.spice", 1)
    assert log == "written" and len(calls) == 2
    first, second = main_bench.WRITE_SETTINGS[:2]
    assert first[2] == 0.05 and second[2] is None
    assert first[0] + ".control\nstop when time = 1.9u\nstop when time = 2.45u\ntran 1n 3.2u 0 " + first[1] + "\n" in calls[0]
    assert second[0] + ".control\nstop when time = 1.9u\ntran 1n 3.2u 0 " + second[1] + "\n" in calls[1]
    assert (tmp_path / "main_write1.stop0.log").is_file()


def test_write_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["timeout", "written"])
    with pytest.raises(main_bench.BenchError):
        main_bench.write_bit(1, (1, 1), tmp_path, "net.spice", "head.spice", 1)
    assert len(calls) == 1


def test_write_that_stops_at_every_setting_fails(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["Timestep too small"] * len(main_bench.WRITE_SETTINGS))
    with pytest.raises(main_bench.BenchError):
        main_bench.write_bit(1, (1, 1), tmp_path, "net.spice", "head.spice", 1)
    assert len(calls) == len(main_bench.WRITE_SETTINGS)


def test_header_timing_replaces_the_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param strobe_us=11.0\n.param pgm_after=0.5\n.param recovery=0.82\n")
    timing, readback_only = main_bench.header_settings(header)
    assert timing == {"strobe_us": 11.0, "pgm_after": 0.5, "recovery": 0.82, "saen_early": 0} and not readback_only
    events = main_bench.write_events(timing)
    assert events["strobe_fall"] == pytest.approx(11.9)
    assert events["pgm_off"] == pytest.approx(12.4) and events["saen_on"] == pytest.approx(12.4)
    assert events["precharge_on"] == pytest.approx(12.72) and events["word_off"] == pytest.approx(12.78)
    assert main_bench.readback_window(timing)[2] == pytest.approx(12.779)


def test_header_without_timing_keeps_the_datasheet_minimum(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param vpp=3.3\n")
    assert main_bench.header_settings(header) == (main_bench.TIMING, False)


def test_sense_on_through_the_pulse_and_write_runs_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param saen_early=1\n.param readback_only=1\n")
    timing, readback_only = main_bench.header_settings(header)
    assert readback_only and main_bench.write_events(timing)["saen_on"] == pytest.approx(0.1)


def test_garbled_header_timing_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param strobe_us=1l\n")
    with pytest.raises(main_bench.BenchError, match="strobe_us"):
        main_bench.header_settings(header)
