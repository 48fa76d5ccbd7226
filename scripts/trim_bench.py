"""Trim bench: the trim search at the trim conditions, then regulation at the corner.

The search runs at 27 C and VIN 1.20 V in test mode: the tester holds VOUT at 3.00 V and
rtl/ar_trim.sv (Icarus, through d_cosim) searches the code, which is read from the sar pins. The
regulation runs at the corner's VIN and temperature in two more ngspice processes side by side,
one with the found code on the fuse pins (the trimmed VOUT over two whole limit cycles) and one
with the nominal code 16 (the untrimmed error over two whole cycles). ngspice pauses at each edge
of cmp, so each window ends with its second cycle. Every deck includes the same header, whose
fixed seed gives the same mismatch draw, so a sample is trimmed and measured as one part.

Each deck starts from its operating point with the supplies, en and the tester up, so the divider
starts settled: no wake, and no wait for the tap's 0.6 us time constant. In the regulation the
tester holds VOUT a little below the threshold that the search found, so the pump runs and charges
its stages against the tester until the relay opens. A deck whose operating point is not found
cleanly wakes from VIN = 0 instead.

The regulation runs without the co-simulator: a second start of Icarus in one ngspice process
left three of eleven runs waiting on each other's threads for good.

Prints vout_trimmed_v, untrimmed_err_pct, code, regulation_retries, search_retries, wakes (the
decks that woke from VIN = 0), trimmed_cycle_us (the trimmed window's length, two cycles),
trimmed_ripple_mv (its peak to peak), regulation_end_us (the simulated length of the longer
regulation) and cmp_min_gap_ns (the shortest low time of cmp in the two regulations' windows, from
a fall to the next rise: shorter than about 50 ns, it is a second decision of the comparator, not a
cycle).
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import SpiceError, run_with_retries  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "trim.sp"
RTL = ROOT / "rtl" / "ar_trim.sv"
DESIGN = "ar_trim.vvp"
SEARCH = "trim_search.txt"

TRIM_TEMP = 27.0
NOMINAL_CODE = 16
TARGET = 3.00
CLOCK = 50e-9
RESET_END = 0.1e-6          # the stimulus releases rst_n here
# Every deck starts from its operating point with VIN, en and the tester up, so the divider is
# settled at once. That operating point of the whole rail is not always found cleanly: in one
# sign-off run KLU met singular matrices or gmin stepping failed in four of eleven searches and two
# of 22 regulations, and ngspice fell back to a transient operating point, which can leave a latch
# metastable (kit notes). So each deck is first run for 1 ns; where that log shows any of it, the
# deck wakes instead from VIN = 0 (WAKE): the stimulus's ramps, a breakpoint train over the search's
# wake, and a regulation window that waits for the tap to settle.
OP_TROUBLE = re.compile(r"(?i)singular matrix|gmin stepping failed|source stepping failed|transient op")
PROBE = 1e-9
WAKE_RESET_END = 0.5e-6
WAKE_RELAY_OPEN = 0.5e-6
# after a wake the tap settles for about 1.5 us (the divider's 0.6 us time constant)
WAKE_WINDOW_FROM = 2.0e-6
WAKE_TRAIN = (0.29e-6, 0.6e-6, 50e-12)
# regulation: the tester holds VOUT HOLD_BELOW under the expected threshold from the operating
# point until RELAY_OPEN, so the deck starts in the comparator's run state and the pump charges
# its stages against the tester for four clock cycles. The stop state (the tester 0.1 V above the
# threshold, as this bench first started) failed gmin and source stepping and the transient
# operating point at typical with the steered comparator, and the deck woke from VIN = 0 in ten of
# eleven CI runs; the run state converged at once (notes on the trim bench's CPU). Each window
# starts at the first rise of cmp after WINDOW_FROM, once the rail has reached its threshold and
# fallen back. The first burst after the relay opens starts from the tester's level and overshoots
# further (a window from the first fall of cmp, at typical: 64.7 mV peak to peak against 50.1 mV
# from the first rise), so it stays out of the window.
HOLD_BELOW = 0.05
RELAY_OPEN = 0.2e-6
WINDOW_FROM = 0.25e-6
# nominal divider, for the expected threshold at code 16 from the found code: lower string and
# trim step (cells/ar_divider.spice); an estimate off by more than HOLD_BELOW fails the run
LOWER_STRING = 7 * 116.6e3
TRIM_STEP = 5.3e3
# largest step of the regulation transient: a larger one lets a Newton iterate of the kit's PSP
# model diverge at a comparator or clock edge and the run stop (kit notes, timestep too small);
# with the comparator that decides once, 0.2 ns held the trimmed mean and ripple within a tenth of
# their margins of 0.1 ns at each corner (notes on the whole-rail benches at 0.2 ns)
MAX_STEP = 0.2e-9
# a regulation that still stops (two of eight samples did at 0.1 ns, late in the run) is run
# again, with the same seed and so the same mismatch draw, at a shorter step, which takes another
# path through the edge where it stopped, and once more at a shorter one still
RETRY_STEPS = (0.1e-9, 0.07e-9)
# in the search the pump and its doubler are stopped and the deck starts awake, so nothing
# switches fast but the clock pins and the comparator at its decisions: at typical 2 ns took 173
# CPU s against 280 s at 0.5 ns, with the same code and sar levels; a search that still stops is
# run again at SEARCH_RETRY_STEP
SEARCH_STEP = 2e-9
SEARCH_RETRY_STEP = 0.5e-9
READ_BEFORE = 5e-9          # sar holds the code a clock cycle before done rises
# Each regulation measures two whole limit cycles, from the first rise of cmp after WINDOW_FROM to
# the third (w_t1, w_tm and w_t2 in WINDOW_NAMES, a fall in each cycle). The bursts hold whole
# clock cycles, and at typical the limit cycle alternates between a short and a long one (0.27 us
# at 26 mV and 0.52 us at 47 mV peak to peak, means 2.986 and 2.994 V, code 17), so one cycle's
# mean depended on which came first; the two-cycle window gave 2.9938 V, against 2.9922 V over ten
# cycles (notes on the trim bench's CPU). ngspice
# pauses at each edge of cmp (stop when, then resume), so each window ends with its last cycle,
# however long: trimmed cycles took 0.28 to 1.15 us at 10 uA, and 1.66 us in mismatch sample 8
# (notes on a mismatch sample's limit cycle that does not fit its window).
# the longest regulation: a window whose last rise has not come by then fails the run
STOP = 8e-6
TESTER_TOLERANCE = 0.01     # V: the tester must hold VOUT this close to 3.00 V in the search
LEVEL_TOLERANCE = 0.1       # share of VLOGIC: a sar pin further from its level is no logic level

SAVED = ["vout", "cmp", "test", "done", "sar0", "sar1", "sar2", "sar3", "sar4"]
REGULATION_SAVED = ["vout", "cmp", "test"]
SEARCH_NAMES = ["search_done", "code", "tester_vout", "s0", "s1", "s2", "s3", "s4"]
# the two regulations: the found code's (trimmed) and code 16's (untrimmed), each in its own file
WINDOWS = {"t": "trim_found.txt", "u": "trim_nominal.txt"}
WINDOW_NAMES = ["w_from", "w_t1", "w_tm", "w_t2", "w_fall", "w_fall2", "w_mean", "w_vmax", "w_vmin",
                "hold_cmp", "test_high", "w_wake"]


def settle_cycles(source):
    """The SETTLE parameter's default in the RTL."""
    found = re.findall(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)", source)
    if len(found) != 1:
        raise SpiceError("the trim logic gives no single SETTLE default")
    return int(found[0])


def search_time(settle, wake=False):
    """Reset, the synchronisers, five trials of preset and trial code, and 1 us to spare."""
    return (WAKE_RESET_END if wake else RESET_END) + (4 + 5 * 2 * settle) * CLOCK + 1e-6


def train(start, end, spacing):
    """A PWL source whose corners hold the simulation step at spacing from start to end."""
    count = int(round((end - start) / spacing))
    points = [f"{number(start + k * spacing)} {k % 2}" for k in range(count + 1)]
    lines = ["Vwake_train wake_train 0 pwl(0 0"]
    lines += ["+ " + " ".join(points[k:k + 16]) for k in range(0, len(points), 16)]
    lines[-1] += ")"
    return lines + ["Rwake_train wake_train 0 1k"]


def wake_search(vlogic):
    """The search's sources from VIN = 0: VIN ramps, en and test follow, then the reset, and the
    tester ramps with VIN, so that the tap follows VOUT through its compensation caps."""
    return [
        "alter @vin[pwl] = [ 0 0 0.2u 1.2 ]",
        "alter @ven[pwl] = [ 0 0 0.3u 0 0.3005u 1.2 ]",
        "alter @vtest[pwl] = [ 0 0 0.3u 0 0.3005u 1.2 ]",
        f"alter @vrst[pwl] = [ 0 0 {number(WAKE_RESET_END)} 0 {number(WAKE_RESET_END + 1e-9)} {number(vlogic)} ]",
        "alter @vtst[pwl] = [ 0 0 0.2u 3 ]",
    ]


def probe_control(control):
    """The deck's source settings and temperature, then its first PROBE of transient: the same
    operating point as the whole deck's."""
    kept = [line for line in control if line.startswith(("alter ", "option "))]
    return ["set numdgt=8", *kept, f"tran 0.1n {number(PROBE)}"]


def clean_start(folder, name, title, body, control, header=None, netlist=None):
    """True where the deck's operating point is found without trouble (OP_TROUBLE or any error)."""
    deck = spicerun.write_deck(folder / f"{name}_probe.sp", title, body, probe_control(control), header, netlist)
    try:
        text = spicerun.run(deck, folder / f"{name}_probe.log", folder, check=lambda text, log: None)
    except SpiceError:
        return False
    return troubled(text) is False


def troubled(text):
    """False for a log whose operating point was found without trouble; else the first line that
    shows trouble, or a note that no transient started."""
    for line in text.splitlines():
        if OP_TROUBLE.search(line) or spicerun.ERROR_LINE.search(line):
            return line.strip()
    return False if "Initial Transient Solution" in text else "no initial transient solution"


def bits(code):
    """The five bits of a code, LSB first."""
    if code != int(code) or not 0 <= code <= 31:
        raise SpiceError(f"{code} is not a 5-bit code")
    return [(int(code) >> k) & 1 for k in range(5)]


def number(value):
    return f"{value:.6g}"


def window(half, start=WINDOW_FROM):
    """Mean VOUT, its highest and lowest over two whole limit cycles from WINDOW_FROM: the first to
    the third rise of cmp (w_t1, w_tm, w_t2), and the fall in each cycle (w_fall, w_fall2). With no
    other rise between them, each fall is its cycle's only one, so the low times from the falls to
    the rises that follow them are the window's."""
    return [
        f"meas tran w_t1 when v(cmp)={number(half)} rise=1 td={number(start)}",
        f"meas tran w_tm when v(cmp)={number(half)} rise=2 td={number(start)}",
        f"meas tran w_t2 when v(cmp)={number(half)} rise=3 td={number(start)}",
        f"meas tran w_fall when v(cmp)={number(half)} fall=1 td=$&w_t1",
        f"meas tran w_fall2 when v(cmp)={number(half)} fall=2 td=$&w_t1",
        "meas tran w_mean avg v(vout) from=$&w_t1 to=$&w_t2",
        "meas tran w_vmax max v(vout) from=$&w_t1 to=$&w_t2",
        "meas tran w_vmin min v(vout) from=$&w_t1 to=$&w_t2",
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


def whole_cycles_from_here(half):
    """Pause at the third rise of cmp from here: low and high three times, so that a cmp already
    high here waits for its next fall before the first rise counts."""
    low = [f"v(cmp) < {number(half)}", f"v(cmp){LAST} lt {number(half)}"]
    high = [f"v(cmp) > {number(half)}", f"v(cmp){LAST} gt {number(half)}"]
    return [*resume_until(*low), *resume_until(*high)] * 3


def search_control(vlogic, settle, step=SEARCH_STEP, wake=False):
    """The .control lines of the search, from the operating point or from VIN = 0."""
    # only the nodes that the figures read: the whole circuit at a 0.1 ns step otherwise keeps
    # several GB a run, and eleven runs side by side ran the machine out of memory
    keep = f"save {' '.join(SAVED)}"
    lines = [
        "set numdgt=8",
        keep,
        *(wake_search(vlogic) if wake else []),
        f"option temp={number(TRIM_TEMP)}",
        # the search ends where done rises, a clock cycle after the code reaches sar; a search
        # that never raises done runs to its longest time and fails in decode
        f"stop when v(done) > {number(vlogic / 2)}",
        f"tran 1n {number(search_time(settle, wake))} 0 {number(step)}",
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


def expected_threshold(found, code):
    """VOUT's threshold at code, expected from the search, which put the found code's at about
    TARGET: the nominal ratio of the lower strings below the two taps."""
    below = [LOWER_STRING + (31 - c) * TRIM_STEP for c in (found, code)]
    return TARGET * below[0] / below[1]


def regulation(vdd, temp, fuses, expected, step, wake=False):
    """The regulation at the corner: VIN, en and the code on the fuse pins (fuses, LSB first) from
    the operating point, test low; the tester holds VOUT below the expected threshold, so that the
    comparator starts in its run state, until the relay opens at RELAY_OPEN, and two whole limit
    cycles are measured from WINDOW_FROM. With wake, VIN, en, the pins and the tester ramp
    from 0 and the times are the WAKE ones."""
    half = vdd / 2
    below = number(expected - HOLD_BELOW)
    relay, start = (WAKE_RELAY_OPEN, WAKE_WINDOW_FROM) if wake else (RELAY_OPEN, WINDOW_FROM)
    if wake:
        lines = [f"alter @vin[pwl] = [ 0 0 0.2u {number(vdd)} ]", f"alter @ven[pwl] = [ 0 0 0.2u {number(vdd)} ]",
                 "alter @vtest[pwl] = [ 0 0 1 0 ]", f"alter @vtst[pwl] = [ 0 0 0.2u {below} ]"]
        lines += [f"alter @vt{k}[pwl] = [ 0 0 0.2u {fuse} ]" for k, fuse in enumerate(fuses)]
    else:
        lines = [f"alter @vin[pwl] = [ 0 {number(vdd)} 1 {number(vdd)} ]",
                 f"alter @ven[pwl] = [ 0 {number(vdd)} 1 {number(vdd)} ]", "alter @vtest[pwl] = [ 0 0 1 0 ]",
                 f"alter @vtst[pwl] = [ 0 {below} 1 {below} ]"]
        lines += [f"alter @vt{k}[pwl] = [ 0 {fuse} 1 {fuse} ]" for k, fuse in enumerate(fuses)]
    lines.append(f"alter @vrel[pwl] = [ 0 1 {number(relay)} 1 {number(relay + 10e-9)} 0 ]")
    lines += [
        f"option temp={number(temp)}",
        # KLU met a singular matrix in the gmin steps of this operating point (the clock driver's
        # header, at typical); Sparse converged at once to the same point, at about 15 % more CPU
        "option sparse",
        f"stop when time > {number(start)}",
        f"tran 1n {number(STOP)} 0 {number(step)}",
        f"let ok = (time{LAST} gt {number(start)}) and (time{LAST} lt {number(STOP * (1 - 1e-6))})",
        *whole_cycles_from_here(half),
        "delete all",
        # defined once the transient's plot is the current one, so that print names them plainly
        f"let w_from = {number(start)}",
        f"let w_wake = {int(wake)}",
        *window(half, start),
        # the pump ran against the tester, so its stages were charged when the relay opened
        f"meas tran hold_cmp find v(cmp) at={number(relay)}",
        f"let test_high = vecmax(v(test)) gt {number(half)}",
    ]
    return lines


def regulation_control(vdd, temp, code, expected, step, figures, wake=False):
    """The .control lines of a regulation at code, its window written to figures."""
    fuses = [number(bit * vdd) for bit in bits(code)]
    return ["set numdgt=8", f"save {' '.join(REGULATION_SAVED)}",
            *regulation(vdd, temp, fuses, expected, step, wake),
            f"print {' '.join(WINDOW_NAMES)} > {figures}"]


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


def whole_cycles(values, which):
    """Mean VOUT over the window's limit cycles, which must start after its window's start, follow
    each other and close before the end of the regulation."""
    start, first, middle, last = values["w_from"], values["w_t1"], values["w_tm"], values["w_t2"]
    if not 0 < start <= first < middle < last <= STOP:
        raise SpiceError(f"the {which} window's cycles run from {first:.4g} s through {middle:.4g} s to "
                         f"{last:.4g} s, outside {start:.4g} s to {STOP:.4g} s")
    return values["w_mean"]


def low_time(values, which):
    """The shortest low time of cmp in a regulation's window: from each cycle's fall to the rise
    that closes that cycle. A fall outside its cycle (a stale or missing measure) fails."""
    gaps = []
    for first, fall, last in ((values["w_t1"], values["w_fall"], values["w_tm"]),
                              (values["w_tm"], values["w_fall2"], values["w_t2"])):
        if not first < fall < last:
            raise SpiceError(f"the {which} window gives no gap: a fall at {fall:.4g} s is not between "
                             f"its cycle's rises at {first:.4g} s and {last:.4g} s")
        gaps.append(last - fall)
    return min(gaps)


def checked(values, which, vdd):
    """A regulation's window, refused where test was high or, from the operating point, the pump
    did not run against the tester (its stages then start the window uncharged; after a wake the
    window starts bursts later)."""
    if values["test_high"] != 0:
        raise SpiceError(f"test was high in the {which} regulation")
    if not values["w_wake"] and values["hold_cmp"] < vdd / 2:
        raise SpiceError(f"cmp was low at the relay's opening in the {which} regulation: the tester "
                         f"held VOUT above the threshold")
    return whole_cycles(values, which)


def figures(search, found, nominal, vlogic, vdd):
    code = decode(search, vlogic)
    trimmed = checked(found, "trimmed", vdd)
    untrimmed = checked(nominal, "untrimmed", vdd)
    return {"vout_trimmed_v": trimmed, "untrimmed_err_pct": (untrimmed - TARGET) / TARGET * 100,
            "code": code, "trimmed_cycle_us": (found["w_t2"] - found["w_t1"]) * 1e6,
            "trimmed_ripple_mv": (found["w_vmax"] - found["w_vmin"]) * 1e3,
            "regulation_end_us": max(found["w_t2"], nominal["w_t2"]) * 1e6,
            "cmp_min_gap_ns": min(low_time(found, "trimmed"), low_time(nominal, "untrimmed")) * 1e9}


def run(folder, vdd, temp, vlogic, header=None, netlist=None):
    folder = Path(folder)
    settle = settle_cycles(spicerun.existing(RTL, "trim logic").read_text())
    subprocess.run(["iverilog", "-g2012", "-s", "ar_trim", "-o", str(folder / DESIGN), str(RTL)], check=True)
    title, body = spicerun.read_stimulus(STIMULUS)
    for name in (SEARCH, *WINDOWS.values()):
        (folder / name).unlink(missing_ok=True)

    # search
    spicerun.existing(folder / DESIGN, "the Icarus design")
    wake = not clean_start(folder, "trim_run", title, body, search_control(vlogic, settle), header, netlist)
    search_body = [*body, *train(*WAKE_TRAIN)] if wake else body
    text, search_retries = run_with_retries(
        folder, "trim_run", (SEARCH_STEP, SEARCH_RETRY_STEP),
        lambda step: spicerun.write_deck(folder / "trim_run.sp", title, search_body,
                                         search_control(vlogic, settle, step, wake), header, netlist))
    check_temperatures(text, TRIM_TEMP)
    search = spicerun.read_values(folder / SEARCH, SEARCH_NAMES)
    code = decode(search, vlogic)

    # the found code and code 16 side by side, one thread each
    jobs = {"t": code, "u": NOMINAL_CODE}
    with ThreadPoolExecutor(len(jobs)) as pool:
        retries = {which: pool.submit(regulate, folder, title, body, vdd, temp, at,
                                      expected_threshold(code, at), which, header, netlist)
                   for which, at in jobs.items()}
    retries = {which: job.result() for which, job in retries.items()}
    found, nominal = (spicerun.read_values(folder / WINDOWS[which], WINDOW_NAMES) for which in jobs)
    return {**figures(search, found, nominal, vlogic, vdd),
            "regulation_retries": sum(tries for tries, _ in retries.values()),
            "search_retries": search_retries,
            "wakes": int(wake) + sum(woke for _, woke in retries.values())}


def regulate(folder, title, body, vdd, temp, code, expected, which, header=None, netlist=None):
    """A regulation at code in an ngspice of its own, from VIN = 0 where its operating point is
    not found cleanly, and run again at a shorter step where it stopped; returns the number of
    such runs and whether it woke."""
    name = Path(WINDOWS[which]).stem
    kept = regulation_body(body)
    wake = not clean_start(folder, name, title, kept,
                           regulation_control(vdd, temp, code, expected, MAX_STEP, WINDOWS[which]), header, netlist)
    text, retries = run_with_retries(
        folder, name, (MAX_STEP, *RETRY_STEPS),
        lambda step: spicerun.write_deck(folder / f"{name}.sp", title, kept,
                                         regulation_control(vdd, temp, code, expected, step, WINDOWS[which], wake),
                                         header, netlist))
    check_temperatures(text, temp)
    return retries, wake


def check_temperatures(text, temp):
    """Every analysis, and each resume of a paused one, ran at temp."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not found or any(abs(value - temp) > 0.01 for value in found):
        raise SpiceError(f"ngspice ran at {found} C, not {temp} C")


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
    print(f"search_retries = {found['search_retries']}")
    print(f"wakes = {found['wakes']}")
    print(f"trimmed_cycle_us = {found['trimmed_cycle_us']:.3f}")
    print(f"trimmed_ripple_mv = {found['trimmed_ripple_mv']:.1f}")
    print(f"regulation_end_us = {found['regulation_end_us']:.3f}")
    print(f"cmp_min_gap_ns = {found['cmp_min_gap_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
