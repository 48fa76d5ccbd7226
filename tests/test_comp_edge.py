"""comp_edge's own count of the comparator's edges, run on a stand-in out: its constants (the
.control section up to the first analysis) and its edges block (from "* ---- edges" to .endc),
around two transients of a PWL source whose crossings the test places itself."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2

# crossing j: first edge searched from ts, taken on the move from ta to tb, window closed by te;
# crossings 0 and 1 lie in the first transient, 2 and 3 in the second
TIMES = [
    (0.2e-6, 0.2e-6, 1.2e-6, 2.0e-6),
    (2.0e-6, 2.0e-6, 3.1e-6, 3.9e-6),
    (0.0, 0.2e-6, 3.2e-6, 3.7e-6),
    (3.7e-6, 4.3e-6, 9.3e-6, 9.8e-6),
]
ENDS = (3.9e-6, 9.8e-6)
# a clean crossing's first edge, well inside its move
FIRST = (0.8e-6, 2.6e-6, 2.4e-6, 6.0e-6)
NAMES = ("edges_rise_rate", "edges_fall_rate", "edges_rise_tail", "edges_fall_tail")


def deck_blocks():
    text = (ROOT / "benches" / "comp_edge.sp").read_text()
    control = text[text.index(".control\n"):text.index(".endc\n")]
    constants = control[:control.index("\nop\n")]
    edges = control[control.index("* ---- edges\n"):]
    return constants, edges


def pwl(edges, start_high, end):
    """out toggling at each edge time, 1 ns transitions."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for t in sorted(edges):
        points += [(t, level), (t + 1e-9, VDD - level)]
        level = VDD - level
    points.append((end, level))
    return " ".join(f"{t:.9g} {v:g}" for t, v in points)


def run(tmp_path, first, second, times=TIMES):
    """The deck's printed counts for out's edges (times) in its two transients; out starts high in
    both, as the deck's run-state and test-mode starts."""
    constants, edges = deck_blocks()
    lines = ["comp_edge stand-in", f"vout out 0 pwl({pwl(first, True, ENDS[0])})", "rout out 0 1k",
             constants, f"set half = {VDD / 2}"]
    for j, (ts, ta, tb, te) in enumerate(times):
        lines += [f"let ts[{j}] = {ts:.9g}", f"let ta[{j}] = {ta:.9g}", f"let tb[{j}] = {tb:.9g}",
                  f"let te[{j}] = {te:.9g}"]
    lines += [f"tran 1n {ENDS[0]:.9g} 0 0.5n", "set p1 = $curplot",
              f"alter @vout[pwl] = [ {pwl(second, True, ENDS[1])} ]",
              f"tran 1n {ENDS[1]:.9g} 0 0.5n", "set p2 = $curplot", edges, ".endc", ".end"]
    deck = tmp_path / "comp_edge.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert not re.search(r"(?im)^\s*error", text), text
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(edges_\w+) = (\S+)$", text)}


def crossing(j, count, spacing=10e-9):
    """count edges from crossing j's first, spacing apart."""
    return [FIRST[j] + n * spacing for n in range(count)]


def chatter(counts):
    first = crossing(0, counts[0]) + crossing(1, counts[1])
    second = crossing(2, counts[2]) + crossing(3, counts[3])
    return first, second


def test_one_clean_edge_a_crossing_counts_1(tmp_path):
    values = run(tmp_path, *chatter((1, 1, 1, 1)))
    assert values == {**{name: 1.0 for name in NAMES}, "edges_max": 1.0}


@pytest.mark.parametrize("counts", [(3, 1, 1, 2), (2, 1, 1, 3), (1, 3, 2, 1), (1, 2, 3, 1)])
def test_the_worst_crossing_sets_edges_max(tmp_path, counts):
    values = run(tmp_path, *chatter(counts))
    assert [values[name] for name in NAMES] == list(counts)
    assert values["edges_max"] == 3.0


def test_three_edges_spread_over_500_ns_count_3(tmp_path):
    # rise, fall 250 ns later, rise again 490 ns after the first
    first = [FIRST[0], FIRST[1], FIRST[1] + 250e-9, FIRST[1] + 490e-9]
    second = crossing(2, 1) + crossing(3, 1)
    values = run(tmp_path, first, second)
    assert values["edges_fall_rate"] == 3.0
    assert values["edges_max"] == 3.0


def test_an_edge_600_ns_after_the_first_is_not_counted(tmp_path):
    first = crossing(0, 1) + crossing(1, 1)
    second = [FIRST[2], FIRST[2] + 600e-9, FIRST[3]]
    values = run(tmp_path, first, second)
    assert values["edges_rise_tail"] == 1.0
    assert values["edges_max"] == 1.0


@pytest.mark.parametrize("missing", range(4))
def test_a_crossing_without_an_edge_prints_no_edges_max(tmp_path, missing):
    counts = [1, 1, 1, 1]
    counts[missing] = 0
    values = run(tmp_path, *chatter(counts))
    assert "edges_max" not in values
    assert NAMES[missing] not in values
    assert all(values[name] == 1.0 for k, name in enumerate(NAMES) if k != missing)


@pytest.mark.parametrize("when, why", [(4.0e-6, "before the tail's creep"), (9.5e-6, "after its creep")])
def test_a_first_edge_off_the_move_prints_no_count(tmp_path, when, why):
    first = crossing(0, 1) + crossing(1, 1)
    second = crossing(2, 1) + [when]
    values = run(tmp_path, first, second)
    assert "edges_fall_tail" not in values, why
    assert "edges_max" not in values


def test_a_window_that_runs_past_its_crossing_prints_no_count(tmp_path):
    # the fall's window closes 0.3 us after its move: a first edge 0.1 us before the move ends
    # leaves 0.2 us of its 500 ns unseen
    times = list(TIMES)
    times[1] = (2.0e-6, 2.0e-6, 3.1e-6, 3.4e-6)
    first = crossing(0, 1) + [3.0e-6]
    second = crossing(2, 1) + crossing(3, 1)
    values = run(tmp_path, first, second, times)
    assert "edges_fall_rate" not in values
    assert "edges_max" not in values
