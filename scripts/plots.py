"""The datasheet's plots (`make plots`), outside CI.

Runs the benches of study/plots.toml through `signoff sim` (the pump core extracted as in the
sign-off, at most three ngspice processes at once), redraws the pump core's layout picture with
layout/ar_pump.py, and writes

    doc/plot_efficiency.png  efficiency against load at typ_1p20V_27C, transistors and model
    doc/plot_startup.png     VOUT and cmp from the wake out of shutdown, 10 uA
    doc/plot_trim.png        the divider's threshold at every trim code, three corners
    doc/ar_pump_layout.png   the pump core as drawn
    doc/plots.md             what each plot shows, its figures and the runs that made them

Run folders are under build/plots/. `--redraw` draws again from the runs already there.
"""
import argparse
import datetime
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import adaptrail_model as model  # noqa: E402
import plots_bench  # noqa: E402
import spicerun  # noqa: E402
from adaptrail_model import ModelError  # noqa: E402
from spicerun import SpiceError  # noqa: E402

CONFIG = "study/plots.toml"
BUILD = Path("build/plots")
TYPICAL = "typ_1p20V_27C"
CORNERS = ["typ_1p20V_27C", "slow_1p08V_m20C", "fast_1p32V_85C"]
VDD = {"typ_1p20V_27C": 1.20, "slow_1p08V_m20C": 1.08, "fast_1p32V_85C": 1.32}
LOADS_UA = [5, 10, 20, 40]
EFF_BENCHES = [f"plot_eff_{load}" for load in LOADS_UA]
# longest first, so that the three processes finish together
TYPICAL_BENCHES = ["plot_startup", "plot_eff_5", "plot_eff_10", "plot_eff_20", "plot_eff_40", "plot_model"]
JOBS = 3
EFF_LIMIT_PCT = 18.0
SPEC_LOAD_UA = 20
VREF = 0.6
TRIM_NOMINAL, TRIM_BAND = 3.00, 0.02
# benches/plot_startup.sp: enable edge, final-value window (tstop - 2 us)
T_ENABLE, T_WINDOW = 1e-6, 6e-6
MODEL_VOUT = 3.0
FIGSIZE, DPI = (6, 4), 100


# reading the runs

def run_folder(out, bench, corner):
    return spicerun.existing(Path(out) / "spec" / bench / corner / "cells.spice", f"the run of {bench} at {corner}:").parent


def read_trim(path):
    """Thresholds of a trim_thresholds.txt: 32 lines 'code K vth V', every code 0 to 31 once."""
    path = spicerun.existing(path, "trim thresholds")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4 or words[0] != "code" or words[2] != "vth":
            raise SpiceError(f"{path.name} line {number} is not 'code K vth V': {line.strip()[:80]}")
        try:
            code, value = float(words[1]), float(words[3])
        except ValueError:
            raise SpiceError(f"{path.name} line {number} holds no numbers: {line.strip()[:80]}") from None
        if code != int(code) or not 0 <= code <= 31 or int(code) in found:
            raise SpiceError(f"{path.name} line {number}: code {words[1]} is not a new code of 0 to 31")
        if not 1.0 < value < 5.0:
            raise SpiceError(f"{path.name} line {number}: threshold {value} V is no threshold of a 3 V rail")
        found[int(code)] = value
    if len(found) != 32:
        raise SpiceError(f"{path.name} gives {len(found)} codes, not 32")
    return np.array([found[code] for code in range(32)])


def read_rail(path):
    """The model's rail from a model_rail.txt of the plots bench."""
    values = spicerun.read_values(path, plots_bench.RAIL_FIELDS + ["pump_core_extracted"])
    extracted = values.pop("pump_core_extracted")
    if values["n"] != int(values["n"]) or values["n"] < 1:
        raise SpiceError(f"{Path(path).name}: n = {values['n']} stages")
    values["n"] = int(values["n"])
    return model.Rail(**values), bool(extracted)


def model_curve(rail, loads, vout=MODEL_VOUT):
    """The model's efficiency (0 to 1) at each load (A); nan where the pump can't hold the load."""
    etas = []
    for load in loads:
        try:
            etas.append(model.burst(rail, vout, load)["eta"])
        except ModelError:
            etas.append(np.nan)
    return np.array(etas)


def log_figure(log, name):
    """A figure that a deck printed as 'name = value' in its run.log, exactly once."""
    text = spicerun.existing(log, "run log").read_text(errors="replace")
    values = [line.split("=", 1)[1] for line in text.splitlines()
              if line.split("=", 1)[0].strip().lower() == name and "=" in line]
    if len(values) != 1:
        raise SpiceError(f"{Path(log).name} prints {name} {len(values)} times, not once")
    return spicerun.spice_number(values[0])


# running

def simulate(out_trim, out_typical):
    """The benches: the trim at three corners, then the typical corner's transients."""
    steps = [
        (["signoff", "sim", CONFIG, "plot_trim", "--corner", ",".join(CORNERS), "-j", str(JOBS), "--out", str(out_trim)],
         out_trim),
        (["signoff", "sim", CONFIG, *TYPICAL_BENCHES, "--corner", TYPICAL, "-j", str(JOBS), "--out", str(out_typical)],
         out_typical),
    ]
    runs = []
    for argv, out in steps:
        start = time.time()
        log = Path(str(out) + ".log")
        log.parent.mkdir(parents=True, exist_ok=True)
        print("+", " ".join(argv), flush=True)
        with open(log, "w") as stream:
            done = subprocess.run(argv, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        print(text, end="", flush=True)
        if done.returncode:
            raise SpiceError(f"signoff sim exited with {done.returncode} (see {log})")
        runs.append((" ".join(argv), time.time() - start))
    return runs


def draw_layout(png):
    """The pump core's picture by layout/ar_pump.py (its GDS goes to build/gds)."""
    environment = dict(os.environ)
    if not environment.get("KLAYOUT_PATH"):
        environment["KLAYOUT_PATH"] = str(Path(spicerun.setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    environment["PNG"] = str(png)
    before = png.stat().st_mtime if png.exists() else 0
    done = subprocess.run(["klayout", "-zz", "-r", "layout/ar_pump.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode or not png.exists() or png.stat().st_mtime <= before:
        raise SpiceError(f"layout/ar_pump.py wrote no new {png}: {(done.stdout + done.stderr).strip()[-300:]}")


# drawing

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    return plt, fig, ax


def draw_efficiency(png, loads_ua, eff_pct, curve_ua, curve_pct):
    plt, fig, ax = figure()
    ax.plot(curve_ua, curve_pct, "-", color="tab:blue", label="behavioural model (parameters from block runs)")
    ax.plot(loads_ua, eff_pct, "o", color="tab:red", label="transistors, whole rail, pump core extracted")
    ax.axhline(EFF_LIMIT_PCT, color="grey", ls="--", lw=1)
    ax.plot([SPEC_LOAD_UA], [EFF_LIMIT_PCT], "v", color="grey", label=f"limit at {SPEC_LOAD_UA} uA: {EFF_LIMIT_PCT:.0f} %")
    ax.set_xscale("log")
    ticks = sorted({2, *loads_ua, 60})
    ax.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    ax.set_xticks([], minor=True)
    ax.set_xlabel("load current (uA) at 3.0 V")
    ax.set_ylabel("efficiency (%)")
    ax.set_ylim(0, max(50, np.nanmax(curve_pct) + 5, max(eff_pct) + 5))
    ax.set_title(f"Efficiency against load, {TYPICAL}")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def draw_startup(png, wave, found):
    plt, fig, ax = figure()
    t = wave["time"] * 1e6
    ax.plot(t, wave["v(vout)"], color="tab:blue", lw=1, label="VOUT")
    ax.plot(t, wave["v(cmp)"], color="tab:orange", lw=0.7, label="cmp (1: pump runs)")
    settled = (T_ENABLE + found["t_settle"]) * 1e6
    ax.axvline(T_ENABLE * 1e6, color="grey", ls=":", lw=1)
    ax.text(T_ENABLE * 1e6 + 0.05, 3.2, "en rises", fontsize=8)
    ax.axvline(settled, color="grey", ls="--", lw=1)
    ax.annotate(f"within 2 % of {found['vfinal']:.3f} V,\n{found['t_settle'] * 1e6:.2f} us after en",
                xy=(settled, 0.98 * found["vfinal"]), xytext=(5.4, 2.0),
                fontsize=8, arrowprops={"arrowstyle": "->", "lw": 0.7})
    ax.set_ylim(-0.1, 3.4)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("voltage (V)")
    ax.set_xlim(0, t[-1])
    ax.set_title(f"Start-up from shutdown, 10 uA, {TYPICAL}")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="center left", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def draw_trim(png, thresholds):
    plt, fig, ax = figure()
    codes = np.arange(32)
    ax.axhspan(TRIM_NOMINAL * (1 - TRIM_BAND), TRIM_NOMINAL * (1 + TRIM_BAND), color="tab:green", alpha=0.15,
               label="3.00 V +-2 %")
    for (corner, values), style in zip(thresholds.items(), ["o-", "s-", "^-"]):
        ax.plot(codes, values, style, ms=3, lw=1, label=corner)
    ax.axvline(16, color="grey", ls=":", lw=1)
    ax.text(16.3, min(min(values) for values in thresholds.values()), "nominal code 16", fontsize=8)
    ax.set_xlabel("trim code")
    ax.set_ylabel("VOUT threshold (V)")
    ax.set_xlim(-0.5, 31.5)
    ax.set_title("Regulation threshold set by the divider, VREF / ratio")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


# the page

def page(eff, model_pct, model_range, startup_found, startup_deck, thresholds, runs, extracted):
    when = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    lines = [
        "<!-- generated by scripts/plots.py (`make plots`); do not edit -->",
        "# Plots",
        "",
        f"Made by `make plots` (scripts/plots.py) on {when}: the benches of study/plots.toml through `signoff sim`,"
        " run folders under build/plots. The pump core is its extracted netlist (capacitance only) in every"
        f" whole-rail run ({'checked' if extracted else 'NOT extracted'}); the other blocks are schematics.",
        "",
        "## Efficiency against load (plot_efficiency.png)",
        "",
        f"The whole rail at {TYPICAL}, code 16, from 2.95 V and its operating point as benches/eff.sp, into a resistor that draws the"
        " load at 3.0 V (benches plot_eff_5 to plot_eff_40, scripts/plots_bench.py eff, 0.1 ns largest step):"
        " output power in the load against the power from VIN's source, averaged from a cmp rise to a later cmp"
        " rise. The curve is the behavioural model (model/adaptrail_model.py, burst operation at VOUT = 3.0 V)"
        " on the parameters that the model bench's pump and comparator runs give (bench plot_model:"
        f" VMAX, RPMP, alpha T, drivers' energy, static currents), drawn from {model_range[0]:.1f} to"
        f" {model_range[1]:.1f} uA, where its pump still holds the load. The specification's limit is {EFF_LIMIT_PCT:.0f} % at {SPEC_LOAD_UA} uA.",
        "",
        "| load | transistors | model | window | whole cycles | mean VOUT |",
        "|---|---|---|---|---|---|",
    ]
    for load, found, pct in zip(LOADS_UA, eff, model_pct):
        lines.append(f"| {load} uA | {found['eff_pct']:.1f} % | {pct:.1f} % | {found['t1_us']:.2f} to "
                     f"{found['t2_us']:.2f} us | {found['cycles']:.0f} | {found['vout_mean_v']:.3f} V |")
    lines += [
        "",
        "## Start-up (plot_startup.png)",
        "",
        f"VOUT and cmp at {TYPICAL} (VIN 1.20 V, the corner's own; the specification's startup row is taken at"
        " VIN 1.08 V, so its figure is longer) from VIN's ramp with en low, en rising at 1 us, 10 uA load, as"
        " benches/startup.sp, but stopped at 8 us and at a 0.07 ns largest step, since at 0.1 ns the deck stopped"
        " with \"timestep too small\" at 6.0 us (bench plot_startup, benches/plot_startup.sp). Start-up time"
        " from the enable edge to VOUT's first rise through 98 % of its final value (the mean over the first"
        f" whole limit cycle after 6 us): {startup_found['t_settle'] * 1e6:.2f} us, final value"
        f" {startup_found['vfinal']:.3f} V (the deck's own measures: {startup_deck['t_settle_us']:.2f} us,"
        f" {startup_deck['vfinal_v']:.3f} V).",
        "",
        "## Trim (plot_trim.png)",
        "",
        "The regulation threshold that the divider sets at each code: VREF (0.6 V) over the ratio tap/VOUT,"
        " from an operating point of ar_divider (with the comparator on its tap) at every code, VOUT forced at"
        " 3.0 V through 100 ohm (bench plot_trim, benches/plot_trim.sp). The comparator's offset and"
        " hysteresis are not in it. Band: 3.00 V +-2 %.",
        "",
        "| corner | code 0 | code 16 | code 31 | smallest step | largest step |",
        "|---|---|---|---|---|---|",
    ]
    for corner, values in thresholds.items():
        steps = np.diff(values) * 1e3
        lines.append(f"| {corner} | {values[0]:.4f} V | {values[16]:.4f} V | {values[31]:.4f} V | "
                     f"{steps.min():.1f} mV | {steps.max():.1f} mV |")
    lines += [
        "",
        "## Layout (ar_pump_layout.png)",
        "",
        "The pump core ar_pump as drawn by layout/ar_pump.py (run with PNG set; the GDS stays in build/gds).",
        "",
        "## Runs",
        "",
        "| command | wall time |",
        "|---|---|",
        *[f"| `{command}` | {seconds:.0f} s |" for command, seconds in runs],
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--redraw", action="store_true", help="draw from the runs already in build/plots")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    doc = Path("doc")
    out_trim, out_typical = BUILD / "trim", BUILD / "typical"
    try:
        runs = []
        if not args.redraw:
            # first, so that the runs extract the pump core from the GDS just drawn
            start = time.time()
            draw_layout(doc / "ar_pump_layout.png")
            runs.append(("PNG=doc/ar_pump_layout.png klayout -zz -r layout/ar_pump.py", time.time() - start))
            runs += simulate(out_trim, out_typical)

        eff = [spicerun.read_values(run_folder(out_typical, bench, TYPICAL) / "eff_figures.txt", plots_bench.EFF_NAMES)
               for bench in EFF_BENCHES]
        for load, found in zip(LOADS_UA, eff):
            if abs(found["i_load_ua"] - load) > 1e-6:
                raise SpiceError(f"bench plot_eff_{load} ran at {found['i_load_ua']} uA")
        rail, model_extracted = read_rail(run_folder(out_typical, "plot_model", TYPICAL) / "model_rail.txt")
        model_pct = 100 * model_curve(rail, [load * 1e-6 for load in LOADS_UA])
        if np.any(np.isnan(model_pct)):
            raise SpiceError(f"the model can't hold every load of {LOADS_UA} uA")
        curve_ua = np.geomspace(2, 60, 200)
        curve_pct = 100 * model_curve(rail, curve_ua * 1e-6)
        held = curve_ua[~np.isnan(curve_pct)]
        extracted = model_extracted and all(found["pump_core_extracted"] == 1 for found in eff)

        folder = run_folder(out_typical, "plot_startup", TYPICAL)
        wave = plots_bench.read_wave(folder / "startup_wave.txt", plots_bench.STARTUP_COLUMNS)
        found = plots_bench.startup(wave, VDD[TYPICAL] / 2, T_ENABLE, T_WINDOW)
        deck = {name: log_figure(folder / "run.log", name) for name in ("t_settle_us", "vfinal_v")}
        if abs(deck["t_settle_us"] - found["t_settle"] * 1e6) > 0.02 or abs(deck["vfinal_v"] - found["vfinal"]) > 0.002:
            raise SpiceError(f"start-up: the deck measures {deck}, the script {found}")
        extracted = extracted and not (out_typical / "netlists" / "ar_pump.schematic.spice").exists()

        thresholds = {corner: read_trim(run_folder(out_trim, "plot_trim", corner) / "trim_thresholds.txt")
                      for corner in CORNERS}

        draw_efficiency(doc / "plot_efficiency.png", LOADS_UA, [found_["eff_pct"] for found_ in eff], curve_ua, curve_pct)
        draw_startup(doc / "plot_startup.png", wave, found)
        draw_trim(doc / "plot_trim.png", thresholds)
        text = page(eff, model_pct, (held.min(), held.max()), found, deck, thresholds, runs, extracted)
    except (SpiceError, ModelError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if args.redraw:
        print("plots: redrawn from the runs in build/plots; doc/plots.md left as it was")
    else:
        (doc / "plots.md").write_text(text)
    print(text)
    return 0 if extracted else 1


if __name__ == "__main__":
    sys.exit(main())
