import dataclasses
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "stress.sp"
FIGURES = "stress_figures.txt"
# a run that stops for a too small step is run once more with this largest step, which took the
# failing whole-rail decks through the edge where they stopped (kit notes on stops)
RETRY_STEP = 0.07e-9

MOS_TERMINALS = ("d", "g", "s", "b")
KIT_DEVICES = {
    "sg13_hv_nmos": ("hv", MOS_TERMINALS),
    "sg13_hv_pmos": ("hv", MOS_TERMINALS),
    "sg13_lv_nmos": ("lv", MOS_TERMINALS),
    "sg13_lv_pmos": ("lv", MOS_TERMINALS),
    "cap_cmim": ("cmim", ("plus", "minus")),
}
KINDS = ("hv", "cmim", "lv")
GROUND = {"0", "gnd"}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    cell: str
    kind: str
    nodes: tuple

    def pairs(self):
        """(label, node, node) for every pair of terminals."""
        terminals = KIT_DEVICES[self.cell][1]
        return [(f"{terminals[i]}-{terminals[j]}", self.nodes[i], self.nodes[j])
                for i in range(len(terminals)) for j in range(i + 1, len(terminals))]


def tokens(card):
    card = re.sub(r"\s*=\s*", "=", card)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{}'\"])+", card)


def instance(card):
    """Name, nodes and cell of an X card."""
    words = [word for word in tokens(card) if "=" not in word and word != "params:"]
    if len(words) < 2:
        raise SpiceError(f"can't read the instance '{card}'")
    return words[0], words[1:-1], words[-1]


def subcircuits(cards):
    """{cell: (ports, cards)} and the cards outside any subcircuit. ngspice keeps a cell's first definition."""
    cells, top, current = {}, [], None
    for card in cards:
        words = tokens(card)
        if words[0] == ".subckt":
            if len(words) < 2:
                raise SpiceError(f"can't read '{card}'")
            if current:
                raise SpiceError(f"subcircuit {words[1]} is defined inside {current[0]}")
            current = (words[1], [word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0] == ".ends":
            if not current:
                raise SpiceError(f"'{card}' closes no subcircuit")
            cells.setdefault(current[0], current[1:])
            current = None
        elif current:
            current[2].append(card)
        else:
            top.append(card)
    if current:
        raise SpiceError(f"subcircuit {current[0]} has no .ends")
    return cells, top


def flatten(cards):
    """Every kit device under the X cards outside subcircuits, with its nodes named as ngspice names them."""
    cells, top = subcircuits(cards)
    shared = {word for card in cards if card.startswith(".global") for word in tokens(card)[1:]}
    devices = []

    def walk(body, prefix, ports, depth):
        if depth > 30:
            raise SpiceError(f"subcircuits nest too deep at {prefix}")

        def node(name):
            if name in GROUND:
                return "0"
            if name in ports:
                return ports[name]
            return name if name in shared else prefix + name

        for card in body:
            if not card.startswith("x"):
                continue
            name, nodes, cell = instance(card)
            actual = tuple(node(word) for word in nodes)
            if cell in KIT_DEVICES:
                kind, terminals = KIT_DEVICES[cell]
                if len(actual) != len(terminals):
                    raise SpiceError(f"{prefix}{name}: {cell} has {len(terminals)} terminals, not {len(actual)}")
                devices.append(Device(prefix + name, cell, kind, actual))
            elif cell in cells:
                names, inner = cells[cell]
                if len(actual) != len(names):
                    raise SpiceError(f"{prefix}{name}: {cell} has {len(names)} ports, not {len(actual)}")
                walk(inner, f"{prefix}{name}.", dict(zip(names, actual)), depth + 1)

    walk(top, "", {}, 0)
    return devices


def difference(first, second):
    if first == second:
        return "0"
    if first == "0":
        return f"vecmax(abs(v({second})))"
    if second == "0":
        return f"vecmax(abs(v({first})))"
    return f"vecmax(abs(v({first})-v({second})))"


def figure_name(index, label):
    return f"m{index}_{label.replace('-', '')}"


def time_name(index, label):
    return f"t{index}_{label.replace('-', '')}"


def peak_time(first, second, name):
    """The earliest time at which a pair's magnitude reaches its largest value, the vector name."""
    if first == second:
        return "0"
    magnitude = difference(first, second).removeprefix("vecmax(")[:-1]
    return f"vecmin(time + (({magnitude}) lt {name}))"


def control(devices):
    """ngspice lines that run the transient and print, for every terminal pair of every device, its
    largest absolute voltage and the earliest time of it, and the last time point, to FIGURES."""
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
    for node in nodes:
        if not re.fullmatch(r"[a-z0-9_][\w.]*", node):
            raise SpiceError(f"the node {node} can't be named in an ngspice expression")
    lines = [f"save {' '.join(nodes[start:start + 20])}" for start in range(0, len(nodes), 20)]
    lines += ["run", "set numdgt=8", "let stress_end = time[length(time) - 1]", f"print stress_end > {FIGURES}"]
    for index, device in enumerate(devices):
        names = []
        for label, first, second in device.pairs():
            names += [figure_name(index, label), time_name(index, label)]
            lines.append(f"let {names[-2]} = {difference(first, second)}")
            lines.append(f"let {names[-1]} = {peak_time(first, second, names[-2])}")
        lines.append(f"print {' '.join(names)} >> {FIGURES}")
    return lines


def transient_card(body):
    cards = [line.split() for line in body if re.match(r"(?i)\s*\.tran\b", line)]
    if len(cards) != 1 or len(cards[0]) < 3:
        raise SpiceError("the stimulus needs exactly one '.tran step stop' line")
    return cards[0]


def transient_stop(body):
    return spicerun.spice_number(transient_card(body)[2])


def largest_step(body):
    """The .tran line's largest step, or None where it gives none."""
    card = transient_card(body)
    return spicerun.spice_number(card[4]) if len(card) > 4 else None


def with_largest_step(body, step):
    """The body with its .tran line's largest step set to step (a start of 0 added where it gives
    none); step None leaves the body as it is."""
    if step is None:
        return list(body)
    card = transient_card(body)
    fields = card[:4] + ["0"] * (4 - len(card)) + [f"{step:.6g}"] + card[5:]
    return [" ".join(fields) if re.match(r"(?i)\s*\.tran\b", line) else line for line in body]


def largest(index, device, values):
    """(volts, pair) of one device's largest terminal pair; the first pair listed wins a tie."""
    found = None
    for label, _, _ in device.pairs():
        volts = values[figure_name(index, label)]
        if volts < 0:
            raise SpiceError(f"{device.name} {label} is {volts} V, but a magnitude can't be negative")
        if found is None or volts > found[0]:
            found = (volts, label)
    return found


def worst(devices, values):
    """{kind: (volts, device, pair)} of each kind's largest device; the first device listed wins a tie."""
    found = {}
    for index, device in enumerate(devices):
        volts, label = largest(index, device, values)
        if device.kind not in found or volts > found[device.kind][0]:
            found[device.kind] = (volts, device.name, label)
    return found


def measure(stimulus, folder, header=None, netlist=None):
    netlist = spicerun.existing(netlist or spicerun.setting("SIGNOFF_NETLIST"), "netlist")
    title, body = spicerun.read_stimulus(stimulus)
    devices = flatten(spicerun.logical_lines(netlist) + spicerun.logical_lines(stimulus, titled=True))
    absent = [kind for kind in KINDS if not any(device.kind == kind for device in devices)]
    if absent:
        raise SpiceError(f"the circuit has no {absent[0]} device, so its figure can't be measured")
    stop = transient_stop(body)

    folder = Path(folder)
    (folder / FIGURES).unlink(missing_ok=True)
    own = largest_step(body)
    steps = (None, RETRY_STEP) if own is None or own > RETRY_STEP else (None,)
    log, retries = spicerun.run_with_retries(
        folder, "stress_run", steps,
        lambda step: spicerun.write_deck(folder / "stress_run.sp", title, with_largest_step(body, step),
                                         control(devices), header, netlist))
    temperature = os.environ.get("SIGNOFF_TEMP")
    ran = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if temperature and not any(abs(float(value) - float(temperature)) < 0.01 for value in ran):
        raise SpiceError(f"ngspice did not run at {temperature} C")

    names = ["stress_end"] + [name(index, label) for index, device in enumerate(devices) for label, _, _ in device.pairs()
                              for name in (figure_name, time_name)]
    values = spicerun.read_values(folder / FIGURES, names)
    if values["stress_end"] < stop * (1 - 1e-6):
        raise SpiceError(f"the transient stopped at {values['stress_end']:.4g} s, short of {stop:.4g} s")
    found = worst(devices, values)

    with open(folder / "stress_devices.txt", "w") as table:
        table.writelines(table_lines(devices, values, values["stress_end"]))
    return devices, found, retries


def table_lines(devices, values, end):
    """One line a device: name, cell, its largest voltage, the pair and the time of it in us. A time
    outside the run is an error."""
    lines = []
    for index, device in enumerate(devices):
        volts, label = largest(index, device, values)
        when = values[time_name(index, label)]
        if not 0 <= when <= end:
            raise SpiceError(f"{device.name} {label} peaks at {when:.4g} s, outside the run (0 to {end:.4g} s)")
        lines.append(f"{device.name} {device.cell} {volts:.4f} {label} {when * 1e6:.5f}\n")
    return lines


def main():
    stimulus = Path(sys.argv[1]) if len(sys.argv) > 1 else STIMULUS
    try:
        devices, found, retries = measure(stimulus, spicerun.setting("SIGNOFF_DIR"))
    except SpiceError as error:
        print(f"stress_bench: {error}", file=sys.stderr)
        return 1
    for kind in KINDS:
        volts, name, label = found[kind]
        count = sum(device.kind == kind for device in devices)
        print(f"{kind}_max_v = {volts:.4f}")
        print(f"# {kind} worst: {name} {label}, of {count} device{'s' * (count != 1)}")
    print(f"stress_retries = {retries}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
