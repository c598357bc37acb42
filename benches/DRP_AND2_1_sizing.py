#!/usr/bin/env python3
"""DRP_AND2_1 sizing study."""

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "DRP_AND2_1.spice"
CANDIDATE_DIR = ROOT / "benches" / "DRP_AND2_1_candidates"
FUNCTION = ROOT / "cells" / "DRP_AND2_1.v"
BUILD = ROOT / "build" / "sizing"

CORNERS = {
    "tt": {"vdd": 1.80, "temperature": 25},
    "ss": {"vdd": 1.60, "temperature": 100},
}

# cycle timing in ns, precharge while CLK is low and evaluate while it is high
PERIOD = 4.0
EDGE = 0.05
INPUT_AT = 0.5
SPACER_AT = 3.0
PARTIAL_AT = 0.25
HOLD = 1000.0
LOAD_FF = 5.0

# The 4 us of holds set the run time, so the step limit is 100 ps rather than
# 20 ps. Delay, energy and droop moved by under 0.1% between the two.
MAX_STEP = "100p"
TIMEOUT_S = 900

# output levels in % of vdd
LOW_PCT = 10.0
HIGH_PCT = 90.0

# complete vectors as (A, B); cycles 1 to 16 follow every ordered pair once
VECTORS = [(0, 0), (0, 1), (1, 0), (1, 1)]
SEQUENCE = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]

# partial sets, one pair resolved and the other in the spacer
PARTIAL = [("A", 1), ("A", 0), ("B", 1), ("B", 0)]

# contacted diffusion length of the schematic estimate, in um
DIFFUSION = 0.26

END = "study complete"
RAILS = ("a_t", "a_f", "b_t", "b_f")
PORTS = ["A_T", "A_F", "B_T", "B_F", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y_T", "Y_F"]
DYNAMIC = {"DYN_T", "DYN_F"}
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}


# outputs while CLK is high
def and2(a_t, a_f, b_t, b_f):
    return a_t & b_t, (a_t | a_f) & (b_t | b_f) & (a_f | b_f)


def early_false(a_t, a_f, b_t, b_f):
    return a_t & b_t, a_f | a_t & b_f


# "cell" is cells/DRP_AND2_1.spice as it is on disk, the others are fixed netlists
CANDIDATES = {
    "shared": {"path": CANDIDATE_DIR / "shared.spice", "function": early_false},
    "tree": {"path": CANDIDATE_DIR / "tree.spice", "function": and2},
    "split": {"path": CANDIDATE_DIR / "split.spice", "function": and2},
    "one_footer": {"path": CANDIDATE_DIR / "one_footer.spice", "function": and2},
    "split_footer": {"path": CANDIDATE_DIR / "split_footer.spice", "function": and2},
    "balanced": {"path": CANDIDATE_DIR / "balanced.spice", "function": and2},
    "no_hold": {"path": CANDIDATE_DIR / "no_hold.spice", "function": and2},
    "cell": {"path": CELL, "function": and2},
}
CHOSEN = "cell"

# swept sizes, their devices and field
SIZES = {
    "wpinv": (("XMPINV_T", "XMPINV_F"), "w"),
    "wpre": (("XMPPRE_T", "XMPPRE_F"), "w"),
    "lkeep": (("XMPKP_T", "XMPKP_F"), "l"),
}

# sweep values in um
SWEEP = {
    "wpinv": [0.42, 0.84, 1.26],
    "wpre": [0.42, 0.55],
    "lkeep": [0.15, 0.18, 0.5, 1.0, 2.0, 8.0],
}


class StudyError(Exception):
    pass


# netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def is_device(line):
    return line[:1] in ("X", "x")


def subckt(text):
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise StudyError("the netlist needs exactly one .subckt and one .ends")
    fields = lines[heads[0]].split()
    if len(fields) < 2 or fields[1] != "DRP_AND2_1":
        raise StudyError("the netlist's .subckt is not DRP_AND2_1")
    ports = fields[2:]
    if ports != PORTS:
        raise StudyError("the ports are " + " ".join(ports) + ", not " + " ".join(PORTS))
    return lines, heads[0], ends[0], ports


def check_netlist(text):
    """Check a candidate netlist and return the sizes of its swept devices."""
    lines, head, end, _ = subckt(text)
    if not lines or not lines[0].startswith("*") or lines[0].strip() == "*":
        raise StudyError("the first line is not a title")
    for index, line in enumerate(lines):
        if not line.strip() or line.startswith("*") or index in (head, end):
            continue
        if not head < index < end:
            if line.strip().lower() != ".end":
                raise StudyError(f"{line!r} is outside the .subckt")
            continue
        fields = line.split()
        if not is_device(line) or len(fields) < 6 or fields[5] not in MODELS:
            raise StudyError(f"{line!r} is not a device of a known model")
        field(line, "w")
        field(line, "l")
        if re.search(r"\b(ad|as|pd|ps)=", line):
            raise StudyError(f"{fields[0]} has diffusion parameters, the study adds its own")
    names = [line.split()[0].upper() for line in lines[head + 1:end] if is_device(line)]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StudyError("repeated device " + " ".join(repeated))
    return default_sizes(text)


def read_candidate(topology):
    path = CANDIDATES[topology]["path"]
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read the file: {error.strerror or error}") from None
    return text, check_netlist(text)


def device_map(lines):
    return {line.split()[0].upper(): line for line in lines if is_device(line)}


def field(line, key):
    match = re.search(rf"\b{key}=([0-9.eE+-]+)(?=\s|$)", line)
    if not match:
        raise StudyError(f"{line.split()[0]} has no {key}=")
    try:
        value = float(match.group(1))
    except ValueError:
        value = math.nan
    if not value > 0:
        raise StudyError(f"{line.split()[0]} has {key}={match.group(1)}")
    return value


def default_sizes(text):
    _, head, end, _ = subckt(text)
    devices = device_map(logical_lines(text)[head + 1:end])
    sizes = {}
    for name, (pair, key) in SIZES.items():
        missing = [device for device in pair if device not in devices]
        if missing:
            raise StudyError("the netlist has no " + " ".join(missing))
        values = {field(devices[device], key) for device in pair}
        if len(values) != 1:
            raise StudyError(f"{' and '.join(pair)} differ in {key}")
        sizes[name] = values.pop()
    return sizes


def resize(line, sizes):
    name = line.split()[0].upper()
    for size, (pair, key) in SIZES.items():
        if name in pair and size in sizes:
            if not re.search(rf"\b{key}=", line):
                raise StudyError(f"{name} has no {key}=")
            line = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={sizes[size]:g}", line)
    return line


def add_diffusion(line):
    width = field(line, "w")
    area = width * DIFFUSION
    perimeter = 2 * DIFFUSION + width
    return line + f" ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}"


def netlist(text, sizes):
    lines, head, end, _ = subckt(text)
    return "\n".join(add_diffusion(resize(line, sizes)) if is_device(line) and head < index < end
                     else line for index, line in enumerate(lines)) + "\n"


def nodes_of(text):
    """Return the stack nodes, then the footer nodes, in the order they first appear."""
    nodes = []
    for line in logical_lines(text):
        if is_device(line):
            for net in line.split()[1:4]:
                name = net.upper()
                if name not in PORTS and name not in DYNAMIC and name not in nodes:
                    nodes.append(name)
    return sorted(nodes, key=lambda name: name.startswith("FOOT"))


def device_count(text):
    return sum(1 for line in logical_lines(text) if is_device(line))


# function of cells/DRP_AND2_1.v

def verilog_outputs(text):
    """Return the pull-down function of each output's dynamic node in the .v file."""
    outputs = {}
    for rail, expression in re.findall(r"wire\s+pull_([tf])\s*=\s*([^;]+);", text):
        name = f"Y_{rail.upper()}"
        if not re.fullmatch(r"[A-Z_&|()\s]+", expression):
            raise StudyError(f"{name} uses an operator the study does not read: {expression}")
        outputs[name] = expression
    if sorted(outputs) != ["Y_F", "Y_T"]:
        raise StudyError("no wires pull_t and pull_f for Y_T and Y_F")
    return outputs


def check_function(text, function=CANDIDATES[CHOSEN]["function"]):
    """Compare the pull-downs of the .v file, gated by CLK, with the study's table over all 32 inputs."""
    # the study applies every state from precharge, so the model's hold plays no part
    outputs = verilog_outputs(text)
    problems = []
    for clock, *rails in itertools.product((0, 1), repeat=5):
        levels = dict(zip(("A_T", "A_F", "B_T", "B_F"), rails), CLK=clock)
        try:
            found = [clock & eval(outputs[name], {"__builtins__": {}}, levels) & 1
                     for name in ("Y_T", "Y_F")]
        except (NameError, SyntaxError, TypeError) as error:
            raise StudyError(f"cannot evaluate the .v pull-downs: {error}") from None
        wanted = [clock & value for value in function(*rails)]
        if found != wanted:
            problems.append("CLK={} A_T={} A_F={} B_T={} B_F={}: .v gives Y_T={} Y_F={}, "
                            "study expects Y_T={} Y_F={}".format(clock, *rails, *found, *wanted))
    return problems


# stimulus

def vector_rails(a, b):
    return {"a_t": a, "a_f": 1 - a, "b_t": b, "b_f": 1 - b}


def partial_rails(pair, value):
    rails = dict.fromkeys(RAILS, 0)
    rails[f"{pair.lower()}_{'t' if value else 'f'}"] = 1
    return rails


def schedule():
    """Return the clocked cycles, the holds and the stop time, in ns."""
    cycles, holds = [], []
    time = 0.0
    for position, index in enumerate(SEQUENCE):
        a, b = VECTORS[index]
        cycles.append({"start": time, "rails": vector_rails(a, b), "counted": position > 0,
                       "label": f"A={a} B={b}"})
        time += PERIOD
    for pair, value in PARTIAL:
        # run one complete vector first, so the stack nodes hold what a cycle leaves
        cycles.append({"start": time, "rails": vector_rails(1, 0), "counted": False,
                       "label": "A=1 B=0"})
        time += PERIOD
        rise = time + PERIOD / 2
        holds.append({"start": rise, "end": rise + HOLD, "rails": partial_rails(pair, value),
                      "label": f"{pair}={value}"})
        time = rise + HOLD + PERIOD / 2
    return cycles, holds, time


def expected(function, rails):
    y_t, y_f = function(*(rails[name] for name in RAILS))
    return {"t": bool(y_t), "f": bool(y_f)}


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"


def pulses(intervals, vdd):
    points = [(0.0, 0)]
    for start, stop in sorted(intervals):
        points += [(start, 0), (start + EDGE, vdd), (stop, vdd), (stop + EDGE, 0)]
    return points


class Plan:
    """What one run applies and what it must see."""

    def __init__(self, topology, corner, nodes):
        self.topology = topology
        self.corner = corner
        self.vdd = CORNERS[corner]["vdd"]
        self.nodes = nodes
        function = CANDIDATES[topology]["function"]
        self.cycles, self.holds, self.stop = schedule()
        for item in self.cycles + self.holds:
            item["expected"] = expected(function, item["rails"])

    def cycle_keys(self, cycle):
        keys = ["q", "pre_t", "pre_f", "ev_t", "ev_f"]
        if any(cycle["expected"].values()):
            keys.append("delay")
        return keys + [node.lower() for node in self.nodes]

    hold_keys = ["pre_t", "pre_f", "dyn_t", "dyn_f", "y_t", "y_f"]


def model_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def deck(plan, ports):
    vdd = plan.vdd
    half = vdd / 2
    library = model_library()

    # clock and inputs
    clock = [(cycle["start"] + PERIOD / 2, cycle["start"] + PERIOD) for cycle in plan.cycles]
    clock += [(hold["start"], hold["end"]) for hold in plan.holds]
    inputs = {name: [] for name in RAILS}
    for cycle in plan.cycles:
        for name in RAILS:
            if cycle["rails"][name]:
                inputs[name].append((cycle["start"] + INPUT_AT, cycle["start"] + SPACER_AT))
    for hold in plan.holds:
        for name in RAILS:
            if hold["rails"][name]:
                inputs[name].append((hold["start"] + PARTIAL_AT, hold["end"]))

    lines = [f"* DRP_AND2_1 sizing study, {plan.topology} at {plan.corner}",
             f".lib \"{library}\" {plan.corner}",
             f".temp {CORNERS[plan.corner]['temperature']}",
             ".include cell.spice",
             f"VPWR vpwr 0 {vdd}", f"VPB vpb 0 {vdd}", "VGND vgnd 0 0", "VNB vnb 0 0",
             f"VCLK clk 0 {pwl(pulses(clock, vdd))}"]
    lines += [f"V{name.upper()} {name} 0 {pwl(pulses(inputs[name], vdd))}" for name in RAILS]
    lines += ["XDUT " + " ".join(port.lower() for port in ports) + " DRP_AND2_1",
              f"CLOAD_T y_t 0 {LOAD_FF}f", f"CLOAD_F y_f 0 {LOAD_FF}f",
              ".options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17",
              f".tran 5p {plan.stop:.3f}n 0 {MAX_STEP}", ".control", "run",
              "meas tran supply find v(vpwr) at=1n",
              "echo \"supply vdd $&supply\""]

    # every clocked cycle
    for k, cycle in enumerate(plan.cycles):
        start = cycle["start"]
        rise = start + PERIOD / 2
        stop = start + PERIOD
        lines += [f"meas tran q{k} integ i(vpwr) from={start}n to={stop}n",
                  f"meas tran pt{k} find v(y_t) at={rise}n",
                  f"meas tran pf{k} find v(y_f) at={rise}n",
                  f"meas tran et{k} max v(y_t) from={rise}n to={stop}n",
                  f"meas tran ef{k} max v(y_f) from={rise}n to={stop}n"]
        echo = f"cycle {k} q $&q{k} pre_t $&pt{k} pre_f $&pf{k} ev_t $&et{k} ev_f $&ef{k}"
        if "delay" in plan.cycle_keys(cycle):
            output = "y_t" if cycle["expected"]["t"] else "y_f"
            lines.append(f"meas tran d{k} trig v(clk) val={half:g} rise=1 td={rise - 0.1:.4f}n "
                         f"targ v({output}) val={half:g} rise=1 td={rise - 0.1:.4f}n")
            echo += f" delay $&d{k}"
        for node in plan.nodes:
            name = node.lower()
            lines.append(f"meas tran s{k}_{name} find v(xdut.{name}) at={rise}n")
            echo += f" {name} $&s{k}_{name}"
        lines.append(f"echo \"{echo}\"")

    # holds of the partial sets
    for j, hold in enumerate(plan.holds):
        start, end = hold["start"], hold["end"]
        lines += [f"meas tran hpt{j} find v(y_t) at={start}n",
                  f"meas tran hpf{j} find v(y_f) at={start}n",
                  f"meas tran hdt{j} min v(xdut.dyn_t) from={start}n to={end}n",
                  f"meas tran hdf{j} min v(xdut.dyn_f) from={start}n to={end}n",
                  f"meas tran hyt{j} max v(y_t) from={start}n to={end}n",
                  f"meas tran hyf{j} max v(y_f) from={start}n to={end}n",
                  f"echo \"hold {j} pre_t $&hpt{j} pre_f $&hpf{j} dyn_t $&hdt{j} dyn_f $&hdf{j} "
                  f"y_t $&hyt{j} y_f $&hyf{j}\""]
    lines += [f"echo \"{END}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# log parsing

def parse(log):
    """Collect the echo lines of a run: records by kind and index, error lines, end marker."""
    records = {"supply": {}, "cycle": {}, "hold": {}}
    duplicates, errors = [], []
    complete = False
    for raw in log.splitlines():
        line = raw.strip()
        fields = line.split()
        if line.lower().startswith("error") or line.endswith("failed!"):
            errors.append(line)
        elif line == END:
            complete = True
        elif fields[:1] == ["supply"]:
            records["supply"]["vdd"] = fields[1:]
        elif fields[:1] in (["cycle"], ["hold"]) and len(fields) >= 2:
            table = records[fields[0]]
            if fields[1] in table:
                duplicates.append(f"{fields[0]} {fields[1]}")
            table[fields[1]] = fields[2:]
    return records, duplicates, errors, complete


def values(tokens, keys, where, problems):
    """Read key value pairs in the given order; None after recording what is wrong."""
    if tokens is None:
        problems.append(f"{where} missing")
        return None
    if len(tokens) != 2 * len(keys) or tokens[0::2] != keys:
        problems.append(f"{where} garbled: {' '.join(tokens)!r}")
        return None
    numbers = {}
    for key, text in zip(keys, tokens[1::2]):
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            problems.append(f"{where} {key} unparsable: {text!r}")
            return None
        numbers[key] = number
    return numbers


def percent(value, vdd):
    # Round off the last bits, so a level of exactly 10% or 90% of vdd is at the limit.
    return round(100 * value / vdd, 6)


def check_precharge(where, numbers, vdd, problems):
    """Both outputs must be low at the end of precharge."""
    for rail in ("t", "f"):
        level = percent(numbers[f"pre_{rail}"], vdd)
        if not level < LOW_PCT:
            problems.append(f"{where} Y_{rail.upper()} at {level:.2f}% of vdd "
                            "at the end of precharge")


def check_outputs(where, numbers, wanted, vdd, problems, keys):
    for rail in ("t", "f"):
        level = percent(numbers[keys[rail]], vdd)
        if wanted[rail] and not level > HIGH_PCT:
            problems.append(f"{where} Y_{rail.upper()} only {level:.2f}% of vdd")
        if not wanted[rail] and not level < LOW_PCT:
            problems.append(f"{where} Y_{rail.upper()} rose to {level:.2f}% of vdd")


def judge(plan, log, return_code=0):
    """Check a run's log against the plan; return its figures (or None) and its problems."""
    problems = []
    records, duplicates, errors, complete = parse(log)
    if return_code:
        problems.append(f"ngspice returned {return_code}")
    if not complete:
        problems.append("no end marker")
    problems += [f"ngspice: {line}" for line in errors[:3]]
    problems += [f"{name} printed twice" for name in duplicates]
    readable = True

    # supply
    vdd = plan.vdd
    supply = values(records["supply"].get("vdd"), ["vdd"], "supply", problems)
    if supply is None:
        readable = False
    elif abs(supply["vdd"] - vdd) > 1e-6 * vdd:
        problems.append(f"supply is {supply['vdd']:g} V, not {vdd:g} V")

    # clocked cycles
    energy, delays, starts = [], {"t": [], "f": []}, {node: [] for node in plan.nodes}
    for k, cycle in enumerate(plan.cycles):
        where = f"cycle {k} ({cycle['label']})"
        numbers = values(records["cycle"].get(str(k)), plan.cycle_keys(cycle), where, problems)
        if numbers is None:
            readable = False
            continue
        check_precharge(where, numbers, vdd, problems)
        check_outputs(where, numbers, cycle["expected"], vdd, problems, {"t": "ev_t", "f": "ev_f"})
        if "delay" in numbers and not 0 < numbers["delay"] < PERIOD / 2 * 1e-9:
            problems.append(f"{where} delay {numbers['delay']:.4g} s outside evaluate")
            readable = False
        if not cycle["counted"]:
            continue
        joules = -numbers["q"] * vdd
        if not joules > 0:
            problems.append(f"{where} energy {joules:.4g} J is not positive")
            readable = False
        energy.append(joules * 1e15)
        if "delay" in numbers:
            rail = "t" if cycle["expected"]["t"] else "f"
            delays[rail].append(numbers["delay"] * 1e12)
        for node in plan.nodes:
            starts[node].append(numbers[node.lower()])

    # holds
    droops = []
    for j, hold in enumerate(plan.holds):
        where = f"hold {hold['label']}"
        numbers = values(records["hold"].get(str(j)), plan.hold_keys, where, problems)
        if numbers is None:
            readable = False
            continue
        check_precharge(where, numbers, vdd, problems)
        check_outputs(where, numbers, hold["expected"], vdd, problems, {"t": "y_t", "f": "y_f"})
        droops += [100 * (vdd - numbers[f"dyn_{rail}"]) / vdd
                   for rail in ("t", "f") if not hold["expected"][rail]]

    for rail in ("t", "f"):
        if readable and not delays[rail]:
            problems.append(f"no cycle timed Y_{rail.upper()}")
            readable = False
    if not readable or not droops:
        return None, problems
    return figures(energy, delays, droops, starts), problems


def figures(energy, delays, droops, starts):
    mean = statistics.mean(energy)
    worst_t, worst_f = max(delays["t"]), max(delays["f"])
    return {
        "worst_t": worst_t, "worst_f": worst_f,
        "mismatch": 100 * abs(worst_t - worst_f) / ((worst_t + worst_f) / 2),
        "energy_min": min(energy), "energy_max": max(energy), "energy_mean": mean,
        "ned": 100 * (max(energy) - min(energy)) / mean,
        "nsd": 100 * statistics.pstdev(energy) / mean,
        "droop": max(droops),
        "starts": {node: (min(levels), max(levels)) for node, levels in starts.items()},
    }


# runs

def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def label(run):
    sizes = " ".join(f"{name} {run['sizes'][name]:g}" for name in SIZES)
    return f"{run['topology']:<12} {run['corner']} {sizes}"


def folder_of(run):
    sizes = "_".join(f"{name}{run['sizes'][name]:g}" for name in SIZES)
    return BUILD / f"{run['topology']}_{run['corner']}_{sizes}"


def report(run, devices, result, problems):
    text = f"{label(run)}: {devices} devices"
    if result:
        starts = ", ".join(f"{node} {low:.2f} to {high:.2f} V"
                           for node, (low, high) in result["starts"].items())
        text += (f", Y_T {result['worst_t']:.1f} ps, Y_F {result['worst_f']:.1f} ps,"
                 f" mismatch {result['mismatch']:.2f}%,"
                 f" E {result['energy_min']:.2f}-{result['energy_max']:.2f} fJ,"
                 f" NED {result['ned']:.2f}%, NSD {result['nsd']:.2f}%,"
                 f" droop {result['droop']:.2f}%, {starts}")
    if problems:
        listed = "; ".join(problems[:6])
        if len(problems) > 6:
            listed += f"; {len(problems) - 6} more"
        return f"FAIL {text} | {listed}"
    return f"PASS {text}"


def simulate(run, source):
    folder = folder_of(run)
    text = netlist(source, run["sizes"])
    plan = Plan(run["topology"], run["corner"], nodes_of(text))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cell.spice").write_text(text)
    (folder / "study.sp").write_text(deck(plan, subckt(text)[3]))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True,
                                text=True, errors="replace", env=environment, timeout=TIMEOUT_S)
        log, return_code = result.stdout + result.stderr, result.returncode
    except subprocess.TimeoutExpired:
        log, return_code = f"Error: no result within {TIMEOUT_S} s\n", -1
    (folder / "ngspice.log").write_text(log)
    result, problems = judge(plan, log, return_code)
    if problems:
        problems.append(f"see {shown(folder)}/ngspice.log")
    return report(run, device_count(text), result, problems), not problems


def attempt(run, source):
    # Report anything the run raises as a FAIL line, so no traceback ends the study.
    try:
        return simulate(run, source)
    except Exception as error:
        return f"FAIL {label(run)} | {type(error).__name__}: {error}", False


def points(options, defaults):
    if options.sweep:
        found = [dict(defaults)]
        for name, choices in SWEEP.items():
            for value in choices:
                point = dict(defaults, **{name: value})
                if point not in found:
                    found.append(point)
        return found
    lists = [dict.fromkeys(getattr(options, name) or [defaults[name]]) for name in SIZES]
    return [dict(zip(SIZES, values)) for values in itertools.product(*lists)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--topology", action="append", choices=list(CANDIDATES),
                        help="candidate to run (repeatable), all by default")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to run (repeatable), tt and ss by default")
    parser.add_argument("--wpinv", type=float, nargs="+", help="output inverter pfet W, um")
    parser.add_argument("--wpre", type=float, nargs="+", help="DYN_T and DYN_F precharge W, um")
    parser.add_argument("--lkeep", type=float, nargs="+", help="keeper L, um")
    parser.add_argument("--sweep", action="store_true",
                        help=f"vary each size alone over its sweep values, on {CHOSEN} by default")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    if options.sweep and (options.wpinv or options.wpre or options.lkeep):
        parser.error("--sweep sets the sizes itself")

    # read the candidates and the function
    failures = []
    topologies = list(dict.fromkeys(options.topology or ([CHOSEN] if options.sweep else CANDIDATES)))
    sources, defaults = {}, {}
    for topology in topologies:
        try:
            sources[topology], defaults[topology] = read_candidate(topology)
        except StudyError as error:
            print(f"FAIL {shown(CANDIDATES[topology]['path'])}: {error}", flush=True)
    unread = len(topologies) - len(sources)
    if CHOSEN in topologies:
        try:
            failures += check_function(FUNCTION.read_text())
        except (OSError, StudyError) as error:
            failures.append(str(error))
        for problem in failures:
            print(f"FAIL {shown(FUNCTION)}: {problem}", flush=True)

    # check the tools
    library = model_library()
    if not library.is_file():
        print(f"FAIL no model library at {library}, check PDK_ROOT", flush=True)
        return 1
    if shutil.which("ngspice") is None:
        print("FAIL ngspice is not on PATH", flush=True)
        return 1

    # run every topology, corner and size point
    corners = list(dict.fromkeys(options.corner or CORNERS))
    runs = [{"topology": topology, "corner": corner, "sizes": sizes}
            for topology in sources for sizes in points(options, defaults[topology])
            for corner in corners]
    jobs = max(1, options.jobs)
    print(f"sizing study: {len(runs)} runs on {jobs} workers, run folders in "
          f"{shown(BUILD)}", flush=True)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(attempt, run, sources[run["topology"]]) for run in runs]
        for future in concurrent.futures.as_completed(futures):
            line, passed = future.result()
            print(line, flush=True)
            failed += not passed

    if failed or failures or unread:
        extra = [f"{unread} of {len(topologies)} candidate files unreadable"] * bool(unread)
        extra += ["the function check failed"] * bool(failures)
        print(f"FAIL: {failed} of {len(runs)} runs failed"
              + "".join(f", {item}" for item in extra), flush=True)
        return 1
    print(f"PASS: {len(runs)} runs", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
