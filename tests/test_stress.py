import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun  # noqa: E402
import stress_bench  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from stress_bench import Device  # noqa: E402

CELLS = CASES / "stress_cells.spice"
STIMULUS = CASES / "stress_stimulus.sp"

# the case's devices, in the order of the netlist's walk
EXPECTED = [
    Device("xdut.xhv.xn1", "sg13_hv_nmos", "hv", ("a", "b", "c", "0")),
    Device("xdut.xhv.xp1", "sg13_hv_pmos", "hv", ("b", "0", "0", "0")),
    Device("xdut.xlv.xn1", "sg13_lv_nmos", "lv", ("xdut.xlv.mid", "a", "0", "0")),
    Device("xdut.xcap.xc2", "cap_cmim", "cmim", ("0", "xdut.inner")),
    Device("xdut.xlvp", "sg13_lv_pmos", "lv", ("b", "a", "0", "0")),
    Device("xtop", "cap_cmim", "cmim", ("b", "0")),
]


def case_devices():
    return stress_bench.flatten(spicerun.logical_lines(CELLS) + spicerun.logical_lines(STIMULUS, titled=True))


def figures(devices, chosen, times=None):
    """Every pair of every device at 0.1 V and 10 ns, except those given as {(device, pair): volts}
    and {(device, pair): seconds}."""
    values = {}
    for index, device in enumerate(devices):
        for label, _, _ in device.pairs():
            values[stress_bench.figure_name(index, label)] = chosen.get((device.name, label), 0.1)
            values[stress_bench.time_name(index, label)] = (times or {}).get((device.name, label), 10e-9)
    return values


def test_flatten_names_nodes_as_ngspice_does():
    assert case_devices() == EXPECTED


def test_pairs_cover_every_terminal_pair():
    labels = [label for label, _, _ in EXPECTED[0].pairs()]
    assert labels == ["d-g", "d-s", "d-b", "g-s", "g-b", "s-b"]
    assert EXPECTED[3].pairs() == [("plus-minus", "0", "xdut.inner")]


def test_difference_handles_ground_and_shorted_pairs():
    assert stress_bench.difference("a", "b") == "vecmax(abs(v(a)-v(b)))"
    assert stress_bench.difference("0", "xdut.n1") == "vecmax(abs(v(xdut.n1)))"
    assert stress_bench.difference("xdut.n1", "0") == "vecmax(abs(v(xdut.n1)))"
    assert stress_bench.difference("0", "0") == "0"


def test_wrong_port_count_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pair a b\nxn1 a b a sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    with pytest.raises(SpiceError, match="4 terminals"):
        stress_bench.flatten(spicerun.logical_lines(netlist) + ["xdut n1 n2 pair"])
    with pytest.raises(SpiceError, match="2 ports"):
        stress_bench.flatten(spicerun.logical_lines(netlist) + ["xdut n1 pair"])


def test_unclosed_or_nested_subcircuit_fails():
    with pytest.raises(SpiceError, match="no .ends"):
        stress_bench.flatten([".subckt a p", "xc p 0 cap_cmim w=1u l=1u"])
    with pytest.raises(SpiceError, match="inside"):
        stress_bench.flatten([".subckt a p", ".subckt b q", ".ends", ".ends"])


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n.tran 1n 10n\n")
    with pytest.raises(SpiceError, match="does not exist"):
        spicerun.logical_lines(deck, titled=True)
    with pytest.raises(SpiceError, match="does not exist"):
        spicerun.read_stimulus(deck)


def test_stimulus_includes_become_absolute_and_bench_lines_are_refused(tmp_path):
    title, body = spicerun.read_stimulus(STIMULUS)
    assert title.startswith("synthetic stress stimulus")
    assert body[0] == f'.include "{CASES / "stress_parent.spice"}"'
    assert not any(line.strip().lower() == ".end" for line in body)
    for line in (".control", ".lib models.lib mos_tt", ".temp 85", ".option seed=3"):
        deck = tmp_path / "deck.sp"
        deck.write_text(f"title\n{line}\n.tran 1n 10n\n")
        with pytest.raises(SpiceError, match="belongs to the bench"):
            spicerun.read_stimulus(deck)


def test_deck_includes_header_and_netlist_ahead_of_the_stimulus(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    deck = spicerun.write_deck(tmp_path / "run.sp", "title", ["xdut a b cell"], ["run"], header, CELLS)
    lines = deck.read_text().splitlines()
    assert lines[:4] == ["title", f'.include "{header}"', f'.include "{CELLS}"', "xdut a b cell"]
    assert lines[-5:] == [".control", "set num_threads=1", "run", ".endc", ".end"]
    with pytest.raises(SpiceError, match="does not exist"):
        spicerun.write_deck(tmp_path / "run.sp", "title", [], [], tmp_path / "absent.spice", CELLS)


def test_known_figure_set_gives_its_worst_devices():
    chosen = {("xdut.xhv.xn1", "d-s"): 3.4, ("xdut.xhv.xp1", "d-g"): 1.7, ("xdut.xlv.xn1", "g-s"): 1.5,
              ("xdut.xlvp", "d-g"): 2.5, ("xdut.xcap.xc2", "plus-minus"): 1.45, ("xtop", "plus-minus"): 1.0}
    found = stress_bench.worst(EXPECTED, figures(EXPECTED, chosen))
    assert found == {"hv": (3.4, "xdut.xhv.xn1", "d-s"), "lv": (2.5, "xdut.xlvp", "d-g"),
                     "cmim": (1.45, "xdut.xcap.xc2", "plus-minus")}


@pytest.mark.parametrize("first, second", [(3.1, 2.9), (2.9, 3.1)])
def test_worst_device_in_both_orders(first, second):
    chosen = {("xdut.xhv.xn1", "g-s"): first, ("xdut.xhv.xp1", "d-b"): second}
    volts, name, label = stress_bench.worst(EXPECTED, figures(EXPECTED, chosen))["hv"]
    assert volts == max(first, second)
    assert (name, label) == (("xdut.xhv.xn1", "g-s") if first > second else ("xdut.xhv.xp1", "d-b"))


@pytest.mark.parametrize("first, second", [(1.2, 0.6), (0.6, 1.2)])
def test_worst_pair_in_both_orders(first, second):
    chosen = {("xdut.xlvp", "d-s"): first, ("xdut.xlvp", "s-b"): second}
    assert stress_bench.largest(4, EXPECTED[4], figures(EXPECTED, chosen)) == (
        max(first, second), "d-s" if first > second else "s-b")


def test_negative_magnitude_fails():
    with pytest.raises(SpiceError, match="negative"):
        stress_bench.worst(EXPECTED, figures(EXPECTED, {("xtop", "plus-minus"): -2.0}))


def test_peak_time_is_the_earliest_time_at_the_largest_value():
    assert stress_bench.peak_time("a", "b", "m0_dg") == "vecmin(time + ((abs(v(a)-v(b))) lt m0_dg))"
    assert stress_bench.peak_time("0", "n1", "m0_dg") == "vecmin(time + ((abs(v(n1))) lt m0_dg))"
    assert stress_bench.peak_time("n1", "n1", "m0_dg") == "0"
    lines = stress_bench.control(EXPECTED[:1])
    assert "let m0_ds = vecmax(abs(v(a)-v(c)))" in lines
    assert "let t0_ds = vecmin(time + ((abs(v(a)-v(c))) lt m0_ds))" in lines
    assert "print m0_dg t0_dg m0_ds t0_ds m0_db t0_db m0_gs t0_gs m0_gb t0_gb m0_sb t0_sb >> stress_figures.txt" in lines


def test_table_gives_each_device_its_largest_pair_and_its_time():
    chosen = {("xdut.xhv.xn1", "d-s"): 3.4, ("xtop", "plus-minus"): 1.0}
    times = {("xdut.xhv.xn1", "d-s"): 9.0e-9, ("xdut.xhv.xn1", "g-s"): 2.0e-9, ("xtop", "plus-minus"): 6.5e-9}
    lines = stress_bench.table_lines(EXPECTED, figures(EXPECTED, chosen, times), 25e-9)
    assert lines[0] == "xdut.xhv.xn1 sg13_hv_nmos 3.4000 d-s 0.00900\n"
    assert lines[5] == "xtop cap_cmim 1.0000 plus-minus 0.00650\n"
    assert lines[1] == "xdut.xhv.xp1 sg13_hv_pmos 0.1000 d-g 0.01000\n"


@pytest.mark.parametrize("first, second", [(1.2, 0.6), (0.6, 1.2)])
def test_table_time_follows_the_larger_pair_in_both_orders(first, second):
    chosen = {("xdut.xlvp", "d-s"): first, ("xdut.xlvp", "s-b"): second}
    times = {("xdut.xlvp", "d-s"): 3e-9, ("xdut.xlvp", "s-b"): 7e-9}
    line = stress_bench.table_lines(EXPECTED, figures(EXPECTED, chosen, times), 25e-9)[4]
    assert line == ("xdut.xlvp sg13_lv_pmos 1.2000 d-s 0.00300\n" if first > second
                    else "xdut.xlvp sg13_lv_pmos 1.2000 s-b 0.00700\n")


@pytest.mark.parametrize("when", [-1e-9, 26e-9])
def test_peak_time_outside_the_run_fails(when):
    values = figures(EXPECTED, {("xtop", "plus-minus"): 2.0}, {("xtop", "plus-minus"): when})
    with pytest.raises(SpiceError, match="outside the run"):
        stress_bench.table_lines(EXPECTED, values, 25e-9)


def test_missing_or_garbled_peak_time_fails(tmp_path):
    names = ["stress_end"] + [name(index, label) for index, device in enumerate(EXPECTED[:1])
                              for label, _, _ in device.pairs() for name in (stress_bench.figure_name, stress_bench.time_name)]
    file = tmp_path / "figures.txt"
    lines = [f"{name} = 1e-09" for name in names]
    file.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SpiceError, match="first t0_sb"):
        spicerun.read_values(file, names)
    file.write_text("\n".join(lines[:-1] + ["t0_sb = -nan"]) + "\n")
    with pytest.raises(SpiceError):
        spicerun.read_values(file, names)
    values = figures(EXPECTED, {})
    del values[stress_bench.time_name(5, "plus-minus")]
    with pytest.raises(KeyError):
        stress_bench.table_lines(EXPECTED, values, 25e-9)


def test_parse_values_reads_name_equals_number():
    assert spicerun.parse_values("m0_dg = 2.5e+00\n\n  m0_ds=-1.25\nx.y = 3\n") == {"m0_dg": 2.5, "m0_ds": -1.25, "x.y": 3.0}


@pytest.mark.parametrize("text", ["m0_dg = abc", "m0_dg 2.5", "m0_dg = 2.5 V", "= 2.5", "m0_dg = nan",
                                  "m0_dg = 1e999", "m0_dg = 1\nm0_dg = 2", "Error: no such vector m0_dg"])
def test_garbled_values_fail(text):
    with pytest.raises(SpiceError):
        spicerun.parse_values(text)


def test_missing_or_extra_figure_fails(tmp_path):
    file = tmp_path / "figures.txt"
    file.write_text("a = 1\nb = 2\n")
    assert spicerun.read_values(file, ["a", "b"]) == {"a": 1.0, "b": 2.0}
    with pytest.raises(SpiceError, match="no value for 1 of 3 names, first c"):
        spicerun.read_values(file, ["a", "b", "c"])
    with pytest.raises(SpiceError, match="no one asked for: b"):
        spicerun.read_values(file, ["a"])
    with pytest.raises(SpiceError, match="does not exist"):
        spicerun.read_values(tmp_path / "absent.txt", ["a"])


def test_spice_numbers():
    assert [spicerun.spice_number(text) for text in ("25n", "40u", "1.5", "2meg", "3ms", "1e-6")] == pytest.approx(
        [25e-9, 40e-6, 1.5, 2e6, 3e-3, 1e-6])
    with pytest.raises(SpiceError):
        spicerun.spice_number("{tstop}")


def test_stimulus_without_one_transient_fails():
    with pytest.raises(SpiceError, match="exactly one"):
        stress_bench.transient_stop(["xdut a b cell", ".op"])
    assert stress_bench.transient_stop([".tran 0.1n 25n"]) == pytest.approx(25e-9)


def test_largest_step_is_set_on_the_transient_line():
    body = ["xdut a b cell", ".tran 1n 10u 0 0.1n"]
    assert stress_bench.largest_step(body) == pytest.approx(0.1e-9)
    assert stress_bench.with_largest_step(body, 0.07e-9) == ["xdut a b cell", ".tran 1n 10u 0 7e-11"]
    assert stress_bench.with_largest_step(body, None) == body
    # a start and a largest step are added where the line gives none
    assert stress_bench.largest_step([".tran 0.1n 25n"]) is None
    assert stress_bench.with_largest_step([".tran 0.1n 25n"], 0.05e-9) == [".tran 0.1n 25n 0 5e-11"]
    assert stress_bench.with_largest_step([".tran 0.1n 25n 1n"], 0.05e-9) == [".tran 0.1n 25n 1n 5e-11"]


def test_odd_node_name_fails():
    device = Device("x1", "cap_cmim", "cmim", ("a+b", "0"))
    with pytest.raises(SpiceError, match="can't be named"):
        stress_bench.control([device])


@pytest.fixture
def signoff_environment(tmp_path):
    """What signoff gives a command bench, with the kit's typical models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be read")
    kit = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    models = kit / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerMOShv.lib mos_tt\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    return dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(CELLS), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")


def bench(environment, stimulus):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "stress_bench.py"), str(stimulus)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_ngspice_run_gives_the_known_largest_voltages(signoff_environment):
    # a = -1.5 V while c = 1.9 V (hv drain to source); b = 1.0 V while a = -1.5 V (lv pmos drain to gate);
    # the inner node sits at (b + c) / 2 = 1.45 V against ground (cmim)
    done = bench(signoff_environment, STIMULUS)
    assert done.returncode == 0, done.stderr
    printed = spicerun.parse_values("\n".join(line for line in done.stdout.splitlines() if not line.startswith("#")))
    assert printed == pytest.approx({"hv_max_v": 3.4, "cmim_max_v": 1.45, "lv_max_v": 2.5, "stress_retries": 0}, abs=0.002)
    assert "# hv worst: xdut.xhv.xn1 d-s, of 2 devices" in done.stdout
    assert "# cmim worst: xdut.xcap.xc2 plus-minus, of 2 devices" in done.stdout
    assert "# lv worst: xdut.xlvp d-g, of 2 devices" in done.stdout
    # each device's largest pair and the earliest time of it: c is at 1.9 V from 9 ns, b at 1.0 V
    # from 6 ns, a at -1.5 V from 3 ns
    table = [line.split() for line in (Path(signoff_environment["SIGNOFF_DIR"]) / "stress_devices.txt").read_text().splitlines()]
    assert [(row[0], row[3]) for row in table] == [("xdut.xhv.xn1", "d-s"), ("xdut.xhv.xp1", "d-g"), ("xdut.xlv.xn1", "g-s"),
                                                   ("xdut.xcap.xc2", "plus-minus"), ("xdut.xlvp", "d-g"), ("xtop", "plus-minus")]
    assert [float(row[4]) * 1e3 for row in table] == pytest.approx([9.0, 6.0, 3.0, 9.0, 6.0, 6.0], abs=0.05)


def test_a_stopped_run_is_run_again_at_the_retry_step(signoff_environment, monkeypatch):
    for name, value in signoff_environment.items():
        monkeypatch.setenv(name, value)
    ran, real = [], spicerun.run

    def run(deck, log, folder):
        ran.append(Path(deck).read_text())
        if len(ran) == 1:
            log.write_text("Doing analysis at TEMP = 27.000000\ndoAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
            raise SpiceError("ngspice: timestep too small")
        return real(deck, log, folder)
    monkeypatch.setattr(spicerun, "run", run)
    devices, found, retries = stress_bench.measure(STIMULUS, signoff_environment["SIGNOFF_DIR"])
    assert retries == 1 and len(ran) == 2
    assert ".tran 0.1n 25n\n" in ran[0] and ".tran 0.1n 25n 0 7e-11\n" in ran[1]
    assert found["hv"][:2] == (pytest.approx(3.4, abs=0.002), "xdut.xhv.xn1")


def test_ngspice_error_fails(signoff_environment):
    done = bench(signoff_environment, CASES / "stress_unknown_cell.sp")
    assert done.returncode != 0
    assert "unknown subckt" in done.stderr
    assert "_max_v" not in done.stdout


def test_missing_setting_or_file_fails(signoff_environment, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        environment = dict(signoff_environment)
        del environment[name]
        done = bench(environment, STIMULUS)
        assert done.returncode != 0 and f"{name} is not set" in done.stderr
    done = bench(dict(signoff_environment, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")), STIMULUS)
    assert done.returncode != 0 and "does not exist" in done.stderr
    done = bench(signoff_environment, tmp_path / "absent.sp")
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_missing_icarus_design_fails_before_ngspice(tmp_path):
    (tmp_path / "logic.inc").write_text('.model logic d_cosim simulation="ivlng"\n+ sim_args=["design.vvp"] delay=100p\n')
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include logic.inc\n.tran 1n 10n\n.end\n")
    assert spicerun.icarus_files(deck) == ["design.vvp"]
    assert spicerun.icarus_files(ROOT / "benches" / "trim_cosim.inc") == ["ar_trim.vvp"]
    with pytest.raises(SpiceError, match="Icarus design .*design.vvp does not exist"):
        spicerun.run(deck)
