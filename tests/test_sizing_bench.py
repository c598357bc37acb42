# DRP_AND2_1 sizing bench tests

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "DRP_AND2_1_sizing.py"
CELL = ROOT / "cells" / "DRP_AND2_1.spice"

spec = importlib.util.spec_from_file_location("DRP_AND2_1_sizing", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Bench order of the nine legal vectors, as (A, B)
ORDER = [("1", "1"), ("0", "0"), ("1", "0"), ("S", "1"), ("0", "1"),
         ("1", "S"), ("S", "0"), ("0", "S"), ("S", "S")]
RAILS = {"1": (1.0, 0.0), "0": (0.0, 1.0), "S": (0.0, 0.0)}

# Nominal rise and reset delays in ps, from a tt run
RISE_PS = {1: 241.5, 2: 191.8, 3: 247.4, 5: 182.8, 8: 182.8}
RESET_PS = {1: 124.3, 2: 130.2, 3: 128.0, 5: 116.5, 8: 116.5}


def rising_rail(a, b):
    if a == "1" and b == "1":
        return "t"
    if a == "0" or (a == "1" and b == "0"):
        return "f"
    return None


def nominal(corner):
    """Measurements of a clean run, in volts and seconds."""
    vdd = bench.CORNERS[corner]["vdd"]
    vectors = {}
    for index, (a, b) in enumerate(ORDER, start=1):
        a_t, a_f = RAILS[a]
        b_t, b_f = RAILS[b]
        table = {"in_a_t": a_t * vdd, "in_a_f": a_f * vdd,
                 "in_b_t": b_t * vdd, "in_b_f": b_f * vdd,
                 "pre_y_t": 0.001 * vdd, "pre_y_f": 0.001 * vdd,
                 "pre_dyn_t": 0.999 * vdd, "pre_dyn_f": 0.999 * vdd}
        rail = rising_rail(a, b)
        for side in ("t", "f"):
            if side == rail:
                table[f"ev_y_{side}"] = 0.9999 * vdd
                table[f"ev_dyn_{side}"] = 0.0
                table[f"delay_{side}"] = RISE_PS[index] * 1e-12
                table[f"reset_{side}"] = RESET_PS[index] * 1e-12
            else:
                table[f"ev_y_{side}"] = 0.0013 * vdd
                table[f"ev_dyn_{side}"] = 0.98 * vdd
        vectors[index] = table
    hold = {"b_t": {"dyn_t": 0.958 * vdd, "dyn_f": 0.999 * vdd},
            "b_f": {"dyn_t": 0.999 * vdd, "dyn_f": 0.959 * vdd}}
    return {"vdd": vdd, "vectors": vectors, "hold": hold}


def token(value):
    return value if isinstance(value, str) else f"{value:.6G}"


def echo(prefix, table, keys):
    return " ".join([prefix] + [f"{key} {token(table[key])}" for key in keys])


def measure(name, value):
    if isinstance(value, str):
        return f"Error: measure  {name}  : failed"
    return f"{name:<20}=  {value:.6e}"


def render(run, complete=True):
    """Write a run as ngspice prints it, with the bench's echo lines."""
    lines = ["Note: Compatibility modes selected: hs a",
             "Circuit: * drp_and2_1 sizing bench",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
             "No. of Data Rows : 103348",
             f"levels vdd {token(run['vdd'])}"]
    for index, table in run["vectors"].items():
        groups = (bench.VECTOR_KEYS[0:4], bench.VECTOR_KEYS[4:8], bench.VECTOR_KEYS[8:12])
        lines += [measure(key, table[key]) for key in bench.VECTOR_KEYS]
        lines += [echo(f"vector {index}", table, keys) for keys in groups]
        for side in ("t", "f"):
            if f"delay_{side}" in table:
                keys = [f"delay_{side}", f"reset_{side}"]
                lines += [measure(key, table[key]) for key in keys]
                lines.append(echo(f"vector {index}", table, keys))
    for name, table in run["hold"].items():
        lines += [measure(f"hold_{name}_{node}", table[node]) for node in ("dyn_t", "dyn_f")]
    for name, table in run["hold"].items():
        lines.append(echo(f"hold {name}", table, ["dyn_t", "dyn_f"]))
    if complete:
        lines.append("bench complete")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def judge(corner, log, return_code=0):
    lines, failed, summary = bench.judge(corner, *bench.parse(log), return_code)
    for line in lines:
        print(line, flush=True)
    return lines, failed, summary


def passes(corner, run):
    lines, failed, summary = judge(corner, render(run))
    return not failed


def fraction(run, percent):
    return percent / 100 * run["vdd"]


# Clean run

@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_clean_run_passes_with_hand_figures(corner):
    lines, failed, summary = judge(corner, render(nominal(corner)))
    assert not failed, "clean run failed:\n" + "\n".join(lines)
    assert all(line.endswith("PASS") for line in lines), "\n".join(lines)
    assert summary["delay_t"] == pytest.approx(241.5e-12, rel=1e-5)
    assert summary["delay_f"] == pytest.approx(247.4e-12, rel=1e-5)
    assert summary["reset"] == pytest.approx(130.2e-12, rel=1e-5)
    assert summary["low_pct"] == pytest.approx(0.13, rel=1e-4)
    assert summary["high_pct"] == pytest.approx(99.99, rel=1e-5)
    assert summary["dyn_pct"] == pytest.approx(98.0, rel=1e-5)
    assert summary["droop_pct"] == pytest.approx(4.2, rel=1e-4)
    vector_one = next(line for line in lines if "vector 1 " in line)
    assert "Y_T rise 241.5 ps, reset 124.3 ps" in vector_one, vector_one


# Limits, one step either side

def set_vector(key, index):
    def change(run, percent):
        run["vectors"][index][key] = fraction(run, percent)
    return change


def set_hold(name, node):
    def change(run, percent):
        run["hold"][name][node] = fraction(run, 100 - percent)
    return change


def set_delay(key, index):
    def change(run, percent):
        run["vectors"][index][key] = percent / 100 * bench.PHASE_NS * 1e-9
    return change


LOW = bench.LOW_LIMIT_PCT
HIGH = bench.HIGH_LIMIT_PCT
HOLD = bench.HOLD_LIMIT_PCT
LIMITS = [
    # name, change, passing percent, failing percent
    ("precharge Y_T low", set_vector("pre_y_t", 1), LOW - 0.1, LOW + 0.1),
    ("precharge Y_F low", set_vector("pre_y_f", 9), LOW - 0.1, LOW + 0.1),
    ("precharge DYN_T high", set_vector("pre_dyn_t", 4), HIGH + 0.1, HIGH - 0.1),
    ("precharge DYN_F high", set_vector("pre_dyn_f", 2), HIGH + 0.1, HIGH - 0.1),
    ("evaluate Y_T high", set_vector("ev_y_t", 1), HIGH + 0.1, HIGH - 0.1),
    ("evaluate Y_F high", set_vector("ev_y_f", 3), HIGH + 0.1, HIGH - 0.1),
    ("evaluate other Y_F low", set_vector("ev_y_f", 1), LOW - 0.1, LOW + 0.1),
    ("evaluate other Y_T low", set_vector("ev_y_t", 7), LOW - 0.1, LOW + 0.1),
    ("evaluate held DYN_F", set_vector("ev_dyn_f", 1), HIGH + 0.1, HIGH - 0.1),
    ("evaluate held DYN_T", set_vector("ev_dyn_t", 9), HIGH + 0.1, HIGH - 0.1),
    ("input A_T high", set_vector("in_a_t", 1), HIGH + 0.1, HIGH - 0.1),
    ("input B_F low", set_vector("in_b_f", 1), LOW - 0.1, LOW + 0.1),
    ("hold B_T droop on DYN_T", set_hold("b_t", "dyn_t"), HOLD - 0.1, HOLD + 0.1),
    ("hold B_T droop on DYN_F", set_hold("b_t", "dyn_f"), HOLD - 0.1, HOLD + 0.1),
    ("hold B_F droop on DYN_T", set_hold("b_f", "dyn_t"), HOLD - 0.1, HOLD + 0.1),
    ("hold B_F droop on DYN_F", set_hold("b_f", "dyn_f"), HOLD - 0.1, HOLD + 0.1),
    ("Y_T rise inside evaluate", set_delay("delay_t", 1), 99.0, 101.0),
    ("Y_F rise inside evaluate", set_delay("delay_f", 3), 99.0, 101.0),
    ("Y_F reset inside precharge", set_delay("reset_f", 2), 99.0, 101.0),
    ("Y_T rise after CLK", set_delay("delay_t", 1), 1.0, 0.0),
    ("Y_F reset after CLK", set_delay("reset_f", 8), 1.0, -1.0),
]


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
@pytest.mark.parametrize("name, change, good, bad", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_limit_edge(corner, name, change, good, bad):
    print(f"{corner} {name}: {good:g} % passes, {bad:g} % fails", flush=True)
    inside = nominal(corner)
    change(inside, good)
    assert passes(corner, inside), f"{name} at {good:g} % failed"
    outside = nominal(corner)
    change(outside, bad)
    assert not passes(corner, outside), f"{name} at {bad:g} % passed"


@pytest.mark.parametrize("vdd", ["1.81", "1.79", "1.6"])
def test_wrong_supply_fails(vdd):
    run = nominal("tt")
    run["vdd"] = vdd
    lines, failed, summary = judge("tt", render(run))
    assert failed, f"vdd {vdd} passed at tt"


# Worst of several

def pick(key, index, value):
    def change(run):
        run["vectors"][index][key] = value
    return change


def summary_of(corner, changes):
    run = nominal(corner)
    for change in changes:
        change(run)
    lines, failed, summary = judge(corner, render(run))
    return summary


def both_orders(corner, key, first, second, large, small):
    """Give the two values in both orders and return the two summary figures."""
    figures = []
    for one, two in ((large, small), (small, large)):
        summary = summary_of(corner, [first(one), second(two)])
        figures.append(summary[key])
    print(f"{corner} {key}: {figures[0]!r} with the larger first, {figures[1]!r} last", flush=True)
    return figures


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_worst_y_f_rise_is_largest(corner):
    figures = both_orders(corner, "delay_f",
                          lambda value: pick("delay_f", 2, value),
                          lambda value: pick("delay_f", 8, value),
                          400e-12, 300e-12)
    assert figures == [pytest.approx(400e-12, rel=1e-5)] * 2


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_worst_y_t_rise_ignores_y_f(corner):
    # Only A=1 B=1 raises Y_T, so its one delay is checked against larger
    # and smaller Y_F delays instead of a second Y_T delay.
    for y_f in (100e-12, 600e-12):
        changes = [pick("delay_t", 1, 350e-12)]
        changes += [pick("delay_f", index, y_f) for index in (2, 3, 5, 8)]
        summary = summary_of(corner, changes)
        assert summary["delay_t"] == pytest.approx(350e-12, rel=1e-5)
        assert summary["delay_f"] == pytest.approx(y_f, rel=1e-5)


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_worst_reset_is_largest(corner):
    figures = both_orders(corner, "reset",
                          lambda value: pick("reset_t", 1, value),
                          lambda value: pick("reset_f", 8, value),
                          400e-12, 300e-12)
    assert figures == [pytest.approx(400e-12, rel=1e-5)] * 2


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_worst_low_output_is_highest(corner):
    vdd = bench.CORNERS[corner]["vdd"]
    figures = both_orders(corner, "low_pct",
                          lambda value: pick("pre_y_t", 1, value * vdd),
                          lambda value: pick("ev_y_f", 9, value * vdd),
                          0.05, 0.03)
    assert figures == [pytest.approx(5.0, rel=1e-5)] * 2


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_worst_high_output_is_lowest(corner):
    vdd = bench.CORNERS[corner]["vdd"]
    figures = both_orders(corner, "high_pct",
                          lambda value: pick("ev_y_t", 1, value * vdd),
                          lambda value: pick("ev_y_f", 8, value * vdd),
                          0.97, 0.95)
    assert figures == [pytest.approx(95.0, rel=1e-5)] * 2


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_worst_held_node_is_lowest(corner):
    vdd = bench.CORNERS[corner]["vdd"]
    figures = both_orders(corner, "dyn_pct",
                          lambda value: pick("pre_dyn_t", 1, value * vdd),
                          lambda value: pick("ev_dyn_f", 9, value * vdd),
                          0.95, 0.92)
    assert figures == [pytest.approx(92.0, rel=1e-5)] * 2


def hold_node(name, node, value):
    def change(run):
        run["hold"][name][node] = value * run["vdd"]
    return change


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
@pytest.mark.parametrize("first, second", [
    (("b_t", "dyn_t"), ("b_f", "dyn_f")),
    (("b_t", "dyn_t"), ("b_t", "dyn_f")),
    (("b_f", "dyn_t"), ("b_f", "dyn_f")),
], ids=["across holds", "within B_T hold", "within B_F hold"])
def test_worst_droop_is_largest(corner, first, second):
    # Droop is the lowest held node, so the larger droop is the lower voltage
    figures = both_orders(corner, "droop_pct",
                          lambda value: hold_node(*first, 1 - value),
                          lambda value: hold_node(*second, 1 - value),
                          0.07, 0.05)
    assert figures == [pytest.approx(7.0, rel=1e-4)] * 2


# Rail mismatch

def test_mismatch_against_hand_value():
    # 100 x |200 - 300| / 250 = 40
    for delay_t, delay_f in ((200e-12, 300e-12), (300e-12, 200e-12)):
        figure = bench.mismatch_pct({"delay_t": delay_t, "delay_f": delay_f})
        print(f"mismatch of {delay_t * 1e12:g} and {delay_f * 1e12:g} ps: {figure:.4f} %", flush=True)
        assert figure == pytest.approx(40.0, rel=1e-12)


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_mismatch_from_a_run(corner):
    for delay_t, delay_f in ((200e-12, 300e-12), (300e-12, 200e-12)):
        summary = summary_of(corner, [pick("delay_t", 1, delay_t), pick("delay_f", 3, delay_f),
                                      pick("delay_f", 2, 150e-12), pick("delay_f", 5, 150e-12),
                                      pick("delay_f", 8, 150e-12)])
        assert bench.mismatch_pct(summary) == pytest.approx(40.0, rel=1e-5)
        line = bench.summary_line(corner, summary)
        print(line, flush=True)
        assert "mismatch 40.00 %" in line, line


def test_mismatch_missing_rail_is_not_zero():
    assert bench.mismatch_pct({"delay_t": 200e-12, "delay_f": None}) is None
    assert bench.mismatch_pct({"delay_t": None, "delay_f": 200e-12}) is None


# Broken output

def echo_lines(log):
    return [line for line in log.splitlines()
            if line.split()[:1] in (["vector"], ["hold"], ["levels"]) or line == "bench complete"]


def assert_fails(corner, log, what, return_code=0):
    lines, failed, summary = judge(corner, log, return_code)
    assert failed, f"{what} passed"
    assert any("FAIL" in line for line in lines), f"{what} gave no FAIL line"
    for key, value in summary.items():
        assert value != 0, f"{what} gave {key} zero"
    return lines, summary


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_every_missing_echo_line_fails(corner):
    log = render(nominal(corner))
    targets = echo_lines(log)
    assert len(targets) == 1 + 9 * 3 + 5 + 2 + 1
    for target in targets:
        print(f"{corner} without: {target}", flush=True)
        assert_fails(corner, log.replace(target + "\n", ""), f"log without {target!r}")


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
@pytest.mark.parametrize("word", ["failed", "nan", "NaN", "inf", "-inf", "1.2.3", ""])
def test_every_unparsable_number_fails(corner, word):
    log = render(nominal(corner))
    count = 0
    for target in echo_lines(log):
        fields = target.split(" ")
        if fields[0] == "levels":
            positions = [2]
        elif fields[0] in ("vector", "hold"):
            positions = range(3, len(fields), 2)
        else:
            continue
        for position in positions:
            broken = fields.copy()
            broken[position] = word
            count += 1
            assert_fails(corner, log.replace(target, " ".join(broken)),
                         f"{fields[position - 1]} as {word!r} in {target!r}")
    print(f"{corner}: {count} numbers written as {word!r}, each failed", flush=True)
    assert count == 1 + 9 * 12 + 5 * 2 + 2 * 2


def test_failed_measurement_as_ngspice_prints_it():
    # An unset variable echoes as nothing, so later keys shift into value slots
    log = render(nominal("tt"))
    log = log.replace("vector 1 delay_t 2.415E-10 reset_t 1.243E-10",
                      "Error: measure  delay_t  trig(TARG) : out of interval\n"
                      "Error: &delay_t: no such variable.\n"
                      " meas tran delay_t trig v(clk) val=0.9 rise=1 failed!\n"
                      "vector 1 delay_t  reset_t 1.243E-10")
    assert "no such variable" in log
    lines, summary = assert_fails("tt", log, "failed delay_t measurement")
    assert summary["delay_t"] is None


def test_shifted_fields_without_error_lines_fail():
    log = render(nominal("tt"))
    target = "vector 1 in_a_t 1.8 in_a_f 0 in_b_t 1.8 in_b_f 0"
    assert target in log
    assert_fails("tt", log.replace(target, "vector 1 in_a_t 1.8 in_a_f  in_b_t 1.8 in_b_f 0"),
                 "blank in_a_f")


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
def test_missing_end_marker_fails(corner):
    lines, summary = assert_fails(corner, render(nominal(corner), complete=False), "no end marker")
    assert any("did not complete" in line for line in lines)


@pytest.mark.parametrize("corner", sorted(bench.CORNERS))
@pytest.mark.parametrize("log", ["", "\n", "bench complete\n"], ids=["empty", "blank", "marker only"])
def test_empty_output_fails(corner, log):
    lines, summary = assert_fails(corner, log, f"output {log!r}")
    assert all(value is None for value in summary.values()), summary


@pytest.mark.parametrize("return_code", [1, -11])
def test_ngspice_exit_code_fails(return_code):
    assert_fails("tt", render(nominal("tt")), f"exit code {return_code}", return_code)


def test_ngspice_error_line_fails():
    log = render(nominal("tt")).replace("bench complete", "Error: singular matrix\nbench complete")
    assert_fails("tt", log, "error line")


# Runner exit code with a stand-in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a fake ngspice and model library in place and return the log path."""
    binary = tmp_path / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text('#!/bin/sh\ncat "$SIZING_LOG"\nexit "${SIZING_EXIT:-0}"\n')
    program.chmod(0o755)
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    log = tmp_path / "ngspice.txt"
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIZING_LOG", str(log))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    monkeypatch.setattr(sys, "argv", [str(SCRIPT), "--corner", "tt"])
    return log


def broken_logs():
    clean = render(nominal("tt"))
    missing = clean.replace("vector 3 delay_f 2.474E-10 reset_f 1.28E-10\n", "")
    unparsable = clean.replace("hold b_t dyn_t 1.7244", "hold b_t dyn_t failed")
    return {"missing line": missing, "unparsable": unparsable,
            "no end marker": render(nominal("tt"), complete=False), "empty": ""}


def test_runner_passes_clean_log(stand_in, capsys):
    stand_in.write_text(render(nominal("tt")))
    assert bench.main() == 0
    output = capsys.readouterr().out
    assert output.rstrip().endswith("PASS"), output


@pytest.mark.parametrize("case", ["missing line", "unparsable", "no end marker", "empty"])
def test_runner_exits_non_zero(stand_in, capsys, case):
    log = broken_logs()[case]
    if case in ("missing line", "unparsable"):
        assert log != render(nominal("tt")), f"{case} edit did not apply"
    stand_in.write_text(log)
    code = bench.main()
    output = capsys.readouterr().out
    print(output, flush=True)
    assert code != 0, f"{case}: runner returned 0"
    assert output.rstrip().endswith("FAIL"), output


def test_runner_exits_non_zero_on_ngspice_exit(stand_in, capsys, monkeypatch):
    stand_in.write_text(render(nominal("tt")))
    monkeypatch.setenv("SIZING_EXIT", "1")
    assert bench.main() != 0
    assert "ngspice returned 1" in capsys.readouterr().out


# Independent simulation of vector A=1 B=1

DECK = """\
* DRP_AND2_1 CLK to Y_T delay
.lib "{library}" tt
.include "{cell}"
.temp 25

VPOWER vpower 0 1.8
VGROUND vground 0 0
VA_T a_true 0 1.8
VA_F a_false 0 0
VB_T b_true 0 1.8
VB_F b_false 0 0

* Clock edges are 50 ps, because the delay follows the clock slope
VCLOCK clock 0 PWL(0 0 1n 0 1.05n 1.8 2n 1.8 2.05n 0)

XCELL a_true a_false b_true b_false clock vground vground vpower vpower y_true y_false DRP_AND2_1
CLOAD_TRUE y_true 0 5f
CLOAD_FALSE y_false 0 5f

.tran 1p 3n

.control
set num_threads=1
run
meas tran rise_delay trig v(clock) val=0.9 rise=1 targ v(y_true) val=0.9 rise=1
meas tran fall_delay trig v(clock) val=0.9 fall=1 targ v(y_true) val=0.9 fall=1
echo "independent rise $&rise_delay fall $&fall_delay"
echo "independent done"
.endc

.end
"""

BENCH_LINE = re.compile(r"^tt\s+vector 1\s+A=1 B=1\s+Y_T=1 Y_F=0\s+"
                        r"Y_T rise\s+([0-9.]+) ps, reset\s+([0-9.]+) ps", re.MULTILINE)


def test_bench_rise_matches_independent_deck(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"

    # Start the bench, then the independent deck beside it
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    runner = subprocess.Popen([sys.executable, str(SCRIPT), "--corner", "tt"], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              env=environment)
    (tmp_path / "delay.sp").write_text(DECK.format(library=library, cell=CELL))
    deck = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=tmp_path, capture_output=True,
                          text=True, env=environment, timeout=120)
    bench_output, _ = runner.communicate(timeout=180)
    (tmp_path / "ngspice.log").write_text(deck.stdout + deck.stderr)

    # Read the independent figures
    log = deck.stdout + deck.stderr
    assert deck.returncode == 0, f"ngspice returned {deck.returncode}\n{log[-2000:]}"
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    assert not errors, "\n".join(errors)
    assert "independent done" in log, log[-2000:]
    found = re.search(r"^independent rise (\S+) fall (\S+)$", log, re.MULTILINE)
    assert found, log[-2000:]
    rise, fall = (float(text) * 1e12 for text in found.groups())

    # Read the bench figures
    bench_found = BENCH_LINE.search(bench_output)
    assert bench_found, f"no vector 1 line from the bench\n{bench_output}"
    bench_rise, bench_reset = (float(text) for text in bench_found.groups())

    with capsys.disabled():
        print(f"\nindependent deck: CLK to Y_T rise {rise:.1f} ps, fall {fall:.1f} ps", flush=True)
        print(f"bench (exit {runner.returncode}): {bench_found.group(0)}", flush=True)

    # Rise and fall must be far apart for the comparison to tell them apart
    assert abs(rise - fall) > 0.2 * max(rise, fall), f"rise {rise:.1f} ps and fall {fall:.1f} ps too close"
    assert abs(bench_rise - rise) <= 0.1 * rise, f"bench rise {bench_rise} ps, independent {rise:.1f} ps"
    assert abs(bench_rise - fall) > 0.1 * fall, f"bench rise {bench_rise} ps matches the fall {fall:.1f} ps"
    assert abs(bench_reset - fall) <= 0.1 * fall, f"bench reset {bench_reset} ps, independent {fall:.1f} ps"
