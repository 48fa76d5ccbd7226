import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/ar_trim.sv")
BENCHES = [Path("benches/trim_rtl_tb.sv"), Path("benches/trim_reset_tb.sv")]

# as in the [[bench]] entries, run by signoff from the project root
COMMANDS = {
    "trim_rtl": 'iverilog -g2012 -o "$SIGNOFF_DIR/trim_rtl.vvp" -s trim_rtl_tb '
                'benches/trim_rtl_tb.sv rtl/ar_trim.sv && vvp -n "$SIGNOFF_DIR/trim_rtl.vvp"',
    "trim_reset": 'iverilog -g2012 -o "$SIGNOFF_DIR/trim_reset.vvp" -s trim_reset_tb '
                  'benches/trim_reset_tb.sv rtl/ar_trim.sv && vvp -n "$SIGNOFF_DIR/trim_reset.vvp"',
}

CASES = 416
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")

if shutil.which("iverilog") is None or shutil.which("vvp") is None:
    raise ImportError("tests/test_trim_rtl.py needs Icarus Verilog (iverilog, vvp)")


def tree(folder, with_rtl=True):
    """A copy of the files that the benches read."""
    for path in BENCHES + ([RTL] if with_rtl else []):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    return folder


def bench(folder, name, command=None):
    run = folder / "run"
    run.mkdir(exist_ok=True)
    return subprocess.run(["sh", "-c", command or COMMANDS[name]], cwd=folder,
                          capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(run)}, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = int(match.group(2))
    return values


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tree(tmp_path_factory.mktemp("clean"))
    return {name: bench(folder, name) for name in COMMANDS}


def test_rtl_bench_prints_its_figures(clean):
    values = figures(clean["trim_rtl"])
    assert set(values) == {"failures", "top_code_misses", "near_threshold"}
    assert f"cases: {CASES}," in clean["trim_rtl"].stdout


def lines_of(result, start):
    return [line for line in result.stdout.splitlines() if line.startswith(start)]


def test_rtl_bench_finds_the_top_code_window(clean):
    # memory-free in test mode, code 31 sets the run state wherever vout lies below V_H(31):
    # codes 29 to 31 come out right at all five places and in the random parts, none of them
    # even near threshold (the preset, held at 31, approaches them by fewer than three steps)
    stdout = clean["trim_rtl"].stdout
    assert figures(clean["trim_rtl"])["top_code_misses"] == 0
    assert lines_of(clean["trim_rtl"], "TOP-CODE MISS") == []
    assert lines_of(clean["trim_rtl"], "FAIL") == []
    for code in (29, 30, 31):
        assert not re.search(rf"defined {code}, found", stdout)


def test_near_threshold_decisions_read_one_code_low(clean):
    lines = lines_of(clean["trim_rtl"], "NEAR THRESHOLD")
    assert len(lines) == figures(clean["trim_rtl"])["near_threshold"] > 0
    for line in lines:
        defined = int(line.split("defined ")[1].split(",")[0])
        assert line.endswith(f"found {defined - 1}")


def test_clean_design_finds_every_defined_code(clean):
    assert figures(clean["trim_rtl"])["failures"] == 0


def test_clean_design_has_no_unknown_output(clean):
    values = figures(clean["trim_reset"])
    assert values == {"unknown_outputs": 0}
    assert "runs: 24, checks: 19224" in clean["trim_reset"].stdout


def comparator_offset_mv(result, label):
    (line,) = [line for line in result.stdout.splitlines() if f" {label}: offset " in line]
    return float(line.split(": offset ")[1].split(" mV")[0])


@pytest.mark.parametrize("offset", [-0.01, 0.02])
def test_expected_code_follows_the_test_offset(clean, tmp_path, offset):
    # a test-mode tap 1 or 2 % off its run ratio moves each code's threshold by about 2 or 4
    # steps: the part placed in code 1 needs a comparator offset that much further off, and it
    # still reads one low, just above its threshold, as it does without the offset
    command = COMMANDS["trim_rtl"].replace(
        "-s trim_rtl_tb", f"-P trim_rtl_tb.TEST_OFFSET={offset} -s trim_rtl_tb")
    result = bench(tree(tmp_path), "trim_rtl", command)
    assert f"cases: {CASES}, test offset {100 * offset:.2f} %," in result.stdout
    assert figures(result) == {"failures": 0, "top_code_misses": 0, "near_threshold": 52}
    label = "code 1 at 0.1 of its step"
    run = comparator_offset_mv(clean["trim_rtl"], label)
    # the clean run is at the bench's own default offset, which it prints
    default = float(re.search(r"test offset (\S+) %", clean["trim_rtl"].stdout)[1]) / 100
    assert comparator_offset_mv(result, label) == pytest.approx(
        (600 + run) / (1 + default) * (1 + offset) - 600, abs=0.02)


def test_register_without_reset_gives_unknown_outputs(tmp_path):
    folder = tree(tmp_path)
    text = (folder / RTL).read_text()
    line = "            sar       <= NOMINAL;\n"
    assert text.count(line) == 1
    (folder / RTL).write_text(text.replace(line, ""))
    assert figures(bench(folder, "trim_reset"))["unknown_outputs"] > 0


def no_figure(result):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_missing_rtl_fails_the_command(tmp_path, name):
    no_figure(bench(tree(tmp_path, with_rtl=False), name))


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_garbled_rtl_fails_the_command(tmp_path, name):
    folder = tree(tmp_path)
    text = (folder / RTL).read_text()
    (folder / RTL).write_text(text[: len(text) // 2])
    no_figure(bench(folder, name))
