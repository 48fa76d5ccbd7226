"""Measurements and readers of the datasheet's plots (scripts/plots_bench.py, scripts/plots.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import adaptrail_model as model  # noqa: E402
import plots  # noqa: E402
import plots_bench  # noqa: E402
from spicerun import SpiceError  # noqa: E402


def square(t, period, first_rise, duty):
    """1.2 V while (t - first_rise) mod period < duty * period, after first_rise; 0 otherwise."""
    phase = np.mod(t - first_rise, period)
    return np.where((t >= first_rise) & (phase < duty * period), 1.2, 0.0)


def rail_wave(period=1e-6, first_rise=0.3e-6, duty=0.25, stop=3.5e-6, i_on=100e-6, i_off=10e-6, vout=3.0):
    t = np.linspace(0, stop, 70001)
    cmp = square(t, period, first_rise, duty)
    return {"time": t, "v(vout)": np.full_like(t, vout), "v(cmp)": cmp,
            "i(vin)": -np.where(cmp > 0.6, i_on, i_off), "v(vin_s)": np.full_like(t, 1.2)}


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


# crossings and averages

def test_crossings_of_a_sine():
    t = np.linspace(0, 2e-6, 20001)
    y = np.sin(2 * np.pi * 1e6 * t)
    assert plots_bench.crossings(t, y, 0.5) == pytest.approx([1 / 12 * 1e-6, 13 / 12 * 1e-6], abs=1e-10)
    assert plots_bench.crossings(t, y, 0.5, rising=False) == pytest.approx([5 / 12 * 1e-6, 17 / 12 * 1e-6], abs=1e-10)


def test_mean_of_a_ramp_between_points():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    assert plots_bench.mean_between(t, 2 * t, 0.5, 3.0) == pytest.approx(3.5)
    with pytest.raises(SpiceError):
        plots_bench.mean_between(t, t, 1.0, 5.0)


# efficiency over whole limit cycles

def test_efficiency_over_whole_cycles():
    found = plots_bench.efficiency(rail_wave(), 150e3, 0.6, 0.1e-6)
    # rises at 0.3, 1.3, 2.3, 3.3 us: three cycles; VIN gives 1.2 V x (25 % of 100 uA + 75 % of 10 uA)
    assert found["t1"] == pytest.approx(0.3e-6, abs=1e-10)
    assert found["t2"] == pytest.approx(3.3e-6, abs=1e-10)
    assert found["cycles"] == 3
    assert found["pin"] == pytest.approx(1.2 * 32.5e-6, rel=1e-3)
    assert found["pout"] == pytest.approx(60e-6, rel=1e-9)
    assert found["eta"] == pytest.approx(60 / 39, rel=1e-3)
    assert found["vout_mean"] == pytest.approx(3.0)


def test_efficiency_starts_after_the_start_time():
    found = plots_bench.efficiency(rail_wave(), 150e3, 0.6, 0.5e-6)
    assert found["t1"] == pytest.approx(1.3e-6, abs=1e-10)
    assert found["cycles"] == 2


def test_efficiency_needs_a_whole_cycle():
    with pytest.raises(SpiceError, match="no whole limit cycle"):
        plots_bench.efficiency(rail_wave(), 150e3, 0.6, 2.5e-6)


def test_efficiency_refuses_a_source_that_takes_power():
    wave = rail_wave()
    wave["i(vin)"] = -wave["i(vin)"]
    with pytest.raises(SpiceError, match="no power"):
        plots_bench.efficiency(wave, 150e3, 0.6, 0.1e-6)


# start-up

def startup_wave():
    t = np.linspace(0, 8e-6, 80001)
    vout = np.clip((t - 1e-6) * 1.5e6, 0, 3.0)
    cmp = np.where(t < 3e-6, 1.2, square(t, 0.7e-6, 3.5e-6, 0.2))
    return {"time": t, "v(vout)": vout, "v(cmp)": cmp}


def test_startup_time_and_final_value():
    found = plots_bench.startup(startup_wave(), 0.6, 1e-6, 6e-6)
    # 98 % of 3.0 V on a 1.5 V/us ramp from 1 us
    assert found["vfinal"] == pytest.approx(3.0)
    assert found["t_settle"] == pytest.approx(2.94 / 1.5e6, abs=1e-9)
    assert found["t_final1"] == pytest.approx(6.3e-6, abs=1e-9)


def test_startup_needs_a_final_cycle():
    with pytest.raises(SpiceError, match="final value"):
        plots_bench.startup(startup_wave(), 0.6, 1e-6, 7.5e-6)


def test_startup_needs_the_rail_to_rise():
    wave = startup_wave()
    wave["v(vout)"] = np.full_like(wave["time"], 3.0)
    with pytest.raises(SpiceError, match="never reaches"):
        plots_bench.startup(wave, 0.6, 1e-6, 6e-6)


# readers

def test_read_wave(tmp_path):
    path = write_table(tmp_path / "w.txt", ["time", "v(vout)", "v(cmp)"], [[k * 1e-9, 3.0, 1.2] for k in range(5)])
    wave = plots_bench.read_wave(path, plots_bench.STARTUP_COLUMNS)
    assert wave["time"][-1] == pytest.approx(4e-9)
    assert wave["v(cmp)"][0] == pytest.approx(1.2)


@pytest.mark.parametrize("header, rows, text", [
    (["time", "v(cmp)", "v(vout)"], [[k, 3.0, 1.2] for k in range(5)], "columns"),
    (["time", "v(vout)", "v(cmp)"], [[k, 3.0, 1.2] for k in range(2)], "rows"),
    (["time", "v(vout)", "v(cmp)"], [[-k, 3.0, 1.2] for k in range(5)], "backwards"),
])
def test_read_wave_refuses_bad_tables(tmp_path, header, rows, text):
    path = write_table(tmp_path / "w.txt", header, rows)
    with pytest.raises(SpiceError, match=text):
        plots_bench.read_wave(path, plots_bench.STARTUP_COLUMNS)


def test_read_wave_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(vout) v(cmp)\n0 3.0 1.2\n1e-9 3.0 nan\n2e-9 3.0 1.2\n")
    with pytest.raises(SpiceError):
        plots_bench.read_wave(path, plots_bench.STARTUP_COLUMNS)
    path.write_text("time v(vout) v(cmp)\n0 3.0 1.2\n1e-9 3.0 x\n2e-9 3.0 1.2\n")
    with pytest.raises(SpiceError):
        plots_bench.read_wave(path, plots_bench.STARTUP_COLUMNS)
    with pytest.raises(SpiceError, match="does not exist"):
        plots_bench.read_wave(tmp_path / "none.txt", plots_bench.STARTUP_COLUMNS)


def trim_lines(codes=range(32)):
    return "".join(f"code {code} vth {2.74 + 0.017 * code:.5f}\n" for code in codes)


def test_read_trim(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(trim_lines(reversed(range(32))))
    values = plots.read_trim(path)
    assert values[0] == pytest.approx(2.74)
    assert values[31] == pytest.approx(2.74 + 0.017 * 31)


@pytest.mark.parametrize("text", [
    trim_lines(range(31)),
    trim_lines(range(32)) + "code 5 vth 2.8\n",
    trim_lines(range(31)) + "code 31 vth 2.8 x\n",
    trim_lines(range(31)) + "code 31 vth 0.6\n",
    trim_lines(range(31)) + "code 32 vth 2.8\n",
    trim_lines(range(31)) + "code 31 vth two\n",
])
def test_read_trim_refuses_bad_files(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        plots.read_trim(path)
    with pytest.raises(SpiceError):
        plots.read_trim(tmp_path / "none.txt")


def ideal_rail_text(**changed):
    values = {"n": 4, "f": 20e6, "c": 4e-12, "vin": 1.2, "v_clock": 1.2, "vmax": 6.0, "rpmp": 50e3, "alpha_t": 0.0,
              "alpha_b": 0.0, "e_drv": 0.0, "i_static": 0.0, "i_vout_static": 0.0, "pump_core_extracted": 1}
    values.update(changed)
    return "".join(f"{name} = {value:.8g}\n" for name, value in values.items())


def test_model_curve_of_an_ideal_rail(tmp_path):
    # 60 uA at 3.0 V from 6 V over 50 kOhm; an ideal four-stage pump takes 5 I from VIN at 1.2 V: 50 %
    path = tmp_path / "model_rail.txt"
    path.write_text(ideal_rail_text())
    rail, extracted = plots.read_rail(path)
    assert extracted
    assert rail.n == 4
    eta = plots.model_curve(rail, [5e-6, 20e-6, 59e-6, 61e-6])
    assert eta[:3] == pytest.approx([0.5, 0.5, 0.5])
    assert np.isnan(eta[3])


def test_model_curve_counts_the_static_current(tmp_path):
    path = tmp_path / "model_rail.txt"
    path.write_text(ideal_rail_text(i_static=5e-6))
    rail, _ = plots.read_rail(path)
    # 20 uA: 100 uA from VIN in bursts and 5 uA at rest
    assert plots.model_curve(rail, [20e-6])[0] == pytest.approx(3.0 * 20 / (1.2 * 105))
    assert isinstance(rail, model.Rail)


def test_read_rail_refuses_missing_and_garbled_fields(tmp_path):
    path = tmp_path / "model_rail.txt"
    path.write_text(ideal_rail_text().replace("rpmp = 50000\n", ""))
    with pytest.raises(SpiceError):
        plots.read_rail(path)
    path.write_text(ideal_rail_text().replace("rpmp = 50000", "rpmp = fifty"))
    with pytest.raises(SpiceError):
        plots.read_rail(path)
    path.write_text(ideal_rail_text(n=2.5))
    with pytest.raises(SpiceError):
        plots.read_rail(path)


def test_log_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nt_settle_us = 4.84\nvfinal_v = 3.01\n")
    assert plots.log_figure(log, "t_settle_us") == pytest.approx(4.84)
    log.write_text("t_settle_us = 4.84\nt_settle_us = 4.9\n")
    with pytest.raises(SpiceError):
        plots.log_figure(log, "t_settle_us")
    log.write_text("vfinal_v = 3.01\n")
    with pytest.raises(SpiceError):
        plots.log_figure(log, "t_settle_us")
