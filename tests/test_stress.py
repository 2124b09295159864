import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stress  # noqa: E402

NETLIST = """* stress test netlist
.subckt cell bl wl wp ch vgbm vss
xaf ch wp ch vss sg13_lv_nmos w=0.5u l=0.5u
xbm ch vgbm mid vss sg13_hv_nmos w=1u l=0.45u
xat mid wl bl vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt column bl wl0 wl1 wp0 wp1 ch0 ch1 vgbm vss
xcell0 bl wl0 wp0 ch0 vgbm vss cell
xcell1 bl wl1 wp1 ch1 vgbm vss cell
.ends
.subckt macro wp0 wp1 vgbm strobe wlen pgm vdd vss
xcol0 bl0 wl0 wl1 wp0 wp1 ch0_0 ch1_0 vgbm vss column
xcol1 bl1 wl0 wl1 wp0 wp1 ch0_1 ch1_1 vgbm vss column
xinv out strobe vdd vss sg13_lv_pmos w=1u l=0.13u
.ends
xdut wp0 wp1 vgbm strobe wlen pgm vdd 0 macro
.end
"""

# time grid: 0 to 14 us, 1 ns steps around the edges and spikes
TIME = np.unique(np.concatenate([np.linspace(0, 14e-6, 2801), np.arange(1.9e-6, 2.1e-6, 1e-10),
                                 np.arange(5e-6, 5.002e-6, 1e-10), np.arange(12.9e-6, 13.1e-6, 1e-10),
                                 np.arange(13.55e-6, 13.75e-6, 1e-10)]))
STROBE_RISE = 2e-6


def step(at, low, high, rise=2e-9):
    return np.interp(TIME, [0, at, at + rise, 1], [low, low, high, high])


def base_nodes():
    """A run where the selected cell (row 0, column 1) sees WP - CH = 3.0 V over the pulse."""
    zero = np.zeros_like(TIME)
    nodes = {
        "wp0": step(STROBE_RISE, 1.2, 3.3), "wp1": zero.copy(), "vgbm": np.full_like(TIME, 1.9),
        "strobe": step(STROBE_RISE, 0, 1.2) - step(STROBE_RISE + 11e-6, 0, 1.2),
        "wlen": step(1e-6, 0, 1.2) - step(13.5e-6, 0, 1.2), "pgm": step(0.5e-6, 0, 1.2) - step(13.8e-6, 0, 1.2),
        "vdd": np.full_like(TIME, 1.2), "xdut.out": np.full_like(TIME, 1.2),
        "xdut.wl0": step(1e-6, 0, 1.2) - step(13.5e-6, 0, 1.2), "xdut.wl1": zero.copy(),
        "xdut.bl0": np.full_like(TIME, 1.2), "xdut.bl1": zero.copy(),
        "xdut.ch0_0": step(STROBE_RISE, 0.8, 2.3), "xdut.ch0_1": np.full_like(TIME, 0.3),
        "xdut.ch1_0": zero.copy(), "xdut.ch1_1": zero.copy(),
    }
    for column in (0, 1):
        for row in (0, 1):
            nodes[f"xdut.xcol{column}.xcell{row}.mid"] = np.full_like(TIME, 0.5)
    return nodes


def write_raw(path, nodes, ascii=False, names=None):
    names = names or list(nodes)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(TIME)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    table = np.column_stack([TIME] + [nodes[name] for name in names])
    if ascii:
        body = "".join(f"{point}\t" + "\n\t".join(f"{value:.9e}" for value in row) + "\n" for point, row in enumerate(table))
        path.write_text("\n".join(lines) + "\nValues:\n" + body)
    else:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def run(tmp_path, nodes, row=0, column=1, ascii=False, netlist=NETLIST):
    (tmp_path / "deck.sp").write_text(netlist)
    write_raw(tmp_path / "run.raw", nodes, ascii)
    macro, bench = stress.split(stress.flatten(stress.read_subcircuits([tmp_path / "deck.sp"])), "xdut")
    time, read = stress.read_raw(tmp_path / "run.raw")
    return {name: value for name, value, _ in stress.measure(macro, time, read, row, column, "strobe", "wlen", "pgm", bench)}


def test_selected_antifuse_sees_gate_line_less_channel(tmp_path):
    figures = run(tmp_path, base_nodes())
    assert figures["selected_min_v"] == pytest.approx(3.0, abs=1e-6)


def test_ascii_raw_gives_the_same_figures(tmp_path):
    assert run(tmp_path, base_nodes(), ascii=True) == pytest.approx(run(tmp_path, base_nodes()))


def test_unselected_antifuse_on_row(tmp_path):
    figures = run(tmp_path, base_nodes())
    assert figures["row_unselected_max_v"] == pytest.approx(3.3 - 2.3, abs=1e-6)


def test_sign_of_oxide_voltage(tmp_path):
    """A channel above its gate stresses the oxide as much as the reverse."""
    nodes = base_nodes()
    nodes["xdut.ch0_0"] = np.full_like(TIME, 2.9)
    nodes["wp0"] = np.full_like(TIME, 0.1)
    nodes["xdut.ch0_1"] = step(STROBE_RISE, 0, 0.0)
    figures = run(tmp_path, nodes)
    assert figures["row_unselected_max_v"] == pytest.approx(2.8, abs=1e-3)


def test_accumulation_counts_gate_to_body(tmp_path):
    nodes = base_nodes()
    nodes["vgbm"] = np.full_like(TIME, -0.6)
    for column in (0, 1):
        for row in (0, 1):
            nodes[f"xdut.xcol{column}.xcell{row}.mid"] = np.full_like(TIME, -0.5)
    nodes["xdut.ch0_0"] = np.full_like(TIME, -0.5)
    nodes["xdut.ch1_0"] = np.full_like(TIME, -0.5)
    nodes["xdut.ch1_1"] = np.full_like(TIME, -0.5)
    nodes["xdut.ch0_1"] = np.full_like(TIME, -0.5)
    figures = run(tmp_path, nodes)
    # BM: gate -0.6, source and drain -0.5, body 0: |Vgb| = 0.6 in accumulation
    assert figures["thick_max_v"] == pytest.approx(0.6, abs=1e-3)


def test_window_starts_half_a_microsecond_after_strobe(tmp_path):
    """A dip of the selected cell before the window is not counted, one inside is."""
    nodes = base_nodes()
    dip = np.where((TIME > STROBE_RISE + 0.2e-6) & (TIME < STROBE_RISE + 0.3e-6), 1.0, 0.0)
    nodes["xdut.ch0_1"] = nodes["xdut.ch0_1"] + dip
    assert run(tmp_path, nodes)["selected_min_v"] == pytest.approx(3.0, abs=1e-6)
    nodes["xdut.ch0_1"] = base_nodes()["xdut.ch0_1"] + np.where((TIME > 5e-6) & (TIME < 5.001e-6), 1.0, 0.0)
    assert run(tmp_path, nodes)["selected_min_v"] == pytest.approx(2.0, abs=1e-3)


def test_window_follows_the_rising_edge_of_strobe(tmp_path):
    """A stress after the pulse and its ramp is only a whole-sequence figure."""
    nodes = base_nodes()
    late = np.where((TIME > 13.6e-6) & (TIME < 13.7e-6), -2.0, 0.0)
    nodes["xdut.ch0_0"] = nodes["xdut.ch0_0"] + late
    figures = run(tmp_path, nodes)
    assert figures["row_unselected_max_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["sequence_row_unselected_max_v"] > 2.0


@pytest.mark.parametrize("order", [(2.0, 2.4), (2.4, 2.0)])
def test_worst_thin_oxide_in_both_orders(tmp_path, order):
    nodes = base_nodes()
    nodes["xdut.xcol0.xcell1.mid"] = np.full_like(TIME, order[0])  # AT of column 0, row 1: WL at 0
    nodes["xdut.xcol1.xcell1.mid"] = np.full_like(TIME, order[1])
    assert run(tmp_path, nodes)["thin_max_v"] == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("order", [(2.1, 2.5), (2.5, 2.1)])
def test_worst_unselected_antifuse_in_both_orders(tmp_path, order):
    netlist = NETLIST.replace("xcol1 bl1", "xcol2 bl2 wl0 wl1 wp0 wp1 ch0_2 ch1_2 vgbm vss column\nxcol1 bl1")
    nodes = base_nodes()
    nodes["xdut.bl2"] = np.zeros_like(TIME)
    nodes["xdut.ch1_2"] = np.zeros_like(TIME)
    for row in (0, 1):
        nodes[f"xdut.xcol2.xcell{row}.mid"] = np.full_like(TIME, 0.5)
    nodes["xdut.ch0_0"] = 3.3 - order[0] + 0 * TIME
    nodes["xdut.ch0_2"] = 3.3 - order[1] + 0 * TIME
    nodes["wp0"] = np.full_like(TIME, 3.3)
    figures = run(tmp_path, nodes, netlist=netlist)
    assert figures["row_unselected_max_v"] == pytest.approx(2.5, abs=1e-6)


def test_ramp_down_after_strobe_counts_for_the_pulse(tmp_path):
    nodes = base_nodes()
    nodes["xdut.ch0_0"] = nodes["xdut.ch0_0"] - np.where((TIME > 13.2e-6) & (TIME < 13.3e-6), 2.0, 0.0)
    assert run(tmp_path, nodes)["row_unselected_max_v"] == pytest.approx(3.0, abs=1e-6)


def test_short_strobe_fails(tmp_path):
    nodes = base_nodes()
    nodes["strobe"] = step(STROBE_RISE, 0, 1.2) - step(STROBE_RISE + 9e-6, 0, 1.2)
    with pytest.raises(stress.StressError, match="before the 10 us window closes"):
        run(tmp_path, nodes)


def test_held_level_ignores_a_short_spike(tmp_path):
    nodes = base_nodes()
    spike = np.where((TIME > 13.65e-6) & (TIME < 13.6505e-6), 2.5, 0.0)  # 0.5 ns, after the pulse
    nodes["xdut.xcol0.xcell1.mid"] = nodes["xdut.xcol0.xcell1.mid"] + spike
    figures = run(tmp_path, nodes)
    assert figures["sequence_thin_max_v"] == pytest.approx(3.0, abs=0.01)
    assert figures["sequence_thin_held_v"] == pytest.approx(1.2, abs=0.01)


def test_held_level_keeps_a_long_plateau():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where((time > 4e-9) & (time < 5.5e-9), 2.0, 1.0)
    assert stress.held(time, values) == pytest.approx(2.0, abs=0.02)
    assert stress.held(time, np.where((time > 4e-9) & (time < 4.6e-9), 2.0, 1.0)) < 1.1


def cli(tmp_path, *extra):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "stress.py"), "--raw", str(tmp_path / "run.raw"),
                           "--netlist", str(tmp_path / "deck.sp"), "--row", "0", "--column", "1", *extra],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST)
    write_raw(tmp_path / "run.raw", base_nodes())
    done = cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "selected_min_v = 3" in done.stdout
    assert "program" not in done.stderr


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST)
    done = cli(tmp_path)
    assert done.returncode != 0 and "not found" in done.stderr


def test_missing_netlist_fails(tmp_path):
    write_raw(tmp_path / "run.raw", base_nodes())
    done = cli(tmp_path)
    assert done.returncode != 0 and "not found" in done.stderr


def test_missing_node_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST)
    nodes = base_nodes()
    write_raw(tmp_path / "run.raw", nodes, names=[name for name in nodes if name != "xdut.xcol1.xcell0.mid"])
    done = cli(tmp_path)
    assert done.returncode != 0 and "xdut.xcol1.xcell0.mid" in done.stderr


def test_garbled_header_line_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST)
    write_raw(tmp_path / "run.raw", base_nodes())
    data = (tmp_path / "run.raw").read_bytes().replace(b"No. Points:", b"No Points", 1)
    (tmp_path / "run.raw").write_bytes(data)
    done = cli(tmp_path)
    assert done.returncode != 0 and "not understood" in done.stderr


def test_garbled_value_line_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST)
    write_raw(tmp_path / "run.raw", base_nodes(), ascii=True)
    text = (tmp_path / "run.raw").read_text().split("\n")
    text[-200] = "\t1.2.3e+00"
    (tmp_path / "run.raw").write_text("\n".join(text))
    done = cli(tmp_path)
    assert done.returncode != 0 and "not understood" in done.stderr


def test_truncated_binary_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST)
    write_raw(tmp_path / "run.raw", base_nodes())
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[:-800])
    done = cli(tmp_path)
    assert done.returncode != 0 and "expected" in done.stderr


def test_undefined_subcircuit_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST.replace("xinv out strobe vdd vss sg13_lv_pmos", "xinv out strobe vdd vss mystery"))
    write_raw(tmp_path / "run.raw", base_nodes())
    done = cli(tmp_path)
    assert done.returncode != 0 and "mystery" in done.stderr


def test_wrong_selected_cell_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(NETLIST)
    write_raw(tmp_path / "run.raw", base_nodes())
    done = cli(tmp_path, "--column", "5")
    assert done.returncode != 0 and "one expected" in done.stderr


# BENCH DEVICES APART

BENCH_NETLIST = NETLIST.replace("xdut wp0", "xdriver drain gate source 0 sg13_lv_nmos w=1u l=0.13u\nxdut wp0")


def bench_nodes(gate):
    nodes = base_nodes()
    nodes.update(drain=np.zeros_like(TIME), source=np.zeros_like(TIME), gate=np.full_like(TIME, gate))
    return nodes


@pytest.mark.parametrize("order", [(1.9, 2.4), (2.4, 1.9)])
def test_bench_device_is_judged_apart_in_both_orders(tmp_path, order):
    nodes = bench_nodes(order[1])
    nodes["xdut.xcol0.xcell1.mid"] = np.full_like(TIME, order[0])  # a macro AT with WL at 0
    figures = run(tmp_path, nodes, netlist=BENCH_NETLIST)
    assert figures["thin_max_v"] == pytest.approx(order[0], abs=1e-6)
    assert figures["bench_thin_max_v"] == pytest.approx(order[1], abs=1e-6)


def test_bench_figure_is_not_printed_as_a_row(tmp_path):
    (tmp_path / "deck.sp").write_text(BENCH_NETLIST)
    write_raw(tmp_path / "run.raw", bench_nodes(2.2))
    done = cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "bench_thin_max_v =" not in done.stdout and "thin_max_v = " in done.stdout
    assert "not judged: thin_max_v 2.2 at xdriver" in done.stdout


def test_missing_macro_instance_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(BENCH_NETLIST)
    write_raw(tmp_path / "run.raw", bench_nodes(2.2))
    done = cli(tmp_path, "--macro", "xchip")
    assert done.returncode != 0 and "no MOS under the macro instance xchip" in done.stderr


# EXTRACTED COLUMN

EXTRACTED = NETLIST.replace("""xcell0 bl wl0 wp0 ch0 vgbm vss cell
xcell1 bl wl1 wp1 ch1 vgbm vss cell""", """x4 xcell1_mid wl1 bl vss sg13_lv_nmos w=1u l=0.13u
x0 ch1 wp1 ch1 vss sg13_lv_nmos w=0.5u l=0.2u
x2 ch0 vgbm xcell0_mid vss sg13_hv_nmos w=1u l=0.45u
x5 ch1 vgbm xcell1_mid vss sg13_hv_nmos w=1u l=0.45u
x3 xcell0_mid wl0 bl vss sg13_lv_nmos w=1u l=0.13u
x1 ch0 wp0 ch0 vss sg13_lv_nmos w=0.5u l=0.2u""")


def test_antifuses_of_an_extracted_column_are_found_by_their_terminals(tmp_path):
    nodes = base_nodes()
    for column in (0, 1):
        for row in (0, 1):
            nodes[f"xdut.xcol{column}.xcell{row}_mid"] = nodes.pop(f"xdut.xcol{column}.xcell{row}.mid")
    schematic = run(tmp_path, base_nodes())
    extracted = run(tmp_path, nodes, netlist=EXTRACTED)
    assert extracted["selected_min_v"] == pytest.approx(schematic["selected_min_v"], abs=1e-9)
    assert extracted["row_unselected_max_v"] == pytest.approx(schematic["row_unselected_max_v"], abs=1e-9)
    assert extracted["thin_max_v"] == pytest.approx(schematic["thin_max_v"], abs=1e-9)


def test_antifuse_on_another_row_is_not_selected(tmp_path):
    figures = run(tmp_path, base_nodes(), row=1, column=1)
    assert figures["selected_min_v"] == pytest.approx(0.0, abs=1e-6)  # row 1's gate line stays at 0
