# DRP_AND2_1 balance and keeper bench tests

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "DRP_AND2_1_balance.py"
SCHEMATIC = ROOT / "cells" / "DRP_AND2_1.spice"

spec = importlib.util.spec_from_file_location("DRP_AND2_1_balance", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
OMEGA = 2 * math.pi * bench.AC_HZ

# capacitance (fF) and conductance (S) of each probed net, as a clean run might see them
NETS = {"y_t": (1.00, 1e-4), "y_f": (1.02, 1e-4), "dyn_t": (2.50, 2e-5), "dyn_f": (2.55, 2e-5),
        "nt": (0.70, 1e-5), "nf": (0.70, 1e-5), "ns": (1.40, 1e-5),
        "foot_t": (0.40, 1e-12), "foot_f": (0.40, 1e-12), "foot_s": (0.80, 1e-12)}
ENERGY_FJ = 50.0
PRECHARGE_FJ = 20.0
FOOT_VOLTS = 1.1
DELAY_PS = {"y_t": 200.0, "y_f": 201.0}


def ac_voltage(farad, siemens):
    """Voltage of a net driven by 1 A at the bench frequency."""
    denominator = siemens ** 2 + (OMEGA * farad) ** 2
    return siemens / denominator, -OMEGA * farad / denominator


def nominal():
    """Echo values of a clean balance run, keyed as the bench reads them."""
    values = {}
    for net, (femtofarad, siemens) in NETS.items():
        real, imaginary = ac_voltage(femtofarad * 1e-15, siemens)
        values[("cap", net, "real")] = real
        values[("cap", net, "imag")] = imaginary
    for k, (vector, previous) in enumerate(bench.balance_cycles(), start=1):
        cycle = str(k)
        values[("cycle", cycle, "charge")] = -ENERGY_FJ * 1e-15 / VDD
        values[("cycle", cycle, "precharge")] = -PRECHARGE_FJ * 1e-15 / VDD
        for footer in bench.FOOTERS:
            values[("cycle", cycle, footer)] = FOOT_VOLTS
        rising = bench.rising_output(vector) if vector else None
        for output in ("y_t", "y_f"):
            values[("cycle", cycle, output)] = 0.9999 * VDD if output == rising else 0.002 * VDD
        if vector:
            values[("cycle", cycle, "delay")] = DELAY_PS[rising] * 1e-12
    return values


def keeper_nominal():
    values = {}
    for partial in bench.PARTIAL_SETS:
        name = bench.set_name(partial)
        values[("hold", name, "dyn_t")] = 0.99 * VDD
        values[("hold", name, "dyn_f")] = 0.99 * VDD
        values[("hold", name, "y_t")] = 0.002 * VDD
        values[("hold", name, "y_f")] = 0.002 * VDD
    return values


def render(values, complete=True):
    """Write the values as ngspice prints the bench's echo lines."""
    lines = ["Note: Compatibility modes selected: hs a", "Circuit: * DRP_AND2_1 bench"]
    lines += [f"{' '.join(key)} {value:.6e}" for key, value in values.items()]
    if complete:
        lines.append(bench.MARKER)
    return "\n".join(lines) + "\n"


def balance(values):
    figures, report = bench.balance_figures(bench.read_log(render(values)), VDD)
    return figures


def keeper(values):
    figures, lines = bench.keeper_figures(bench.read_log(render(values)), VDD)
    for line in lines:
        print(line, flush=True)
    return figures, lines


def vector_cycles(output):
    """Cycles of the ordered pairs in which the output rises."""
    cycles = bench.balance_cycles()[:len(bench.SEQUENCE) - 1]
    return [str(k) for k, (vector, _) in enumerate(cycles, start=1) if bench.rising_output(vector) == output]


# Clean run

def test_clean_balance_figures():
    figures = balance(nominal())
    print({name: round(value, 4) for name, value in figures.items()}, flush=True)
    for net, (femtofarad, _) in NETS.items():
        assert figures[f"{net}_ff"] == pytest.approx(femtofarad, rel=1e-5)
    assert figures["cap_mismatch_pct"] == pytest.approx(100 * 0.02 / 1.01, rel=1e-5)
    assert figures["dyn_mismatch_pct"] == pytest.approx(100 * 0.05 / 2.525, rel=1e-5)
    assert figures["delay_mismatch_pct"] == pytest.approx(100 * 1 / 200.5, rel=1e-5)
    assert figures["energy_mean_fj"] == pytest.approx(ENERGY_FJ, rel=1e-6)
    assert figures["energy_ned_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["energy_evaluate_fj"] == pytest.approx(ENERGY_FJ - PRECHARGE_FJ, rel=1e-6)

    # (10.6 + 3 x 10.67) / 4 fF full swing x 1.8^2, and 1.2 fF of footers x 1.8 x 1.1 V
    assert figures["foot_s_v"] == pytest.approx(FOOT_VOLTS)
    assert figures["energy_cv2_fj"] == pytest.approx(10.6525 * 3.24 + 2.376, rel=1e-5)


def test_clean_keeper_figures():
    figures, lines = keeper(keeper_nominal())
    assert not lines
    assert figures["droop_pct"] == pytest.approx(1.0, rel=1e-6)
    for partial in bench.PARTIAL_SETS:
        assert figures[f"droop_{bench.set_name(partial)}_pct"] == pytest.approx(1.0, rel=1e-6)


# Hand figures

@pytest.mark.parametrize("siemens", [0.0, 1e-12, 1e-4])
def test_net_capacitance_of_a_parallel_rc(siemens):
    real, imaginary = ac_voltage(3e-15, siemens)
    farad = bench.net_capacitance(real, imaginary)
    print(f"G {siemens:g} S: {farad * 1e15:.6f} fF", flush=True)
    assert farad == pytest.approx(3e-15, rel=1e-9)


def test_mismatch_in_both_orders():
    # 100 x |200 - 300| / 250 = 40
    assert bench.mismatch_pct(200, 300) == pytest.approx(40.0)
    assert bench.mismatch_pct(300, 200) == pytest.approx(40.0)
    with pytest.raises(bench.BenchError):
        bench.mismatch_pct(0, 0)


def test_cv2_energy_by_hand():
    capacitance = {"dyn_t": 2.0, "dyn_f": 2.2, "y_t": 1.0, "y_f": 1.1, "nt": 0.5, "nf": 0.6,
                   "ns": 1.5, "foot_t": 0.4, "foot_f": 0.3, "foot_s": 1.0}
    footers = {"foot_t": 1.0, "foot_f": 0.9, "foot_s": 0.8}
    # (1, 1): DYN_T, Y_T, NT, NS and the load swing fully, FOOT_T to 1.0 V, FOOT_S to 0.8 V
    # (2.0 + 1.0 + 0.5 + 1.5 + 5) x 1.8^2 + (0.4 x 1.0 + 1.0 x 0.8) x 1.8 = 32.4 + 2.16
    assert bench.cv2_energy_fj(capacitance, (1, 1), 1.8, footers) == pytest.approx(34.56)
    # (0, 1): DYN_F, Y_F, NF and NS, FOOT_F and FOOT_S
    # (2.2 + 1.1 + 0.6 + 1.5 + 5) x 1.6^2 + (0.3 x 0.9 + 1.0 x 0.8) x 1.6 = 26.624 + 1.712
    assert bench.cv2_energy_fj(capacitance, (0, 1), 1.6, footers) == pytest.approx(28.336)
    # (1, 0): DYN_F, Y_F, NT and NS, FOOT_T and FOOT_S
    # (2.2 + 1.1 + 0.5 + 1.5 + 5) x 1.8^2 + (0.4 x 1.0 + 1.0 x 0.8) x 1.8 = 33.372 + 2.16
    assert bench.cv2_energy_fj(capacitance, (1, 0), 1.8, footers) == pytest.approx(35.532)


def test_energy_spread_by_hand():
    figures = bench.energy_figures([40.0, 50.0, 60.0, 50.0])
    assert figures["energy_ned_pct"] == pytest.approx(40.0)
    assert figures["energy_nsd_pct"] == pytest.approx(100 * math.sqrt(50) / 50)
    assert (figures["energy_min_fj"], figures["energy_max_fj"]) == (40.0, 60.0)


# Limits, one step either side

@pytest.mark.parametrize("output", ["y_t", "y_f"])
def test_idle_output_at_ten_percent(output):
    other = "y_f" if output == "y_t" else "y_t"
    cycle = vector_cycles(other)[0]
    for percent, passes in ((10.0, True), (10.01, False)):
        values = nominal()
        values[("cycle", cycle, output)] = percent / 100 * VDD
        print(f"idle {output} at {percent} % in cycle {cycle}", flush=True)
        if passes:
            balance(values)
        else:
            with pytest.raises(bench.BenchError, match="rose to"):
                balance(values)


@pytest.mark.parametrize("output", ["y_t", "y_f"])
def test_rising_output_at_ninety_percent(output):
    cycle = vector_cycles(output)[-1]
    for percent, passes in ((90.01, True), (90.0, False)):
        values = nominal()
        values[("cycle", cycle, output)] = percent / 100 * VDD
        print(f"rising {output} at {percent} % in cycle {cycle}", flush=True)
        if passes:
            balance(values)
        else:
            with pytest.raises(bench.BenchError, match="reached only"):
                balance(values)


def test_spacer_cycle_output_at_ten_percent():
    cycle = str(len(bench.balance_cycles()))
    for percent, passes in ((10.0, True), (10.01, False)):
        values = nominal()
        values[("cycle", cycle, "y_f")] = percent / 100 * VDD
        if passes:
            balance(values)
        else:
            with pytest.raises(bench.BenchError):
                balance(values)


def test_delay_inside_evaluate():
    cycle = vector_cycles("y_f")[0]
    for seconds, passes in ((1.999e-9, True), (2.001e-9, False), (1e-15, True), (0.0, False)):
        values = nominal()
        values[("cycle", cycle, "delay")] = seconds
        print(f"delay {seconds:g} s", flush=True)
        if passes:
            balance(values)
        else:
            with pytest.raises(bench.BenchError, match="outside the evaluate phase"):
                balance(values)


@pytest.mark.parametrize("output", ["y_t", "y_f"])
def test_keeper_output_at_ten_percent(output):
    for partial in bench.PARTIAL_SETS:
        name = bench.set_name(partial)
        values = keeper_nominal()
        values[("hold", name, output)] = 0.10 * VDD
        figures, lines = keeper(values)
        assert figures["droop_pct"] == pytest.approx(1.0) and not lines
        values[("hold", name, output)] = 0.1001 * VDD
        figures, lines = keeper(values)
        assert figures["droop_pct"] == 100
        pair, value = partial
        assert len(lines) == 1 and f"set {pair.upper()} {value} " in lines[0]
        assert output.upper() in lines[0]


def test_negative_capacitance_fails():
    values = nominal()
    values[("cap", "dyn_f", "imag")] = -values[("cap", "dyn_f", "imag")]
    with pytest.raises(bench.BenchError, match="not positive"):
        balance(values)


# Worst of several, in both orders

@pytest.mark.parametrize("output", ["y_t", "y_f"])
def test_worst_delay_is_largest(output):
    cycles = vector_cycles(output)
    figures = []
    for first, last in ((260.0, 230.0), (230.0, 260.0)):
        values = nominal()
        values[("cycle", cycles[0], "delay")] = first * 1e-12
        values[("cycle", cycles[-1], "delay")] = last * 1e-12
        figures.append(balance(values)[f"delay_{output[-1]}_ps"])
    print(f"{output}: {figures} with the larger first, then last", flush=True)
    assert figures == [pytest.approx(260.0)] * 2


def test_energy_extremes_in_both_orders():
    pairs = [str(k) for k in range(1, len(bench.SEQUENCE))]
    results = []
    for first, last in ((52.0, 48.0), (48.0, 52.0)):
        values = nominal()
        values[("cycle", pairs[0], "charge")] = -first * 1e-15 / VDD
        values[("cycle", pairs[-1], "charge")] = -last * 1e-15 / VDD
        figures = balance(values)
        results.append((figures["energy_min_fj"], figures["energy_max_fj"], figures["energy_ned_pct"]))
    print(results, flush=True)
    assert results[0] == pytest.approx(results[1])
    assert results[0] == pytest.approx((48.0, 52.0, 8.0), rel=1e-5)


def test_noise_uses_only_the_repeated_vector():
    values = nominal()
    first_noise = len(bench.SEQUENCE)
    values[("cycle", str(first_noise), "charge")] = -50.5e-15 / VDD
    values[("cycle", str(first_noise - 1), "charge")] = -60e-15 / VDD
    figures = balance(values)
    assert figures["energy_noise_pct"] == pytest.approx(100 * 0.5 / (50 + 0.5 / bench.NOISE_CYCLES), rel=1e-5)


@pytest.mark.parametrize("first, second", [
    (("a1", "dyn_t"), ("b0", "dyn_f")),
    (("b1", "dyn_t"), ("b1", "dyn_f")),
    (("a0", "dyn_f"), ("b1", "dyn_t")),
], ids=["across sets", "within a set", "across sets and nodes"])
def test_worst_droop_is_largest(first, second):
    figures = []
    for high, low in ((0.95, 0.97), (0.97, 0.95)):
        values = keeper_nominal()
        values[("hold", *first)] = high * VDD
        values[("hold", *second)] = low * VDD
        figures.append(keeper(values)[0]["droop_pct"])
    print(f"{first} {second}: {figures}", flush=True)
    assert figures == [pytest.approx(5.0)] * 2


# Broken ngspice output

def echo_lines(log):
    return [line for line in log.splitlines() if line.split()[0] in ("cap", "cycle", "hold")]


@pytest.mark.parametrize("kind", ["balance", "keeper"])
def test_every_missing_line_fails(kind):
    values = nominal() if kind == "balance" else keeper_nominal()
    figures_of = bench.balance_figures if kind == "balance" else bench.keeper_figures
    log = render(values)
    targets = echo_lines(log)
    for target in targets:
        with pytest.raises(bench.BenchError):
            figures_of(bench.read_log(log.replace(target + "\n", "")), VDD)
    print(f"{kind}: each of {len(targets)} lines left out failed", flush=True)


@pytest.mark.parametrize("word", ["failed", "nan", "inf", "1.2.3", "", "0.9 1"])
def test_unparsable_value_fails(word):
    log = render(nominal())
    for target in echo_lines(log)[::7]:
        fields = target.split()
        broken = " ".join(fields[:3] + [word])
        with pytest.raises(bench.BenchError):
            bench.read_log(log.replace(target, broken))


@pytest.mark.parametrize("log", ["", "\n", bench.MARKER + "\n"], ids=["empty", "blank", "marker only"])
def test_empty_output_fails(log):
    with pytest.raises(bench.BenchError):
        bench.balance_figures(bench.read_log(log), VDD)
    with pytest.raises(bench.BenchError):
        bench.keeper_figures(bench.read_log(log), VDD)


@pytest.mark.parametrize("line", [
    "Error: measure  d3  trig(TARG) : out of interval",
    " meas tran d3 trig v(clk) val=0.9 rise=1 td=13.9n targ v(y_f) val=0.9 rise=1 td=13.9n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node foot",
    "run simulation(s) aborted",
])
def test_ngspice_error_fails(line):
    log = render(nominal()).replace(bench.MARKER, line + "\n" + bench.MARKER)
    with pytest.raises(bench.BenchError, match="ngspice"):
        bench.read_log(log)


def test_missing_marker_fails():
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.read_log(render(nominal(), complete=False))


def test_duplicate_line_fails():
    log = render(nominal())
    target = echo_lines(log)[3]
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read_log(log.replace(target, target + "\n" + target))


@pytest.mark.parametrize("return_code", [1, -11])
def test_ngspice_exit_code_fails(return_code):
    with pytest.raises(bench.BenchError, match="returned"):
        bench.read_log(render(nominal()), return_code)


# Netlist rewriting

EXTRACTED = """\
* DRP_AND2_1, extracted by Magic
.subckt DRP_AND2_1 A_T A_F B_T B_F CLK VGND VNB VPB VPWR Y_T Y_F
X0 VPWR CLK dyn_t VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 nt B_T dyn_t VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73
+ as=0.1176 ps=1.4 w=0.42 l=0.15
X2 foot_t A_T nt VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 ns A_F foot_s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 nf B_T dyn_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 foot_f A_F nf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 dyn_t VGND 2.5e-16
Cw1 dyn_f dyn_t 1.5e-17
Cw2 Y_T VNB 0.13f
Cw3 foot_s foot_s 1e-15
.ends
"""


def test_expose_adds_inner_nets_as_ports():
    text = bench.expose(EXTRACTED, bench.INNER)
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    print(header, flush=True)
    assert [port.lower() for port in header.split()[2:]] == bench.PORTS + bench.INNER
    assert not any(line.startswith("+") for line in text.splitlines())
    assert "as=0.1176 ps=1.4 w=0.42 l=0.15" in text


def test_expose_schematic():
    text = bench.expose(SCHEMATIC.read_text(), bench.INNER)
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert [port.lower() for port in header.split()[2:]] == bench.PORTS + bench.INNER


def test_expose_missing_net_fails():
    with pytest.raises(bench.BenchError, match="no net stk"):
        bench.expose(EXTRACTED, ["dyn_t", "stk"])
    with pytest.raises(bench.BenchError, match="no .subckt"):
        bench.expose(EXTRACTED.replace("DRP_AND2_1", "DRP_OR2_1"), bench.INNER)
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.expose(EXTRACTED.replace(".ends", ""), bench.INNER)


def test_wiring_sums_the_capacitors_on_a_net():
    assert bench.wiring_ff(EXTRACTED, "dyn_t") == pytest.approx(0.265)
    assert bench.wiring_ff(EXTRACTED, "DYN_F") == pytest.approx(0.015)
    assert bench.wiring_ff(EXTRACTED, "y_t") == pytest.approx(0.13)
    assert bench.wiring_ff(EXTRACTED, "foot_s") == 0
    assert bench.wiring_ff(SCHEMATIC.read_text(), "dyn_t") == 0
    with pytest.raises(bench.BenchError):
        bench.wiring_ff(EXTRACTED.replace("2.5e-16", "2.5e-1x6"), "dyn_t")


# Bench command with a stand-in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a fake ngspice on PATH and the signoff settings in place; return the log path."""
    binary = tmp_path / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text('#!/bin/sh\ncat "$BALANCE_LOG"\nexit "${BALANCE_EXIT:-0}"\n')
    program.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n")
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    log = tmp_path / "ngspice.txt"
    monkeypatch.setenv("BALANCE_LOG", str(log))
    return log


def figure_lines(output):
    return [line for line in output.splitlines() if " = " in line]


def test_command_prints_figures(stand_in, capsys):
    stand_in.write_text(render(nominal()))
    assert bench.main(["balance"]) == 0
    output = capsys.readouterr().out
    assert "cap_mismatch_pct = 1.9802" in output, output
    stand_in.write_text(render(keeper_nominal()))
    assert bench.main(["keeper"]) == 0
    assert "droop_pct = 1" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing line", "unparsable", "no marker", "empty", "exit"])
@pytest.mark.parametrize("kind", ["balance", "keeper"])
def test_command_fails_without_figures(stand_in, capsys, monkeypatch, case, kind):
    clean = render(nominal() if kind == "balance" else keeper_nominal())
    target = echo_lines(clean)[-1]
    logs = {"missing line": clean.replace(target + "\n", ""),
            "unparsable": clean.replace(target, " ".join(target.split()[:3] + ["failed"])),
            "no marker": clean.replace(bench.MARKER, ""),
            "empty": "", "exit": clean}
    if case == "exit":
        monkeypatch.setenv("BALANCE_EXIT", "1")
    stand_in.write_text(logs[case])
    code = bench.main([kind])
    captured = capsys.readouterr()
    print(captured.err, flush=True)
    assert code != 0, f"{kind} {case}: exit 0"
    assert not figure_lines(captured.out), captured.out
    assert "FAIL" in captured.err


def test_command_fails_without_settings(stand_in, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert bench.main(["balance"]) != 0
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


# Real run on the schematic

def test_schematic_run_at_tt(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"
    header = tmp_path / "header.spice"
    header.write_text(f".lib \"{library}\" tt\n.temp 25\n.param vdd=1.8\n")

    # run both benches side by side, each in its own folder
    runs = {}
    for kind in ("balance", "keeper"):
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / kind), SIGNOFF_HEADER=str(header),
                           SIGNOFF_NETLIST=str(SCHEMATIC), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
        runs[kind] = subprocess.Popen([sys.executable, str(SCRIPT), kind], cwd=ROOT, env=environment,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = {}
    for kind, process in runs.items():
        output, _ = process.communicate(timeout=120)
        print(output, flush=True)
        assert process.returncode == 0, f"{kind} exit {process.returncode}"
        for line in figure_lines(output):
            name, value = line.split(" = ")
            figures[name] = float(value)

    # every figure, each in a plausible range
    for net in bench.PROBED:
        assert 0.1 < figures[f"{net}_ff"] < 20, net
    assert 0 <= figures["cap_mismatch_pct"] < 50 and 0 <= figures["dyn_mismatch_pct"] < 50
    assert 100 < figures["delay_t_ps"] < 1000 and 100 < figures["delay_f_ps"] < 1000
    assert 0 <= figures["delay_mismatch_pct"] < 50
    assert 10 < figures["energy_min_fj"] <= figures["energy_mean_fj"] <= figures["energy_max_fj"] < 200
    assert 0 < figures["energy_noise_pct"] < 1
    assert figures["energy_cv2_fj"] < figures["energy_mean_fj"]
    assert 0 < figures["droop_pct"] < 10
