"""Command benches of the datasheet's plots (study/plots.toml), and the measurements that
scripts/plots.py applies to their waveforms.

    python3 scripts/plots_bench.py eff LOAD_UA START_US STOP_US
        the whole rail into a resistor that draws LOAD_UA at 3.0 V, from its operating point just
        below its threshold (as benches/eff.sp), to STOP_US with a 0.1 ns largest step; VOUT, cmp,
        VIN's current and VIN's source written to eff_wave.txt, and the efficiency over whole limit
        cycles, from the first cmp rise after START_US to the last one, printed and written to
        eff_figures.txt.
    python3 scripts/plots_bench.py model
        the model bench's pump run (VOUT held at 2.8 V and 3.1 V, then a burst gap) and its
        comparator run (static currents), then the model's rail parameters as
        scripts/model_bench.py derives them, printed and written to model_rail.txt.

Both build their decks from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, work in $SIGNOFF_DIR and exit
non-zero when a simulation or a measurement fails.
"""
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import spicerun  # noqa: E402
from adaptrail_model import ModelError  # noqa: E402
from spicerun import SpiceError  # noqa: E402

VOUT = 3.0
# the largest step that keeps the kit's PSP from diverging at fast edges (kit notes)
MAX_STEP = 0.1e-9
EFF_COLUMNS = ["time", "v(vout)", "v(cmp)", "i(vin)", "v(vin_s)"]
STARTUP_COLUMNS = ["time", "v(vout)", "v(cmp)"]
EFF_NAMES = ["i_load_ua", "rload_ohm", "t1_us", "t2_us", "cycles", "pin_uw", "pout_uw", "eff_pct", "vout_mean_v",
             "pump_core_extracted"]
RAIL_FIELDS = ["n", "f", "c", "vin", "v_clock", "vmax", "rpmp", "alpha_t", "alpha_b", "e_drv", "i_static",
               "i_vout_static"]


# measurements

def read_wave(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: a header of exactly
    these names, then rows of finite numbers, time never decreasing, at least three rows."""
    path = spicerun.existing(path, "waveform")
    with open(path) as stream:
        header = stream.readline().split()
        if [name.lower() for name in header] != [name.lower() for name in columns]:
            raise SpiceError(f"{path.name} has the columns {header}, not {columns}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"{path.name} is not a table of numbers: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} finite numbers, "
                         f"not a waveform of {len(columns)} columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path.name}: time runs backwards")
    return {name: data[:, k] for k, name in enumerate(columns)}


def crossings(t, y, level, rising=True):
    """Times where y crosses level in one direction, linear between points."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    above = y > level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def mean_between(t, y, t1, t2):
    """Time average of y from t1 to t2 (trapezoids, the ends interpolated)."""
    if not t[0] <= t1 < t2 <= t[-1]:
        raise SpiceError(f"the window {t1:.4g} s to {t2:.4g} s lies outside the run, {t[0]:.4g} s to {t[-1]:.4g} s")
    inside = (t > t1) & (t < t2)
    tt = np.concatenate([[t1], t[inside], [t2]])
    yy = np.concatenate([[np.interp(t1, t, y)], y[inside], [np.interp(t2, t, y)]])
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t2 - t1))


def efficiency(wave, rload, vhalf, t_start):
    """Efficiency over whole limit cycles, from the first cmp rise after t_start to the last rise:
    the power into the load resistor against the power from VIN's source (whose current is
    negative while it delivers). At least one whole cycle is needed."""
    t = wave["time"]
    rises = crossings(t, wave["v(cmp)"], vhalf)
    rises = rises[rises > t_start]
    if len(rises) < 2:
        raise SpiceError(f"{len(rises)} cmp rises after {t_start:.4g} s: no whole limit cycle")
    t1, t2 = float(rises[0]), float(rises[-1])
    pin = mean_between(t, -wave["i(vin)"] * wave["v(vin_s)"], t1, t2)
    pout = mean_between(t, wave["v(vout)"] ** 2 / rload, t1, t2)
    if pin <= 0 or pout <= 0:
        raise SpiceError(f"no power in ({pin:.3g} W) or out ({pout:.3g} W) over the limit cycles")
    return {"t1": t1, "t2": t2, "cycles": len(rises) - 1, "pin": pin, "pout": pout, "eta": pout / pin,
            "vout_mean": mean_between(t, wave["v(vout)"], t1, t2)}


def startup(wave, vhalf, t_enable, t_window):
    """Start-up as benches/startup.sp measures it: the final value is the mean VOUT over the first
    whole limit cycle after t_window, and the start-up time runs from the enable edge to VOUT's
    first rise through 98 % of that value."""
    t, vout = wave["time"], wave["v(vout)"]
    rises = crossings(t, wave["v(cmp)"], vhalf)
    rises = rises[rises > t_window]
    if len(rises) < 2:
        raise SpiceError(f"{len(rises)} cmp rises after {t_window:.4g} s: no whole limit cycle for the final value")
    final = mean_between(t, vout, rises[0], rises[1])
    reached = crossings(t, vout, 0.98 * final)
    reached = reached[reached > t_enable]
    if len(reached) == 0:
        raise SpiceError(f"VOUT never reaches 98 % of {final:.4g} V after the enable")
    return {"t_settle": float(reached[0] - t_enable), "vfinal": final, "t_final1": float(rises[0]),
            "t_final2": float(rises[1])}


# benches

def eff_run(folder, vdd, temp, i_load, t_start, t_stop, netlist):
    rload = VOUT / i_load
    body, _ = model_bench.rail_deck(vdd, rload)
    control = [
        "save v(vout) v(cmp) i(Vin) v(vin_s)",
        f"tran 1n {model_bench.number(t_stop)} 0 {model_bench.number(MAX_STEP)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata eff_wave.txt v(vout) v(cmp) i(Vin) v(vin_s)",
    ]
    wave_file = folder / "eff_wave.txt"
    wave_file.unlink(missing_ok=True)
    model_bench.run(folder, "plots_eff", f"plots bench: whole rail into {i_load * 1e6:.3g} uA, whole limit cycles",
                    body, control, temp, netlist=netlist)
    found = efficiency(read_wave(wave_file, EFF_COLUMNS), rload, vdd / 2, t_start)
    return {"i_load_ua": i_load * 1e6, "rload_ohm": rload, "t1_us": found["t1"] * 1e6, "t2_us": found["t2"] * 1e6,
            "cycles": found["cycles"], "pin_uw": found["pin"] * 1e6, "pout_uw": found["pout"] * 1e6,
            "eff_pct": 100 * found["eta"], "vout_mean_v": found["vout_mean"],
            "pump_core_extracted": int(model_bench.extracted(netlist))}


def model_run(folder, vdd, temp, netlist):
    period = 1 / model_bench.F_CLOCK
    for name in ("pump_figures.txt", "comp_figures.txt"):
        (folder / name).unlink(missing_ok=True)
    loads = model_bench.top_loads(model_bench.TOP, ["p1", "p2", "b1n", "b2n"])
    model_bench.run(folder, "plots_pump", "plots bench: clock driver and pump, vout held at two levels, then a burst gap",
                    *model_bench.pump_deck(vdd, period, loads), temp, netlist=netlist)
    model_bench.run(folder, "plots_comp", "plots bench: comparator on the divider, vout held: static currents",
                    *model_bench.comp_deck(vdd), temp, netlist=netlist, check=model_bench.check_sweep_log)
    pump = spicerun.read_values(folder / "pump_figures.txt", model_bench.PUMP_NAMES)
    comp = spicerun.read_values(folder / "comp_figures.txt", model_bench.COMP_NAMES)
    for name in ("i_comp", "i_div"):
        if comp[name] <= 0:
            raise SpiceError(f"{name} = {comp[name]:.3g} A: no static current")
    rail = model_bench.pump_rail(pump, netlist, vdd, period, comp["i_comp"], comp["i_div"])["rail"]
    values = asdict(rail)
    values["pump_core_extracted"] = int(model_bench.extracted(netlist))
    return values


def main(argv):
    try:
        vdd = float(spicerun.setting("SIGNOFF_VDD"))
        temp = float(spicerun.setting("SIGNOFF_TEMP"))
        folder = Path(spicerun.setting("SIGNOFF_DIR"))
        netlist = spicerun.existing(spicerun.setting("SIGNOFF_NETLIST"), "netlist")
        if argv[:1] == ["eff"] and len(argv) == 4:
            i_load, t_start, t_stop = float(argv[1]) * 1e-6, float(argv[2]) * 1e-6, float(argv[3]) * 1e-6
            if not (0 < i_load < 1e-3 and 0 <= t_start < t_stop <= 20e-6):
                raise SpiceError(f"eff {' '.join(argv[1:])}: a load in uA and 0 <= start < stop <= 20 us")
            figures, name = eff_run(folder, vdd, temp, i_load, t_start, t_stop, netlist), "eff_figures.txt"
        elif argv == ["model"]:
            figures, name = model_run(folder, vdd, temp, netlist), "model_rail.txt"
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (SpiceError, ModelError) as error:
        print(f"plots_bench: {error}", file=sys.stderr)
        return 1
    text = "".join(f"{key} = {value:.8g}\n" for key, value in figures.items())
    (folder / name).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
