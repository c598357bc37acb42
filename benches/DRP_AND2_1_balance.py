#!/usr/bin/env python3
"""DRP_AND2_1 balance and keeper benches."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

from knurlcell import spice

CELL = "DRP_AND2_1"
PORTS = ["a_t", "a_f", "b_t", "b_f", "clk", "vgnd", "vnb", "vpb", "vpwr", "y_t", "y_f"]
FOOTERS = ["foot_t", "foot_f", "foot_s"]
INNER = ["dyn_t", "dyn_f", "nt", "nf", "ns"] + FOOTERS
PROBED = ["y_t", "y_f"] + INNER
MARKER = "bench complete"

# clock and inputs, in ns
PERIOD = 4.0
EDGE = 0.05
INPUT_AT = 0.5
SPACER_AT = 3.0
LOAD_FF = 5.0
AC_HZ = 1e6

# vectors (A, B); the sequence visits every ordered pair once after a warm-up cycle
VECTORS = [(0, 0), (0, 1), (1, 0), (1, 1)]
SEQUENCE = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]
NOISE_VECTOR = 0
NOISE_CYCLES = 6
CLOCK_CYCLES = 2

# keeper hold: one resolved pair, the other in the spacer
PARTIAL_SETS = [("a", 1), ("a", 0), ("b", 1), ("b", 0)]
PARTIAL_AT = 0.25
HOLD = 1000.0

OUTPUT_LOW_PCT = 10.0
OUTPUT_HIGH_PCT = 90.0

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class BenchError(Exception):
    pass


# netlist handling

def logical_lines(text):
    """Join SPICE continuation lines and drop comments."""
    return [line.strip() for _, line in spice.logical_lines(text)]


def expose(netlist, nets, cell=CELL):
    """Return the netlist with the cell's inner nets added to its port list."""
    lines = logical_lines(netlist)
    header = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            header = index
            break
    if header is None:
        raise BenchError(f"no .subckt {cell} in the netlist")
    ports = [field for field in lines[header].split()[2:] if "=" not in field]

    # collect the body's net names up to .ends
    body = set()
    for line in lines[header + 1:]:
        fields = line.lower().split()
        if fields[0].startswith(".ends"):
            break
        body.update(field for field in fields[1:] if "=" not in field)
    else:
        raise BenchError(f"no .ends after .subckt {cell}")

    missing = [net for net in nets if net.lower() not in body]
    if missing:
        raise BenchError(f"{cell} has no net {' '.join(missing)}")
    added = [net.lower() for net in nets if net.lower() not in {port.lower() for port in ports}]
    lines[header] = " ".join(lines[header].split()[:2] + ports + added)
    return "\n".join(lines) + "\n"


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def wiring_ff(netlist, net, cell=CELL):
    """Sum of the capacitors on a net inside the cell, in fF."""
    total = 0.0
    inside = False
    for line in logical_lines(netlist):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell.lower()
        elif fields[0].startswith(".ends"):
            inside = False
        elif inside and fields[0].startswith("c") and len(fields) >= 4:
            nodes = fields[1:3]
            if net.lower() in nodes and nodes[0] != nodes[1]:
                total += spice_number(fields[3])
    return total * 1e15


def pwl(points):
    return "PWL(" + " ".join(f"{time:.4f}n {value:g}" for time, value in points) + ")"


class Waves:
    """Clock and input rails as PWL points."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.clock = [(0.0, 0.0)]
        self.rails = {name: [(0.0, 0.0)] for name in PORTS[:4]}

    def pulse(self, points, start, stop):
        points += [(start, 0.0), (start + EDGE, self.vdd), (stop, self.vdd), (stop + EDGE, 0.0)]

    def vector(self, start, vector):
        a, b = vector
        self.pulse(self.rails["a_t" if a else "a_f"], start + INPUT_AT, start + SPACER_AT)
        self.pulse(self.rails["b_t" if b else "b_f"], start + INPUT_AT, start + SPACER_AT)

    def cycle(self, start, high=PERIOD / 2):
        self.pulse(self.clock, start + PERIOD / 2, start + PERIOD / 2 + high)

    def sources(self):
        lines = [f"VCLK clk 0 {pwl(self.clock)}"]
        lines += [f"V{name.upper()} {name} 0 {pwl(points)}" for name, points in self.rails.items()]
        return lines


def supplies(vdd):
    return [f"VPWR vpwr 0 {vdd:g}", f"VPB vpb 0 {vdd:g}", "VGND vgnd 0 0", "VNB vnb 0 0"]


def deck_head(title, header, cell_file, vdd, waves, ports=PORTS):
    """Title, includes, supplies, clock and rails, the cell on ports, and the two output loads."""
    lines = [f"* {title}", f".include \"{header}\"", f".include \"{cell_file}\""]
    lines += supplies(vdd) + waves.sources()
    return lines + [f"XDUT {' '.join(ports)} {CELL}",
                    f"CLOAD_T y_t 0 {LOAD_FF:g}f", f"CLOAD_F y_f 0 {LOAD_FF:g}f"]


def label(vector):
    return "".join(str(bit) for bit in vector)


def rising_output(vector):
    return "y_t" if vector == (1, 1) else "y_f"


def switched(vector):
    """Nets that swing rail to rail in one cycle, and footer nodes that swing from below vdd."""
    rail = "t" if vector == (1, 1) else "f"
    stack = "nt" if vector[0] else "nf"
    footer = "foot_t" if vector[0] else "foot_f"
    return [f"dyn_{rail}", f"y_{rail}", stack, "ns"], [footer, "foot_s"]


# balance deck

def balance_cycles():
    """Return (vector, previous vector) for every cycle after the warm-up."""
    order = SEQUENCE + [NOISE_VECTOR] * NOISE_CYCLES
    cycles = [(VECTORS[order[k]], VECTORS[order[k - 1]]) for k in range(1, len(order))]
    last = VECTORS[order[-1]]
    cycles += [(None, last)] + [(None, None)] * (CLOCK_CYCLES - 1)
    return cycles


def balance_stimulus(vdd):
    """Return the clock and rails of the balance run, and (vector, previous vector) of every cycle."""
    waves = Waves(vdd)
    cycles = [(VECTORS[SEQUENCE[0]], None)] + balance_cycles()
    for k, (vector, previous) in enumerate(cycles):
        if vector is not None:
            waves.vector(k * PERIOD, vector)
        waves.cycle(k * PERIOD)
    return waves, cycles


def balance_deck(title, header, cell_file, vdd):
    waves, cycles = balance_stimulus(vdd)
    stop = len(cycles) * PERIOD + PERIOD / 2

    lines = deck_head(title, header, cell_file, vdd, waves, PORTS + INNER)
    lines += [f"IPROBE_{net.upper()} 0 {net} dc 0 ac 0" for net in PROBED]
    lines += [".options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17", ".control"]

    # net capacitance at the precharge operating point, loads removed
    lines += ["alter cload_t 0", "alter cload_f 0"]
    for net in PROBED:
        lines += [f"alter @iprobe_{net}[acmag]=1",
                  f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let re_{net} = real(v({net}))",
                  f"let im_{net} = imag(v({net}))",
                  f"echo \"cap {net} real $&re_{net}\"",
                  f"echo \"cap {net} imag $&im_{net}\"",
                  f"alter @iprobe_{net}[acmag]=0"]
    lines += [f"alter cload_t {LOAD_FF:g}f", f"alter cload_f {LOAD_FF:g}f",
              f"tran 5p {stop:.3f}n 0 20p"]

    # energy, outputs, footers and delay of each cycle
    half = vdd / 2
    for k, (vector, previous) in enumerate(cycles):
        if k == 0:
            continue
        start = k * PERIOD
        rise = start + PERIOD / 2
        end = start + PERIOD
        lines += [f"meas tran q{k} integ i(vpwr) from={start:.3f}n to={end:.3f}n",
                  f"meas tran p{k} integ i(vpwr) from={start:.3f}n to={rise:.3f}n",
                  f"meas tran yt{k} max v(y_t) from={rise:.3f}n to={end:.3f}n",
                  f"meas tran yf{k} max v(y_f) from={rise:.3f}n to={end:.3f}n",
                  f"echo \"cycle {k} charge $&q{k}\"",
                  f"echo \"cycle {k} precharge $&p{k}\"",
                  f"echo \"cycle {k} y_t $&yt{k}\"",
                  f"echo \"cycle {k} y_f $&yf{k}\""]
        for footer in FOOTERS:
            lines += [f"meas tran {footer}{k} find v({footer}) at={rise:.3f}n",
                      f"echo \"cycle {k} {footer} $&{footer}{k}\""]
        if vector is not None:
            output = rising_output(vector)
            delayed = rise - 0.1
            lines += [f"meas tran d{k} trig v(clk) val={half:g} rise=1 td={delayed:.3f}n "
                      f"targ v({output}) val={half:g} rise=1 td={delayed:.3f}n",
                      f"echo \"cycle {k} delay $&d{k}\""]
    lines += [f"echo \"{MARKER}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# keeper deck

def keeper_windows():
    """Return (set, warm-up start, hold start, hold end) in ns for every partial set."""
    windows = []
    start = 0.0
    for pair, value in PARTIAL_SETS:
        hold = start + PERIOD + PERIOD / 2
        windows.append(((pair, value), start, hold, hold + HOLD))
        start = hold + HOLD
    return windows


def set_name(partial):
    pair, value = partial
    return f"{pair}{value}"


def keeper_deck(title, header, netlist_file, vdd):
    waves = Waves(vdd)
    windows = keeper_windows()
    for (pair, value), start, hold, end in windows:
        # warm up with both pairs at the set's value, so the stack holds what a real cycle leaves
        waves.vector(start, (value, value))
        waves.cycle(start)
        waves.pulse(waves.clock, hold, end)
        waves.pulse(waves.rails[f"{pair}_{'t' if value else 'f'}"], hold + PARTIAL_AT, end)
    stop = windows[-1][3] + PERIOD / 2

    lines = deck_head(title, header, netlist_file, vdd, waves)
    lines += [".options reltol=1e-4 abstol=1e-13 vntol=1e-7",
              ".control", f"tran 10p {stop:.3f}n 0 200p"]
    for partial, start, hold, end in windows:
        name = set_name(partial)
        window = f"from={hold:.3f}n to={end:.3f}n"
        lines += [f"meas tran {name}_dt min v(xdut.dyn_t) {window}",
                  f"meas tran {name}_df min v(xdut.dyn_f) {window}",
                  f"meas tran {name}_yt max v(y_t) {window}",
                  f"meas tran {name}_yf max v(y_f) {window}"]
        for key, suffix in (("dyn_t", "dt"), ("dyn_f", "df"), ("y_t", "yt"), ("y_f", "yf")):
            lines.append(f"echo \"hold {name} {key} $&{name}_{suffix}\"")
    lines += [f"echo \"{MARKER}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice output

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not finite")
    return value


def read_log(log, return_code=0):
    """Return {(tag, item, key): value} from the deck's echo lines."""
    if return_code:
        raise BenchError(f"ngspice returned {return_code}")
    values = {}
    complete = False
    for raw in log.splitlines():
        line = raw.strip()
        fields = line.split()
        if not fields:
            continue
        lowered = line.lower()
        if lowered.startswith("error") or lowered.endswith("failed!") or "aborted" in lowered \
                or "timestep too small" in lowered:
            raise BenchError(f"ngspice: {line}")
        if line == MARKER:
            complete = True
        elif fields[0] in ("cap", "cycle", "hold"):
            if len(fields) != 4:
                raise BenchError(f"garbled line {line!r}")
            key = (fields[0], fields[1], fields[2])
            if key in values:
                raise BenchError(f"{' '.join(key)} printed twice")
            values[key] = number(fields[3], line)
    if not complete:
        raise BenchError("ngspice stopped before the end of the bench")
    return values


def lookup(values, *key):
    try:
        return values[key]
    except KeyError:
        raise BenchError(f"no {' '.join(key)} in the ngspice output") from None


# figures

def mismatch_pct(first, second):
    mean = (first + second) / 2
    if not mean > 0:
        raise BenchError(f"mismatch of {first:g} and {second:g} has no positive mean")
    return 100 * abs(first - second) / mean


def net_capacitance(real, imaginary, frequency=AC_HZ):
    """Capacitance of a net driven by a 1 A AC source, from its voltage."""
    magnitude = real * real + imaginary * imaginary
    if not magnitude > 0:
        raise BenchError("zero AC voltage")
    return -imaginary / magnitude / (2 * math.pi * frequency)


def capacitances_ff(values):
    result = {}
    for net in PROBED:
        farad = net_capacitance(lookup(values, "cap", net, "real"), lookup(values, "cap", net, "imag"))
        if not farad > 0:
            raise BenchError(f"{net} capacitance {farad:g} F is not positive")
        result[net] = farad * 1e15
    return result


def spread_pct(energies):
    mean = statistics.fmean(energies)
    if not mean > 0:
        raise BenchError(f"mean energy {mean:g} fJ is not positive")
    return 100 * (max(energies) - min(energies)) / mean


def energy_figures(energies):
    mean = statistics.fmean(energies)
    return {"energy_min_fj": min(energies), "energy_max_fj": max(energies),
            "energy_mean_fj": mean, "energy_ned_pct": spread_pct(energies),
            "energy_nsd_pct": 100 * statistics.pstdev(energies) / mean}


def cv2_energy_fj(capacitance, vector, vdd, footer_volts, load_ff=LOAD_FF):
    """Supply energy of one vector's nets charged from the rail, in fJ."""
    full, footers = switched(vector)
    swing = sum(capacitance[net] for net in full) + load_ff
    return swing * vdd * vdd + sum(capacitance[net] * vdd * footer_volts[net] for net in footers)


def check_outputs(cycle, vector, high_t, high_f, vdd):
    """Return the problems of one evaluate phase."""
    problems = []
    rising = rising_output(vector) if vector is not None else None
    for output, level in (("y_t", high_t), ("y_f", high_f)):
        percent = 100 * level / vdd
        if output == rising and not percent > OUTPUT_HIGH_PCT:
            problems.append(f"cycle {cycle}: {output.upper()} reached only {percent:.1f} % of vdd")
        if output != rising and percent > OUTPUT_LOW_PCT:
            problems.append(f"cycle {cycle}: {output.upper()} rose to {percent:.1f} % of vdd")
    return problems


def balance_figures(values, vdd):
    """Return the figures and the per-cycle report lines."""
    capacitance = capacitances_ff(values)
    figures = {f"{net}_ff": capacitance[net] for net in PROBED}
    figures["cap_mismatch_pct"] = mismatch_pct(capacitance["y_t"], capacitance["y_f"])
    figures["dyn_mismatch_pct"] = mismatch_pct(capacitance["dyn_t"], capacitance["dyn_f"])

    cycles = balance_cycles()
    energy = {}
    precharge = {}
    footer_volts = {net: [] for net in FOOTERS}
    delays = {"y_t": [], "y_f": []}
    problems = []
    report = []
    for k, (vector, previous) in enumerate(cycles, start=1):
        charge = lookup(values, "cycle", str(k), "charge")
        energy[k] = -charge * vdd * 1e15
        precharge[k] = -lookup(values, "cycle", str(k), "precharge") * vdd * 1e15
        high_t = lookup(values, "cycle", str(k), "y_t")
        high_f = lookup(values, "cycle", str(k), "y_f")
        volts = {net: lookup(values, "cycle", str(k), net) for net in FOOTERS}
        problems += check_outputs(k, vector, high_t, high_f, vdd)
        if vector is None:
            continue
        if k < len(SEQUENCE):
            for net in switched(vector)[1]:
                footer_volts[net].append(volts[net])
        delay = lookup(values, "cycle", str(k), "delay")
        if not 0 < delay < PERIOD / 2 * 1e-9:
            problems.append(f"cycle {k}: delay {delay:g} s outside the evaluate phase")
        output = rising_output(vector)
        delays[output].append(delay * 1e12)
        report.append(f"cycle {k:2d}  AB {label(previous)} to {label(vector)}  {energy[k]:8.3f} fJ  "
                      f"precharge {precharge[k]:7.3f}  evaluate {energy[k] - precharge[k]:7.3f}  "
                      f"{output.upper()} {delay * 1e12:6.1f} ps")
    if problems:
        raise BenchError("; ".join(problems))

    # ordered pairs, noise and the clock-only cycle
    pairs = list(range(1, len(SEQUENCE)))
    noise = list(range(len(SEQUENCE), len(SEQUENCE) + NOISE_CYCLES))
    figures.update(energy_figures([energy[k] for k in pairs]))
    figures["energy_noise_pct"] = spread_pct([energy[k] for k in noise])
    figures["energy_precharge_fj"] = statistics.fmean(precharge[k] for k in pairs)
    figures["energy_evaluate_fj"] = figures["energy_mean_fj"] - figures["energy_precharge_fj"]
    figures["energy_clock_fj"] = energy[len(cycles)]

    # worst delay of each rail
    worst_t = max(delays["y_t"])
    worst_f = max(delays["y_f"])
    figures["delay_t_ps"] = worst_t
    figures["delay_f_ps"] = worst_f
    figures["delay_mismatch_pct"] = mismatch_pct(worst_t, worst_f)

    # hand check from the measured net capacitances
    footers = {net: statistics.fmean(footer_volts[net]) for net in FOOTERS}
    figures.update({f"{net}_v": footers[net] for net in FOOTERS})
    hand = {vector: cv2_energy_fj(capacitance, vector, vdd, footers) for vector in VECTORS}
    figures["energy_cv2_fj"] = statistics.fmean(hand.values())
    report += [f"C x vdd^2  AB {label(vector)}  {energy:8.3f} fJ" for vector, energy in hand.items()]
    return figures, report


def keeper_figures(values, vdd):
    """Return the figures and the lines that name a set whose output rose."""
    figures = {}
    lines = []
    worst = 0.0
    for partial in PARTIAL_SETS:
        name = set_name(partial)
        lowest = min(lookup(values, "hold", name, "dyn_t"), lookup(values, "hold", name, "dyn_f"))
        droop = 100 * (vdd - lowest) / vdd
        figures[f"droop_{name}_pct"] = droop
        worst = max(worst, droop)
        for output in ("y_t", "y_f"):
            percent = 100 * lookup(values, "hold", name, output) / vdd
            if percent > OUTPUT_LOW_PCT:
                pair, value = partial
                lines.append(f"set {pair.upper()} {value} with the other pair in the spacer: "
                             f"{output.upper()} rose to {percent:.1f} % of vdd")
    figures["droop_pct"] = 100.0 if lines else worst
    return figures, lines


# run

def environment():
    settings = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        settings[key] = os.environ[key]
    settings["vdd"] = number(settings["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return settings


def simulate(folder, deck_name):
    process = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    return process.returncode, log


def run(bench):
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = settings["vdd"]
    corner = settings["SIGNOFF_CORNER"]
    netlist = Path(settings["SIGNOFF_NETLIST"])
    title = f"{CELL} {bench} bench, {corner}"
    (folder / ".spiceinit").write_text(SPICEINIT)

    # write the deck
    if bench == "balance":
        (folder / "cell.spice").write_text(expose(netlist.read_text(), INNER))
        deck = balance_deck(title, settings["SIGNOFF_HEADER"], "cell.spice", vdd)
    else:
        deck = keeper_deck(title, settings["SIGNOFF_HEADER"], str(netlist), vdd)
    deck_name = f"and2_{bench}.sp"
    (folder / deck_name).write_text(deck)
    print(f"and2_{bench} {corner}: ngspice in {folder}", flush=True)

    # simulate and read the figures
    return_code, log = simulate(folder, deck_name)
    values = read_log(log, return_code)
    if bench == "balance":
        figures, lines = balance_figures(values, vdd)
        text = netlist.read_text()
        figures.update({f"{net}_wiring_ff": wiring_ff(text, net) for net in PROBED})
    else:
        figures, lines = keeper_figures(values, vdd)
    for line in lines:
        print(line, flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["balance", "keeper"])
    options = parser.parse_args(arguments)
    try:
        run(options.bench)
    except (BenchError, OSError) as error:
        print(f"and2_{options.bench} FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
