"""Trim bench: the trim search at the trim conditions, then regulation at the corner.

The search runs at 27 C and VIN 1.20 V in test mode: the tester holds VOUT at 3.00 V and
rtl/ar_trim.sv (Icarus, through d_cosim) searches the code, which is read from the sar pins. The
regulation runs in a second ngspice at the corner's VIN and temperature, with the found code on
the fuse pins: the tester's relay opens at 0.5 us, the rail regulates at the found code (the
trimmed VOUT over one whole limit cycle), then at the nominal code 16 (the untrimmed error over
one more); ngspice pauses at each edge of cmp, so each window ends with its cycle. Both decks include
the same header, whose fixed seed gives the same mismatch draw, so a sample is trimmed and
measured as one part.

The regulation runs without the co-simulator: a second start of Icarus in one ngspice process
(the two transients of one deck) left three of eleven runs waiting on each other's threads for
good, and d_cosim held the sar pins at 0 in the second transient anyway.

Prints vout_trimmed_v, untrimmed_err_pct, code, regulation_retries, trimmed_cycle_us (the
trimmed cycle's length), trimmed_ripple_mv (its peak to peak) and regulation_end_us (the simulated
length of the regulation).
"""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "trim.sp"
RTL = ROOT / "rtl" / "ar_trim.sv"
DESIGN = "ar_trim.vvp"
SEARCH = "trim_search.txt"
FIGURES = "trim_figures.txt"

TRIM_TEMP = 27.0
NOMINAL_CODE = 16
TARGET = 3.00
CLOCK = 50e-9
RESET_END = 0.5e-6          # the stimulus releases rst_n here
RELAY_OPEN = 0.5e-6         # regulation: the tester lets go of VOUT
# largest step of the regulation transient: a larger one lets a Newton iterate of the kit's PSP
# model diverge at a comparator or clock edge and the run stop (kit notes, timestep too small)
MAX_STEP = 0.1e-9
# a regulation that still stops (two of eight samples did, late in the run) is run again, with
# the same seed and so the same mismatch draw, at a shorter step, which takes another path
# through the edge where it stopped, and once more at a shorter one still
RETRY_STEPS = (0.07e-9, 0.05e-9)
# in the search the pump and its doubler are stopped, and only the wake needs the short step:
# a breakpoint train on a source of its own holds it there (notes/sim-timestep-too-small.md)
SEARCH_STEP = 0.5e-9
WAKE_TRAIN = (0.29e-6, 0.6e-6, 50e-12)
READ_BEFORE = 5e-9          # sar holds the code a clock cycle before done rises
# The regulation measures one whole limit cycle at the found code and one at code 16, each from
# the first rise of cmp after its start to the second. ngspice pauses at each edge of cmp (stop
# when, then resume), so each window ends with its cycle, however long: trimmed cycles took 0.28
# to 1.15 us at 10 uA, and 1.66 us in mismatch sample 8, whose first cycle after the wake took
# 1.94 us (notes/trim-sample8-long-cycle.md).
# The tap settles for about 1.5 us after the wake, so the first bursts after the relay opens
# reach about 90 mV below the threshold: the trimmed window starts at TRIMMED_FROM.
TRIMMED_FROM = 2.0e-6
# code 16 follows the trimmed cycle at once; a step of a few codes settles at the tap to about
# 1 mV (5 mV at VOUT) in 1 us (notes/divider-code-settling.md), and then the untrimmed window starts
CODE_SETTLE = 1.0e-6
# the longest regulation: a window whose second rise has not come by then fails the run
STOP = 16e-6
TESTER_TOLERANCE = 0.01     # V: the tester must hold VOUT this close to 3.00 V in the search
LEVEL_TOLERANCE = 0.1       # share of VLOGIC: a sar pin further from its level is no logic level

SAVED = ["vout", "cmp", "test", "done", "sar0", "sar1", "sar2", "sar3", "sar4"]
REGULATION_SAVED = ["vout", "cmp", "test"]
SEARCH_NAMES = ["search_done", "code", "tester_vout", "s0", "s1", "s2", "s3", "s4"]
FIGURE_NAMES = ["t_from", "t_t1", "t_t2", "t_mean", "t_vmax", "t_vmin", "u_from", "u_t1", "u_t2", "u_mean",
                "test_high"]


def settle_cycles(source):
    """The SETTLE parameter's default in the RTL."""
    found = re.findall(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)", source)
    if len(found) != 1:
        raise SpiceError("the trim logic gives no single SETTLE default")
    return int(found[0])


def search_time(settle):
    """Reset, the synchronisers, five trials of preset and trial code, and 1 us to spare."""
    return RESET_END + (4 + 5 * 2 * settle) * CLOCK + 1e-6


def train(start, end, spacing):
    """A PWL source whose corners hold the simulation step at spacing from start to end."""
    count = int(round((end - start) / spacing))
    points = [f"{number(start + k * spacing)} {k % 2}" for k in range(count + 1)]
    lines = ["Vwake_train wake_train 0 pwl(0 0"]
    lines += ["+ " + " ".join(points[k:k + 16]) for k in range(0, len(points), 16)]
    lines[-1] += ")"
    return lines + ["Rwake_train wake_train 0 1k"]


def bits(code):
    """The five bits of a code, LSB first."""
    if code != int(code) or not 0 <= code <= 31:
        raise SpiceError(f"{code} is not a 5-bit code")
    return [(int(code) >> k) & 1 for k in range(5)]


def number(value):
    return f"{value:.6g}"


def window(prefix, half):
    """Mean VOUT over one whole limit cycle from {prefix}_from: first to second rise of cmp."""
    return [
        f"meas tran {prefix}_t1 when v(cmp)={number(half)} rise=1 td=$&{prefix}_from",
        f"meas tran {prefix}_t2 when v(cmp)={number(half)} rise=2 td=$&{prefix}_from",
        f"meas tran {prefix}_mean avg v(vout) from=$&{prefix}_t1 to=$&{prefix}_t2",
    ]


LAST = "[length(time) - 1]"


def resume_until(condition, holds):
    """Resume the paused transient until condition; ok stays 1 only where the run paused there
    (holds is true at its last point) and has not reached STOP, whose end a resume would restart."""
    return [
        "if ok",
        "delete all",
        f"stop when {condition}",
        "resume",
        f"let ok = ({holds}) and (time{LAST} lt {number(STOP * (1 - 1e-6))})",
        "end",
    ]


def one_cycle(half):
    """Pause at the second rise of cmp from here: a fall, a rise, a fall and a rise."""
    low = [f"v(cmp) < {number(half)}", f"v(cmp){LAST} lt {number(half)}"]
    high = [f"v(cmp) > {number(half)}", f"v(cmp){LAST} gt {number(half)}"]
    return [*resume_until(*low), *resume_until(*high), *resume_until(*low), *resume_until(*high)]


def search_control(vlogic, settle):
    """The .control lines of the search."""
    # only the nodes that the figures read: the whole circuit at a 0.1 ns step otherwise keeps
    # several GB a run, and eleven runs side by side ran the machine out of memory
    keep = f"save {' '.join(SAVED)}"
    lines = [
        "set numdgt=8",
        keep,
        f"option temp={number(TRIM_TEMP)}",
        # the search ends where done rises, a clock cycle after the code reaches sar; a search
        # that never raises done runs to its longest time and fails in decode
        f"stop when v(done) > {number(vlogic / 2)}",
        f"tran 1n {number(search_time(settle))} 0 {number(SEARCH_STEP)}",
        "delete all",
        keep,
    ]
    # read 5 ns before the stop: meas gives scalars, which print writes as name = value
    lines.append(f"let read_at = time[length(time) - 1] - {number(READ_BEFORE)}")
    read_at = "$&read_at"
    for k in range(5):
        lines.append(f"meas tran s{k} find v(sar{k}) at={read_at}")
        lines.append(f"let bit{k} = s{k} gt {number(vlogic / 2)}")
    lines += [
        "let code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4",
        f"let done_v = v(done)[length(time) - 1]",
        f"let search_done = done_v gt {number(vlogic / 2)}",
        f"meas tran tester_vout find v(vout) at={read_at}",
        f"print {' '.join(SEARCH_NAMES)} > {SEARCH}",
    ]
    return lines


def regulation(vdd, temp, fuses, step):
    """The regulation at the corner: VIN, en, test low, the relay opening and the found code on
    the fuse pins (fuses, LSB first); one whole limit cycle from TRIMMED_FROM, then code 16 and,
    CODE_SETTLE later, one whole cycle more."""
    half = vdd / 2
    lines = [
        f"alter @vin[pwl] = [ 0 0 0.2u {number(vdd)} ]",
        f"alter @ven[pwl] = [ 0 0 0.2u {number(vdd)} ]",
        "alter @vtest[pwl] = [ 0 0 1 0 ]",
        f"alter @vrel[pwl] = [ 0 1 {number(RELAY_OPEN)} 1 {number(RELAY_OPEN + 10e-9)} 0 ]",
    ]
    lines += [f"alter @vt{k}[pwl] = [ 0 0 0.2u {fuse} ]" for k, fuse in enumerate(fuses)]
    lines += [
        f"option temp={number(temp)}",
        f"stop when time > {number(TRIMMED_FROM)}",
        f"tran 1n {number(STOP)} 0 {number(step)}",
        # defined once the transient's plot is the current one, so that print names them plainly
        f"let t_from = {number(TRIMMED_FROM)}",
        "let u_from = 0",
        f"let ok = (time{LAST} gt {number(TRIMMED_FROM)}) and (time{LAST} lt {number(STOP * (1 - 1e-6))})",
        *one_cycle(half),
        # code 16 from here, over 1 ns as the fuse pins would switch
        "if ok",
        f"let code_at = time{LAST}",
        "let code_end = code_at + 1n",
        f"let u_from = code_at + {number(CODE_SETTLE)}",
    ]
    for k, (fuse, nominal) in enumerate(zip(fuses, bits(NOMINAL_CODE))):
        lines.append(f"alter @vt{k}[pwl] = [ 0 0 0.2u {fuse} $&code_at {fuse} $&code_end "
                     f"{number(nominal * vdd)} ]")
    lines += [
        "end",
        *resume_until("time > $&u_from", f"time{LAST} gt u_from"),
        *one_cycle(half),
        "delete all",
        *window("t", half),
        # the trimmed cycle's peak to peak, a figure of its own (the ripple row is the top_reg
        # bench's at code 16 and the three corners; this one follows the found code and mismatch)
        "meas tran t_vmax max v(vout) from=$&t_t1 to=$&t_t2",
        "meas tran t_vmin min v(vout) from=$&t_t1 to=$&t_t2",
        *window("u", half),
        f"let test_high = vecmax(v(test)) gt {number(half)}",
        f"print {' '.join(FIGURE_NAMES)} > {FIGURES}",
    ]
    return lines


def regulation_control(vdd, temp, code, step):
    """The .control lines of the regulation at the found code."""
    fuses = [number(bit * vdd) for bit in bits(code)]
    return ["set numdgt=8", f"save {' '.join(REGULATION_SAVED)}", *regulation(vdd, temp, fuses, step)]


def regulation_body(body):
    """The stimulus without the co-simulator, its sar pins held low as test = 0 leaves them."""
    kept = [line for line in body if "trim_cosim.inc" not in line]
    if len(kept) != len(body) - 1:
        raise SpiceError("the trim stimulus does not include trim_cosim.inc once")
    return kept + [f"Rsar{k} sar{k} 0 10k" for k in range(5)]


def decode(search, vlogic):
    """The code from the sar pin voltages, checked against the one that ngspice held."""
    code = 0
    for k in range(5):
        volts = search[f"s{k}"]
        bit = volts > vlogic / 2
        if abs(volts - bit * vlogic) > LEVEL_TOLERANCE * vlogic:
            raise SpiceError(f"sar{k} ends at {volts:.3f} V, no logic level of {vlogic:.2f} V")
        code |= bit << k
    if search["code"] != code:
        raise SpiceError(f"ngspice held code {search['code']:g}, but the sar pins read {code}")
    if search["search_done"] != 1:
        raise SpiceError("the search did not raise done")
    if abs(search["tester_vout"] - TARGET) > TESTER_TOLERANCE:
        raise SpiceError(f"the tester held VOUT at {search['tester_vout']:.4f} V, not {TARGET:.2f} V")
    return code


def whole_cycles(values, prefix):
    """Mean VOUT over one limit cycle, which must start after its window's start and close
    before the end of the regulation."""
    start, first, last = values[f"{prefix}_from"], values[f"{prefix}_t1"], values[f"{prefix}_t2"]
    if not 0 < start <= first < last <= STOP:
        raise SpiceError(f"the {prefix} window's cycle runs from {first:.4g} s to {last:.4g} s, "
                         f"outside {start:.4g} s to {STOP:.4g} s")
    return values[f"{prefix}_mean"]


def figures(search, values, vlogic):
    code = decode(search, vlogic)
    if values["test_high"] != 0:
        raise SpiceError("test was high in the regulation")
    trimmed = whole_cycles(values, "t")
    if values["u_from"] < values["t_t2"] + CODE_SETTLE * (1 - 1e-6):
        raise SpiceError(f"the untrimmed window starts at {values['u_from']:.4g} s, less than "
                         f"{CODE_SETTLE:.2g} s after the trimmed cycle ends at {values['t_t2']:.4g} s")
    untrimmed = whole_cycles(values, "u")
    return {"vout_trimmed_v": trimmed, "untrimmed_err_pct": (untrimmed - TARGET) / TARGET * 100,
            "code": code, "trimmed_cycle_us": (values["t_t2"] - values["t_t1"]) * 1e6,
            "trimmed_ripple_mv": (values["t_vmax"] - values["t_vmin"]) * 1e3,
            "regulation_end_us": values["u_t2"] * 1e6}


def run(folder, vdd, temp, vlogic, header=None, netlist=None):
    folder = Path(folder)
    settle = settle_cycles(spicerun.existing(RTL, "trim logic").read_text())
    subprocess.run(["iverilog", "-g2012", "-s", "ar_trim", "-o", str(folder / DESIGN), str(RTL)], check=True)
    title, body = spicerun.read_stimulus(STIMULUS)
    for name in (SEARCH, FIGURES):
        (folder / name).unlink(missing_ok=True)

    # search
    deck = spicerun.write_deck(folder / "trim_run.sp", title, [*body, *train(*WAKE_TRAIN)],
                               search_control(vlogic, settle), header, netlist)
    spicerun.existing(folder / DESIGN, "the Icarus design")
    text = spicerun.run(deck, folder / "trim_run.log", folder)
    check_temperatures(text, TRIM_TEMP)
    search = spicerun.read_values(folder / SEARCH, SEARCH_NAMES)
    code = decode(search, vlogic)

    retries = regulate(folder, title, body, vdd, temp, code, header, netlist)
    values = spicerun.read_values(folder / FIGURES, FIGURE_NAMES)
    return {**figures(search, values, vlogic), "regulation_retries": retries}


def regulate(folder, title, body, vdd, temp, code, header=None, netlist=None):
    """The regulation at the corner in an ngspice of its own, run again at a shorter step where
    it stopped; returns the number of such runs."""
    retries = 0
    for step in (MAX_STEP, *RETRY_STEPS):
        deck = spicerun.write_deck(folder / "trim_regulation.sp", title, regulation_body(body),
                                   regulation_control(vdd, temp, code, step), header, netlist)
        log = folder / "trim_regulation.log"
        try:
            text = spicerun.run(deck, log, folder)
            break
        except SpiceError:
            text = log.read_text(errors="replace") if log.exists() else ""
            if step == RETRY_STEPS[-1] or not stopped(text):
                raise
            # the sign-off voids a run whose output quotes an ngspice error, so the retry is
            # told by its figure regulation_retries alone
            retries += 1
    check_temperatures(text, temp)
    return retries


def check_temperatures(text, temp):
    """Every analysis, and each resume of a paused one, ran at temp."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not found or any(abs(value - temp) > 0.01 for value in found):
        raise SpiceError(f"ngspice ran at {found} C, not {temp} C")


def stopped(text):
    """True where the log's first error is a stop for a too small step. What follows it (the
    abort, measurements that found no crossing in the shortened run) comes from the stop."""
    for line in text.splitlines():
        if spicerun.ERROR_LINE.search(line):
            return bool(re.search(r"(?i)timestep too small", line))
    return False


def main():
    try:
        vdd = float(spicerun.setting("SIGNOFF_VDD"))
        temp = float(spicerun.setting("SIGNOFF_TEMP"))
        vlogic = float(spicerun.setting("SIGNOFF_VLOGIC"))
        found = run(spicerun.setting("SIGNOFF_DIR"), vdd, temp, vlogic)
    except (SpiceError, subprocess.CalledProcessError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    print(f"vout_trimmed_v = {found['vout_trimmed_v']:.4f}")
    print(f"untrimmed_err_pct = {found['untrimmed_err_pct']:.3f}")
    print(f"code = {found['code']}")
    print(f"regulation_retries = {found['regulation_retries']}")
    print(f"trimmed_cycle_us = {found['trimmed_cycle_us']:.3f}")
    print(f"trimmed_ripple_mv = {found['trimmed_ripple_mv']:.1f}")
    print(f"regulation_end_us = {found['regulation_end_us']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
