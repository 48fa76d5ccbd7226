import math
import os
import re
import subprocess
from pathlib import Path


class SpiceError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"([A-Za-z_][\w.]*)\s*=\s*({NUMBER})")
INCLUDE_LINE = re.compile(r"(?i)^(\s*\.(?:include|inc)\s+)([\"']?)([^\"'\s]+)\2\s*$")
ERROR_LINE = re.compile(
    r"(?i)^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|is not a valid .* line|undefined parameter|unable to open|cannot open|"
    r"could not find|unknown subckt|too (few|many) parameters|mismatched xspice/co-simulator|"
    r"failed to load|singular matrix|gmin stepping failed|source stepping failed")
IVLNG_FILE = re.compile(r'(?i)^\s*\.model\s.*\bd_cosim\b.*"ivlng".*\bsim_args\s*=\s*\[\s*"([^"]+)"|'
                        r'^\s*\.model\s.*\bd_cosim\b.*\bsim_args\s*=\s*\[\s*"([^"]+)".*"ivlng"')
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{what} {path} does not exist")
    return path


def spice_number(text):
    """A SPICE number with its scale suffix (1.5u, 40n, 2meg); anything else is an error."""
    match = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(path, titled=False, seen=()):
    """The cards of a netlist file in lower case: continuations joined, comments dropped, .include
    files inlined. A deck's first line is its title and is dropped."""
    path = existing(path, "netlist").resolve()
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    cards = []
    for raw in path.read_text().splitlines()[1 if titled else 0:]:
        line = re.sub(r"(^|\s)[$;].*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise SpiceError(f"{path} starts with a continuation line")
            cards[-1] += " " + line.lstrip()[1:].strip()
            continue
        cards.append(line.strip())
    lines = []
    for card in cards:
        include = INCLUDE_LINE.match(card)
        if include:
            lines += logical_lines(path.parent / include[3], seen=(*seen, path))
        elif re.match(r"(?i)\.(lib|endl|end)\b", card):
            continue
        else:
            lines.append(card.lower())
    return lines


def read_stimulus(path):
    """Title and body of a stimulus deck. Relative .include paths are made absolute, since the deck is
    rewritten into another folder. Models, temperature and .control come from the caller, so the
    stimulus may hold none of them."""
    path = existing(path, "stimulus").resolve()
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        card = line.strip().lower()
        if re.match(r"\.(control|endc|lib|temp|options?\s+seed)\b", card):
            raise SpiceError(f"{path}: '{line.strip()}' belongs to the bench, not to its stimulus")
        if re.fullmatch(r"\.end", card):
            break
        include = INCLUDE_LINE.match(line)
        if include:
            target = (path.parent / include[3]).resolve()
            existing(target, f"{path.name} includes")
            line = f'{include[1]}"{target}"'
        body.append(line)
    return lines[0], body


def write_deck(path, title, body, control, header=None, netlist=None):
    """A deck that includes the corner's header and the cells' netlist ahead of its body, and runs
    its .control lines on one thread."""
    header = existing(header or setting("SIGNOFF_HEADER"), "header").resolve()
    netlist = existing(netlist or setting("SIGNOFF_NETLIST"), "netlist").resolve()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *body,
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def icarus_files(deck, seen=()):
    """The compiled Icarus designs that the d_cosim models of a deck and its included files name."""
    deck = Path(deck).resolve()
    text = re.sub(r"\n[ \t]*\+", " ", deck.read_text(errors="replace"))
    found = [first or second for line in text.splitlines() for first, second in IVLNG_FILE.findall(line)]
    for target in re.findall(r"(?im)^\s*\.(?:include|inc)\s+[\"']?([^\"'\s]+)", text):
        target = (deck.parent / target).resolve()
        if target.is_file() and target not in seen:
            found += icarus_files(target, (*seen, deck))
    return found


def check_errors(text, log):
    """Any error line of an ngspice log raises SpiceError."""
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SpiceError(f"ngspice: {errors[0]} (see {log})")


def run(deck, log=None, folder=None, check=check_errors):
    """Run ngspice in batch mode in the folder (default: the deck's). Returns the log's text; the
    check (by default: any error line) and a non-zero exit code raise SpiceError. The folder
    matters to d_cosim, which opens its simulation files relative to ngspice's working folder."""
    deck = existing(deck, "deck").resolve()
    folder = Path(folder or deck.parent)
    # ngspice can hang, rather than fail, when Icarus finds no design
    for name in icarus_files(deck):
        existing(folder / name, "the Icarus design")
    log = Path(log or deck.with_suffix(".log"))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    check(text, log)
    if done.returncode:
        raise SpiceError(f"ngspice exited with code {done.returncode} (see {log})")
    return text


def stopped(text):
    """True where the log's first error is a stop for a too small step. What follows it (the
    abort, measurements that found no crossing in the shortened run) comes from the stop."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return bool(re.search(r"(?i)timestep too small", line))
    return False


def run_with_retries(folder, name, steps, deck_at):
    """Run the deck that deck_at(step) writes at each step in turn until one finishes; a run that
    stopped for a too small step goes on to the next, any other failure and a stop at the last step
    raise. Returns the log's text and the number of runs that stopped."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    for retries, step in enumerate(steps):
        try:
            return run(deck_at(step), log, folder), retries
        except SpiceError:
            text = log.read_text(errors="replace") if log.exists() else ""
            # the sign-off voids a run whose output quotes an ngspice error, so a retry is told
            # by the bench's own figures alone
            if step == steps[-1] or not stopped(text):
                raise


def parse_values(text, source="input"):
    """{name: value} of text in which every non-blank line is 'name = number'. A line of any other
    form, a repeated name or a value that is not finite raises SpiceError."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.fullmatch(line.strip())
        if not match:
            raise SpiceError(f"{source} line {number} is not 'name = number': {line.strip()[:80]}")
        name, value = match[1].lower(), float(match[2])
        if name in values:
            raise SpiceError(f"{source} gives {name} twice")
        if not math.isfinite(value):
            raise SpiceError(f"{source} gives {name} = {value}")
        values[name] = value
    return values


def read_values(path, names):
    """The values of a file of 'name = number' lines, which must give exactly these names."""
    path = existing(path, "figure file")
    values = parse_values(path.read_text(), path.name)
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{path.name} has no value for {len(missing)} of {len(names)} names, first {missing[0]}")
    extra = sorted(set(values) - set(names))
    if extra:
        raise SpiceError(f"{path.name} has a value no one asked for: {extra[0]}")
    return values
