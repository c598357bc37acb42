# DRP_AND2_1 sizing study tests

import importlib.util
import itertools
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
FUNCTION = ROOT / "cells" / "DRP_AND2_1.v"

spec = importlib.util.spec_from_file_location("DRP_AND2_1_sizing", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

NODES = {
    "shared": ["STK", "FOOT"],
    "tree": ["NT", "NF", "FOOT"],
    "split": ["NT", "NF", "NS", "FOOT"],
    "one_footer": ["NT", "NF", "NS", "FOOT"],
    "split_footer": ["NT", "NF", "NS", "FOOT_T", "FOOT_F", "FOOT_S"],
    "balanced": ["NT", "NF", "NS", "FOOT_T", "FOOT_S", "FOOT_F"],
    "no_hold": ["NT", "NF", "NS", "ND", "FOOT_T", "FOOT_F", "FOOT_S", "FOOT_D"],
    "cell": ["NT", "NF", "NS", "ND", "FOOT_T", "FOOT_F", "FOOT_S", "FOOT_D"],
}
DELAY_PS = {"t": 220.0, "f": 226.0}
ENERGY_FJ = 56.0


def plan_of(topology="cell", corner="tt"):
    return study.Plan(topology, corner, NODES[topology])


def clean(plan):
    """Figures of a run that passes, in volts, seconds and coulombs."""
    vdd = plan.vdd
    cycles = {}
    for k, cycle in enumerate(plan.cycles):
        wanted = cycle["expected"]
        numbers = {"q": -ENERGY_FJ * 1e-15 / vdd, "pre_t": 0.002, "pre_f": 0.002,
                   "ev_t": vdd if wanted["t"] else 0.002, "ev_f": vdd if wanted["f"] else 0.002}
        if wanted["t"] or wanted["f"]:
            numbers["delay"] = DELAY_PS["t" if wanted["t"] else "f"] * 1e-12
        numbers.update({node.lower(): vdd for node in plan.nodes})
        cycles[k] = numbers
    holds = {}
    for j, hold in enumerate(plan.holds):
        wanted = hold["expected"]
        holds[j] = {"pre_t": 0.002, "pre_f": 0.002,
                    "dyn_t": 0.0 if wanted["t"] else 0.99 * vdd,
                    "dyn_f": 0.0 if wanted["f"] else 0.99 * vdd,
                    "y_t": vdd if wanted["t"] else 0.002, "y_f": vdd if wanted["f"] else 0.002}
    return {"vdd": vdd, "cycles": cycles, "holds": holds}


def token(value):
    return value if isinstance(value, str) else f"{value:.6G}"


def render(plan, run, end=True):
    """Write a run's log as ngspice prints the study's echo lines."""
    lines = ["Note: Compatibility modes selected: hs a", "Circuit: * drp_and2_1 sizing study",
             f"supply vdd {token(run['vdd'])}"]
    for k, numbers in run["cycles"].items():
        lines.append(f"cycle {k} " + " ".join(f"{key} {token(value)}" for key, value in numbers.items()))
    for j, numbers in run["holds"].items():
        lines.append(f"hold {j} " + " ".join(f"{key} {token(value)}" for key, value in numbers.items()))
    if end:
        lines.append(study.END)
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def judged(plan, run, return_code=0, end=True):
    result, problems = study.judge(plan, render(plan, run, end), return_code)
    for problem in problems[:3]:
        print(f"  {plan.topology} {plan.corner}: {problem}", flush=True)
    return result, problems


def cycles_driving(plan, rail):
    return [k for k, cycle in enumerate(plan.cycles) if cycle["counted"] and cycle["expected"][rail]]


# stimulus and function

def test_sequence_visits_every_ordered_pair():
    pairs = list(zip(study.SEQUENCE, study.SEQUENCE[1:]))
    print(f"{len(pairs)} transitions, {len(set(pairs))} distinct", flush=True)
    assert sorted(pairs) == [(a, b) for a in range(4) for b in range(4)]


def test_chosen_function_is_the_truth_table():
    function = study.CANDIDATES[study.CHOSEN]["function"]
    for a_t, a_f, b_t, b_f in itertools.product((0, 1), repeat=4):
        wanted = (a_t & b_t, (a_t | a_f) & (b_t | b_f) & (a_f | b_f))
        assert tuple(function(a_t, a_f, b_t, b_f)) == wanted
    for pair, value in study.PARTIAL:
        rails = study.partial_rails(pair, value)
        assert study.expected(function, rails) == {"t": False, "f": False}, f"{pair}={value}"


def test_function_file_matches_the_study():
    problems = study.check_function(FUNCTION.read_text())
    print(f"{FUNCTION.name}: {len(problems)} differences", flush=True)
    assert not problems, "\n".join(problems)


def test_old_function_file_is_caught():
    text = FUNCTION.read_text()
    old = re.sub(r"wire pull_f = [^;]+;", "wire pull_f = A_F | (A_T & B_F);", text)
    assert old != text
    problems = study.check_function(old)
    print(f"old Y_F: {len(problems)} differences, first {problems[0]}", flush=True)
    assert any("A_T=0 A_F=1 B_T=0 B_F=0" in problem for problem in problems)


# candidate files

@pytest.mark.parametrize("topology", list(study.CANDIDATES))
def test_candidate_file_reads(topology):
    text, sizes = study.read_candidate(topology)
    nodes = study.nodes_of(text)
    print(f"{topology}: {study.device_count(text)} devices, sizes {sizes}, nodes {nodes}", flush=True)
    assert text.startswith("* DRP_AND2_1 ")
    assert nodes == NODES[topology]


def test_cell_is_read_from_cells():
    assert study.CANDIDATES[study.CHOSEN]["path"] == CELL
    others = [entry["path"] for name, entry in study.CANDIDATES.items() if name != study.CHOSEN]
    assert all(path.parent == study.CANDIDATE_DIR for path in others)


def swap_ports(text):
    return text.replace(" Y_T Y_F", " Y_F Y_T", 1)


GARBLED = [
    ("no .ends", lambda text: re.sub(r"^\.ends.*$", "", text, flags=re.MULTILINE)),
    ("two subckts", lambda text: text + text[text.index(".subckt"):]),
    ("port order", swap_ports),
    ("other name", lambda text: text.replace(".subckt DRP_AND2_1", ".subckt DRP_OR2_1", 1)),
    ("no title", lambda text: text[text.index("\n") + 1:].lstrip("\n")),
    ("diffusion given", lambda text: text.replace(" w=0.42 l=0.15\n", " w=0.42 l=0.15 ad=0.1\n", 1)),
    ("unknown model", lambda text: text.replace("sky130_fd_pr__nfet_01v8 ", "nfet ", 1)),
    ("stray line", lambda text: text.replace(".ends", "R1 DYN_T VGND 1k\n.ends", 1)),
    ("no width", lambda text: text.replace(" w=0.42 ", " ", 1)),
    ("bad width", lambda text: text.replace(" w=0.42 ", " w=0.4.2 ", 1)),
    ("no keeper", lambda text: re.sub(r"^XMPKP_T .*$", "", text, flags=re.MULTILINE)),
    ("repeated device", lambda text: text.replace(".ends", re.search(r"^X.*$", text, re.MULTILINE)[0]
                                                  + "\n.ends", 1)),
    ("empty", lambda text: ""),
]


def run_with_file(tmp_path, monkeypatch, capsys, text):
    path = tmp_path / "tree.spice"
    if text is not None:
        path.write_text(text)
    monkeypatch.setitem(study.CANDIDATES["tree"], "path", path)
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    code = study.main(["--topology", "tree", "--corner", "tt"])
    output = capsys.readouterr().out
    print(output, flush=True)
    return code, output, path


def test_missing_candidate_file_fails(tmp_path, monkeypatch, capsys):
    code, output, path = run_with_file(tmp_path, monkeypatch, capsys, None)
    assert code != 0
    assert re.search(rf"^FAIL {re.escape(str(path))}: cannot read", output, re.MULTILINE), output
    assert "Traceback" not in output


@pytest.mark.parametrize("name, change", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_candidate_file_fails(tmp_path, monkeypatch, capsys, name, change):
    original = study.CANDIDATES["tree"]["path"].read_text()
    text = change(original)
    assert text != original, name
    code, output, path = run_with_file(tmp_path, monkeypatch, capsys, text)
    assert code != 0, name
    assert re.search(rf"^FAIL {re.escape(str(path))}: ", output, re.MULTILINE), output
    assert "Traceback" not in output
    assert output.rstrip().endswith("1 of 1 candidate files unreadable"), output


def test_cell_netlist_is_the_file():
    text = CELL.read_text()
    written = study.netlist(text, study.default_sizes(text))
    stripped = [re.sub(r" ad=\S+ as=\S+ pd=\S+ ps=\S+$", "", line) for line in written.splitlines()]
    assert stripped == study.logical_lines(text)
    print(f"cell: {study.device_count(written)} devices, stack nodes {study.nodes_of(written)}",
          flush=True)


def test_sweep_changes_only_its_devices():
    text = CELL.read_text()
    sizes = dict(study.default_sizes(text), wpinv=1.26, lkeep=8.0)
    changed = set(study.netlist(text, sizes).splitlines()) - set(
        study.netlist(text, study.default_sizes(text)).splitlines())
    names = sorted(line.split()[0] for line in changed)
    print(f"changed: {names}", flush=True)
    assert names == ["XMPINV_F", "XMPINV_T", "XMPKP_F", "XMPKP_T"]
    assert all(" w=1.26 " in line for line in changed if "INV" in line)
    assert all(" l=8 " in line for line in changed if "KP" in line)


# clean runs

@pytest.mark.parametrize("corner", sorted(study.CORNERS))
@pytest.mark.parametrize("topology", list(study.CANDIDATES))
def test_clean_run_passes(topology, corner):
    plan = plan_of(topology, corner)
    result, problems = judged(plan, clean(plan))
    print(f"{topology} {corner}: {result}", flush=True)
    assert not problems
    assert result["worst_t"] == pytest.approx(DELAY_PS["t"])
    assert result["worst_f"] == pytest.approx(DELAY_PS["f"])
    assert result["mismatch"] == pytest.approx(100 * 6 / 223)
    assert result["energy_min"] == pytest.approx(ENERGY_FJ)
    assert result["ned"] == pytest.approx(0.0, abs=1e-9)
    assert result["droop"] == pytest.approx(1.0)


def test_old_function_expects_y_f_with_a_false_alone():
    plan = plan_of("shared")
    held = {hold["label"]: hold["expected"] for hold in plan.holds}
    assert held["A=0"] == {"t": False, "f": True}
    run = clean(plan)
    run["holds"][1]["y_f"] = 0.002
    result, problems = judged(plan, run)
    assert any("hold A=0 Y_F only" in problem for problem in problems)


# output limits

def set_level(kind, index, key):
    def change(run, percent):
        run[kind][index][key] = round(percent / 100 * run["vdd"], 6)
    return change


def first_driving(rail):
    return cycles_driving(plan_of(), rail)[0]


LOW_CASES = [
    ("Y_T at the end of precharge", set_level("cycles", 3, "pre_t")),
    ("Y_F at the end of precharge", set_level("cycles", 16, "pre_f")),
    ("Y_F while Y_T evaluates", set_level("cycles", first_driving("t"), "ev_f")),
    ("Y_T while Y_F evaluates", set_level("cycles", first_driving("f"), "ev_t")),
    ("Y_T during hold B=1", set_level("holds", 2, "y_t")),
    ("Y_F during hold B=0", set_level("holds", 3, "y_f")),
    ("Y_F before hold A=0", set_level("holds", 1, "pre_f")),
]
HIGH_CASES = [
    ("evaluating Y_T", set_level("cycles", first_driving("t"), "ev_t")),
    ("evaluating Y_F", set_level("cycles", first_driving("f"), "ev_f")),
    ("evaluating Y_F before a hold", set_level("cycles", 20, "ev_f")),
]


@pytest.mark.parametrize("corner", sorted(study.CORNERS))
@pytest.mark.parametrize("name, change", LOW_CASES, ids=[case[0] for case in LOW_CASES])
def test_low_output_limit(corner, name, change):
    plan = plan_of("cell", corner)
    for percent, passes in ((9.999, True), (10.0, False), (10.001, False)):
        run = clean(plan)
        change(run, percent)
        result, problems = judged(plan, run)
        print(f"{corner} {name} at {percent}%: {'passes' if not problems else 'fails'}", flush=True)
        assert (not problems) == passes, f"{name} at {percent}%"


@pytest.mark.parametrize("corner", sorted(study.CORNERS))
@pytest.mark.parametrize("name, change", HIGH_CASES, ids=[case[0] for case in HIGH_CASES])
def test_high_output_limit(corner, name, change):
    plan = plan_of("cell", corner)
    for percent, passes in ((90.001, True), (90.0, False), (89.999, False)):
        run = clean(plan)
        change(run, percent)
        result, problems = judged(plan, run)
        print(f"{corner} {name} at {percent}%: {'passes' if not problems else 'fails'}", flush=True)
        assert (not problems) == passes, f"{name} at {percent}%"


def test_shared_hold_output_limit():
    plan = plan_of("shared")
    for percent, passes in ((90.001, True), (90.0, False), (89.999, False)):
        run = clean(plan)
        set_level("holds", 1, "y_f")(run, percent)
        assert (not judged(plan, run)[1]) == passes, f"shared hold A=0 Y_F at {percent}%"


# worst, least and greatest

def both_orders(plan, apply, large, small):
    found = []
    for first, last in ((large, small), (small, large)):
        run = clean(plan)
        apply(run, first, last)
        result, problems = judged(plan, run)
        assert not problems, problems
        found.append(result)
    return found


@pytest.mark.parametrize("rail", ["t", "f"])
def test_worst_delay_is_the_largest(rail):
    plan = plan_of()
    first, last = cycles_driving(plan, rail)[0], cycles_driving(plan, rail)[-1]

    def apply(run, one, two):
        run["cycles"][first]["delay"] = one * 1e-12
        run["cycles"][last]["delay"] = two * 1e-12

    results = both_orders(plan, apply, 400.0, 300.0)
    print(f"Y_{rail.upper()} cycles {first} and {last}: "
          f"{[result[f'worst_{rail}'] for result in results]}", flush=True)
    assert [result[f"worst_{rail}"] for result in results] == [pytest.approx(400.0)] * 2


def test_mismatch_by_hand():
    plan = plan_of()
    for delay_t, delay_f in ((200.0, 300.0), (300.0, 200.0)):
        run = clean(plan)
        for k in cycles_driving(plan, "t"):
            run["cycles"][k]["delay"] = delay_t * 1e-12
        for k in cycles_driving(plan, "f"):
            run["cycles"][k]["delay"] = delay_f * 1e-12
        result, problems = judged(plan, run)
        print(f"Y_T {delay_t} ps, Y_F {delay_f} ps: mismatch {result['mismatch']:.4f}%", flush=True)
        assert result["mismatch"] == pytest.approx(40.0)


def test_energy_least_and_greatest():
    plan = plan_of()
    counted = [k for k, cycle in enumerate(plan.cycles) if cycle["counted"]]
    first, last = counted[0], counted[-1]
    vdd = plan.vdd

    for low, high in ((50.0, 60.0), (60.0, 50.0)):
        run = clean(plan)
        run["cycles"][first]["q"] = -low * 1e-15 / vdd
        run["cycles"][last]["q"] = -high * 1e-15 / vdd
        result, problems = judged(plan, run)
        print(f"cycle {first} {low} fJ, cycle {last} {high} fJ: "
              f"{result['energy_min']:.3f}-{result['energy_max']:.3f} fJ", flush=True)
        assert (result["energy_min"], result["energy_max"]) == (pytest.approx(50.0), pytest.approx(60.0))

        # 14 cycles at 56 fJ, one at 50 and one at 60: mean 55.875, sd 1.79844
        assert result["energy_mean"] == pytest.approx(55.875, rel=1e-4)
        assert result["ned"] == pytest.approx(100 * 10 / 55.875, rel=1e-4)
        assert result["nsd"] == pytest.approx(100 * 1.79844 / 55.875, rel=1e-4)


def test_energy_outside_the_counted_cycles_is_ignored():
    plan = plan_of()
    run = clean(plan)
    run["cycles"][0]["q"] = -10e-15 / plan.vdd
    run["cycles"][17]["q"] = -90e-15 / plan.vdd
    result, problems = judged(plan, run)
    assert not problems
    assert result["energy_min"] == pytest.approx(ENERGY_FJ)
    assert result["energy_max"] == pytest.approx(ENERGY_FJ)


@pytest.mark.parametrize("first, last", [((0, "dyn_t"), (3, "dyn_f")), ((2, "dyn_t"), (2, "dyn_f"))],
                         ids=["across holds", "within a hold"])
def test_worst_droop_is_the_largest(first, last):
    plan = plan_of()
    vdd = plan.vdd

    def apply(run, one, two):
        run["holds"][first[0]][first[1]] = round((1 - one / 100) * vdd, 6)
        run["holds"][last[0]][last[1]] = round((1 - two / 100) * vdd, 6)

    results = both_orders(plan, apply, 7.0, 5.0)
    print(f"droop {first} and {last}: {[result['droop'] for result in results]}", flush=True)
    assert [result["droop"] for result in results] == [pytest.approx(7.0)] * 2


def test_droop_skips_the_node_that_evaluates():
    plan = plan_of("shared")
    run = clean(plan)
    result, problems = judged(plan, run)
    assert result["droop"] == pytest.approx(1.0), "DYN_F of hold A=0 counted as droop"


def test_stack_node_least_and_greatest():
    plan = plan_of()
    counted = [k for k, cycle in enumerate(plan.cycles) if cycle["counted"]]

    def apply(run, one, two):
        run["cycles"][counted[0]]["ns"] = one
        run["cycles"][counted[-1]]["ns"] = two

    results = both_orders(plan, apply, 1.7, 1.1)
    print(f"NS: {[result['starts']['NS'] for result in results]}", flush=True)
    assert [result["starts"]["NS"] for result in results] == [(pytest.approx(1.1), pytest.approx(1.8))] * 2


# broken logs

def assert_fails(plan, log, what, return_code=0):
    result, problems = study.judge(plan, log, return_code)
    print(f"{what}: {problems[:2]}", flush=True)
    assert problems, f"{what} passed"
    return result, problems


def test_missing_cycle_line_fails():
    plan = plan_of()
    run = clean(plan)
    del run["cycles"][9]
    result, problems = assert_fails(plan, render(plan, run), "no cycle 9")
    assert result is None
    assert any(problem.startswith("cycle 9 ") and "missing" in problem for problem in problems)


def test_missing_hold_line_fails():
    plan = plan_of()
    run = clean(plan)
    del run["holds"][3]
    result, problems = assert_fails(plan, render(plan, run), "no hold B=0")
    assert result is None


@pytest.mark.parametrize("word", ["1.2.3", "nan", "inf", "x", ""])
def test_garbled_number_fails(word):
    plan = plan_of()
    run = clean(plan)
    run["cycles"][6]["delay"] = word
    result, problems = assert_fails(plan, render(plan, run), f"delay as {word!r}")
    assert result is None


def test_failed_measurement_fails():
    # ngspice echoes an unset variable as nothing and reports it on stderr
    plan = plan_of()
    run = clean(plan)
    run["cycles"][5]["q"] = ""
    log = render(plan, run) + "Error: measure  q5  : failed\nError: &q5: no such variable.\n"
    result, problems = assert_fails(plan, log, "failed q5")
    assert result is None
    assert any(problem.startswith("ngspice: Error") for problem in problems)


def test_missing_end_marker_fails():
    plan = plan_of()
    result, problems = judged(plan, clean(plan), end=False)
    assert "no end marker" in problems


@pytest.mark.parametrize("vdd", [0.0, "0", 1.62, ""])
def test_wrong_supply_fails(vdd):
    plan = plan_of()
    run = clean(plan)
    run["vdd"] = vdd
    assert_fails(plan, render(plan, run), f"supply {vdd!r}")


def test_zero_energy_fails():
    plan = plan_of()
    run = clean(plan)
    run["cycles"][4]["q"] = 0.0
    result, problems = assert_fails(plan, render(plan, run), "zero charge")
    assert result is None


def test_delay_outside_evaluate_fails():
    plan = plan_of()
    for delay in (0.0, -1e-12, study.PERIOD / 2 * 1e-9):
        run = clean(plan)
        run["cycles"][first_driving("t")]["delay"] = delay
        result, problems = assert_fails(plan, render(plan, run), f"delay {delay}")
        assert result is None


@pytest.mark.parametrize("return_code", [1, -11])
def test_ngspice_exit_code_fails(return_code):
    plan = plan_of()
    assert_fails(plan, render(plan, clean(plan)), f"exit {return_code}", return_code)


@pytest.mark.parametrize("log", ["", "study complete\n"], ids=["empty", "marker only"])
def test_empty_log_fails(log):
    result, problems = assert_fails(plan_of(), log, f"log {log!r}")
    assert result is None


# runner with a stand-in ngspice

@pytest.mark.parametrize("script", ['echo "Error: no such file"; exit 1', 'echo "supply vdd 0"'],
                         ids=["error exit", "supply zero"])
def test_runner_reports_fail_without_traceback(tmp_path, monkeypatch, capsys, script):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")

    code = study.main(["--topology", "cell", "--corner", "tt"])
    output = capsys.readouterr().out
    print(output, flush=True)
    assert code != 0
    assert re.search(r"^FAIL cell +tt ", output, re.MULTILINE), output
    assert "Traceback" not in output


# real study and a second simulation of CLK to Y_T

SECOND_DECK = """\
* CLK to Y_T, A=1 B=1, written apart from the study
.lib "{library}" tt
.temp 25
.include "{netlist}"

VSUPPLY supply 0 1.8
VGROUND ground 0 0
VAT at 0 1.8
VAF af 0 0
VBT bt 0 1.8
VBF bf 0 0
VCK ck 0 PWL(0 0 3n 0 3.05n 1.8 5n 1.8 5.05n 0)

XCELL at af bt bf ck ground ground supply supply yt yf DRP_AND2_1
CYT yt 0 5f
CYF yf 0 5f

.tran 1p 7n

.control
run
meas tran up trig v(ck) val=0.9 rise=1 targ v(yt) val=0.9 rise=1
meas tran down trig v(ck) val=0.9 fall=1 targ v(yt) val=0.9 fall=1
echo "second rise $&up fall $&down"
.endc
.end
"""


@pytest.fixture(scope="module")
def real_runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"
    folder = tmp_path_factory.mktemp("second")
    text = CELL.read_text()
    netlist = study.netlist(text, study.default_sizes(text))
    (folder / "cell.spice").write_text(netlist)
    (folder / "delay.sp").write_text(SECOND_DECK.format(library=library, netlist=folder / "cell.spice"))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")

    # start the study, then the second deck beside it
    print("\nrunning the study on cell at tt and the second deck", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    runner = subprocess.Popen([sys.executable, str(SCRIPT), "--topology", "cell", "--corner", "tt"],
                              cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              env=environment)
    second = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=120)
    output, _ = runner.communicate(timeout=300)
    print(output, flush=True)
    return {"output": output, "code": runner.returncode, "netlist": netlist,
            "second": second.stdout + second.stderr, "second_code": second.returncode}


def test_real_study_passes(real_runs):
    output = real_runs["output"]
    assert real_runs["code"] == 0, output
    assert re.search(r"^PASS cell +tt ", output, re.MULTILINE), output
    assert output.rstrip().endswith("PASS: 1 runs"), output
    text = CELL.read_text()
    folder = study.folder_of({"topology": "cell", "corner": "tt", "sizes": study.default_sizes(text)})
    assert (folder / "cell.spice").read_text() == real_runs["netlist"]


def test_second_deck_agrees_on_y_t_delay(real_runs):
    log = real_runs["second"]
    assert real_runs["second_code"] == 0, log[-2000:]
    assert not [line for line in log.splitlines() if line.lower().startswith("error")], log[-2000:]
    found = re.search(r"^second rise (\S+) fall (\S+)$", log, re.MULTILINE)
    assert found, log[-2000:]
    rise, fall = (float(text) * 1e12 for text in found.groups())
    figure = re.search(r"^PASS cell +tt .*?Y_T ([0-9.]+) ps", real_runs["output"], re.MULTILINE)
    assert figure, real_runs["output"]
    reported = float(figure.group(1))
    print(f"second deck: rise {rise:.1f} ps, fall {fall:.1f} ps; study Y_T {reported:.1f} ps", flush=True)

    # the fall must be far from the rise, or a swapped edge would go unseen
    assert abs(rise - fall) > 0.2 * rise
    assert abs(reported - rise) <= 0.02 * rise, f"study {reported} ps, second deck {rise:.1f} ps"
