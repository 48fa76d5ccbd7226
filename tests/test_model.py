import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import adaptrail_model as model  # noqa: E402
import model_bench  # noqa: E402
import spicerun  # noqa: E402
from adaptrail_model import ModelError  # noqa: E402
from spicerun import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases"
N = 4


def ideal_rail(**changed):
    rail = model.Rail(n=N, f=20e6, c=4e-12, vin=1.2, v_clock=1.2, vmax=6.0, rpmp=50e3, alpha_t=0.0, alpha_b=0.0,
                      e_drv=0.0, i_static=0.0, i_vout_static=0.0)
    return replace(rail, **changed)


def linear_pump_current(n, f, c, alpha_t, r, t_on, vin, vout):
    """I(VOUT) of the linear circuit (clock steps of vin, switches of resistance r closed for t_on
    in each half period), from its periodic steady state: each half period is an affine map."""
    cp = c * (1 + alpha_t)
    def window(switches):
        g = np.zeros((n + 1, n + 1))
        for k in switches:
            for a, b in ((k, k + 1), (k + 1, k)):
                if 1 <= a <= n:
                    g[a - 1, a - 1] -= 1 / r
                    if 1 <= b <= n:
                        g[a - 1, b - 1] += 1 / r
                    else:
                        g[a - 1, n] += (vin if b == 0 else vout) / r
        return expm(g / cp * t_on)
    def clock(nodes, sign):
        step = np.eye(n + 1)
        for k in nodes:
            step[k - 1, n] = sign * vin / (1 + alpha_t)
        return step
    odd = clock([2, 4], -1) @ window([0, 2, 4]) @ clock([2, 4], 1)
    even = clock([1, 3], -1) @ window([1, 3]) @ clock([1, 3], 1)
    period = odd @ even
    steady = np.linalg.solve(np.eye(n) - period[:n, :n], period[:n, n])
    start = (even @ np.r_[steady, 1])
    end = odd @ start
    return cp * ((start[n - 1] + vin / (1 + alpha_t)) - (end[n - 1] + vin / (1 + alpha_t))) * f


def test_ideal_dickson_reaches_n_plus_one_vin():
    assert model.vmax(N, 1.2, 0.0) == pytest.approx(6.0)
    assert model.vmax(N, 1.2, 0.25) == pytest.approx(1.2 * (4 / 1.25 + 1))
    assert model.vmax(N, 1.2, 0.25, v_clock=1.25) == pytest.approx(5.2)
    assert model.rpmp(N, 20e6, 4e-12, 0.0, 0.0) == pytest.approx(50e3)
    assert model.iout(6.0, 3.0, 50e3) == pytest.approx(60e-6)


def test_ideal_efficiency_is_the_voltage_ratio_at_any_current():
    for current in (10e-6, 60e-6):
        assert model.eta(N, 3.0, current, 0.0, 0.0, 20e6, 4e-12, 1.2) == pytest.approx(0.5)
    assert model.eta_ideal(N, 3.0, 1.2) == pytest.approx(0.5)
    assert model.eta(N, 3.0, 60e-6, 0.0, 0.0, 20e6, 4e-12, 1.32) == pytest.approx(3.0 / 6.6)


def test_plate_parasitics_cost_their_charge():
    # 0.01 of 4 pF at 20 MHz, 4 stages, 1.2 V: 3.84 uA on top of 5 x 60 uA
    assert model.iin(N, 60e-6, 0.0, 0.01, 20e6, 4e-12, 1.2) == pytest.approx(303.84e-6)
    assert model.iin(N, 60e-6, 0.25, 0.0, 20e6, 4e-12, 1.2) == pytest.approx(4.2 * 60e-6 + 0.2 * 384e-6)
    assert model.eta(N, 3.0, 60e-6, 0.0, 0.01, 20e6, 4e-12, 1.2) == pytest.approx(180e-6 / (1.2 * 303.84e-6))


def test_rpmp_matches_the_linear_circuit():
    for r in (300.0, 2e3, 6e3):
        b = model.beta(20e-9, r, 4e-12, 0.05)
        expected = (model.vmax(N, 1.2, 0.05) - 3.0) / model.rpmp(N, 20e6, 4e-12, 0.05, b)
        assert linear_pump_current(N, 20e6, 4e-12, 0.05, r, 20e-9, 1.2, 3.0) == pytest.approx(expected, rel=1e-6)


def test_rpmp_tends_to_the_switch_resistances_when_transfers_are_slow():
    r, t_on = 1e6, 20e-9
    b = model.beta(t_on, r, 4e-12, 0.0)
    assert model.rpmp(N, 20e6, 4e-12, 0.0, b) == pytest.approx((N + 1) * r / (20e6 * t_on), rel=1e-3)


def test_switch_resistance_inverts_rpmp():
    for r in (500.0, 2e3):
        rp = model.rpmp(N, 20e6, 4e-12, 0.1, model.beta(20e-9, r, 4e-12, 0.1))
        assert model.switch_resistance(rp, N, 20e6, 4e-12, 0.1, 20e-9) == pytest.approx(r, rel=1e-6)
    with pytest.raises(ModelError):
        model.switch_resistance(30e3, N, 20e6, 4e-12, 0.1, 20e-9)


def test_line_through_two_points_in_either_order():
    # VMAX 5 V, RPMP 40 kohm: 55 uA at 2.8 V, 47.5 uA at 3.1 V
    assert model.line_two_point(2.8, 55e-6, 3.1, 47.5e-6) == pytest.approx((40e3, 5.0))
    assert model.line_two_point(3.1, 47.5e-6, 2.8, 55e-6) == pytest.approx((40e3, 5.0))


def test_line_refuses_a_rising_current_equal_levels_and_nan():
    with pytest.raises(ModelError, match="rises"):
        model.line_two_point(2.8, 47.5e-6, 3.1, 55e-6)
    with pytest.raises(ModelError, match="too close"):
        model.line_two_point(3.0, 55e-6, 3.0, 47.5e-6)
    with pytest.raises(ModelError):
        model.line_two_point(2.8, float("nan"), 3.1, 47.5e-6)


def test_alpha_t_from_vmax_and_the_clock_swing():
    assert model.alpha_t_from_vmax(N, 1.2, 1.25, 5.2) == pytest.approx(0.25)
    assert model.alpha_t_from_vmax(N, 1.08, 1.08, 5.4) == pytest.approx(0.0)
    for wrong in (1.0, 6.5, float("nan")):
        with pytest.raises(ModelError):
            model.alpha_t_from_vmax(N, 1.2, 1.25, wrong)


def test_alpha_t_from_the_input_current_slope():
    assert model.alpha_t_from_slope(N, 4 / 1.25 + 1) == pytest.approx(0.25)
    assert model.alpha_t_from_slope(N, 5.0) == pytest.approx(0.0)
    for wrong in (0.9, 5.5):
        with pytest.raises(ModelError):
            model.alpha_t_from_slope(N, wrong)


def test_burst_duty_and_overheads():
    ideal = model.burst(ideal_rail(), 3.0, 20e-6)
    assert ideal["duty"] == pytest.approx(1 / 3)
    assert ideal["eta"] == pytest.approx(0.5)
    # 10 uA at rest: 100 uA in bursts plus 10 uA
    assert model.burst(ideal_rail(i_static=10e-6), 3.0, 20e-6)["eta"] == pytest.approx(60e-6 / (1.2 * 110e-6))
    # 1.8 pJ a cycle at 20 MHz is 30 uA from 1.2 V while running: a third of it on average
    assert model.burst(ideal_rail(e_drv=1.8e-12), 3.0, 20e-6)["i_vin"] == pytest.approx(110e-6)
    # the divider's current adds to the duty
    assert model.burst(ideal_rail(i_vout_static=10e-6), 3.0, 20e-6)["duty"] == pytest.approx(0.5)
    with pytest.raises(ModelError, match="duty"):
        model.burst(ideal_rail(), 3.0, 70e-6)


def test_drivers_energy_is_what_the_paper_leaves_over():
    rail = ideal_rail(i_static=10e-6)
    assert model.drivers_energy(rail, 300e-6 + 30e-6 + 10e-6, 60e-6) == pytest.approx(1.8e-12)


def test_ripple_budget_of_the_architecture():
    # hysteresis 20 mV, loop 60 ns, 60 uA into 90 pF at 20 MHz, 10 uA load: about 100 mV
    assert model.ripple(20e-3, 60e-9, 20e6, 60e-6, 90e-12, 10e-6) == pytest.approx(20e-3 + 2.2 * 60e-6 / 1.8e-3
                                                                                      + 60e-9 * 10e-6 / 90e-12)


def test_comparator_noise_of_known_spectra():
    frequency = np.geomspace(1e3, 1e9, 400)
    flat = model.comparator_noise(frequency, np.full_like(frequency, 10e-9), 1e3, 1.001e6)
    assert flat == pytest.approx(10e-6, rel=1e-3)
    pink = model.comparator_noise(frequency, 1e-6 / np.sqrt(frequency), 1e3, 1e7)
    assert pink == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=0.01)
    with pytest.raises(ModelError):
        model.comparator_noise(frequency[::-1], np.full_like(frequency, 1e-9), 1e3, 1e6)
    with pytest.raises(ModelError):
        model.comparator_noise(frequency, np.full_like(frequency, -1e-9), 1e3, 1e6)
    with pytest.raises(ModelError, match="covers"):
        model.comparator_noise(frequency, np.full_like(frequency, 1e-9), 10.0, 1e6)


def test_thermal_noise_density():
    assert model.thermal_noise_density(1e6, 27.0) == pytest.approx(128.7e-9, rel=1e-3)


# the bench's reading of its runs

def sweep(crossing):
    """cmp against a rising VOUT: run (high) below the crossing."""
    volts = np.linspace(2.97, 3.03, 301)
    return np.column_stack([volts, 1.2 * (volts < crossing)])


def test_thresholds_from_sweeps_in_both_directions():
    up = sweep(3.0031)
    down = sweep(2.9969)[::-1]
    upper, lower = model_bench.hysteresis(up, down, 1.2)
    assert upper == pytest.approx(3.0031, abs=2e-4)
    assert lower == pytest.approx(2.9969, abs=2e-4)
    with pytest.raises(SpiceError, match="wrong way"):
        model_bench.hysteresis(down, up, 1.2)
    with pytest.raises(SpiceError, match="below the lower"):
        model_bench.hysteresis(sweep(2.9969), sweep(3.0031)[::-1], 1.2)
    flat = up.copy()
    flat[:, 1] = 1.2
    with pytest.raises(SpiceError, match="0 times"):
        model_bench.hysteresis(flat, down, 1.2)


def pump_values(**changed):
    # VMAX 5 V, RPMP 40 kohm; IIN = 4.2 IOUT + 100 uA, so alpha_t = 0.25
    values = {"iout1": 55e-6, "iin1": -(4.2 * 55e-6 + 100e-6), "iout2": 47.5e-6, "iin2": -(4.2 * 47.5e-6 + 100e-6)}
    values.update(changed)
    return values


def test_pump_line_in_the_bench_sign_convention():
    points, rpmp, vmax, slope = model_bench.pump_line(pump_values())
    assert (rpmp, vmax, slope) == pytest.approx((40e3, 5.0, 4.2))
    assert model_bench.at_vout(points, 3.0) == pytest.approx((50e-6, 4.2 * 50e-6 + 100e-6))
    with pytest.raises(SpiceError, match="pump gives"):
        model_bench.pump_line(pump_values(iin2=4.2 * 47.5e-6 + 100e-6))


def test_rail_window_must_close_in_time():
    rail = {"t1": 2.1e-6, "t2": 3.9e-6, "pout_avg": 60e-6, "pin_avg": 200e-6}
    assert model_bench.whole_cycles(rail) == pytest.approx(30.0)
    with pytest.raises(SpiceError, match="limit cycles"):
        model_bench.whole_cycles({**rail, "t2": 5.5e-6})
    with pytest.raises(SpiceError, match="limit cycles"):
        model_bench.whole_cycles({**rail, "t1": 1.9e-6})


def test_pump_plates_from_an_extraction():
    stages, plate = model_bench.pump_plates(CASES / "model_pump.spice")
    assert stages == pytest.approx({f"n{k}": 2000e-12 for k in range(1, 5)})
    assert plate == pytest.approx(70e-15)
    with pytest.raises(SpiceError, match="n5"):
        model_bench.pump_plates(CASES / "model_pump_no_stage.spice")


def test_missing_or_garbled_simulator_output_fails(tmp_path):
    with pytest.raises(SpiceError):
        model_bench.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "comp_noise.txt"
    garbled.write_text(" 1.0e3 2.0e-6\n 2.0e3 nan\n 4.0e3 1.0e-6\n")
    with pytest.raises(SpiceError):
        model_bench.read_columns(garbled, 2)
    garbled.write_text(" 1.0e3 2.0e-6\n 2.0e3 Error: no such vector\n")
    with pytest.raises(SpiceError):
        model_bench.read_columns(garbled, 2)
    figures = tmp_path / "pump_figures.txt"
    figures.write_text("iout1 = 5.5e-05\ntran1.iin1 = -3.3e-04\n")
    with pytest.raises(SpiceError):
        spicerun.read_values(figures, model_bench.PUMP_NAMES)


def test_sweep_log_allows_only_a_recovered_gmin_stepping():
    model_bench.check_sweep_log("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    model_bench.check_sweep_log("OSDI(debug) n.xdiv.xru8.nr1: WARNING: V(i2,Warning: Dynamic gmin stepping failed\n")
    with pytest.raises(SpiceError):
        model_bench.check_sweep_log("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
    with pytest.raises(SpiceError):
        model_bench.check_sweep_log("Error: no such vector tap_v\n")


def test_sweep_log_allows_a_source_stepping_only_where_the_transient_op_finished():
    found = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    model_bench.check_sweep_log("Warning: Dynamic gmin stepping failed\n" + found)
    model_bench.check_sweep_log(found + found)
    # the two streams on one line
    model_bench.check_sweep_log("OSDI(debug) x: WARNING: V(Warning: source stepping failed\nNote: Transient op finished successfully\n")
    for text in ("Warning: source stepping failed\nNote: Transient op started\n",
                 "Warning: source stepping failed\nError: Transient op failed, timestep too small\n",
                 # the second failure has no finished transient op of its own
                 found + "Warning: source stepping failed\n",
                 "Warning: source stepping failed\nWarning: source stepping failed\nNote: Transient op finished successfully\n",
                 "Note: Transient op finished successfully\nWarning: source stepping failed\n"):
        with pytest.raises(SpiceError):
            model_bench.check_sweep_log(text)


def bench_inputs(tap_density=200e-9):
    # VMAX 5.5 V, RPMP 60 kohm, alpha_t 0.25 (clock swing 1.34375 V); 3 pF stages with 70 fF on the
    # clock lines;
    # drivers 3 pJ a cycle (50 uA at 20 MHz from 1.2 V) and 10 uA at rest
    intercept = (0.2 + 70e-15 / 12e-12) * 20e6 * 4 * 3e-12 * 1.2 + 50e-6 + 10e-6
    pump = {"iout1": 45e-6, "iin1": -(4.2 * 45e-6 + intercept), "iout2": 40e-6, "iin2": -(4.2 * 40e-6 + intercept),
            "irest": -10e-6, "vb2": 2.1, "b_low": 0.4, "p_high": 1.34375, "p_low": 0.0, "cap_density": 1.5e-15}
    comp = {"i_comp": 4e-6, "i_div": 0.6e-6, "tap_v": 0.6}
    frequency = np.geomspace(1e3, 1e9, 121)
    noise = np.column_stack([frequency, np.full_like(frequency, 1e-6)])
    tap = np.column_stack([frequency[:61], np.full(61, tap_density)])
    rail = {"t1": 2.1e-6, "t2": 3.9e-6, "pout_avg": 60e-6, "pin_avg": 200e-6, "vout_mean": 3.01,
            "vout_max": 3.05, "vout_min": 2.98, "duty_sim": 0.45}
    return pump, comp, noise, tap, sweep(3.003), sweep(2.997)[::-1], rail, CASES / "model_pump.spice", 1.2, 27.0


def test_bench_figures_from_known_runs():
    figures = model_bench.evaluate(*bench_inputs())
    i_pump = 2.5 / 60e3
    duty = 20.6e-6 / i_pump
    paper = 4.2 * i_pump + (0.2 + 70e-15 / 12e-12) * 20e6 * 4 * 3e-12 * 1.2
    eta = 100 * 3.0 * 20e-6 / (1.2 * (duty * (paper + 50e-6) + 14e-6))
    assert figures["eff_model_pct"] == pytest.approx(eta, rel=1e-6)
    assert figures["eff_sim_pct"] == pytest.approx(30.0)
    assert figures["eff_err_pct"] == pytest.approx(abs(eta - 30) / 30 * 100, rel=1e-6)
    assert figures["e_drv_pj"] == pytest.approx(3.0, rel=1e-6)
    assert figures["alpha_t"] == pytest.approx(0.25)
    assert figures["alpha_b"] == pytest.approx(70e-15 / 12e-12)
    assert figures["rpmp_kohm"] == pytest.approx(60.0)
    assert figures["hyst_mv"] == pytest.approx(6.0, abs=0.3)
    assert figures["noise_vout_mv"] == pytest.approx(1e-3 * math.sqrt(1 / 60e-9 - 1e3), rel=0.01)


def test_bench_refuses_a_divider_without_resistor_noise():
    with pytest.raises(SpiceError, match="noise is missing"):
        model_bench.evaluate(*bench_inputs(tap_density=10e-9))


def test_scaled_rail_returns_the_drawn_design_unchanged_and_moves_with_the_switch():
    c, r, t_on, alpha_t = 4e-12, 1e3, 20e-9, 0.2
    rp = model.rpmp(N, 20e6, c, alpha_t, model.beta(t_on, r, c, alpha_t))
    rail = ideal_rail(c=c, alpha_t=alpha_t, rpmp=rp, vmax=model.vmax(N, 1.2, alpha_t) - 0.1, i_static=20e-6)
    assert rail.v_clock == 1.2
    chosen = model.Design(f=20e6, c=c, r=r, t_on=t_on)
    same = model.scaled_rail(rail, chosen, chosen, alpha_t * c * r, 15e-6)
    assert (same.rpmp, same.vmax, same.alpha_t, same.i_static) == pytest.approx((rp, rail.vmax, alpha_t, 20e-6))
    wider = model.scaled_rail(rail, chosen, replace(chosen, r=r / 2), alpha_t * c * r, 15e-6)
    assert wider.alpha_t == pytest.approx(2 * alpha_t)
    assert wider.vmax == pytest.approx(model.vmax(N, 1.2, 2 * alpha_t) - 0.1)
    faster = model.scaled_rail(rail, chosen, replace(chosen, f=40e6), alpha_t * c * r, 15e-6)
    assert faster.i_static == pytest.approx(35e-6)
    with pytest.raises(ModelError, match="window"):
        model.optimum(rail, chosen, alpha_t * c * r, 15e-6, 3.0, 20e-6, (1e-3, 2e-3), [10e6, 20e6], [2.0, 5.0])
