# DRP_AND2_1 Verilog model under the balance bench's timing

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "cells" / "DRP_AND2_1.v"
SCRIPT = ROOT / "benches" / "DRP_AND2_1_balance.py"
STUDY = ROOT / "benches" / "DRP_AND2_1_sizing.py"
FAULT = ROOT / "tests" / "faults" / "and2_model_combinational.patch"
LAYOUT = ROOT / "build" / "drp333" / "gds" / "DRP_AND2_1.gds"
CONFIG = "signoff/drp333.toml"
TIMEOUT = 300

spec = importlib.util.spec_from_file_location("DRP_AND2_1_balance", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
spec = importlib.util.spec_from_file_location("DRP_AND2_1_sizing", STUDY)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# Sample points, in ns after the cycle starts. Each lies 50 ps before the edge that
# ends its phase: the CLK rise, the return of the pairs to the spacer and the CLK fall.
PHASES = {"precharge": bench.PERIOD / 2 - 0.05,
          "evaluate": bench.SPACER_AT - 0.05,
          "end": bench.PERIOD - 0.05}
MARKER = "samples complete"
OUTPUTS = ("y_t", "y_f")


class SampleError(Exception):
    pass


def say(text: str):
    print(text, flush=True)


# stimulus and what the cell must do

def stimulus(vdd):
    """The balance bench's clock and rails, and the vector of each cycle (None: spacer)."""
    waves, cycles = bench.balance_stimulus(vdd)
    return waves, [vector for vector, _ in cycles]


def sample_times(vectors):
    """Return {(cycle, phase): time in ns}."""
    return {(k, phase): k * bench.PERIOD + offset
            for k in range(len(vectors)) for phase, offset in PHASES.items()}


def expected(vectors):
    """Return {(cycle, phase): (Y_T, Y_F)}: low in precharge, the risen output held to the CLK fall."""
    levels = {}
    for k, vector in enumerate(vectors):
        rising = bench.rising_output(vector) if vector is not None else None
        risen = (int(rising == "y_t"), int(rising == "y_f"))
        levels[(k, "precharge")] = (0, 0)
        levels[(k, "evaluate")] = risen
        levels[(k, "end")] = risen
    return levels


def differences(wanted, found):
    """Describe every sample where found differs from wanted."""
    lines = []
    for key in sorted(wanted):
        if found[key] != wanted[key]:
            cycle, phase = key
            lines.append(f"cycle {cycle} {phase}: Y_T Y_F {found[key]}, expected {wanted[key]}")
    return lines


# Verilog model in Icarus

def verilog_bench(waves, times):
    """A Verilog testbench that replays the waves and prints each sample."""
    events = []
    signals = {"CLK": waves.clock} | {name.upper(): points for name, points in waves.rails.items()}
    for port, points in signals.items():
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                events.append((round((t0 + t1) / 2 * 1000), 0, f"{port} = 1'b{1 if v1 else 0};"))
    for (cycle, phase), time in times.items():
        events.append((round(time * 1000), 1,
                       f'$display("sample {cycle} {phase} %b %b", Y_T, Y_F);'))
    events.sort()

    lines = ["`timescale 1ns / 1ps", "module tb;",
             "    reg CLK = 1'b0, A_T = 1'b0, A_F = 1'b0, B_T = 1'b0, B_F = 1'b0;",
             "    wire Y_T, Y_F;",
             "    DRP_AND2_1 dut (.A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F), .CLK(CLK), "
             ".Y_T(Y_T), .Y_F(Y_F));",
             "    initial begin"]
    now = 0
    for time, _, statement in events:
        if time > now:
            lines.append(f"        #{(time - now) / 1000:.3f};")
            now = time
        lines.append(f"        {statement}")
    lines += [f'        $display("{MARKER}");', "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def read_samples(text, keys):
    """Return {(cycle, phase): (Y_T, Y_F)} from the testbench's lines; x and z stay as read."""
    found = {}
    complete = False
    for raw in text.splitlines():
        fields = raw.split()
        if not fields or fields[0] != "sample":
            if raw.strip() == MARKER:
                complete = True
            continue
        if len(fields) != 5 or not fields[1].isdigit():
            raise SampleError(f"garbled line {raw!r}")
        key = (int(fields[1]), fields[2])
        if key not in keys:
            raise SampleError(f"unknown sample {raw!r}")
        if key in found:
            raise SampleError(f"sample {fields[1]} {fields[2]} printed twice")
        found[key] = tuple(int(bit) if bit in "01" else bit for bit in fields[3:])
    if not complete:
        raise SampleError("the testbench stopped before its last sample")
    missing = [key for key in keys if key not in found]
    if missing:
        raise SampleError(f"{len(missing)} samples missing, first cycle {missing[0][0]} {missing[0][1]}")
    return found


def simulate_model(model, folder):
    """Run the model through the balance bench's stimulus; return its samples and the stimulus."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    waves, vectors = stimulus(1.0)
    times = sample_times(vectors)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(verilog_bench(waves, times))
    done = subprocess.run(["iverilog", "-g2005", "-o", "tb.vvp", "tb.v", str(model)], cwd=folder,
                          capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_samples(done.stdout, times), vectors


# extracted cell in ngspice

def deck(header, netlist, vdd):
    waves, vectors = stimulus(vdd)
    times = sample_times(vectors)
    stop = len(vectors) * bench.PERIOD + bench.PERIOD / 2
    lines = bench.deck_head("DRP_AND2_1 model comparison", header, netlist, vdd, waves)
    lines += [".options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17", ".control",
              f"tran 5p {stop:.3f}n 0 20p"]
    for (cycle, phase), time in times.items():
        for output in OUTPUTS:
            name = f"{output}_{cycle}_{phase}"
            lines += [f"meas tran {name} find v({output}) at={time:.3f}n",
                      f"echo \"cycle {cycle} {output}_{phase} $&{name}\""]
    lines += [f"echo \"{bench.MARKER}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def level(volts, vdd):
    """Logic value of an output within 10% of a rail, else None."""
    percent = 100 * volts / vdd
    if percent <= bench.OUTPUT_LOW_PCT:
        return 0
    if percent >= bench.OUTPUT_HIGH_PCT:
        return 1
    return None


def read_levels(log, keys, vdd):
    """Return {(cycle, phase): (Y_T, Y_F)} from the deck's echo lines, read as the balance bench reads its own."""
    volts = bench.read_log(log)
    found = {}
    for cycle, phase in keys:
        pair = []
        for output in OUTPUTS:
            value = bench.lookup(volts, "cycle", str(cycle), f"{output}_{phase}")
            logic = level(value, vdd)
            pair.append(f"{value:.3f} V" if logic is None else logic)
        found[(cycle, phase)] = tuple(pair)
    return found


# the model

def test_sample_points_lie_between_edges():
    waves, vectors = stimulus(1.0)
    edges = sorted({time for points in [waves.clock, *waves.rails.values()] for time, _ in points})
    for key, time in sample_times(vectors).items():
        gap = min(abs(time - edge) for edge in edges)
        assert gap >= 0.045, f"{key} at {time} ns lies {gap} ns from an edge"
    pairs = [vector for vector in vectors[1:] if vector is not None]
    say(f"{len(vectors)} cycles, {len(pairs)} with a vector, {3 * len(vectors)} samples")
    assert bench.INPUT_AT < PHASES["precharge"] < bench.PERIOD / 2 < PHASES["evaluate"] < bench.SPACER_AT


def test_model_holds_the_risen_output(tmp_path):
    found, vectors = simulate_model(MODEL, tmp_path)
    wrong = differences(expected(vectors), found)
    for line in wrong[:5]:
        say(line)
    say(f"{MODEL.name}: {len(wrong)} of {len(found)} samples differ")
    assert not wrong


def test_combinational_model_is_caught(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug: ")
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(MODEL, copy / "cells")
    done = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(FAULT)], cwd=copy,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    # every cycle with a vector loses its output before CLK falls, and nothing else differs
    found, vectors = simulate_model(copy / "cells" / MODEL.name, tmp_path / "run")
    wanted = expected(vectors)
    wrong = {key for key in wanted if found[key] != wanted[key]}
    held = {(k, "end") for k, vector in enumerate(vectors) if vector is not None}
    say(f"{FAULT.name}: {len(wrong)} samples differ, {len(held)} cycles with a vector")
    assert wrong == held
    assert all(found[key] == (0, 0) for key in held)


def test_extracted_cell_matches_the_model(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert LAYOUT.is_file(), f"no {LAYOUT.relative_to(ROOT)}: run make drp333 first"
    library = study.model_library()
    assert library.is_file(), f"no model library at {library}"

    # extract the drp333 cell as signoff does, away from build/
    done = subprocess.run(["signoff", "extract", CONFIG, bench.CELL, "-j", "1", "--out", str(tmp_path / "logs"),
                           "--to", str(tmp_path / "extracted")], cwd=ROOT, capture_output=True, text=True,
                          timeout=TIMEOUT)
    netlist = tmp_path / "extracted" / f"{bench.CELL}.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr

    # same stimulus at tt
    tt = study.CORNERS["tt"]
    vdd = tt["vdd"]
    header = tmp_path / "header.spice"
    header.write_text(f".lib \"{library}\" tt\n.temp {tt['temperature']}\n.param vdd={vdd}\n")
    text, times = deck(header, netlist, vdd)
    (tmp_path / "compare.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(bench.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "compare.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=TIMEOUT)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    cell = read_levels(done.stdout + done.stderr, times, vdd)

    model, vectors = simulate_model(MODEL, tmp_path / "model")
    wrong = differences(cell, model)
    for line in wrong[:5]:
        say(f"model against the cell: {line}")
    say(f"drp333 tt: {len(wrong)} of {len(cell)} samples of the model differ from the extracted cell")
    assert not differences(expected(vectors), cell)
    assert not wrong


# sample readers

def samples_text(keys, marker=True):
    lines = [f"sample {cycle} {phase} 0 0" for cycle, phase in keys]
    return "\n".join(lines + ([MARKER] if marker else [])) + "\n"


@pytest.fixture
def keys():
    return sample_times(stimulus(1.0)[1])


@pytest.mark.parametrize("case", ["missing", "garbled", "twice", "no marker", "empty", "unknown"])
def test_bad_testbench_output_fails(keys, case):
    clean = samples_text(keys)
    first = clean.splitlines()[0]
    texts = {"missing": clean.replace(first + "\n", ""), "garbled": clean.replace(first, first + " 1"),
             "twice": first + "\n" + clean, "no marker": samples_text(keys, marker=False), "empty": "",
             "unknown": clean.replace(first, "sample 99 precharge 0 0")}
    with pytest.raises(SampleError) as error:
        read_samples(texts[case], keys)
    say(f"{case}: {error.value}")


def test_unknown_bit_is_a_difference(keys):
    text = samples_text(keys).replace("sample 3 end 0 0", "sample 3 end x 0")
    found = read_samples(text, keys)
    assert found[(3, "end")] == ("x", 0)
    wanted = dict.fromkeys(keys, (0, 0))
    assert differences(wanted, found) == ["cycle 3 end: Y_T Y_F ('x', 0), expected (0, 0)"]


@pytest.mark.parametrize("percent, value", [(9.9, 0), (10.1, None), (89.9, None), (90.1, 1)])
def test_level_within_ten_percent_of_a_rail(percent, value):
    assert level(percent / 100 * 1.8, 1.8) == value


def levels_log(keys, volts=0.01):
    lines = [f"cycle {cycle} {output}_{phase} {volts:.6e}" for cycle, phase in keys for output in OUTPUTS]
    return "\n".join(["Circuit: * DRP_AND2_1 model comparison"] + lines + [bench.MARKER]) + "\n"


def test_levels_read_back(keys):
    log = levels_log(keys).replace("cycle 5 y_f_end 1.000000e-02", "cycle 5 y_f_end 1.790000e+00")
    log = log.replace("cycle 6 y_t_end 1.000000e-02", "cycle 6 y_t_end 9.000000e-01")
    found = read_levels(log, keys, 1.8)
    assert found[(5, "end")] == (0, 1)
    assert found[(6, "end")] == ("0.900 V", 0)
    assert found[(0, "precharge")] == (0, 0)


@pytest.mark.parametrize("case", ["missing", "garbled", "unparsable", "error", "no marker", "twice", "empty"])
def test_bad_ngspice_output_fails(keys, case):
    clean = levels_log(keys)
    first = clean.splitlines()[1]
    logs = {"missing": clean.replace(first + "\n", ""),
            "garbled": clean.replace(first, first + " 1"),
            "unparsable": clean.replace(first, " ".join(first.split()[:3] + ["failed"])),
            "error": clean + "Error: measure y_t_3_end failed!\n",
            "no marker": clean.replace(bench.MARKER, ""), "twice": clean + first + "\n", "empty": ""}
    with pytest.raises(bench.BenchError) as error:
        read_levels(logs[case], keys, 1.8)
    say(f"{case}: {error.value}")
