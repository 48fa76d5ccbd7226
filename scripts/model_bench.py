"""Model bench: block simulations at the corner, then the Python model against the whole rail.

Three ngspice runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

- pump: the clock driver and the pump with VOUT held through 10 ohm, at LEVELS[0] and then at
  LEVELS[1] while cmp asks for the pump, then a burst gap (cmp low). The two held points give
  RPMP and VMAX (eq. (1)), and VMAX with the clock swing gives alpha_t (eq. (3)); the gap gives
  the drivers' rest current. The top level's clock wire loads are added as in
  cells/adaptrail.spice.
- comp: the comparator on the divider at code 16 with VOUT held at 3.0 V: the operating point
  gives their static currents, .noise the comparator's noise referred to VOUT (an estimate:
  ngspice has no periodic noise), DC sweeps up and down the thresholds at VOUT.
- rail: the whole circuit into 20 uA, as benches/eff.sp, over whole limit cycles.

alpha_b and the stage capacitance come from the pump core's netlist (its plate loads,
extracted when the core is drawn). Prints name = value lines, eff_err_pct among them, and writes
them to model_parameters.txt in $SIGNOFF_DIR.
"""
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402
import adaptrail_model as model  # noqa: E402
from adaptrail_model import ModelError  # noqa: E402

TOP = ROOT / "cells" / "adaptrail.spice"
PINS = ROOT / "benches" / "rail_pins.inc"
CLOCK = ROOT / "benches" / "rail_clock.inc"

N = 4
F_CLOCK = 20e6
VOUT = 3.0
I_LOAD = 20e-6
LEVELS = (2.8, 3.1)
# the largest step that keeps the kit's PSP from diverging at fast edges (kit notes)
MAX_STEP = 0.1e-9
# pump run, in clock cycles: settle, measure, step, settle, measure, gap, settle, measure
PUMP_CYCLES = {"first": (14, 20), "second": (30, 36), "gap": (46, 52)}
# rail run: whole limit cycles from the first cmp rise after RAIL_START to the first after RAIL_LATE
RAIL_START, RAIL_LATE, RAIL_STOP = 2.0e-6, 3.8e-6, 5.0e-6
# budget values (architecture, ripple budget): comparator delay, whole loop delay
T_COMPARATOR = 30e-9
T_LOOP = 60e-9
NOISE_LOW = 1e3
# the thresholds' sweeps reach 150 mV either side of VOUT
SWEEP_SPAN = 0.15
# the model's search for its optimum
FREQUENCIES = np.geomspace(5e6, 80e6, 41)
RATIOS = np.geomspace(2, 200, 41)
WINDOW = (35e-6, 60e-6)

GMIN_FAILED = re.compile(r"(?i)warning: (dynamic|true) gmin stepping failed")
SOURCE_FAILED = re.compile(r"(?i)warning: source stepping failed")
TRAN_OP_DONE = re.compile(r"(?i)transient op finished successfully")

PUMP_NAMES = ["iout1", "iin1", "iout2", "iin2", "irest", "vb2", "b_low", "p_high", "p_low", "cap_density"]
COMP_NAMES = ["i_comp", "i_div", "tap_v"]
RAIL_NAMES = ["t1", "t2", "pout_avg", "pin_avg", "vout_mean", "vout_max", "vout_min", "duty_sim"]


def number(value):
    return f"{value:.6g}"


# netlists

def subckt_cards(path, name):
    """The cards of one subcircuit of a netlist file."""
    cards, inside, found = [], False, 0
    for card in spicerun.logical_lines(path):
        words = card.split()
        if words[0] == ".subckt" and words[1:2] == [name]:
            found += 1
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside:
            cards.append(card)
    if found != 1:
        raise SpiceError(f"{path} defines {name} {found} times, not once")
    return cards


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    return values


def pump_plates(path, n=N):
    """Areas (m2) of the pump capacitors of each stage, and the plate loads (F) on the clock lines
    p1 and p2 inside ar_pump: explicit capacitors and the kit's wire loads, as extracted when the
    core is drawn, as estimated in the schematic otherwise."""
    stages = {f"n{k}": 0.0 for k in range(1, n + 1)}
    plate = 0.0
    for card in subckt_cards(path, "ar_pump"):
        words = card.split()
        if words[0].startswith("x") and "cap_cmim" in words:
            values = parameters(words)
            try:
                area = spicerun.spice_number(values["w"]) * spicerun.spice_number(values["l"])
            except KeyError:
                raise SpiceError(f"a cap_cmim without w and l: {card}") from None
            nodes = set(words[1:3])
            if nodes & {"p1", "p2"}:
                top = (nodes - {"p1", "p2"}).pop()
                if top not in stages:
                    raise SpiceError(f"pump capacitor on unknown node {top}")
                stages[top] += area
        elif words[0].startswith("x") and "cparasitic" in words and set(words[1:3]) & {"p1", "p2"}:
            plate += spicerun.spice_number(parameters(words)["c"])
        elif words[0].startswith("c") and len(words) >= 4 and set(words[1:3]) & {"p1", "p2"}:
            plate += spicerun.spice_number(words[3])
    empty = [node for node, area in stages.items() if area <= 0]
    if empty:
        raise SpiceError(f"no pump capacitor on {', '.join(empty)}")
    return stages, plate


def top_loads(path, nets):
    """The kit's wire loads that the top level puts on these nets."""
    lines = []
    for card in subckt_cards(path, "adaptrail"):
        words = card.split()
        if "cparasitic" in words and words[1] in nets and words[2] == "vss":
            lines.append(f"{words[0]}_top {words[1]} 0 cparasitic {' '.join(words[4:])}")
    found = {line.split()[1] for line in lines}
    if found != set(nets):
        raise SpiceError(f"the top level has no wire load on {sorted(set(nets) - found)}")
    return lines


def decap_area(path):
    """Total area of the cap_cmim between vout and vss in the top level."""
    area = 0.0
    for card in subckt_cards(path, "adaptrail"):
        words = card.split()
        if "cap_cmim" in words and set(words[1:3]) == {"vout", "vss"}:
            values = parameters(words)
            area += spicerun.spice_number(values["w"]) * spicerun.spice_number(values["l"])
    if area <= 0:
        raise SpiceError("the top level has no decap")
    return area


def extracted(path):
    """True when the pump core in the netlist is an extraction (capacitors as C elements)."""
    return any(card.split()[0].startswith("c") for card in subckt_cards(path, "ar_pump"))


# decks

def pump_times(period, cycles=PUMP_CYCLES):
    return {name: (a * period, b * period) for name, (a, b) in cycles.items()}


def pump_deck(vdd, period, loads, levels=LEVELS):
    """Body and control lines of the pump run."""
    times = pump_times(period)
    ramp = 2 * period
    step = times["first"][1]
    gap = times["second"][1]
    stop = times["gap"][1]
    body = [
        f"Vin vin_s 0 pwl(0 0 {number(ramp)} {number(vdd)})",
        "Rin vin_s vin 0.5",
        f"Ven en_s 0 pwl(0 0 {number(ramp)} {number(vdd)})",
        "Ren en_s en 1k",
        "Vtest test_s 0 0",
        "Rtest test_s test 1k",
        f"Vcmp cmp_s 0 pwl(0 0 {number(ramp)} {number(vdd)} {number(gap)} {number(vdd)} "
        f"{number(gap + 0.5e-9)} 0)",
        "Rcmp cmp_s cmp 1k",
        f"Vck ck_s 0 pulse(0 {number(vdd)} 0 0.5n 0.5n {number(period / 2 - 0.5e-9)} {number(period)})",
        "Rck ck_s ck 100",
        f"Vckb ckb_s 0 pulse(0 {number(vdd)} {number(period / 2)} 0.5n 0.5n {number(period / 2 - 0.5e-9)} "
        f"{number(period)})",
        "Rckb ckb_s ckb 100",
        f"Vout vout_s 0 pwl(0 0 {number(ramp)} {number(levels[0])} {number(step)} {number(levels[0])} "
        f"{number(step + 20e-9)} {number(levels[1])})",
        "Rout vout_s vout 10",
        "Xdrv vin 0 en test cmp ck ckb p1 p2 b1n b2n ar_clkdrv",
        "Xpump vin vout p1 p2 b1n b2n 0 ar_pump",
        *loads,
        ".csparam carea={cap_carea}",
    ]
    (a1, b1), (a2, b2), (a3, b3) = times["first"], times["second"], times["gap"]
    control = [
        "set numdgt=8",
        "save i(Vout) i(Vin) v(b1n) v(p1) v(xdrv.vb2)",
        f"tran 0.5n {number(stop)} 0 {number(MAX_STEP)}",
        f"meas tran iout1 avg i(Vout) from={number(a1)} to={number(b1)}",
        f"meas tran iin1 avg i(Vin) from={number(a1)} to={number(b1)}",
        f"meas tran iout2 avg i(Vout) from={number(a2)} to={number(b2)}",
        f"meas tran iin2 avg i(Vin) from={number(a2)} to={number(b2)}",
        f"meas tran irest avg i(Vin) from={number(a3)} to={number(b3)}",
        f"meas tran vb2 avg v(xdrv.vb2) from={number(a2)} to={number(b2)}",
        "let half_b = vb2/2",
        "let low_b = v(b1n) lt half_b",
        f"meas tran b_low avg low_b from={number(a2)} to={number(b2)}",
        f"meas tran p_high max v(p1) from={number(a2)} to={number(b2)}",
        f"meas tran p_low min v(p1) from={number(a2)} to={number(b2)}",
        "let cap_density = carea",
        f"print {' '.join(PUMP_NAMES)} > pump_figures.txt",
    ]
    return body, control


def comp_deck(vdd, vout=VOUT):
    body = [
        f'.include "{PINS}"',
        f"Vin vin 0 {number(vdd)}",
        f"Ven en 0 {number(vdd)}",
        f"Vhold vhold 0 dc {number(vout)} ac 1",
        "Rhold vhold vout 10",
        "Xdiv vout vin 0 en test tap trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 ar_divider",
        "Xcmp vin 0 en test vref tap cmp ar_comp",
        *top_loads(TOP, ["tap", "cmp"]),
        # the kit's OSDI devices need the Sparse solver for .noise (KLU breaks it, kit notes)
        ".options sparse",
    ]
    control = [
        "set numdgt=8",
        "op",
        "let i_comp = -i(vin)",
        "let i_div = -i(vhold)",
        "let tap_v = v(tap)",
        f"print {' '.join(COMP_NAMES)} > comp_figures.txt",
        f"noise v(xcmp.a,xcmp.b) vhold dec 20 {number(NOISE_LOW)} 1g",
        "setplot noise1",
        "wrdata comp_noise.txt inoise_spectrum",
        "noise v(tap) vhold dec 20 1k 1meg",
        "setplot noise3",
        "wrdata tap_noise.txt onoise_spectrum",
        # 150 mV either side: the untrimmed thresholds at code 16 lie up to about 1.1 % off 3.0 V
        # at the corners (a 30 mV window missed the lower one at fast)
        f"dc vhold {number(vout - SWEEP_SPAN)} {number(vout + SWEEP_SPAN)} 0.0001",
        "wrdata comp_up.txt v(cmp)",
        f"dc vhold {number(vout + SWEEP_SPAN)} {number(vout - SWEEP_SPAN)} -0.0001",
        "wrdata comp_down.txt v(cmp)",
    ]
    return body, control


def first_rise_after(late, half, stop=RAIL_STOP):
    """Lines that follow a transient paused just after late and resume it to the first rise of
    cmp after late (a fall first where cmp is high), so that the run ends with the window's last
    cycle; ok stays 1 only where each pause came where asked, short of stop."""
    last = "[length(time) - 1]"
    short = f"(time{last} lt {stop * (1 - 1e-6):.9g})"
    lines = [f"let ok = (time{last} gt {number(late)}) and {short}"]
    for condition, holds in ((f"v(cmp) < {half}", f"v(cmp){last} lt {half}"),
                             (f"v(cmp) > {half}", f"v(cmp){last} gt {half}")):
        guard = "ok" if condition.endswith(f"> {half}") else f"ok and (v(cmp){last} gt {half})"
        lines += ["if " + guard, "delete all", f"stop when {condition}", "resume",
                  f"let ok = ({holds}) and {short}", "end"]
    return lines


def rail_deck(vdd, rload=VOUT / I_LOAD):
    body = [
        f'.include "{TOP}"',
        f'.include "{PINS}"',
        f'.include "{CLOCK}"',
        f"Vin vin_s 0 {number(vdd)}",
        "Rin vin_s vin 0.5",
        f"Ven en_s 0 {number(vdd)}",
        "Ren en_s en 1k",
        "Rinp 0 in 1k",
        "Xdut vin 0 en test ck ckb vref in trim0 trim1 trim2 trim3 trim4 sar0 sar1 sar2 sar3 sar4 vout drv cmp "
        "adaptrail",
        f"Rload vout 0 {number(rload)}",
        # the rail starts just below its threshold from its operating point, as in benches/eff.sp
        ".ic v(vout)=2.95",
    ]
    half = number(vdd / 2)
    control = [
        "set numdgt=8",
        "save v(vout) v(cmp) i(Vin) v(vin_s)",
        f"stop when time > {number(RAIL_LATE)}",
        f"tran 1n {number(RAIL_STOP)} 0 {number(MAX_STEP)}",
        *first_rise_after(RAIL_LATE, half),
        # a window still open at RAIL_STOP writes no figures, and the bench fails
        "if ok",
        f"meas tran t1 when v(cmp)={half} rise=1 td={number(RAIL_START)}",
        f"meas tran t2 when v(cmp)={half} rise=1 td={number(RAIL_LATE)}",
        f"let pout = v(vout)*v(vout)/{number(rload)}",
        "let pin = -i(Vin)*v(vin_s)",
        "meas tran pout_avg avg pout from=$&t1 to=$&t2",
        "meas tran pin_avg avg pin from=$&t1 to=$&t2",
        "meas tran vout_mean avg v(vout) from=$&t1 to=$&t2",
        "meas tran vout_max max v(vout) from=$&t1 to=$&t2",
        "meas tran vout_min min v(vout) from=$&t1 to=$&t2",
        f"let running = v(cmp) gt {half}",
        "meas tran duty_sim avg running from=$&t1 to=$&t2",
        f"print {' '.join(RAIL_NAMES)} > rail_figures.txt",
        "end",
    ]
    return body, control


def check_sweep_log(text, log=None):
    """Errors of a log, except a failed gmin stepping, and a failed source stepping that ngspice's
    last fallback, its transient operating point, then finished: where the comparator flips in a
    DC sweep, Newton fails on the fold and ngspice finds the point by source stepping; at slow the
    comparator's stop state needed the transient operating point (notes on the model bench's
    comparator operating points). A failed source stepping not followed by a finished transient
    operating point, before the next failure, stays an error; so does a failed transient operating
    point. ngspice's two output streams can share a line."""
    unfound = None
    for line in text.splitlines():
        if TRAN_OP_DONE.search(line):
            unfound = None
        rest = GMIN_FAILED.sub("", line)
        if SOURCE_FAILED.search(rest):
            if unfound is not None:
                break
            unfound = line.strip()
            rest = SOURCE_FAILED.sub("", rest)
        if spicerun.ERROR_LINE.search(rest):
            raise SpiceError(f"ngspice: {line.strip()} (see {log})")
    if unfound is not None:
        raise SpiceError(f"ngspice: {unfound}, and no transient operating point finished (see {log})")


def run(folder, name, title, body, control, temp, header=None, netlist=None, check=spicerun.check_errors):
    folder = Path(folder)
    deck = spicerun.write_deck(folder / f"{name}.sp", title, body, control, header, netlist)
    text = spicerun.run(deck, folder / f"{name}.log", folder, check=check)
    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not temps or any(abs(value - temp) > 0.01 for value in temps):
        raise SpiceError(f"{name}: ngspice ran at {temps} C, not {temp} C")
    return text


# reading the runs

def read_columns(path, columns):
    """Rows of a wrdata file with this many columns of numbers; anything else is an error."""
    path = spicerun.existing(path, "simulator output")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path.name} is not a table of numbers: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not a curve")
    return data


def threshold(sweep, half, falling):
    """The swept voltage where the output first crosses half, linear between points."""
    x, y = sweep[:, 0], sweep[:, 1]
    above = y > half
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise SpiceError(f"the comparator output crosses {half:.3g} V {len(crossings)} times in a sweep, not once")
    k = crossings[0]
    if falling != bool(above[k]):
        raise SpiceError("the comparator output moves the wrong way in a sweep")
    return float(x[k] + (half - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def hysteresis(up, down, vdd):
    """Upper and lower thresholds at VOUT: rising VOUT turns cmp off, falling VOUT turns it on."""
    upper = threshold(up, vdd / 2, falling=True)
    lower = threshold(down, vdd / 2, falling=False)
    if upper < lower:
        raise SpiceError(f"upper threshold {upper:.4f} V below the lower {lower:.4f} V")
    return upper, lower


def whole_cycles(rail):
    first, last = rail["t1"], rail["t2"]
    if not RAIL_START <= first < last <= RAIL_STOP:
        raise SpiceError(f"the rail's limit cycles run from {first:.4g} s to {last:.4g} s, "
                         f"outside {RAIL_START:.4g} s to {RAIL_STOP:.4g} s")
    if rail["pin_avg"] <= 0 or rail["pout_avg"] <= 0:
        raise SpiceError("the rail run gives no power in or out")
    return 100 * rail["pout_avg"] / rail["pin_avg"]


def pump_line(pump, levels=LEVELS):
    """The held points in the bench's sign convention (current out of the held source is
    negative into VOUT; VIN's source current is negative)."""
    points = [(levels[0], pump["iout1"], -pump["iin1"]), (levels[1], pump["iout2"], -pump["iin2"])]
    for vout, iout, iin in points:
        if iout <= 0 or iin <= 0:
            raise SpiceError(f"the pump gives {iout * 1e6:.3g} uA for {iin * 1e6:.3g} uA in at {vout} V")
    rpmp, vmax = model.line_two_point(points[0][0], points[0][1], points[1][0], points[1][1])
    slope = (points[1][2] - points[0][2]) / (points[1][1] - points[0][1])
    return points, rpmp, vmax, slope


def at_vout(points, vout):
    """I(VOUT) and IIN on the held line at vout."""
    (v1, o1, i1), (v2, o2, i2) = points
    share = (vout - v1) / (v2 - v1)
    return o1 + share * (o2 - o1), i1 + share * (i2 - i1)


def pump_rail(pump, netlist, vdd, period=1 / F_CLOCK, i_comp=0.0, i_div=0.0):
    """The model's rail from a pump run, with the comparator's and divider's static currents:
    the held line, alpha_t from its input current, alpha_b and C from the netlist, the drivers'
    energy a cycle at VOUT, and the switch resistance and conduction window behind RPMP."""
    stages, plate = pump_plates(netlist)
    carea = pump["cap_density"]
    if not 1e-15 < carea < 3e-15:
        raise SpiceError(f"cap_carea = {carea} F/um2 is no cap_cmim density")
    c = carea * 1e12 * float(np.mean(list(stages.values())))
    f = 1 / period
    points, rpmp, vmax, slope = pump_line(pump)
    v_clock = pump["p_high"] - pump["p_low"]
    alpha_t = model.alpha_t_from_vmax(N, vdd, v_clock, vmax)
    i_rest = -pump["irest"]
    if i_rest <= 0:
        raise SpiceError(f"the drivers at rest draw {i_rest * 1e6:.3g} uA")
    rail = model.Rail(n=N, f=f, c=c, vin=vdd, v_clock=v_clock, vmax=vmax, rpmp=rpmp, alpha_t=alpha_t, alpha_b=plate / (N * c),
                      e_drv=0.0, i_static=i_rest, i_vout_static=i_div)
    i_pump, i_in = at_vout(points, VOUT)
    rail = replace(rail, e_drv=model.drivers_energy(rail, i_in, i_pump), i_static=i_rest + i_comp)
    t_on = pump["b_low"] * period
    chosen = model.Design(f=f, c=c, r=model.switch_resistance(rpmp, N, f, c, alpha_t, t_on), t_on=t_on)
    return {"rail": rail, "chosen": chosen, "t_rct": alpha_t * c * chosen.r, "i_rest": i_rest,
            "i_pump": i_pump, "i_in": i_in, "carea": carea, "slope": slope}


def evaluate(pump, comp, noise, tap_noise, up, down, rail_sim, netlist, vdd, temp, period=1 / F_CLOCK):
    """Every figure of the bench from the runs' values."""
    for name in ("i_comp", "i_div"):
        if comp[name] <= 0:
            raise SpiceError(f"{name} = {comp[name]:.3g} A: no static current")
    found = pump_rail(pump, netlist, vdd, period, comp["i_comp"], comp["i_div"])
    rail, chosen, t_rct, i_rest = found["rail"], found["chosen"], found["t_rct"], found["i_rest"]
    i_pump, i_in, carea, f = found["i_pump"], found["i_in"], found["carea"], 1 / period
    point = model.burst(rail, VOUT, I_LOAD)
    eta_sim = whole_cycles(rail_sim)
    eta_model = 100 * point["eta"]
    best = model.optimum(rail, chosen, t_rct, i_rest, VOUT, I_LOAD, WINDOW, FREQUENCIES, RATIOS)

    upper, lower = hysteresis(up, down, vdd)
    c_decap = carea * 1e12 * decap_area(TOP)
    sigma = model.comparator_noise(noise[:, 0], noise[:, 1], NOISE_LOW, 1 / (2 * T_COMPARATOR))
    r_tap = (VOUT / comp["i_div"]) * comp["tap_v"] / VOUT * (1 - comp["tap_v"] / VOUT)
    tap_density = float(np.interp(10e3, tap_noise[:, 0], tap_noise[:, 1]))
    tap_expected = model.thermal_noise_density(r_tap, temp)
    if tap_density < 0.7 * tap_expected:
        raise SpiceError(f"the divider's noise at the tap is {tap_density * 1e9:.3g} nV/rtHz, below its "
                         f"resistors' {tap_expected * 1e9:.3g} nV/rtHz: the resistors' noise is missing")
    return {
        "eff_model_pct": eta_model,
        "eff_sim_pct": eta_sim,
        "eff_err_pct": abs(eta_model - eta_sim) / eta_sim * 100,
        "eff_pump_model_pct": 100 * point["eta_pump"],
        "pump_core_extracted": int(extracted(netlist)),
        "vout_sim_v": rail_sim["vout_mean"],
        "vin_v": vdd,
        "c_pf": rail.c * 1e12,
        "rpmp_kohm": rail.rpmp * 1e-3,
        "vmax_v": rail.vmax,
        "alpha_t": rail.alpha_t,
        "v_clock_v": rail.v_clock,
        "iin_slope": found["slope"],
        "alpha_b": rail.alpha_b,
        "i_pump_ua": i_pump * 1e6,
        "iin_burst_ua": i_in * 1e6,
        "e_drv_pj": rail.e_drv * 1e12,
        "i_rest_ua": i_rest * 1e6,
        "i_comp_ua": comp["i_comp"] * 1e6,
        "i_static_ua": rail.i_static * 1e6,
        "i_vout_static_ua": rail.i_vout_static * 1e6,
        "duty": point["duty"],
        "cmp_duty_sim": rail_sim["duty_sim"],
        "t_on_ns": chosen.t_on * 1e9,
        "r_switch_ohm": chosen.r,
        "t_rct_ns": t_rct * 1e9,
        "vb2_v": pump["vb2"],
        "hyst_mv": (upper - lower) * 1e3,
        "v_upper_v": upper,
        "ripple_model_mv": model.ripple(upper - lower, T_LOOP, f, i_pump, c_decap, I_LOAD) * 1e3,
        "ripple_sim_mv": (rail_sim["vout_max"] - rail_sim["vout_min"]) * 1e3,
        "noise_vout_mv": sigma * 1e3,
        "noise_error_mv": 3 * sigma * 1e3,
        "tap_noise_nv": tap_density * 1e9,
        "tap_noise_expected_nv": tap_expected * 1e9,
        "f_mhz": f * 1e-6,
        "f_opt_mhz": best["f"] * 1e-6,
        "switch_cap_ratio": rail.alpha_t,
        "switch_cap_ratio_opt": 1 / best["ratio"],
        "c_opt_pf": best["c"] * 1e12,
        "c_least_pf": best["c_least"] * 1e12,
        "eff_opt_pct": 100 * best["eta"],
        "i_pump_opt_ua": best["i_pump"] * 1e6,
    }


def simulate(folder, vdd, temp, header=None, netlist=None):
    folder = Path(folder)
    netlist = Path(netlist or spicerun.setting("SIGNOFF_NETLIST"))
    outputs = ["pump_figures.txt", "comp_figures.txt", "rail_figures.txt", "comp_noise.txt", "tap_noise.txt",
               "comp_up.txt", "comp_down.txt"]
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    loads = top_loads(TOP, ["p1", "p2", "b1n", "b2n"])
    run(folder, "model_pump", "model bench: clock driver and pump, vout held at two levels, then a burst gap",
        *pump_deck(vdd, 1 / F_CLOCK, loads), temp, header, netlist)
    run(folder, "model_comp", "model bench: comparator on the divider, vout held: op, noise, thresholds",
        *comp_deck(vdd), temp, header, netlist, check=check_sweep_log)
    run(folder, "model_rail", "model bench: whole rail into 20 uA over whole limit cycles",
        *rail_deck(vdd), temp, header, netlist)
    return evaluate(
        spicerun.read_values(folder / "pump_figures.txt", PUMP_NAMES),
        spicerun.read_values(folder / "comp_figures.txt", COMP_NAMES),
        read_columns(folder / "comp_noise.txt", 2),
        read_columns(folder / "tap_noise.txt", 2),
        read_columns(folder / "comp_up.txt", 2),
        read_columns(folder / "comp_down.txt", 2),
        spicerun.read_values(folder / "rail_figures.txt", RAIL_NAMES),
        netlist, vdd, temp)


def main():
    try:
        vdd = float(spicerun.setting("SIGNOFF_VDD"))
        temp = float(spicerun.setting("SIGNOFF_TEMP"))
        spicerun.setting("SIGNOFF_VLOGIC")
        folder = Path(spicerun.setting("SIGNOFF_DIR"))
        figures = simulate(folder, vdd, temp)
    except (SpiceError, ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    (folder / "model_parameters.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
