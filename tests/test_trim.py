import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spicerun  # noqa: E402
import trim_bench  # noqa: E402
from spicerun import SpiceError  # noqa: E402

VLOGIC = 1.2


def search(pins, **changed):
    """The search file's values for a clean code, with some values changed."""
    values = {"search_done": 1.0, "code": float(pins), "tester_vout": 3.0004}
    for k in range(5):
        values[f"s{k}"] = VLOGIC * ((pins >> k) & 1)
    values.update(changed)
    return values


VDD = 1.08


def window(mean, t1=0.5e-6, tm=0.85e-6, t2=1.2e-6, fall=None, fall2=None, **changed):
    """A regulation's window file: two whole cycles from t1 through tm to t2, cmp falling at fall
    and fall2 (0.1 us after t1 and tm unless given, so each low time is 0.25 us), 80 mV peak to
    peak."""
    values = {"w_from": trim_bench.WINDOW_FROM, "w_t1": t1, "w_tm": tm, "w_t2": t2,
              "w_fall": t1 + 0.1e-6 if fall is None else fall,
              "w_fall2": tm + 0.1e-6 if fall2 is None else fall2, "w_mean": mean,
              "w_vmax": mean + 0.03, "w_vmin": mean - 0.05, "hold_cmp": VDD, "test_high": 0.0, "w_wake": 0.0}
    values.update(changed)
    return values


def test_bits_are_lsb_first():
    assert trim_bench.bits(16) == [0, 0, 0, 0, 1]
    assert trim_bench.bits(3) == [1, 1, 0, 0, 0]
    for wrong in (-1, 32, 2.5):
        with pytest.raises(SpiceError):
            trim_bench.bits(wrong)


def test_decode_reads_the_pins_in_order():
    # 3 and 24 differ only in the order of the pins
    assert trim_bench.decode(search(3), VLOGIC) == 3
    assert trim_bench.decode(search(24), VLOGIC) == 24
    assert trim_bench.decode(search(0), VLOGIC) == 0
    assert trim_bench.decode(search(31), VLOGIC) == 31


def test_decode_refuses_a_pin_between_levels():
    with pytest.raises(SpiceError, match="sar2"):
        trim_bench.decode(search(0, s2=0.55), VLOGIC)


def test_decode_refuses_a_code_that_ngspice_read_otherwise():
    with pytest.raises(SpiceError, match="held code"):
        trim_bench.decode(search(3, code=24.0), VLOGIC)


def test_decode_refuses_no_done_and_a_loose_tester():
    with pytest.raises(SpiceError, match="done"):
        trim_bench.decode(search(5, search_done=0.0), VLOGIC)
    with pytest.raises(SpiceError, match="tester"):
        trim_bench.decode(search(5, tester_vout=2.95), VLOGIC)


def test_figures_keep_the_sign_of_the_error():
    high = trim_bench.figures(search(12), window(3.01), window(3.06), VLOGIC, VDD)
    assert high["untrimmed_err_pct"] == pytest.approx(2.0)
    assert high["vout_trimmed_v"] == pytest.approx(3.01)
    assert high["code"] == 12
    low = trim_bench.figures(search(20), window(3.01), window(2.97), VLOGIC, VDD)
    assert low["untrimmed_err_pct"] == pytest.approx(-1.0)
    assert low["vout_trimmed_v"] == pytest.approx(3.01)


def test_figures_refuse_a_window_that_is_not_closed_in_time():
    # a cycle that starts before its window, ends before it starts or after the regulation
    early = trim_bench.WINDOW_FROM - 1e-8
    for found, nominal in ((window(3.01, t1=early), window(3.0)), (window(3.01), window(3.0, t1=early))):
        with pytest.raises(SpiceError, match="window"):
            trim_bench.figures(search(12), found, nominal, VLOGIC, VDD)
    with pytest.raises(SpiceError, match="untrimmed window"):
        trim_bench.figures(search(12), window(3.01), window(3.0, t2=0.4e-6), VLOGIC, VDD)
    # a second cycle that ends where it starts, or a middle rise after the last
    with pytest.raises(SpiceError, match="trimmed window"):
        trim_bench.figures(search(12), window(3.01, tm=1.2e-6), window(3.0), VLOGIC, VDD)
    with pytest.raises(SpiceError, match="untrimmed window"):
        trim_bench.figures(search(12), window(3.01), window(3.0, tm=1.3e-6), VLOGIC, VDD)
    with pytest.raises(SpiceError, match="trimmed window"):
        trim_bench.figures(search(12), window(3.01, t2=trim_bench.STOP + 1e-9), window(3.0), VLOGIC, VDD)
    # the longer regulation's end, in either order
    found = trim_bench.figures(search(12), window(3.01), window(3.0, t2=2.5e-6), VLOGIC, VDD)
    assert found["trimmed_cycle_us"] == pytest.approx(0.7)
    assert found["trimmed_ripple_mv"] == pytest.approx(80.0)
    assert found["regulation_end_us"] == pytest.approx(2.5)
    found = trim_bench.figures(search(12), window(3.01, t2=2.5e-6), window(3.0), VLOGIC, VDD)
    assert found["trimmed_cycle_us"] == pytest.approx(2.0)
    assert found["regulation_end_us"] == pytest.approx(2.5)


def test_min_gap_is_the_shortest_whichever_cycle_and_regulation_holds_it():
    # low times 0.85 - 0.8 = 0.05 us in the first cycle, 1.2 - 1.1 = 0.1 us in the second, against
    # 0.25 us in each cycle of the other window
    first, second, whole = window(3.01, fall=0.8e-6), window(3.01, fall2=1.1e-6), window(3.0)
    assert trim_bench.low_time(whole, "trimmed") == pytest.approx(0.25e-6)
    for short, gap in ((first, 50.0), (second, 100.0)):
        assert trim_bench.figures(search(12), short, whole, VLOGIC, VDD)["cmp_min_gap_ns"] == pytest.approx(gap)
        assert trim_bench.figures(search(12), whole, short, VLOGIC, VDD)["cmp_min_gap_ns"] == pytest.approx(gap)
    # both cycles short, unequal, in either order within the window
    assert trim_bench.low_time(window(3.0, fall=0.8e-6, fall2=1.1e-6), "trimmed") == pytest.approx(0.05e-6)
    assert trim_bench.low_time(window(3.0, fall=0.75e-6, fall2=1.15e-6), "trimmed") == pytest.approx(0.05e-6)
    # a chatter: cmp falls 18 ns after the rise and rises again 20 ns later, closing the first cycle
    chatter = window(3.0, t1=0.5e-6, tm=0.538e-6, fall=0.518e-6, fall2=0.8e-6)
    for found, nominal in ((chatter, whole), (whole, chatter)):
        assert trim_bench.figures(search(12), found, nominal, VLOGIC, VDD)["cmp_min_gap_ns"] == pytest.approx(20.0)


def test_a_regulation_without_a_gap_fails():
    # a fall at a rise, before its cycle or after it: a stale or missing measure
    for fall in (0.5e-6, 0.3e-6, 0.85e-6, 1.0e-6, 1.5e-6):
        for found, nominal in ((window(3.01, fall=fall), window(3.0)), (window(3.01), window(3.0, fall=fall))):
            with pytest.raises(SpiceError, match="no gap"):
                trim_bench.figures(search(12), found, nominal, VLOGIC, VDD)
    for fall2 in (0.85e-6, 0.7e-6, 1.2e-6, 1.5e-6):
        for found, nominal in ((window(3.01, fall2=fall2), window(3.0)), (window(3.01), window(3.0, fall2=fall2))):
            with pytest.raises(SpiceError, match="no gap"):
                trim_bench.figures(search(12), found, nominal, VLOGIC, VDD)


def test_a_window_file_without_its_fall_fails(tmp_path):
    path = tmp_path / "trim_found.txt"
    values = window(3.01)
    for missing in ("w_fall", "w_fall2", "w_tm"):
        path.write_text("".join(f"{name} = {values[name]:g}\n" for name in trim_bench.WINDOW_NAMES if name != missing))
        with pytest.raises(SpiceError, match=missing):
            spicerun.read_values(path, trim_bench.WINDOW_NAMES)


def test_figures_refuse_test_high_or_a_tester_above_the_threshold():
    for found, nominal in ((window(3.01, test_high=1.0), window(3.0)), (window(3.01), window(3.0, test_high=1.0))):
        with pytest.raises(SpiceError, match="test"):
            trim_bench.figures(search(12), found, nominal, VLOGIC, VDD)
    # cmp low as the relay opens: the pump stood still against the tester
    for found, nominal in ((window(3.01, hold_cmp=0.01), window(3.0)), (window(3.01), window(3.0, hold_cmp=0.01))):
        with pytest.raises(SpiceError, match="relay"):
            trim_bench.figures(search(12), found, nominal, VLOGIC, VDD)
    # after a wake the window starts bursts later, so cmp at the relay's opening does not matter
    woke = trim_bench.figures(search(12), window(3.01), window(3.0, hold_cmp=0.01, w_wake=1.0), VLOGIC, VDD)
    assert woke["untrimmed_err_pct"] == pytest.approx(0.0)


def test_expected_threshold_follows_the_found_code():
    assert trim_bench.expected_threshold(16, 16) == pytest.approx(trim_bench.TARGET)
    # a part trimmed to code 12 regulates high at code 16: 19 steps below the tap against 15
    high = trim_bench.expected_threshold(12, 16)
    assert high == pytest.approx(3.0 * (816.2e3 + 19 * 5.3e3) / (816.2e3 + 15 * 5.3e3), rel=1e-6)
    assert high == pytest.approx(3.071, abs=1e-3)
    assert trim_bench.expected_threshold(20, 16) == pytest.approx(3.0 * (816.2e3 + 11 * 5.3e3) / (816.2e3 + 15 * 5.3e3))
    assert trim_bench.expected_threshold(20, 16) < 3.0


def test_temperatures_of_each_run_are_checked():
    line = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"
    trim_bench.check_temperatures(line.format("-20.000000"), -20.0)
    # each resume of a paused transient prints the line again
    trim_bench.check_temperatures(line.format("-20.000000") * 3, -20.0)
    with pytest.raises(SpiceError, match="ran at"):
        trim_bench.check_temperatures(line.format("27.000000"), -20.0)
    with pytest.raises(SpiceError, match="ran at"):
        trim_bench.check_temperatures(line.format("-20.000000") * 2 + line.format("27.000000"), -20.0)
    with pytest.raises(SpiceError, match="ran at"):
        trim_bench.check_temperatures("", 27.0)


def test_regulation_deck_leaves_out_the_cosimulator_and_holds_sar_low():
    body = ['.include "benches/trim_cosim.inc"', "Rload vout 0 300k"]
    kept = trim_bench.regulation_body(body)
    assert not any("trim_cosim" in line for line in kept)
    assert [line for line in kept if line.startswith("Rsar")] == [f"Rsar{k} sar{k} 0 10k" for k in range(5)]
    with pytest.raises(SpiceError, match="once"):
        trim_bench.regulation_body(["Rload vout 0 300k"])


def test_settle_default_is_read_from_the_logic():
    assert trim_bench.settle_cycles("module m #(parameter int SETTLE = 40) ();") == 40
    with pytest.raises(SpiceError):
        trim_bench.settle_cycles("module m #(parameter int HOLD = 40) ();")


def test_search_files_with_a_missing_or_garbled_value_fail(tmp_path):
    names = trim_bench.SEARCH_NAMES
    path = tmp_path / trim_bench.SEARCH
    path.write_text("".join(f"{name} = 1\n" for name in names[:-1]))
    with pytest.raises(SpiceError, match="no value"):
        spicerun.read_values(path, names)
    path.write_text("".join(f"{name} = 1\n" for name in names) + "code = nan\n")
    with pytest.raises(SpiceError):
        spicerun.read_values(path, names)
    path.write_text("search_done = 1\ncode is 3\n")
    with pytest.raises(SpiceError, match="not 'name = number'"):
        spicerun.read_values(path, names)


def sawtooth_rail(period, end, low=2.97, high=3.07, first=0.25e-6):
    """cmp rises every period from first, and VOUT ramps from low to high over each cycle,
    starting at the rise, and drops at once: (low + high) / 2 over a whole cycle only."""
    rises = [first + period * n for n in range(int(end / period) + 2)]
    points = [f"0 {high}"]
    for rise in rises:
        points += [f"{rise:.6g} {high}", f"{rise + 1e-9:.6g} {low}", f"{rise + period - 1e-9:.6g} {high}"]
    return [
        f"Vcmp cmp 0 pulse(0 1.2 {first:.6g} 1n 1n {period * 0.4:.6g} {period:.6g})",
        f"Vout vout 0 pwl({' '.join(points)})",
    ]


def chattering_rail(fall, rise):
    """cmp high at 0.15 us, falling at each of fall and rising at each of rise (1 ns edges), VOUT
    at 3.0 V."""
    points = ["0 0", "0.15u 0", "0.151u 1.2"]
    for down, up in zip(fall, rise):
        points += [f"{down - 0.5e-9:.6g} 1.2", f"{down + 0.5e-9:.6g} 0",
                   f"{up - 0.5e-9:.6g} 0", f"{up + 0.5e-9:.6g} 1.2"]
    return [f"Vcmp cmp 0 pwl({' '.join(points)})", "Vout vout 0 3.0"]


def regulation_stand_in(tmp_path, period, code=19, rail=None):
    """A regulation's control lines on stand-in sources: cmp and VOUT as sawtooth_rail (or rail),
    and the sources that the regulation alters, each into a resistor."""
    sources = ["vin", "ven", "vtest", "vtst", "vrel", "vt0", "vt1", "vt2", "vt3", "vt4"]
    deck = tmp_path / "regulation.sp"
    deck.write_text("\n".join([
        "regulation stand-in",
        *(rail or sawtooth_rail(period, trim_bench.STOP, first=0.15e-6)),
        *[f"{name} n{name} 0 pwl(0 0 1 0)\nR{name} n{name} 0 1k" for name in sources],
        "Vtestpin test 0 0",
        ".control",
        # the regulation saves VOUT, cmp and test alone; the fuse pins and the tester are read too
        *[line + (" nvt0 nvt2 nvt4 nvtst" if line.startswith("save ") else "")
          for line in trim_bench.regulation_control(1.2, 27.0, code, 2.98, 1e-9, "window.txt")],
        "meas tran pin0 find v(nvt0) at=$&w_t2",
        "meas tran pin2 find v(nvt2) at=$&w_t2",
        "meas tran pin4 find v(nvt4) at=$&w_t2",
        "meas tran hold find v(nvtst) at=$&w_t2",
        "print pin0 pin2 pin4 hold > pins.txt",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spicerun.check_errors(done.stdout + done.stderr, deck)
    trim_bench.check_temperatures(done.stdout + done.stderr, 27.0)
    values = spicerun.read_values(tmp_path / "window.txt", trim_bench.WINDOW_NAMES)
    return values, spicerun.read_values(tmp_path / "pins.txt", ["pin0", "pin2", "pin4", "hold"])


def test_regulation_pauses_close_its_window_with_its_cycle(tmp_path):
    values, pins = regulation_stand_in(tmp_path, 0.5e-6)
    # cmp rises at 0.15, 0.65, 1.15 and 1.65 us: from WINDOW_FROM (0.25 us) the window runs from
    # the rise at 0.65 us through the one at 1.15 us to the one at 1.65 us
    assert values["w_t1"] == pytest.approx(0.65e-6, abs=5e-9)
    assert values["w_tm"] == pytest.approx(1.15e-6, abs=5e-9)
    assert values["w_t2"] == pytest.approx(1.65e-6, abs=5e-9)
    assert trim_bench.whole_cycles(values, "trimmed") == pytest.approx(3.02, abs=2e-3)
    # the sawtooth runs from 2.97 V to 3.07 V: 100 mV peak to peak over the cycles
    found = trim_bench.figures(search(19), values, values, VLOGIC, 1.2)
    assert found["trimmed_ripple_mv"] == pytest.approx(100.0, abs=1.0)
    # code 19 (pins 0, 1 and 4) on the fuse pins all through, the tester at its hold voltage
    assert pins["pin0"] == pytest.approx(1.2, abs=1e-3)
    assert pins["pin2"] == pytest.approx(0.0, abs=1e-3)
    assert pins["pin4"] == pytest.approx(1.2, abs=1e-3)
    assert pins["hold"] == pytest.approx(2.98 - trim_bench.HOLD_BELOW, abs=1e-3)
    # cmp is high (the pulse's first 0.4 period) as the relay opens at 0.2 us
    assert values["hold_cmp"] == pytest.approx(1.2, abs=1e-3)
    # high for 0.2 us of each 0.5 us, with 1 ns edges: cmp falls at 0.8515 and 1.3515 us and rises
    # at 1.1505 and 1.6505 us
    assert trim_bench.low_time(values, "trimmed") == pytest.approx(299e-9, abs=0.2e-9)
    assert found["cmp_min_gap_ns"] == pytest.approx(299.0, abs=0.2)


def test_regulation_gives_the_gap_of_a_chatter_that_closes_its_window(tmp_path):
    # rises at 0.65 us (the window's first) and 0.688 us: cmp falls 18 ns after the first and
    # rises 20 ns later, which closes the first cycle; a whole cycle follows to 1.15 us
    rail = chattering_rail([0.4e-6, 0.668e-6, 0.9e-6, 1.4e-6], [0.65e-6, 0.688e-6, 1.15e-6, 1.65e-6])
    values, _ = regulation_stand_in(tmp_path, None, rail=rail)
    assert values["w_t1"] == pytest.approx(0.65e-6, abs=1e-10)
    assert values["w_tm"] == pytest.approx(0.688e-6, abs=1e-10)
    assert values["w_t2"] == pytest.approx(1.15e-6, abs=1e-10)
    assert trim_bench.low_time(values, "untrimmed") == pytest.approx(20e-9, abs=0.2e-9)


def test_regulation_waits_for_a_long_cycle(tmp_path):
    # a 2.2 us cycle, as in mismatch sample 8: rises at 2.35, 4.55 and 6.75 us
    values, _ = regulation_stand_in(tmp_path, 2.2e-6, code=16)
    assert values["w_t1"] == pytest.approx(2.35e-6, abs=5e-9)
    assert values["w_t2"] == pytest.approx(6.75e-6, abs=5e-9)
    assert trim_bench.whole_cycles(values, "untrimmed") == pytest.approx(3.02, abs=2e-3)


def test_regulation_that_never_closes_its_window_fails(tmp_path):
    # cmp rises once every 20 us: the window's rises never come before STOP
    with pytest.raises((AssertionError, SpiceError)):
        regulation_stand_in(tmp_path, 20e-6)


def test_a_stop_is_told_from_other_errors():
    run = "Doing analysis at TEMP = 85.000000\n"
    stop = "doAnalyses: TRAN:  Timestep too small; time = 6.5e-06, timestep = 1.25e-22\n"
    after = ("tran simulation(s) aborted\nError: measure  u_t1  when(WHEN) : out of interval\n"
             "Error: incomplete or empty netlist\nno simulations run!\n")
    assert spicerun.stopped(run + stop + after)
    # an error before the stop, an error with no stop, or no error at all
    assert not spicerun.stopped(run + "Error: no such vector x\n" + stop)
    assert not spicerun.stopped(run + after)
    assert not spicerun.stopped(run)


def test_retry_runs_the_code_at_the_corner_and_the_shorter_step():
    lines = trim_bench.regulation_control(1.08, -20.0, 19, 3.0, trim_bench.RETRY_STEPS[0], "w.txt")
    fuse_lines = [line for line in lines if re.match(r"alter @vt\d", line)]
    # 19 = 10011: pins 0, 1 and 4 high from the operating point on
    assert fuse_lines == ["alter @vt0[pwl] = [ 0 1.08 1 1.08 ]", "alter @vt1[pwl] = [ 0 1.08 1 1.08 ]",
                          "alter @vt2[pwl] = [ 0 0 1 0 ]", "alter @vt3[pwl] = [ 0 0 1 0 ]",
                          "alter @vt4[pwl] = [ 0 1.08 1 1.08 ]"]
    assert "alter @vin[pwl] = [ 0 1.08 1 1.08 ]" in lines
    # the tester 50 mV below 3.0 V from the operating point on: the comparator's run state
    assert "alter @vtst[pwl] = [ 0 2.95 1 2.95 ]" in lines
    assert "alter @vtest[pwl] = [ 0 0 1 0 ]" in lines
    assert "option temp=-20" in lines
    assert "tran 1n 8e-06 0 1e-10" in lines
    assert lines[-1] == f"print {' '.join(trim_bench.WINDOW_NAMES)} > w.txt"
    assert trim_bench.MAX_STEP > trim_bench.RETRY_STEPS[0] > trim_bench.RETRY_STEPS[1]


def test_wake_train_holds_its_spacing_over_its_span():
    lines = trim_bench.train(0.3e-6, 0.4e-6, 50e-12)
    assert lines[0].startswith("Vwake_train wake_train 0 pwl(0 0")
    assert lines[-1] == "Rwake_train wake_train 0 1k"
    values = [float(v) for line in lines[1:-1] for v in line.lstrip("+ ").rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert len(times) == 2001
    assert times[0] == pytest.approx(0.3e-6) and times[-1] == pytest.approx(0.4e-6)
    steps = [b - a for a, b in zip(times, times[1:])]
    assert min(steps) == pytest.approx(50e-12, rel=1e-3)
    assert max(steps) == pytest.approx(50e-12, rel=1e-3)
    assert set(levels) == {0.0, 1.0}


def test_operating_point_trouble_is_told_from_a_clean_start():
    start = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    solution = "\nInitial Transient Solution\n--------------------------\n"
    assert trim_bench.troubled(start + solution) is False
    assert trim_bench.troubled(solution) is False
    for trouble in ("Warning: singular matrix:  check node n.xdut.xdrv.xh.nsg13_hv_pmos#SI",
                    "Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                    "Note: Transient op started", "Error: Transient op failed, timestep too small"):
        assert trim_bench.troubled(start + trouble + "\n" + solution) == trouble
    # a log that never reached the transient
    assert trim_bench.troubled(start) == "no initial transient solution"
    assert trim_bench.troubled("") == "no initial transient solution"


def test_probe_keeps_the_sources_and_temperature_and_runs_1_ns():
    lines = trim_bench.regulation_control(1.08, -20.0, 19, 3.0, trim_bench.MAX_STEP, "w.txt")
    probe = trim_bench.probe_control(lines)
    assert probe[-1] == "tran 0.1n 1e-09"
    assert [line for line in probe if line.startswith("alter ")] == [line for line in lines if line.startswith("alter ")]
    assert "option temp=-20" in probe and "option sparse" in probe
    assert not any(line.startswith(("stop ", "meas ", "print ", "resume")) for line in probe)


def test_a_woken_deck_ramps_from_0_and_waits_for_the_tap():
    lines = trim_bench.regulation_control(1.2, 27.0, 19, 3.0, trim_bench.MAX_STEP, "w.txt", wake=True)
    assert "alter @vin[pwl] = [ 0 0 0.2u 1.2 ]" in lines
    assert "alter @vtst[pwl] = [ 0 0 0.2u 2.95 ]" in lines
    assert "alter @vt0[pwl] = [ 0 0 0.2u 1.2 ]" in lines
    assert "alter @vrel[pwl] = [ 0 1 5e-07 1 5.1e-07 0 ]" in lines
    assert "stop when time > 2e-06" in lines
    assert "meas tran w_t1 when v(cmp)=0.6 rise=1 td=2e-06" in lines
    assert "meas tran hold_cmp find v(cmp) at=5e-07" in lines
    settled = trim_bench.regulation_control(1.2, 27.0, 19, 3.0, trim_bench.MAX_STEP, "w.txt")
    assert "stop when time > 2.5e-07" in settled
    assert "meas tran hold_cmp find v(cmp) at=2e-07" in settled
    search = trim_bench.search_control(1.2, 20, wake=True)
    assert "alter @vrst[pwl] = [ 0 0 5e-07 0 5.01e-07 1.2 ]" in search
    assert f"tran 1n {trim_bench.number(trim_bench.search_time(20, True))} 0 2e-09" in search
    assert trim_bench.search_time(20, True) - trim_bench.search_time(20) == pytest.approx(0.4e-6)
    assert not any(line.startswith("alter ") for line in trim_bench.search_control(1.2, 20))


def test_runs_go_on_to_the_next_step_only_after_a_stop(tmp_path, monkeypatch):
    stop = "Doing analysis at TEMP = 27.000000\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
    other = "Doing analysis at TEMP = 27.000000\nError: no such vector x\n"
    steps = (2e-9, 1e-9, 0.5e-9)

    def runs(logs):
        tried = []

        def run(deck, log, folder):
            tried.append(deck)
            text = logs[len(tried) - 1]
            log.write_text(text)
            if "Timestep" in text or "Error" in text:
                raise SpiceError("ngspice failed")
            return text
        monkeypatch.setattr(spicerun, "run", run)
        return tried

    # a stop, then a clean run at the next step
    tried = runs([stop, "Doing analysis at TEMP = 27.000000\n"])
    text, retries = spicerun.run_with_retries(tmp_path, "deck", steps, lambda step: step)
    assert (retries, tried) == (1, [2e-9, 1e-9])
    assert "Timestep" not in text
    # a failure that is no stop is not run again
    tried = runs([other, ""])
    with pytest.raises(SpiceError):
        spicerun.run_with_retries(tmp_path, "deck", steps, lambda step: step)
    assert tried == [2e-9]
    # a stop at every step fails at the last one
    tried = runs([stop, stop, stop])
    with pytest.raises(SpiceError):
        spicerun.run_with_retries(tmp_path, "deck", steps, lambda step: step)
    assert tried == list(steps)
    # a clean first run needs no retry
    tried = runs(["Doing analysis at TEMP = 27.000000\n"])
    assert spicerun.run_with_retries(tmp_path, "deck", steps, lambda step: step)[1] == 0
