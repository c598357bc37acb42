#!/usr/bin/env python3
"""DRP_AND2_1 sizing runner."""

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "DRP_AND2_1_sizing.sp"
CELL = ROOT / "cells" / "DRP_AND2_1.spice"
BUILD = ROOT / "build" / "sizing"

CORNERS = {
    "tt": {"section": "tt", "vdd": 1.80, "temperature": 25},
    "ss": {"section": "ss", "vdd": 1.60, "temperature": 100},
}

NFETS = ["XMNINV_T", "XMNINV_F", "XMNB_T", "XMNA_T", "XMNB_F", "XMNA_F"]
PRECHARGE = ["XMPPRE_T", "XMPPRE_F"]
KEEPERS = ["XMPKP_T", "XMPKP_F"]
FIXED_P = ["XMPXC_T", "XMPXC_F", "XMPINV_T", "XMPINV_F"]
FOOTER = "XMNFOOT"

# Size bounds in nm, from the layout
WN_RANGE = (420, 650)
WPRE_RANGE = (420, 550)
KEEPER_L_RANGE = (150, 180)
GRID = 5

SWEEP_WN = [420, 520, 650]
SWEEP_WPRE = [420, 550]
SWEEP_KEEPER_L = [150, 180]

VECTOR_KEYS = ["in_a_t", "in_a_f", "in_b_t", "in_b_f",
               "pre_y_t", "pre_y_f", "pre_dyn_t", "pre_dyn_f",
               "ev_y_t", "ev_y_f", "ev_dyn_t", "ev_dyn_f"]
LOW_LIMIT_PCT = 10.0
HIGH_LIMIT_PCT = 90.0
HOLD_LIMIT_PCT = 10.0
PHASE_NS = 1.0

# Contacted diffusion length for the --diffusion estimate, in um
DIFFUSION_LENGTH = 0.26


def to_nm(text):
    """Convert a size in um, as written in the schematic, to integer nm."""
    value = float(text) * 1000.0
    nm = round(value)
    if abs(value - nm) > 1e-6:
        raise ValueError(f"size {text} um is not a whole number of nm")
    return nm


def to_um(nm):
    return f"{nm / 1000:g}"


def read_devices(text):
    """Return {instance: {"w": nm, "l": nm}} for every X line of the schematic."""
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        sizes = {}
        for field in fields[1:]:
            match = re.fullmatch(r"([wl])=([0-9.eE+-]+)", field, re.IGNORECASE)
            if match:
                sizes[match.group(1).lower()] = to_nm(match.group(2))
        devices[fields[0].upper()] = sizes
    return devices


def sizes_of(devices):
    """Reduce the device list to the three free sizes and check every bound."""
    problems = []
    for name in NFETS + PRECHARGE + KEEPERS + FIXED_P + [FOOTER]:
        if name not in devices:
            problems.append(f"{name} missing")
    if problems:
        raise ValueError(", ".join(problems))

    for name, sizes in devices.items():
        if "w" not in sizes or "l" not in sizes:
            problems.append(f"{name} has no W or no L")
    if problems:
        raise ValueError(", ".join(problems))

    wn = devices[NFETS[0]]["w"]
    wpre = devices[PRECHARGE[0]]["w"]
    keeper_l = devices[KEEPERS[0]]["l"]
    wanted = {name: (wn, 150) for name in NFETS}
    wanted[FOOTER] = (2 * wn, 150)
    wanted.update({name: (wpre, 150) for name in PRECHARGE})
    wanted.update({name: (420, keeper_l) for name in KEEPERS})
    wanted.update({name: (420, 150) for name in FIXED_P})
    for name, (width, length) in wanted.items():
        if (devices[name]["w"], devices[name]["l"]) != (width, length):
            problems.append(f"{name} is not W={to_um(width)} L={to_um(length)}")
    extra = sorted(set(devices) - set(wanted))
    if extra:
        problems.append("unexpected devices " + " ".join(extra))
    problems += check_bounds(wn, wpre, keeper_l)
    if problems:
        raise ValueError(", ".join(problems))
    return wn, wpre, keeper_l


def check_bounds(wn, wpre, keeper_l):
    problems = []
    for label, value, (low, high) in (("Wn", wn, WN_RANGE),
                                      ("Wpre", wpre, WPRE_RANGE),
                                      ("keeper L", keeper_l, KEEPER_L_RANGE)):
        if not low <= value <= high:
            problems.append(f"{label} {to_um(value)} outside {to_um(low)} to {to_um(high)}")
        if value % GRID:
            problems.append(f"{label} {to_um(value)} off the 5 nm grid")
    return problems


def resize(text, wn, wpre, keeper_l):
    """Rewrite the schematic's W and L fields for one sizing point."""
    new_sizes = {name: {"w": wn} for name in NFETS}
    new_sizes[FOOTER] = {"w": 2 * wn}
    new_sizes.update({name: {"w": wpre} for name in PRECHARGE})
    new_sizes.update({name: {"l": keeper_l} for name in KEEPERS})
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() in new_sizes:
            wanted = new_sizes[fields[0].upper()]
            for index, field in enumerate(fields):
                key = field.split("=")[0].lower()
                if key in wanted:
                    fields[index] = f"{key}={to_um(wanted[key])}"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def add_diffusion(text):
    """Give every device unshared contacted source and drain diffusions."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            width = to_nm(re.search(r"\bw=([0-9.]+)", line, re.IGNORECASE).group(1)) / 1000
            area = width * DIFFUSION_LENGTH
            perimeter = 2 * (width + DIFFUSION_LENGTH)
            line += f" ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def add_equaliser(text, wn):
    """Mirror XMNA_F's drain on DYN_T with a device that is always off."""
    device = f"XMNEQ_T DYN_T VGND FOOT VNB sky130_fd_pr__nfet_01v8 w={to_um(wn)} l=0.15\n"
    head, tail = text.rsplit(".ends", 1)
    return head + device + ".ends" + tail


def variant_text(cell_text, sizes, diffusion, equalise):
    """Return the schematic for one sizing point and variant."""
    text = resize(cell_text, *sizes)
    if equalise:
        text = add_equaliser(text, sizes[0])
    if diffusion:
        text = add_diffusion(text)
    return text


def prepare(folder, corner, cell_text):
    """Write the run folder: deck, schematic, corner settings and .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    settings = CORNERS[corner]
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"no model library at {library}")
    (folder / "corner.spice").write_text(
        f"* {corner} corner\n"
        f".lib \"{library}\" {settings['section']}\n"
        f".temp {settings['temperature']}\n"
        f".param vdd={settings['vdd']:.2f}\n")
    (folder / "cell.spice").write_text(cell_text)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\n"
        "set ng_nomodcheck\n"
        "set num_threads=1\n")
    shutil.copy(DECK, folder / DECK.name)


def simulate(folder):
    """Run ngspice in the folder and return (return code, log text)."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    return result.returncode, (folder / "ngspice.log").read_text(errors="replace")


def parse(log):
    """Collect the bench's echo lines into vectors, hold figures and status."""
    vectors = {}
    hold = {}
    vdd = None
    complete = False
    errors = []
    for raw in log.splitlines():
        line = raw.strip()
        fields = line.split()
        if line.lower().startswith("error") or "failed!" in line:
            errors.append(line)
        elif fields[:1] == ["vector"] and len(fields) >= 2:
            entry = vectors.setdefault(fields[1], {})
            pairs = fields[2:]
            for key, value in zip(pairs[0::2], pairs[1::2]):
                entry[key] = value
            if len(pairs) % 2:
                entry[pairs[-1]] = None
        elif fields[:1] == ["hold"] and len(fields) >= 2:
            pairs = fields[2:]
            hold[fields[1]] = dict(zip(pairs[0::2], pairs[1::2]))
            if len(pairs) % 2:
                hold[fields[1]][pairs[-1]] = None
        elif fields[:2] == ["levels", "vdd"] and len(fields) == 3:
            vdd = fields[2]
        elif line == "bench complete":
            complete = True
    return vectors, hold, vdd, complete, errors


def number(table, key, problems):
    """Return table[key] as a float, or record it as missing."""
    text = table.get(key)
    try:
        value = float(text)
    except (TypeError, ValueError):
        problems.append(f"{key} missing")
        return None
    if not math.isfinite(value):
        problems.append(f"{key} not a number")
        return None
    return value


def expected_outputs(a_t, a_f, b_t, b_f):
    """The cell's function during evaluate, as in cells/DRP_AND2_1.v."""
    return a_t and b_t, a_f or (a_t and b_f)


def pair_name(true_rail, false_rail):
    if true_rail:
        return "1"
    if false_rail:
        return "0"
    return "S"


def keep(summary, key, value, worst):
    """Store the worse of the summary's figure and a new value."""
    summary[key] = value if summary[key] is None else worst(summary[key], value)


def judge(corner, vectors, hold, vdd_text, complete, errors, return_code):
    """Check every figure against its limit; return result lines, failure and a summary."""
    lines = []
    failed = False
    summary = dict.fromkeys(["delay_t", "delay_f", "reset", "low_pct", "high_pct",
                             "dyn_pct", "droop_pct"])
    general = []
    if return_code:
        general.append(f"ngspice returned {return_code}")
    if not complete:
        general.append("bench did not complete")
    general += [f"ngspice: {text}" for text in errors[:3]]
    vdd = number({"vdd": vdd_text}, "vdd", general)
    if vdd is not None and abs(vdd - CORNERS[corner]["vdd"]) > 1e-6:
        general.append(f"vdd {vdd} is not {CORNERS[corner]['vdd']}")
    if general:
        lines.append(f"{corner}  bench  FAIL  " + "; ".join(general))
        failed = True
    if vdd is None:
        return lines, True, summary

    low = LOW_LIMIT_PCT / 100 * vdd
    high = HIGH_LIMIT_PCT / 100 * vdd
    seen = set()
    delays = {"t": [], "f": []}
    resets = []
    for index in range(1, 10):
        table = vectors.get(str(index), {})
        problems = []
        values = {key: number(table, key, problems) for key in VECTOR_KEYS}
        if problems:
            lines.append(f"{corner}  vector {index}  FAIL  " + ", ".join(problems))
            failed = True
            continue

        # decode the applied inputs
        levels = {}
        for key in ("in_a_t", "in_a_f", "in_b_t", "in_b_f"):
            value = values[key]
            if value < low:
                levels[key] = False
            elif value > high:
                levels[key] = True
            else:
                problems.append(f"{key} at {value:.3f} V is neither low nor high")
        if problems:
            lines.append(f"{corner}  vector {index}  FAIL  " + ", ".join(problems))
            failed = True
            continue
        a_t, a_f, b_t, b_f = (levels[key] for key in ("in_a_t", "in_a_f", "in_b_t", "in_b_f"))
        if (a_t and a_f) or (b_t and b_f):
            problems.append("illegal input vector")
        name = f"A={pair_name(a_t, a_f)} B={pair_name(b_t, b_f)}"
        if name in seen:
            problems.append("vector applied twice")
        seen.add(name)
        want_t, want_f = expected_outputs(a_t, a_f, b_t, b_f)

        # precharge
        for rail in ("t", "f"):
            label = rail.upper()
            if values[f"pre_y_{rail}"] >= low:
                problems.append(f"precharge Y_{label} {values[f'pre_y_{rail}']:.3f} V")
            if values[f"pre_dyn_{rail}"] <= high:
                problems.append(f"precharge DYN_{label} {values[f'pre_dyn_{rail}']:.3f} V")
            keep(summary, "low_pct", 100 * values[f"pre_y_{rail}"] / vdd, max)
            keep(summary, "dyn_pct", 100 * values[f"pre_dyn_{rail}"] / vdd, min)

        # evaluate
        timing = []
        for rail, wanted in (("t", want_t), ("f", want_f)):
            label = rail.upper()
            if wanted:
                if values[f"ev_y_{rail}"] <= high:
                    problems.append(f"Y_{label} only {values[f'ev_y_{rail}']:.3f} V")
                keep(summary, "high_pct", 100 * values[f"ev_y_{rail}"] / vdd, min)
                delay = number(table, f"delay_{rail}", problems)
                reset = number(table, f"reset_{rail}", problems)
                if delay is not None and not 0 < delay < PHASE_NS * 1e-9:
                    problems.append(f"delay_{rail} {delay:.3e} s outside the evaluate phase")
                    delay = None
                if reset is not None and not 0 < reset < PHASE_NS * 1e-9:
                    problems.append(f"reset_{rail} {reset:.3e} s outside the precharge phase")
                    reset = None
                if delay is not None and reset is not None:
                    delays[rail].append(delay)
                    resets.append(reset)
                    timing.append(f"Y_{label} rise {delay * 1e12:5.1f} ps, reset {reset * 1e12:5.1f} ps")
            else:
                if values[f"ev_y_{rail}"] >= low:
                    problems.append(f"Y_{label} rose to {values[f'ev_y_{rail}']:.3f} V")
                if values[f"ev_dyn_{rail}"] <= high:
                    problems.append(f"DYN_{label} fell to {values[f'ev_dyn_{rail}']:.3f} V")
                keep(summary, "low_pct", 100 * values[f"ev_y_{rail}"] / vdd, max)
                keep(summary, "dyn_pct", 100 * values[f"ev_dyn_{rail}"] / vdd, min)

        outputs = f"Y_T={int(want_t)} Y_F={int(want_f)}"
        detail = ", ".join(timing) if timing else "no output rises"
        verdict = "FAIL" if problems else "PASS"
        failed |= bool(problems)
        lines.append(f"{corner}  vector {index}  {name}  {outputs}  {detail:<34}  {verdict}"
                     + ("  " + ", ".join(problems) if problems else ""))

    if len(seen) != 9:
        lines.append(f"{corner}  vectors  FAIL  {len(seen)} distinct legal vectors, 9 expected")
        failed = True

    # hold with only the keepers
    droops = []
    for input_name in ("b_t", "b_f"):
        problems = []
        table = hold.get(input_name, {})
        minimum = [number(table, node, problems) for node in ("dyn_t", "dyn_f")]
        if problems:
            lines.append(f"{corner}  hold {input_name.upper()}  FAIL  " + ", ".join(problems))
            failed = True
            continue
        droop = 100 * (vdd - min(minimum)) / vdd
        droops.append(droop)
        verdict = "PASS" if droop <= HOLD_LIMIT_PCT else "FAIL"
        failed |= verdict == "FAIL"
        lines.append(f"{corner}  hold  {input_name.upper()} rises in evaluate, droop {droop:.1f} %  {verdict}")
    if len(droops) == 2:
        summary["droop_pct"] = max(droops)

    # worst delay of each rail
    for rail in ("t", "f"):
        if delays[rail]:
            summary[f"delay_{rail}"] = max(delays[rail])
        else:
            lines.append(f"{corner}  delay Y_{rail.upper()}  FAIL  never measured")
            failed = True
    if resets:
        summary["reset"] = max(resets)
    return lines, failed, summary


def run_point(corner, folder, cell_text):
    """Prepare, simulate and judge one corner in its own folder."""
    start = time.monotonic()
    try:
        prepare(folder, corner, cell_text)
        return_code, log = simulate(folder)
    except OSError as problem:
        return [f"{corner}  bench  FAIL  {problem}"], True, judge(corner, {}, {}, None, False, [], 1)[2], 0.0
    seconds = time.monotonic() - start
    lines, failed, summary = judge(corner, *parse(log), return_code)
    return lines, failed, summary, seconds


def mismatch_pct(summary):
    first, second = summary["delay_t"], summary["delay_f"]
    if first is None or second is None:
        return None
    return 100 * abs(first - second) / ((first + second) / 2)


def show(value, scale=1.0, digits=1):
    return "missing" if value is None else f"{value * scale:.{digits}f}"


def summary_line(corner, summary):
    return (f"{corner}  worst rise Y_T {show(summary['delay_t'], 1e12)} ps,"
            f" Y_F {show(summary['delay_f'], 1e12)} ps,"
            f" mismatch {show(mismatch_pct(summary), digits=2)} %,"
            f" worst reset {show(summary['reset'], 1e12)} ps,"
            f" worst low {show(summary['low_pct'])} %, worst high {show(summary['high_pct'])} %,"
            f" held DYN {show(summary['dyn_pct'])} %, hold droop {show(summary['droop_pct'])} %")


def variant_name(diffusion, equalise):
    parts = (["diffusion"] if diffusion else []) + (["equalise"] if equalise else [])
    return "_".join(parts)


def run_cell(corners, cell_text, sizes, diffusion, equalise):
    """Run the schematic, one process per corner."""
    wn, wpre, keeper_l = sizes
    print(f"cell sizes: Wn {to_um(wn)} um, footer {to_um(2 * wn)} um,"
          f" Wpre {to_um(wpre)} um, keeper L {to_um(keeper_l)} um", flush=True)
    variant = variant_name(diffusion, equalise)
    if variant:
        print(f"variant: {variant}", flush=True)
    text = variant_text(cell_text, sizes, diffusion, equalise)
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {}
        for corner in corners:
            folder = BUILD / variant / corner if variant else BUILD / corner
            print(f"{corner}: ngspice in {folder.relative_to(ROOT)}", flush=True)
            jobs[corner] = pool.submit(run_point, corner, folder, text)
        for corner in corners:
            lines, corner_failed, summary, seconds = jobs[corner].result()
            print(f"{corner}: ngspice finished in {seconds:.1f} s", flush=True)
            for line in lines:
                print(line)
            print(summary_line(corner, summary), flush=True)
            failed |= corner_failed
    return failed


def run_sweep(corners, cell_text, diffusion, equalise, workers):
    """Run every sweep point at every corner and print one table row a point."""
    points = list(itertools.product(SWEEP_WN, SWEEP_WPRE, SWEEP_KEEPER_L))
    variant = variant_name(diffusion, equalise)
    base = BUILD / ("sweep_" + variant if variant else "sweep")
    print(f"sweep: {len(points)} points x {len(corners)} corners, {workers} workers,"
          f" run folders in {base.relative_to(ROOT)}", flush=True)
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for point in points:
            text = variant_text(cell_text, point, diffusion, equalise)
            label = "wn{}_wpre{}_lk{}".format(*point)
            for corner in corners:
                jobs[point, corner] = pool.submit(run_point, corner, base / label / corner, text)

        header = ["Wn", "Wpre", "keeper L", "result"]
        for corner in corners:
            header += [f"{corner} Y_T ps", f"{corner} Y_F ps", f"{corner} mismatch %"]
        header += [f"{corners[-1]} reset ps", "droop %"]
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for point in points:
            results = {corner: jobs[point, corner].result() for corner in corners}
            point_failed = any(result[1] for result in results.values())
            failed |= point_failed
            row = [to_um(point[0]), to_um(point[1]), to_um(point[2]),
                   "FAIL" if point_failed else "PASS"]
            droops = []
            for corner in corners:
                summary = results[corner][2]
                row += [show(summary["delay_t"], 1e12), show(summary["delay_f"], 1e12),
                        show(mismatch_pct(summary), digits=2)]
                droops.append(summary["droop_pct"])
            row.append(show(results[corners[-1]][2]["reset"], 1e12))
            row.append("missing" if None in droops else show(max(droops)))
            print("| " + " | ".join(row) + " |", flush=True)
        for point in points:
            for corner in corners:
                for line in jobs[point, corner].result()[0]:
                    if "FAIL" in line:
                        print("  {}/{}/{} ".format(*map(to_um, point)) + line)
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="run only this corner (repeatable)")
    parser.add_argument("--sweep", action="store_true",
                        help="run the sizing sweep instead of the schematic's own sizes")
    parser.add_argument("--diffusion", action="store_true",
                        help="add an unshared source and drain diffusion estimate to every device")
    parser.add_argument("--equalise", action="store_true",
                        help="add an off nfet on DYN_T that mirrors XMNA_F (experiment only)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    corners = [corner for corner in CORNERS if corner in (arguments.corner or CORNERS)]

    if "PDK_ROOT" not in os.environ:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("ngspice is not on PATH", file=sys.stderr)
        return 2

    # check the schematic's sizes
    cell_text = CELL.read_text()
    try:
        sizes = sizes_of(read_devices(cell_text))
    except ValueError as problem:
        print(f"{CELL.relative_to(ROOT)}: {problem}", file=sys.stderr)
        return 1

    if arguments.sweep:
        failed = run_sweep(corners, cell_text, arguments.diffusion, arguments.equalise,
                           max(1, arguments.workers))
    else:
        failed = run_cell(corners, cell_text, sizes, arguments.diffusion, arguments.equalise)
    print("FAIL" if failed else "PASS", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
