"""The whole-rail decks' own measurements (top_reg, eff, startup, sleep) and the model bench's rail
run, on stand-in sources: their windows close at cmp edges, the run ends there, and a window that
does not close, or a rail that does not settle, prints no figure."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

VDD = 1.2


def sawtooth(period, first, end, low=2.97, high=3.07, ramp=None):
    """cmp rises every period from first (high for 0.4 of it), VOUT ramps from low to high over
    each cycle and drops at the rise: (low + high) / 2 over whole cycles. Before first, VOUT
    follows ramp (time, volts pairs), if given, else stays at high."""
    rises = [first + period * n for n in range(int((end - first) / period) + 2)]
    points = [f"{t:.6g} {v}" for t, v in (ramp or [(0, high)])]
    for rise in rises:
        points += [f"{rise:.6g} {high}", f"{rise + 1e-9:.6g} {low}", f"{rise + period - 1e-9:.6g} {high}"]
    return [
        f"Vcmp cmp 0 pulse(0 {VDD} {first:.6g} 1n 1n {period * 0.4:.6g} {period:.6g})",
        f"Vout vout 0 pwl({' '.join(points)})",
    ]


def edges(times, vout=3.0):
    """cmp from 0, crossing VDD / 2 at each of times in turn, a rise first, with 1 ns edges; VOUT
    steady."""
    points, level = ["0 0"], 0
    for t in times:
        points += [f"{t - 0.5e-9:.6g} {level}", f"{t + 0.5e-9:.6g} {VDD - level}"]
        level = VDD - level
    return [f"Vcmp cmp 0 pwl({' '.join(points)})", f"Vout vout 0 {vout}"]


def cycles(first, period, count, high=0.18e-6):
    """Crossings of whole cycles: a rise every period from first, a fall high after each."""
    return [t for n in range(count) for t in (first + n * period, first + n * period + high)]


def bench_lines(name):
    """The bench deck's parameters, transient, saves and .control section, without its circuit."""
    kept, inside = [], False
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines():
        if line.startswith(".control"):
            inside = True
        if inside or re.match(r"\.(param|csparam|tran|save)\b", line):
            kept.append(line)
        if line.startswith(".endc"):
            inside = False
    return kept


def run_deck(tmp_path, name, sources):
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([f"{name} stand-in", f".param vdd={VDD}", *sources, *bench_lines(name), ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    spicerun.check_errors(text, deck)
    return spicerun.parse_values("\n".join(line for line in text.splitlines()
                                           if re.fullmatch(r"[a-z][a-z0-9_]* = \S+", line.strip())), name), text


# VIN's source drives 1 kOhm: 1.2 mA out of it, 1.44 mW from it
SUPPLY = ["Vin vin_s 0 1.2", "Rs vin_s 0 1k"]


def test_top_reg_window_closes_at_the_first_rise_after_tlate(tmp_path):
    # rises every 0.45 us from 0.13 us: the first after 2 us is 2.38 us, the first after 4.1 us is 4.18 us
    values, _ = run_deck(tmp_path, "top_reg", [*SUPPLY, *sawtooth(0.45e-6, 0.13e-6, 5e-6)])
    assert values["vout_mean_v"] == pytest.approx(3.02, abs=2e-3)
    assert values["ripple_mv"] == pytest.approx(100.0, abs=1.0)
    assert values["iin_ua"] == pytest.approx(1200.0, rel=1e-3)
    # high for 0.18 us of each 0.45 us, with 1 ns edges: low for 0.27 us less 1 ns
    assert values["cmp_min_gap_ns"] == pytest.approx(269.0, abs=0.2)


# whole cycles of 0.45 us from 0.13 us, a 5 ns chatter before the window (from the rise at
# 2.38 us to the one at 4.18 us), and one after it
BEFORE = [1.0e-6, 1.005e-6]
AFTER = [4.3e-6, 4.305e-6]


@pytest.mark.parametrize("name", ["top_reg", "eff"])
def test_chatter_first_in_the_window_gives_its_gap(tmp_path, name):
    # in the window's first cycle cmp falls 20 ns after its rise and rises again 20 ns later
    early = cycles(0.13e-6, 0.45e-6, 5) + BEFORE + [2.38e-6, 2.40e-6, 2.42e-6, 2.56e-6] + cycles(2.83e-6, 0.45e-6, 4)
    values, _ = run_deck(tmp_path, name, [*SUPPLY, *edges(sorted(early) + AFTER)])
    assert values["cmp_min_gap_ns"] == pytest.approx(20.0, abs=0.2)


@pytest.mark.parametrize("name", ["top_reg", "eff"])
def test_chatter_last_in_the_window_gives_its_gap(tmp_path, name):
    # the last cycle, from the rise at 3.73 us, falls at 4.16 us, 20 ns before the rise at 4.18 us
    # that closes the window (the first after tlate in either bench)
    late = cycles(0.13e-6, 0.45e-6, 8) + BEFORE + [3.73e-6, 4.16e-6] + cycles(4.18e-6, 0.45e-6, 2)
    values, _ = run_deck(tmp_path, name, [*SUPPLY, *edges(sorted(late) + AFTER)])
    assert values["cmp_min_gap_ns"] == pytest.approx(20.0, abs=0.2)
    # whole cycles alone: crossings 0.18 us apart after each rise, 0.45 us between rises
    values, _ = run_deck(tmp_path, name, [*SUPPLY, *edges(sorted(cycles(0.13e-6, 0.45e-6, 11) + BEFORE))])
    assert values["cmp_min_gap_ns"] == pytest.approx(270.0, abs=0.2)


@pytest.mark.parametrize("name", ["top_reg", "eff"])
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_a_gap_loop_that_stops_short_prints_nothing(tmp_path, name, edge):
    # the loop's measure of one edge finds none (its 99th): the loop stops before the window's end
    lines = [line.replace(f"{edge}=1 td=$&t_", f"{edge}=99 td=$&t_") for line in bench_lines(name)]
    assert lines != bench_lines(name)
    deck = tmp_path / "short.sp"
    sources = [*SUPPLY, *sawtooth(0.45e-6, 0.13e-6, 5e-6)]
    deck.write_text("\n".join(["short", f".param vdd={VDD}", *sources, *lines, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert "out of interval" in text
    assert not re.search(r"^(cmp_min_gap_ns|ripple_mv|eta_pct) = ", text, re.M)


def paused_at(tmp_path, name, sources):
    """The last time point of the bench's transient on these sources."""
    deck_lines = bench_lines(name)
    end = deck_lines.index(".endc")
    deck_lines[end:end] = ["let t_last = time[length(time) - 1]", "print t_last"]
    deck = tmp_path / "pause.sp"
    deck.write_text("\n".join(["pause", f".param vdd={VDD}", *sources, *deck_lines, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^t_last = (\S+)", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    return float(found[1])


def test_top_reg_pauses_at_the_window_end(tmp_path):
    # cmp low at 4.1 us: the run ends just past the rise at 4.18 us, not at tstop = 5 us
    sources = [*SUPPLY, *sawtooth(0.45e-6, 0.13e-6, 5e-6)]
    assert paused_at(tmp_path, "top_reg", sources) == pytest.approx(4.1815e-6, abs=5e-9)


def test_top_reg_waits_for_a_fall_when_cmp_is_high_at_tlate(tmp_path):
    # rises every 0.5 us from 0.05 us, high for 0.2 us: high at 4.1 us (risen at 4.05 us), so the
    # window ends at the rise at 4.55 us, and holds whole cycles from 2.05 us
    sources = [*SUPPLY, *sawtooth(0.5e-6, 0.05e-6, 5e-6)]
    assert paused_at(tmp_path, "top_reg", sources) == pytest.approx(4.5515e-6, abs=5e-9)
    values, _ = run_deck(tmp_path, "top_reg", sources)
    assert values["vout_mean_v"] == pytest.approx(3.02, abs=2e-3)
    assert values["ripple_mv"] == pytest.approx(100.0, abs=1.0)
    # low for 0.3 us of each 0.5 us, less the 1 ns edges
    assert values["cmp_min_gap_ns"] == pytest.approx(299.0, abs=0.2)


def test_top_reg_window_that_never_closes_prints_nothing(tmp_path):
    # one rise at 0.13 us and the next only at 6.13 us, after tstop
    values, _ = run_deck(tmp_path, "top_reg", [*SUPPLY, *sawtooth(6e-6, 0.13e-6, 7e-6)])
    assert values == {}


def test_top_reg_window_open_at_tstop_prints_nothing(tmp_path):
    # rises at 2.6 and 5.1 us: the window's end after 4.1 us comes only after tstop
    values, _ = run_deck(tmp_path, "top_reg", [*SUPPLY, *sawtooth(2.5e-6, 0.1e-6, 6e-6)])
    assert values == {}


def test_eff_over_whole_cycles(tmp_path):
    values, _ = run_deck(tmp_path, "eff", [*SUPPLY, *sawtooth(0.45e-6, 0.13e-6, 5e-6)])
    # mean of v^2 over a cycle of a ramp from 2.97 to 3.07 V into 150 kOhm
    pout = (3.02 ** 2 + 0.1 ** 2 / 12) / 150e3
    assert values["pout_uw"] == pytest.approx(pout * 1e6, rel=2e-3)
    assert values["pin_uw"] == pytest.approx(1440.0, rel=1e-3)
    assert values["eta_pct"] == pytest.approx(100 * pout / 1.44e-3, rel=2e-3)
    assert values["cmp_min_gap_ns"] == pytest.approx(269.0, abs=0.2)


def test_eff_window_that_never_closes_prints_nothing(tmp_path):
    values, _ = run_deck(tmp_path, "eff", [*SUPPLY, *sawtooth(6e-6, 0.13e-6, 7e-6)])
    assert values == {}


def startup_rail(first_fall, period=0.45e-6, ten=0.3e-6, low=2.97, high=3.07, creep=0.0):
    """cmp high from just after the wake to first_fall, then high for 0.4 of each cycle; VOUT
    ramps linearly from 0 at the wake to high at first_fall, then saws from low to high over each
    cycle, each cycle creep higher than the one before."""
    rises = [first_fall + 0.6 * period + period * n for n in range(int(10e-6 / period) + 2)]
    vout = ["0 0", f"{ten:.6g} 0", f"{first_fall:.6g} {high}"]
    cmp = ["0 0", f"{ten + 10e-9:.6g} 0", f"{ten + 11e-9:.6g} {VDD}", f"{first_fall:.6g} {VDD}",
           f"{first_fall + 1e-9:.6g} 0"]
    for n, rise in enumerate(rises):
        shift = creep * n
        vout += [f"{rise:.6g} {high + shift:.6g}", f"{rise + 1e-9:.6g} {low + shift:.6g}",
                 f"{rise + period - 1e-9:.6g} {high + shift:.6g}"]
        cmp += [f"{rise:.6g} 0", f"{rise + 1e-9:.6g} {VDD}", f"{rise + 0.4 * period:.6g} {VDD}",
                f"{rise + 0.4 * period + 1e-9:.6g} 0"]
    return [f"Vcmp cmp 0 pwl({' '.join(cmp)})", f"Vout vout 0 pwl({' '.join(vout)})"]


def test_startup_known_settling_time(tmp_path):
    # VOUT rises from 0 at the wake (0.3 us) to 3.07 V at 4.8 us; final mean 3.02 V, band 2.9596 V,
    # reached at 0.3 us + 4.5 us * 2.9596 / 3.07
    values, _ = run_deck(tmp_path, "startup", startup_rail(4.8e-6))
    assert values["vfinal_v"] == pytest.approx(3.02, abs=2e-3)
    assert values["t_settle_us"] == pytest.approx(4.5 * 0.98 * 3.02 / 3.07, abs=0.01)


def test_startup_that_never_regulates_prints_nothing(tmp_path):
    # cmp never falls: VOUT never reaches its threshold
    sources = ["Vcmp cmp 0 pwl(0 0 0.31u 0 0.311u 1.2)", "Vout vout 0 pwl(0 0 0.3u 0 10u 2.9)"]
    values, _ = run_deck(tmp_path, "startup", sources)
    assert values == {}


def test_startup_still_creeping_prints_nothing(tmp_path):
    # each cycle 20 mV above the one before: two whole cycles differ by more than 0.5 %
    values, _ = run_deck(tmp_path, "startup", startup_rail(4.8e-6, creep=0.02))
    assert values == {}


def test_model_rail_pauses_at_the_first_rise_after_late(tmp_path):
    lines = model_bench.first_rise_after(3.8e-6, 0.6, stop=5e-6)
    deck = tmp_path / "rail.sp"
    deck.write_text("\n".join([
        "rail stand-in", *sawtooth(0.45e-6, 0.13e-6, 5e-6), ".control", "save v(vout) v(cmp)",
        "stop when time > 3.8e-06", "tran 1n 5e-06 0 0.1n", *lines,
        "let t_last = time[length(time) - 1]", "print ok t_last", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    ok = re.search(r"^ok = (\S+)", done.stdout, re.M)
    last = re.search(r"^t_last = (\S+)", done.stdout, re.M)
    # rises at 3.73 and 4.18 us: the run pauses just after 4.18 us
    assert ok and float(ok[1]) == 1
    assert float(last[1]) == pytest.approx(4.1815e-6, abs=5e-9)


def test_model_rail_open_window_is_not_ok(tmp_path):
    lines = model_bench.first_rise_after(3.8e-6, 0.6, stop=5e-6)
    deck = tmp_path / "rail.sp"
    deck.write_text("\n".join([
        "rail stand-in", *sawtooth(2.5e-6, 0.1e-6, 6e-6), ".control", "save v(vout) v(cmp)",
        "stop when time > 3.8e-06", "tran 1n 5e-06 0 0.1n", *lines, "print ok", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    ok = re.search(r"^ok = (\S+)", done.stdout, re.M)
    assert ok and float(ok[1]) == 0


def test_model_rail_deck_writes_figures_only_where_its_window_closed():
    _, control = model_bench.rail_deck(1.2)
    write = next(k for k, line in enumerate(control) if "rail_figures.txt" in line)
    guard = max(k for k, line in enumerate(control[:write]) if line == "if ok")
    assert all(line != "end" for line in control[guard:write])
    assert control[write + 1] == "end"


def sleep_circuit(vref=True):
    """VIN at 1.32 V draws 1 uA, 0.5 uA into the in pin's grounded source and a load that steps
    from 1 to 2 uA at 35 ms; vref at 0.6 V draws 0.2 uA; each boost latch holds its own ya and
    yb."""
    boost = [".subckt boost g va=0 vb=0", "Vya ya g {va}", "Vyb yb g {vb}", ".ends boost"]
    clkdrv = [".subckt clkdrv g", "Xbo1 g boost va=1.25 vb=0.05", "Xbo2 g boost va=1.1 vb=0.2", ".ends clkdrv"]
    top = [".subckt top g", "Xdrv g clkdrv", ".ends top"]
    sources = ["Xdut 0 top", "Vin vin 0 1.32", "Rload vin 0 1.32Meg", "Rback vin in 2.64Meg",
               "Iload vin 0 pwl(0 1u 35m 1u 35.0001m 2u)", "Vinp in 0 0", "Vck ck 0 0", "Ven en 0 0",
               "Vtest test 0 0"]
    if vref:
        sources += ["Vref vref 0 0.6", "Rref vref 0 3Meg"]
    return [*boost, *clkdrv, *top, *sources]


def test_sleep_sums_the_sources_into_the_ip(tmp_path):
    values, _ = run_deck(tmp_path, "sleep", sleep_circuit())
    # 1.5 uA and the load from VIN, 0.5 uA back into in's source, 0.2 uA from vref; the load is
    # 1 uA over the window's first half and 2 uA over its second
    assert values["i_sleep_na"] == pytest.approx(1200 + 1500, abs=1)
    assert values["i_sleep_drift_na"] == pytest.approx(1000, abs=1)
    assert (values["ya1_v"], values["yb1_v"], values["ya2_v"], values["yb2_v"]) == pytest.approx((1.25, 0.05, 1.1, 0.2))


def test_sleep_without_a_source_fails(tmp_path):
    with pytest.raises(SpiceError, match="invalid"):
        run_deck(tmp_path, "sleep", sleep_circuit(vref=False))
