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


def regulation(untrimmed=3.06, trimmed=3.01, **changed):
    values = {"t_from": 2.0e-6, "t_t1": 2.1e-6, "t_t2": 2.8e-6, "t_mean": trimmed,
              "t_vmax": trimmed + 0.03, "t_vmin": trimmed - 0.05,
              "u_from": 3.8e-6, "u_t1": 4.2e-6, "u_t2": 4.9e-6, "u_mean": untrimmed, "test_high": 0.0}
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
    high = trim_bench.figures(search(12), regulation(untrimmed=3.06), VLOGIC)
    assert high["untrimmed_err_pct"] == pytest.approx(2.0)
    assert high["vout_trimmed_v"] == pytest.approx(3.01)
    assert high["code"] == 12
    low = trim_bench.figures(search(20), regulation(untrimmed=2.97), VLOGIC)
    assert low["untrimmed_err_pct"] == pytest.approx(-1.0)


def test_figures_refuse_a_window_that_is_not_closed_in_time():
    # a cycle that starts before its window, ends before it starts or after the regulation
    with pytest.raises(SpiceError, match="window"):
        trim_bench.figures(search(12), regulation(t_t1=1.9e-6), VLOGIC)
    with pytest.raises(SpiceError, match="window"):
        trim_bench.figures(search(12), regulation(u_t2=4.1e-6), VLOGIC)
    with pytest.raises(SpiceError, match="window"):
        trim_bench.figures(search(12), regulation(u_t2=trim_bench.STOP + 1e-9), VLOGIC)
    # the untrimmed window must start CODE_SETTLE after the trimmed cycle
    with pytest.raises(SpiceError, match="untrimmed window starts"):
        trim_bench.figures(search(12), regulation(u_from=3.5e-6), VLOGIC)
    found = trim_bench.figures(search(12), regulation(), VLOGIC)
    assert found["trimmed_cycle_us"] == pytest.approx(0.7)
    assert found["trimmed_ripple_mv"] == pytest.approx(80.0)
    assert found["regulation_end_us"] == pytest.approx(4.9)


def test_figures_refuse_test_high_in_the_regulation():
    with pytest.raises(SpiceError, match="test"):
        trim_bench.figures(search(12), regulation(test_high=1.0), VLOGIC)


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


def regulation_stand_in(tmp_path, period):
    """The regulation's control lines on stand-in sources: cmp and VOUT as sawtooth_rail, and the
    sources that the regulation alters, each into a resistor."""
    sources = ["vin", "ven", "vtest", "vrel", "vt0", "vt1", "vt2", "vt3", "vt4"]
    deck = tmp_path / "regulation.sp"
    deck.write_text("\n".join([
        "regulation stand-in",
        *sawtooth_rail(period, trim_bench.STOP),
        *[f"{name} n{name} 0 pwl(0 0 1 0)\nR{name} n{name} 0 1k" for name in sources],
        "Vtst test 0 0",
        ".control",
        # the regulation saves VOUT, cmp and test alone; the fuse pins are read here too
        *[line + (" nvt0 nvt4" if line.startswith("save ") else "")
          for line in trim_bench.regulation_control(1.2, 27.0, 19, 1e-9)],
        "meas tran pin0_before find v(nvt0) at=$&t_t2",
        "let after = u_from - 0.5u",
        "meas tran pin0_after find v(nvt0) at=$&after",
        "meas tran pin4_after find v(nvt4) at=$&after",
        "print pin0_before pin0_after pin4_after > pins.txt",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spicerun.check_errors(done.stdout + done.stderr, deck)
    trim_bench.check_temperatures(done.stdout + done.stderr, 27.0)
    values = spicerun.read_values(tmp_path / trim_bench.FIGURES, trim_bench.FIGURE_NAMES)
    return values, spicerun.read_values(tmp_path / "pins.txt", ["pin0_before", "pin0_after", "pin4_after"])


def test_regulation_pauses_close_each_window_with_its_cycle(tmp_path):
    values, pins = regulation_stand_in(tmp_path, 0.5e-6)
    # from 2 us the next rises are at 2.25 and 2.75 us; code 16 there, and from 3.75 us the
    # window waits for the rises at 4.25 and 4.75 us
    assert values["t_t1"] == pytest.approx(2.25e-6, abs=5e-9)
    assert values["t_t2"] == pytest.approx(2.75e-6, abs=5e-9)
    assert values["u_from"] == pytest.approx(2.75e-6 + trim_bench.CODE_SETTLE, abs=5e-9)
    assert values["u_t1"] == pytest.approx(4.25e-6, abs=5e-9)
    assert values["u_t2"] == pytest.approx(4.75e-6, abs=5e-9)
    assert trim_bench.whole_cycles(values, "t") == pytest.approx(3.02, abs=2e-3)
    assert trim_bench.whole_cycles(values, "u") == pytest.approx(3.02, abs=2e-3)
    # the sawtooth runs from 2.97 V to 3.07 V: 100 mV peak to peak over the trimmed cycle
    found = trim_bench.figures(search(19), values, VLOGIC)
    assert found["trimmed_ripple_mv"] == pytest.approx(100.0, abs=1.0)
    # code 19 (pins 0, 1 and 4) before the code step, code 16 (pin 4 alone) after it
    assert pins["pin0_before"] == pytest.approx(1.2, abs=1e-3)
    assert pins["pin0_after"] == pytest.approx(0.0, abs=1e-3)
    assert pins["pin4_after"] == pytest.approx(1.2, abs=1e-3)


def test_regulation_waits_for_a_long_cycle(tmp_path):
    # a 2.2 us cycle, as in mismatch sample 8: rises at 2.45 and 4.65 us, then 8.85 and 11.05 us
    values, _ = regulation_stand_in(tmp_path, 2.2e-6)
    assert values["t_t1"] == pytest.approx(2.45e-6, abs=5e-9)
    assert values["t_t2"] == pytest.approx(4.65e-6, abs=5e-9)
    assert values["u_t1"] == pytest.approx(6.85e-6, abs=5e-9)
    assert values["u_t2"] == pytest.approx(9.05e-6, abs=5e-9)
    assert trim_bench.whole_cycles(values, "u") == pytest.approx(3.02, abs=2e-3)


def test_regulation_that_never_closes_its_window_fails(tmp_path):
    # cmp rises once every 20 us: the second rise never comes before STOP
    with pytest.raises((AssertionError, SpiceError)):
        regulation_stand_in(tmp_path, 20e-6)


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


def test_a_stop_is_told_from_other_errors():
    run = "Doing analysis at TEMP = 85.000000\n"
    stop = "doAnalyses: TRAN:  Timestep too small; time = 6.5e-06, timestep = 1.25e-22\n"
    after = ("tran simulation(s) aborted\nError: measure  u_t1  when(WHEN) : out of interval\n"
             "Error: incomplete or empty netlist\nno simulations run!\n")
    assert trim_bench.stopped(run + stop + after)
    # an error before the stop, an error with no stop, or no error at all
    assert not trim_bench.stopped(run + "Error: no such vector x\n" + stop)
    assert not trim_bench.stopped(run + after)
    assert not trim_bench.stopped(run)


def test_retry_runs_the_found_code_then_code_16_at_the_shorter_step():
    lines = trim_bench.regulation_control(1.08, -20.0, 19, trim_bench.RETRY_STEPS[0])
    fuse_lines = [line for line in lines if re.match(r"alter @vt\d", line)]
    # 19 = 10011: pins 0, 1 and 4 high, then code 16 (pin 4 alone) from the code step
    assert fuse_lines[0] == "alter @vt0[pwl] = [ 0 0 0.2u 1.08 ]"
    assert fuse_lines[2] == "alter @vt2[pwl] = [ 0 0 0.2u 0 ]"
    assert fuse_lines[4] == "alter @vt4[pwl] = [ 0 0 0.2u 1.08 ]"
    assert fuse_lines[5] == "alter @vt0[pwl] = [ 0 0 0.2u 1.08 $&code_at 1.08 $&code_end 0 ]"
    assert fuse_lines[7] == "alter @vt2[pwl] = [ 0 0 0.2u 0 $&code_at 0 $&code_end 0 ]"
    assert fuse_lines[9] == "alter @vt4[pwl] = [ 0 0 0.2u 1.08 $&code_at 1.08 $&code_end 1.08 ]"
    assert "option temp=-20" in lines
    assert "tran 1n 1.6e-05 0 7e-11" in lines
    assert trim_bench.MAX_STEP > trim_bench.RETRY_STEPS[0] > trim_bench.RETRY_STEPS[1]
