import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import logic  # noqa: E402
from waves import (WaveError, code_segments, column, crossings, cycle_pp, frequency, mean_over,  # noqa: E402
                   print_figure, read_table)

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# ngspice runs at once; MODEL_PARALLEL sets fewer on a shared machine
PARALLEL = int(os.environ.get("MODEL_PARALLEL", "3"))
# the model's bench, compiled once a run
COMPILED = set()

# CORE RUN
CORE_STOP = 100e-9
CORE_WINDOW = 20e-9
EN_EDGE = 2e-9
VB_FIT = (50e-9, 100e-9)

# BLOCK RUNS
BLOCK_START = 40e-9
BLOCK_STOP = 44e-9
VARACTOR_VTUNES = tuple(round(0.3 + 0.05 * k, 2) for k in range(25))
BANK_CODES = (0, 1, 2, 4)

# SUPPLY RUNS
# Static and ripple runs at the ripple code, EN high from the operating point.
SUPPLY_RANGE = (1.62, 1.98)
STATIC_STEP_V = 0.03
# VB still returns to its running level after the tank starts: the pushing from a window at 120 to 150 ns
# reads about 1 % under its settled value at ss_cold, against 2 % at 70 to 100 ns.
STATIC_STOP = 150e-9
STATIC_WINDOW = 30e-9
RIPPLE_V = 0.01
RIPPLE_HZ = 20e6
RIPPLE_START = 30e-9
RIPPLE_SETTLE = 20e-9
# Six periods put the sidebands six bins off the carrier, clear of the window's main lobes.
RIPPLE_PERIODS = 6
RECORD_HZ = (5e6, 50e6)
SPECTRUM_LOBE = 2
TARGET_HZ = 2.4e9
RIPPLE_VTUNE = 0.9

# EDGE RUNS
EDGE_VTUNES = (0.3, 1.5)
TZERO = 60e-9
TCODE = 40e-9
HOLD_WINDOW = 15e-9
SEQUENCE = tuple(range(8))

# MODEL RUNS
MODEL_STEP_PS = 10
SPECTRUM_SAMPLE_PS = 20
SPECTRUM_RECORD_NS = 2000
SPECTRUM_SPAN_HZ = 100e6
TUNING_STEP = 0.05
CASES = ROOT / "tests" / "cases"

NAMES = ("l_h", "c0_f", "vdd_ref_v", "cbit0_f", "cbit1_f", "cbit2_f", "cs_f_per_v", "cr_f_per_v",
         "slow_corner_hz", "amplitude_v", "common_v", "am_static_per_v", "am_ripple_per_v")


# MEASUREMENT

def whole_cycles(t, v, t_start, t_stop):
    """The first and last rising crossings of v's mean level inside the window: a whole number of cycles."""
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 20:
        raise WaveError(f"fewer than 20 points between {t_start:g} and {t_stop:g} s")
    edges = crossings(t, v, float(np.mean(v[inside])), "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < 3:
        raise WaveError(f"{len(edges)} rising crossings between {t_start:g} and {t_stop:g} s: "
                        f"no whole cycles (is it driven?)")
    return float(edges[0]), float(edges[-1])


def rms_over(t, x, t_start, t_stop):
    return math.sqrt(mean_over(t, np.asarray(x, dtype=float) ** 2, t_start, t_stop))


def c_avg(t, vd, i, t_start=None, t_stop=None):
    """Eq. 6, C = rms(i) / rms(dv/dt), over the whole cycles of vd inside the window; vd is the differential
    voltage across the block and i the current into one side."""
    t, vd, i = (np.asarray(x, dtype=float) for x in (t, vd, i))
    if len(t) < 20 or t.shape != vd.shape or t.shape != i.shape:
        raise WaveError(f"a record of {len(t)} points, or vectors of unequal length")
    a, b = whole_cycles(t, vd, t[0] if t_start is None else t_start, t[-1] if t_stop is None else t_stop)
    slope = rms_over(t, np.gradient(vd, t), a, b)
    if not slope > 0:
        raise WaveError("the drive does not move: no dv/dt")
    return rms_over(t, i, a, b) / slope


def tank_capacitance(f_hz, l_h):
    """The differential capacitance that resonates with l_h at f_hz."""
    if not f_hz > 0 or not l_h > 0:
        raise WaveError(f"no capacitance from {f_hz} Hz and {l_h} H")
    return 1.0 / (l_h * (2 * math.pi * f_hz) ** 2)


def capacitance_per_volt(k_hz, f_hz, l_h):
    """The tank capacitance's change per volt that moves f_hz by k_hz per volt: dC = -2 C df / f."""
    return -2 * tank_capacitance(f_hz, l_h) / f_hz * k_hz


def amplitude(t, v, t_start, t_stop):
    """Half the mean peak-to-peak of v's cycles inside the window."""
    return cycle_pp(t, v, t_start, t_stop) / 2


def instantaneous_frequency(t, v):
    """(times, Hz): one cycle's frequency between each two rising zero crossings of v, at their midpoint."""
    edges = crossings(t, v, 0.0, "rise")
    if len(edges) < 3:
        raise WaveError(f"{len(edges)} rising zero crossings: no frequency to follow")
    return (edges[1:] + edges[:-1]) / 2, 1.0 / np.diff(edges)


def sine_phasor(t, x, f_hz, t_start, t_stop):
    """Phasor X of x's component at f_hz (x = Re{X exp(j 2 pi f t)} + a slow quadratic drift), fitted by
    least squares over the whole periods of f_hz from t_start."""
    periods = math.floor((t_stop - t_start) * f_hz + 1e-9)
    if periods < 1:
        raise WaveError(f"window {t_start:g} to {t_stop:g} s holds no whole period of {f_hz:g} Hz")
    t_stop = t_start + periods / f_hz
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 20:
        raise WaveError(f"{np.count_nonzero(inside)} samples between {t_start:g} and {t_stop:g} s: too few to fit")
    ts, xs = t[inside], x[inside]
    w = 2 * math.pi * f_hz
    u = (ts - (t_start + t_stop) / 2) / (t_stop - t_start)
    basis = np.column_stack([np.ones_like(ts), u, u ** 2, np.cos(w * ts), np.sin(w * ts)])
    solution = np.linalg.lstsq(basis, xs, rcond=None)[0]
    return complex(solution[3], -solution[4])


def fm_response(t, vd, vdd, f_mod, t_start, t_stop):
    """(deviation phasor in Hz, supply phasor in V, mean Hz) of the tank's frequency at f_mod."""
    t_mid, f = instantaneous_frequency(t, vd)
    deviation = sine_phasor(t_mid, f, f_mod, t_start, t_stop)
    supply = sine_phasor(t, vdd, f_mod, t_start, t_stop)
    if abs(supply) == 0:
        raise WaveError(f"no supply component at {f_mod:g} Hz")
    inside = (t_mid >= t_start) & (t_mid <= t_stop)
    return deviation, supply, float(np.mean(f[inside]))


def blackman_harris(n):
    k = np.arange(n) / (n - 1)
    return (0.35875 - 0.48829 * np.cos(2 * np.pi * k) + 0.14128 * np.cos(4 * np.pi * k)
            - 0.01168 * np.cos(6 * np.pi * k))


def spectrum(t, v):
    """(Hz, power) of v sampled at a fixed step, through a Blackman-Harris window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) < 64:
        raise WaveError(f"{len(t)} samples: too short for a spectrum")
    step = np.diff(t)
    if np.ptp(step) > 1e-3 * np.mean(step):
        raise WaveError("the samples are not at a fixed step")
    power = np.abs(np.fft.rfft((v - np.mean(v)) * blackman_harris(len(v)))) ** 2
    return np.fft.rfftfreq(len(v), float(np.mean(step))), power


def sidebands_dbc(t, v, f_mod, lobe=4):
    """(carrier Hz, lower dBc, upper dBc, Hz, power): the sidebands at f_mod either side of the strongest
    tone, each as the power within `lobe` bins of its place against the carrier's."""
    hz, power = spectrum(t, v)
    bin_hz = hz[1] - hz[0]
    offset = int(round(f_mod / bin_hz))
    if offset <= 2 * lobe:
        raise WaveError(f"a record of {1 / bin_hz:g} s resolves {bin_hz:g} Hz: too coarse for sidebands "
                        f"at {f_mod:g} Hz")
    carrier = int(np.argmax(power))
    if carrier - offset - lobe < 1 or carrier + offset + lobe >= len(power):
        raise WaveError("the sidebands fall outside the spectrum")

    def lobe_power(k):
        return float(np.sum(power[k - lobe:k + lobe + 1]))

    total = lobe_power(carrier)
    lower = 10 * math.log10(lobe_power(carrier - offset) / total)
    upper = 10 * math.log10(lobe_power(carrier + offset) / total)
    peak = carrier + np.argmax(power[carrier - 1:carrier + 2]) - 1
    weights = power[peak - 1:peak + 2]
    carrier_hz = float(np.sum(hz[peak - 1:peak + 2] * weights) / np.sum(weights))
    return carrier_hz, lower, upper, hz, power / power[carrier]


def uniform(t, v, step, t_start, t_stop):
    """v between t_start and t_stop, linearly interpolated onto a fixed step: a record for a spectrum."""
    t = np.asarray(t, dtype=float)
    if t[0] > t_start or t[-1] < t_stop * (1 - 1e-9):
        raise WaveError(f"window {t_start:g} to {t_stop:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    grid = t_start + step * np.arange(int(round((t_stop - t_start) / step)))
    return grid, np.interp(grid, t, np.asarray(v, dtype=float))


def cycle_amplitudes(t, v):
    """(times, V): each cycle's amplitude, sqrt(2) times its rms between two rising zero crossings, at
    the cycle's midpoint."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    edges = crossings(t, v, 0.0, "rise")
    if len(edges) < 3:
        raise WaveError(f"{len(edges)} rising zero crossings: no cycles to measure")
    energy = np.concatenate(([0.0], np.cumsum((v[1:] ** 2 + v[:-1] ** 2) / 2 * np.diff(t))))
    rms = np.sqrt(np.diff(np.interp(edges, t, energy)) / np.diff(edges))
    return (edges[1:] + edges[:-1]) / 2, math.sqrt(2) * rms


def am_response(t, vd, vdd, f_mod, t_start, t_stop):
    """(relative amplitude phasor, supply phasor in V, mean amplitude in V) of the tank at f_mod."""
    t_mid, amplitudes = cycle_amplitudes(t, vd)
    inside = (t_mid >= t_start) & (t_mid <= t_stop)
    if np.count_nonzero(inside) < 20:
        raise WaveError(f"{np.count_nonzero(inside)} cycles between {t_start:g} and {t_stop:g} s: too few")
    mean = float(np.mean(amplitudes[inside]))
    if not mean > 0:
        raise WaveError("the tank does not swing")
    modulation = sine_phasor(t_mid, amplitudes / mean, f_mod, t_start, t_stop)
    supply = sine_phasor(t, vdd, f_mod, t_start, t_stop)
    if abs(supply) == 0:
        raise WaveError(f"no supply component at {f_mod:g} Hz")
    return modulation, supply, mean


def ripple_spur_dbc(t, vd, f_mod, t_start, t_stop, step):
    """(worse sideband dBc, carrier Hz, Hz, relative power) of vd's spectrum over the window, resampled at step."""
    grid, v = uniform(t, vd, step, t_start, t_stop)
    carrier, lower, upper, hz, relative = sidebands_dbc(grid, v, f_mod, SPECTRUM_LOBE)
    return max(lower, upper), carrier, hz, relative


def signed_overlap_pct(upper, lower):
    """Overlap of two bands (lo, hi) in Hz as % of the smaller span; `upper` is the band of the lower
    code. Negative where they don't overlap, or where the higher code sits higher in frequency."""
    span = min(upper[1] - upper[0], lower[1] - lower[0])
    if not span > 0:
        raise WaveError(f"a band with no span: {upper}, {lower}")
    shared = min(upper[1], lower[1]) - max(upper[0], lower[0])
    if lower[0] + lower[1] > upper[0] + upper[1]:
        shared = -abs(shared)
    return 100.0 * shared / span


def overlap_pct(bands):
    """Least overlap of adjacent codes in {code: (lo, hi)}, codes 0 to 7."""
    if sorted(bands) != list(range(8)):
        raise WaveError(f"a band table of codes {sorted(bands)}, not 0 to 7")
    return min(signed_overlap_pct(bands[c], bands[c + 1]) for c in range(7))


def edge_err_pct(model, transistors):
    """(worst |f_model / f_transistor - 1| in %, its point) over the points that both hold."""
    if not transistors or set(model) != set(transistors):
        raise WaveError(f"the model's points {sorted(model)} differ from the transistors' {sorted(transistors)}")
    errors = {key: 100.0 * abs(model[key] / transistors[key] - 1) for key in transistors}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def supply_terms(cs, k20, f_mod):
    """(Cr, corner Hz) such that Cs H + Cr (1 - H) = k20 with H = 1 / (1 + j f_mod / fc), or None where the
    phase of k20 allows no such corner; Cs and Cr in F/V, k20 the complex F/V at f_mod."""
    if k20.imag == 0 or k20.real == cs:
        return None
    ratio = (k20.real - cs) / k20.imag
    if not ratio > 0:
        return None
    return k20.real + k20.imag / ratio, f_mod / ratio


def magnitude_supply_term(cs, k20, f_mod, corner_hz):
    """Cr for a given corner: |Cs H + Cr (1 - H)| = |k20| (the spur's size), the root nearest the least-squares
    fit of the complex k20; the least-squares Cr where no root exists. It fits the amplitude terms alike."""
    h = 1 / (1 + 1j * f_mod / corner_hz)
    a, b = cs * h, 1 - h
    fitted = ((k20 - a) * b.conjugate()).real / abs(b) ** 2
    p, q = 2 * (a * b.conjugate()).real / abs(b) ** 2, (abs(a) ** 2 - abs(k20) ** 2) / abs(b) ** 2
    if p * p / 4 - q < 0:
        return fitted
    root = math.sqrt(p * p / 4 - q)
    return min((-p / 2 + root, -p / 2 - root), key=lambda cr: abs(cr - fitted))


def relaxation_corner_hz(t, v, t_rest, t_start, t_stop, chunk=5e-9):
    """The corner 1 / (2 pi tau) of v's return to its level before t_rest, fitted as an exponential to its
    means over `chunk` between t_start and t_stop."""
    rest = mean_over(t, v, t[0], t_rest)
    edges = np.arange(t_start, t_stop - chunk / 2, chunk)
    if len(edges) < 3:
        raise WaveError(f"window {t_start:g} to {t_stop:g} s: too short to fit a relaxation")
    away = np.array([mean_over(t, v, x, x + chunk) for x in edges]) - rest
    if np.any(away <= 0) and np.any(away >= 0) or np.all(away == 0):
        raise WaveError("the node crosses its rest level: no relaxation to fit")
    slope = np.polyfit(edges + chunk / 2, np.log(np.abs(away)), 1)[0]
    if not slope < 0:
        raise WaveError("the node moves away from its rest level: no relaxation to fit")
    return -slope / (2 * math.pi)


def hold_frequencies(t, vd, bits, sequence, window):
    """{code: Hz} over the last `window` of each code's hold in a stepped record."""
    segments = code_segments(t, bits)
    codes = tuple(code for code, _, _ in segments)
    if codes != tuple(sequence):
        raise WaveError(f"the record steps through codes {list(codes)}, not {list(sequence)}")
    result = {}
    for code, t0, t1 in segments:
        if t1 - t0 < 2 * window:
            raise WaveError(f"code {code} holds {1e9 * (t1 - t0):.1f} ns, under twice the {1e9 * window:g} ns window")
        result[code] = frequency(t, vd, 0.0, t1 - window, t1 - 0.2e-9)
    return result


def static_hz(params, code, vtune, vdd=None):
    """The model's equation at a steady supply: the band table used to pick a code before the model runs."""
    cv_v, cv_f = params["cv"]
    c = (params["c0_f"] + sum(params[f"cbit{k}_f"] for k in range(3) if code >> k & 1)
         + float(np.interp(vtune, cv_v, cv_f)))
    if vdd is not None:
        c += params["cs_f_per_v"] * (vdd - params["vdd_ref_v"])
    return 1.0 / (2 * math.pi * math.sqrt(params["l_h"] * c))


def spice_number(text):
    """A SPICE value with its scale suffix (5n, 1.1u, 2meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise WaveError(f"not a SPICE number: {text!r}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def tank_inductance(path):
    """The tank inductor's value, from its subcircuit's one L element."""
    values = [spice_number(line.split()[3]) for line in pathlib.Path(path).read_text().splitlines()
              if line[:1].upper() == "L" and len(line.split()) >= 4]
    if len(values) != 1:
        raise WaveError(f"{path}: {len(values)} inductors, where the tank has one")
    return values[0]


# WIRING OF THE EXTRACTED CORE

def subckt_lines(path, name):
    """The element lines of one subcircuit in a netlist, continuation lines joined, lower case."""
    lines, inside = [], False
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.strip().lower()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
        elif line.startswith(".subckt"):
            inside = line.split()[1] == name
        elif line.startswith(".ends"):
            if inside:
                return lines
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise WaveError(f"{path}: no subcircuit {name}")


def devices(lines):
    """[(nets, model)] of the X elements: the nets are the fields before the model's name."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[0].startswith("x"):
            plain = [f for f in fields[1:] if "=" not in f]
            found.append((plain[:-1], plain[-1]))
    return found


def capacitors(lines):
    return [(f[1], f[2], spice_number(f[3])) for f in (line.split() for line in lines) if f[0].startswith("c")]


def tank_side(net, mims):
    sides = {a if b == net else b for a, b in mims if net in (a, b)} & {"tankp", "tankn"}
    if len(sides) != 1:
        raise WaveError(f"net {net} meets {len(sides)} tank nodes through a MIM capacitor, where it should meet one")
    return sides.pop()


def inner_loads(lines, groups):
    """{group: {(role, other): F}}: the wiring capacitance of each group's inner nets, where groups is
    {group: {net: role}}; the other end is 'tankp', 'tankn', a role of the same group, or 'gnd'."""
    loads = {group: {} for group in groups}
    for a, b, c in capacitors(lines):
        for near, far in ((a, b), (b, a)):
            for group, roles in groups.items():
                if near in roles:
                    other = far if far in ("tankp", "tankn") else roles.get(far, "gnd")
                    key = (roles[near], other)
                    loads[group][key] = loads[group].get(key, 0.0) + c
    return loads


def core_wiring(netlist):
    """The extracted core's wiring capacitance on the varactors' gates and on the bank's inner nodes:
    ({(role, other): F} for the varactor, {bit: ({(role, other): F} a unit, units)})."""
    lines = subckt_lines(netlist, "vco_core")
    found = devices(lines)
    mims = [tuple(nets[:2]) for nets, model in found if model.endswith("cap_mim_m3_1")]
    gates = {}
    for nets, model in found:
        if model.endswith("pfet_01v8") and nets[0] == nets[2] == "vtune" and nets[1] != "vtune":
            gates[nets[1]] = {"tankp": "gp", "tankn": "gn"}[tank_side(nets[1], mims)]
    if sorted(gates.values()) != ["gn", "gp"]:
        raise WaveError(f"{netlist}: varactor gates {gates}, where one gate net a side was expected")
    units = {}
    for nets, model in found:
        if model.endswith("nfet_01v8") and nets[1] in ("band0", "band1", "band2") and nets[0] != nets[2]:
            units.setdefault(int(nets[1][-1]), []).append(nets[0::2])
    if sorted(units) != [0, 1, 2]:
        raise WaveError(f"{netlist}: bank switches on bits {sorted(units)}, not 0 to 2")
    groups = {"varactor": gates}
    for bit, pairs in units.items():
        groups[bit] = {net: {"tankp": "sp", "tankn": "sn"}[tank_side(net, mims)] for pair in pairs for net in pair}
    loads = inner_loads(lines, groups)
    bank = {bit: ({key: c / len(units[bit]) for key, c in loads[bit].items()}, len(units[bit])) for bit in range(3)}
    return loads["varactor"], bank


def bank_units(path):
    """{bit: [unit instance names]} of the schematic bank."""
    units = {}
    for line in subckt_lines(path, "cap_bank"):
        fields = line.split()
        if fields[-1] == "bank_unit":
            units.setdefault(int(fields[3][-1]), []).append(fields[0])
    return units


def load_lines(prefix, node, tanks, loads):
    """Capacitors that put a block's wiring loads on its instance's inner nodes."""
    lines = []
    for (role, other), c in sorted(loads.items()):
        a = f"{prefix}.{node[role]}"
        b = {"gnd": "0", "tankp": tanks[0], "tankn": tanks[1]}.get(other)
        b = f"{prefix}.{node[other]}" if b is None else b
        if role == other or (other in node and role > other):
            continue
        lines.append(f"C{prefix.replace('.', '_')}_{role}_{other} {a} {b} {c:.5e}")
    return lines


def read_points(path):
    """{(code, vtune): Hz} from a table of the model's bench (header 'point code vtune hz')."""
    table = read_table(path)
    codes, vtunes, hz = column(table, "code"), column(table, "vtune"), column(table, "hz")
    return {(int(round(c)), round(float(v), 4)): float(f) for c, v, f in zip(codes, vtunes, hz)}


# RUNS

def fill(template, values):
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise WaveError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


class Runner:
    """Runs ngspice decks in the run folder, PARALLEL at a time, and keeps their CPU time."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
        self.cpu_s = 0.0
        self.running = {}
        self.failed = set()
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    def write(self, name, template, **values):
        deck = self.folder / name
        deck.write_text(fill(template, {**self.common, **values}))
        return deck

    def _reap(self):
        """Waits for one running deck to end and books its CPU time and status."""
        while True:
            for deck, (log, process) in list(self.running.items()):
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid == 0:
                    continue
                process.returncode = os.waitstatus_to_exitcode(status)
                log.close()
                del self.running[deck]
                self.cpu_s += usage.ru_utime + usage.ru_stime
                text = deck.with_suffix(".log").read_text(errors="replace")
                if process.returncode != 0 or re.search(r"^\s*(error|fatal)\b", text, re.IGNORECASE | re.MULTILINE):
                    self.failed.add(deck.name)
                return
            time.sleep(0.2)

    def start(self, decks):
        """Starts each deck as a place comes free."""
        for deck in decks:
            while len(self.running) >= PARALLEL:
                self._reap()
            log = open(deck.with_suffix(".log"), "w")
            self.running[deck] = (log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                                         stderr=subprocess.STDOUT))

    def wait(self, decks):
        """Waits until none of the decks runs, and fails if ngspice failed on any of them."""
        while any(deck in self.running for deck in decks):
            self._reap()
        failed = sorted(deck.name for deck in decks if deck.name in self.failed)
        if failed:
            raise WaveError(f"ngspice failed on {', '.join(failed)} (see the .log beside each deck)")

    def run(self, decks):
        decks = list(decks)
        self.start(decks)
        self.wait(decks)


def full_record(path, stop):
    table = read_table(path)
    t = column(table, "time")
    if t[-1] < stop * (1 - 1e-6):
        raise WaveError(f"{path.name} ends at {t[-1]:g} s, before the run's {stop:g} s")
    return table


def icarus(folder, params, mode, record, *plusargs):
    """Runs the model's bench in one mode; the record it writes is read back by the caller."""
    binary = folder / "model_tb.vvp"
    if binary not in COMPILED:
        sources = [str(ROOT / "model" / "athermaltune_model.sv"), str(BENCHES / "model_tb.sv")]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise WaveError(f"iverilog could not compile the model: {compiled.stderr.strip()[:400]}")
        COMPILED.add(binary)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+mode={mode}",
                             f"+out={record}", f"+model_step_ps={MODEL_STEP_PS}", *plusargs],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "athermaltune_model:" in result.stdout:
        raise WaveError(f"the model's {mode} run failed: {(result.stdout + result.stderr).strip()[:400]}")
    return folder / record


# STEPS

def core_deck(runner, vdd):
    return runner.write("model_core.sp", "model_core.sp", SUPPLY=vdd, STOP=f"{CORE_STOP * 1e9:g}n",
                        RECORD="model_core.txt")


def core_result(folder, vdd):
    table = full_record(folder / "model_core.txt", CORE_STOP)
    t = column(table, "time")
    tankp, tankn = column(table, "v(tankp)"), column(table, "v(tankn)")
    a, b = CORE_STOP - CORE_WINDOW, CORE_STOP
    vd = tankp - tankn
    outd = column(table, "v(op)") - column(table, "v(on)")
    return {
        "supply": vdd,
        "hz": frequency(t, vd, 0.0, a, b),
        "amplitude": amplitude(t, vd, a, b),
        "common": mean_over(t, (tankp + tankn) / 2, a, b),
        "vb": mean_over(t, column(table, "v(xcore.vb)"), a, b),
        "vb_trace": (t, column(table, "v(xcore.vb)")),
        "out_amplitude": amplitude(t, outd, a, b) / 2,
        "out_common": mean_over(t, (column(table, "v(op)") + column(table, "v(on)")) / 2, a, b),
    }


def block_decks(runner, core, wiring):
    varactor_loads, bank_loads = wiring
    drive = {"COMMON": f"{core['common']:.5f}", "HALF": f"{core['amplitude'] / 2:.5f}",
             "FREQ": f"{core['hz']:.6e}", "START": f"{BLOCK_START * 1e9:g}n", "STOP": f"{BLOCK_STOP * 1e9:g}n"}
    schematic = bank_units(ROOT / "ip" / "cap_bank.spice")
    for bit, (_, count) in bank_loads.items():
        if len(schematic.get(bit, [])) != count:
            raise WaveError(f"bit {bit}: {count} units in the extracted core, {len(schematic.get(bit, []))} in "
                            f"ip/cap_bank.spice")
    loads = []
    for code in BANK_CODES:
        for bit, names in schematic.items():
            for unit in names:
                loads += load_lines(f"xb{code}.{unit}", {"sp": "sp", "sn": "sn"}, (f"tp{code}", f"tn{code}"),
                                    bank_loads[bit][0])
    bank = runner.write("model_bank.sp", "model_bank.sp", VB=f"{core['vb']:.5f}", LOADS="\n".join(loads), **drive)
    copies, lets, vectors = [], [], []
    for k, vtune in enumerate(VARACTOR_VTUNES):
        copies += [f"Vt{k} vt{k} 0 {vtune:g}",
                   f"Vp{k} sp{k} 0 sin({drive['COMMON']} {drive['HALF']} {drive['FREQ']} 0 0 0)",
                   f"Vn{k} sn{k} 0 sin({drive['COMMON']} -{drive['HALF']} {drive['FREQ']} 0 0 0)",
                   f"Rp{k} sp{k} tp{k} 1", f"Rn{k} sn{k} tn{k} 1",
                   f"xv{k} tp{k} tn{k} vt{k} vdd 0 vdd varactor",
                   *load_lines(f"xv{k}", {"gp": "gp", "gn": "gn"}, (f"tp{k}", f"tn{k}"), varactor_loads),
                   f".save v(tp{k}) v(tn{k}) i(vp{k})"]
        lets += [f"let vd{k} = v(tp{k}) - v(tn{k})", f"let ip{k} = -i(vp{k})"]
        vectors += [f"vd{k}", f"ip{k}"]
    varactor = runner.write("model_varactor.sp", "model_varactor.sp", COPIES="\n".join(copies),
                            LETS="\n".join(lets), VECTORS=" ".join(vectors), **drive)
    return bank, varactor


def block_results(folder):
    table = full_record(folder / "model_bank.txt", BLOCK_STOP)
    t = column(table, "time")
    bank = {code: c_avg(t, column(table, f"vd{code}"), column(table, f"ip{code}")) for code in BANK_CODES}
    table = full_record(folder / "model_varactor.txt", BLOCK_STOP)
    t = column(table, "time")
    cv = [c_avg(t, column(table, f"vd{k}"), column(table, f"ip{k}")) for k in range(len(VARACTOR_VTUNES))]
    return bank, np.array(cv)


def edge_decks(runner):
    return [runner.write(f"model_edges_{name}.sp", "model_edges.sp", VTUNE=vtune, TZERO=f"{TZERO * 1e9:g}n",
                         TCODE=f"{TCODE * 1e9:g}n", STOP=f"{(TZERO + 7 * TCODE) * 1e9:g}n",
                         RECORD=f"model_edges_{name}.txt")
            for name, vtune in edge_names()]


def edge_names():
    return [(f"vt{vtune:g}".replace(".", "p"), vtune) for vtune in EDGE_VTUNES]


def edge_results(folder):
    points = {}
    for name, vtune in edge_names():
        table = full_record(folder / f"model_edges_{name}.txt", TZERO + 7 * TCODE)
        t = column(table, "time")
        vd = column(table, "v(tankp)") - column(table, "v(tankn)")
        bits = [column(table, f"v(b{k})") for k in range(3)]
        for code, hz in hold_frequencies(t, vd, bits, SEQUENCE, HOLD_WINDOW).items():
            points[(code, round(vtune, 4))] = hz
    return points


def supply_points(vdd):
    """(low, high): a step of STATIC_STEP_V either side of vdd, or to one side at an end of the supply range."""
    low, high = max(vdd - STATIC_STEP_V, SUPPLY_RANGE[0]), min(vdd + STATIC_STEP_V, SUPPLY_RANGE[1])
    if high - low < STATIC_STEP_V * (1 - 1e-9):
        raise WaveError(f"a supply of {vdd:g} V leaves no step of {STATIC_STEP_V:g} V inside "
                        f"{SUPPLY_RANGE[0]:g} to {SUPPLY_RANGE[1]:g} V")
    return round(low, 4), round(high, 4)


def ripple_window(f_mod):
    """(start, stop) of the ripple record: RIPPLE_PERIODS whole periods after the settling time."""
    start = RIPPLE_START + RIPPLE_SETTLE
    return start, start + RIPPLE_PERIODS / f_mod


def supply_deck(runner, name, code, supply, ripple_v=0.0, f_mod=RIPPLE_HZ):
    stop = STATIC_STOP if ripple_v == 0 else ripple_window(f_mod)[1]
    return runner.write(f"{name}.sp", "model_ripple.sp", SUPPLY=f"{supply:g}", RIPPLE_V=f"{ripple_v:g}",
                        RIPPLE_HZ=f"{f_mod:g}", RIPPLE_START=f"{RIPPLE_START * 1e9:g}n", BIT0=code & 1,
                        BIT1=code >> 1 & 1, BIT2=code >> 2 & 1, STOP=f"{stop * 1e9:g}n", RECORD=f"{name}.txt")


def static_result(folder, name):
    """(Hz, tank amplitude in V, VB's change over the window in V) at the end of a static supply run."""
    table = full_record(folder / f"{name}.txt", STATIC_STOP)
    t = column(table, "time")
    vd = column(table, "v(tankp)") - column(table, "v(tankn)")
    a, b = STATIC_STOP - STATIC_WINDOW, STATIC_STOP
    vb = column(table, "v(xcore.vb)")
    drift = mean_over(t, vb, b - 5e-9, b) - mean_over(t, vb, a, a + 5e-9)
    return frequency(t, vd, 0.0, a, b), amplitude(t, vd, a, b), drift


def ripple_result(folder, name, f_mod=RIPPLE_HZ):
    """The tank's FM and AM at f_mod and its spectrum's worse sideband."""
    a, b = ripple_window(f_mod)
    table = full_record(folder / f"{name}.txt", b)
    t = column(table, "time")
    vd = column(table, "v(tankp)") - column(table, "v(tankn)")
    vdd = column(table, "v(vdd)")
    deviation, supply, mean_hz = fm_response(t, vd, vdd, f_mod, a, b)
    modulation, _, mean_amplitude = am_response(t, vd, vdd, f_mod, a, b)
    spur, carrier, hz, relative = ripple_spur_dbc(t, vd, f_mod, a, b, float(np.median(np.diff(t))))
    return {"deviation": deviation, "supply": supply, "hz": mean_hz, "am": modulation, "amplitude": mean_amplitude,
            "spur_dbc": spur, "carrier": carrier, "spectrum": (hz, relative)}


def model_spur(folder, params_path, code, vtune, slow_corner_hz, f_mod, name):
    """(worse sideband dBc, carrier Hz, Hz, relative power) of the model's output under RIPPLE_V at f_mod."""
    settle_ns = min(2000.0, 5e9 / (2 * math.pi * slow_corner_hz))
    record = icarus(folder, params_path, "ripple", name, f"+code={code}", f"+vtune={vtune}",
                    f"+settle_ns={settle_ns:.1f}", f"+record_ns={SPECTRUM_RECORD_NS}",
                    f"+sample_ps={SPECTRUM_SAMPLE_PS}", f"+ripple_hz={f_mod}", f"+ripple_v={RIPPLE_V}")
    out = read_table(record)
    t, v = column(out, "time"), column(out, "vdiff")
    carrier, lower, upper, hz, relative = sidebands_dbc(t, v, f_mod, SPECTRUM_LOBE)
    return max(lower, upper), carrier, hz, relative


def write_spectrum(path, hz, relative, carrier):
    near = np.abs(hz - carrier) <= SPECTRUM_SPAN_HZ
    with open(path, "w") as handle:
        handle.write("hz dbc\n")
        for f, p in zip(hz[near], relative[near]):
            handle.write(f"{f:.6e} {10 * math.log10(max(p, 1e-30)):.3f}\n")


# BAND TABLES

def band_edges(params):
    """{(code, vtune): Hz} of the model's equation at its reference supply, codes 0 to 7 at both VTUNE ends."""
    return {(code, vtune): static_hz(params, code, vtune) for code in range(8) for vtune in EDGE_VTUNES}


def read_params_file(path):
    """The band part of a parameter file, as static_hz takes it; a missing or garbled file fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no parameter file")
    values, cv = logic.read_params(path.read_text(), str(path))
    values["cv"] = (np.array([v for v, _ in cv]), np.array([c for _, c in cv]))
    return values


def params_diff_pct(own, committed):
    """(largest |f_own / f_committed - 1| in %, its point) over the 16 band edges."""
    return edge_err_pct(band_edges(own), band_edges(committed))


# PARAMETER FILE

def write_params(path, corner, params, notes):
    try:
        run = path.parent.resolve().relative_to(ROOT)
    except ValueError:
        run = path.parent.resolve()
    lines = [f"# generated by benches/model.py at corner {corner}, run in {run}",
             "# C0, the supply terms and the amplitude terms from transients of the extracted core inside the other "
             "blocks' schematics; the bank's and the varactor's capacitance from their schematic blocks with the "
             "extracted core's wiring added"]
    lines += [f"{name} {params[name]:.6e}" for name in NAMES]
    lines += [f"cv {v:.3f} {c:.6e}" for v, c in zip(*params["cv"])]
    lines += [f"{name} {text}" for name, text in notes]
    path.write_text("\n".join(lines) + "\n")
    return path


# MAIN

USAGE = "usage: python3 benches/model.py [--bands | --record]"


def main(argv):
    started = time.time()
    mode = argv[1] if len(argv) > 1 else "--full"
    if len(argv) > 2 or mode not in ("--full", "--bands", "--record"):
        raise WaveError(USAGE)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise WaveError(f"the corner's settings are incomplete ({error})") from None
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise WaveError(f"no such file: {path}")
    committed = read_params_file(CASES / f"model_params_{corner}.txt")
    runner = Runner(folder, header, netlist)
    l_h = tank_inductance(ROOT / "ip" / "tank_inductor.spice")

    # CORE AT CODE 0, AND THE EDGE RUNS
    core = core_deck(runner, vdd)
    edges = edge_decks(runner) if mode == "--full" else []
    runner.start([core, *edges])
    runner.wait([core])
    run = core_result(folder, vdd)

    # BLOCKS
    blocks = block_decks(runner, run, core_wiring(netlist))
    runner.run(blocks)
    bank, cv = block_results(folder)
    cbit = [bank[1 << k] - bank[0] for k in range(3)]
    cv_09 = float(np.interp(0.9, VARACTOR_VTUNES, cv))
    params = {"l_h": l_h, "c0_f": tank_capacitance(run["hz"], l_h) - cv_09, "vdd_ref_v": vdd, "cbit0_f": cbit[0],
              "cbit1_f": cbit[1], "cbit2_f": cbit[2], "amplitude_v": run["out_amplitude"],
              "common_v": run["out_common"], "cv": (np.array(VARACTOR_VTUNES), cv)}
    print("# C0 from the extracted core inside the other blocks' schematics (code 0, VTUNE 0.9 V); bank and varactor "
          "from their schematic blocks with the extracted core's wiring added")
    own_edges = band_edges(params)
    bands = {code: tuple(sorted((own_edges[(code, 0.3)], own_edges[(code, 1.5)]))) for code in range(8)}
    diff, diff_at = params_diff_pct(params, committed)
    print_figure("c0_ff", params["c0_f"] * 1e15)
    for k in range(3):
        print_figure(f"cbit{k}_ff", cbit[k] * 1e15)
    print_figure("cv_range_ff", (cv.max() - cv.min()) * 1e15)
    print_figure("params_diff_pct", diff)
    print(f"# largest difference from tests/cases/model_params_{corner}.txt: code {diff_at[0]}, VTUNE {diff_at[1]:g} V")
    if mode == "--bands":
        print_figure("overlap_pct", overlap_pct(bands))
        print_figure("ngspice_cpu_s", runner.cpu_s)
        print_figure("wall_s", time.time() - started)
        return 0

    # SUPPLY RUNS AT THE RIPPLE CODE
    at_09 = {code: static_hz(params, code, RIPPLE_VTUNE) for code in range(8)}
    ripple_code = min(at_09, key=lambda code: abs(at_09[code] - TARGET_HZ))
    print(f"# supply runs: the extracted core inside the other blocks' schematics, EN high from the operating point, "
          f"code {ripple_code} (picked here, nearest 2.4 GHz at VTUNE 0.9 V)")
    low, high = supply_points(vdd)
    supply = [supply_deck(runner, "model_ripple", ripple_code, vdd, RIPPLE_V),
              supply_deck(runner, "model_static_lo", ripple_code, low),
              supply_deck(runner, "model_static_hi", ripple_code, high)]
    if mode == "--record":
        supply += [supply_deck(runner, f"model_ripple_{f / 1e6:g}mhz", ripple_code, vdd, RIPPLE_V, f)
                   for f in RECORD_HZ]
    runner.start(supply)
    runner.wait(supply)
    f_lo, a_lo, drift_lo = static_result(folder, "model_static_lo")
    f_hi, a_hi, drift_hi = static_result(folder, "model_static_hi")
    cs = (tank_capacitance(f_hi, l_h) - tank_capacitance(f_lo, l_h)) / (high - low)
    am_static = (a_hi - a_lo) / ((a_hi + a_lo) / 2) / (high - low)
    pushing_static = abs(f_hi - f_lo) / (high - low)
    ripple = ripple_result(folder, "model_ripple")
    k20_hz = ripple["deviation"] / ripple["supply"]
    k20 = capacitance_per_volt(k20_hz, ripple["hz"], l_h)
    a20 = ripple["am"] / ripple["supply"]
    params["cs_f_per_v"] = cs
    solved = supply_terms(cs, k20, RIPPLE_HZ)
    notes = [("corner", corner),
             ("ripple_code", f"{ripple_code} (the code nearest 2.4 GHz at VTUNE 0.9 V, picked here)"),
             ("static_supplies_v", f"{low:g} {high:g}"),
             ("ripple_k20_f_per_v", f"{k20.real:.6e} {k20.imag:.6e}"),
             ("ripple_a20_per_v", f"{a20.real:.6e} {a20.imag:.6e}"),
             ("tank_amplitude_v", f"{run['amplitude']:.4f}"), ("tank_common_v", f"{run['common']:.4f}"),
             ("bank_vb_v", f"{run['vb']:.4f}"), ("bank_drive_hz", f"{run['hz']:.6e}")]
    if solved is not None:
        params["cr_f_per_v"], params["slow_corner_hz"] = solved
        notes.append(("supply_fit", "Cr and the corner solve Cs H + Cr (1 - H) = K20 at 20 MHz, "
                                    "H = 1 / (1 + j f / fc)"))
    else:
        # The phase allows no first-order corner: the bank bias's own relaxation gives one, and Cr keeps |K20|.
        params["slow_corner_hz"] = relaxation_corner_hz(*run["vb_trace"], EN_EDGE, *VB_FIT)
        params["cr_f_per_v"] = magnitude_supply_term(cs, k20, RIPPLE_HZ, params["slow_corner_hz"])
        notes.append(("supply_fit", "the phase of K20 at 20 MHz allows no first-order corner, so the corner is "
                                    "that of VB's return to its rest level after enable in the code-0 run, and Cr "
                                    "makes |Cs H + Cr (1 - H)| equal |K20|"))
    params["am_static_per_v"] = am_static
    params["am_ripple_per_v"] = magnitude_supply_term(am_static, a20, RIPPLE_HZ, params["slow_corner_hz"])
    notes.append(("amplitude_fit", "the static AM term from the two static runs; the ripple AM term makes "
                                   "|as H + ar (1 - H)| equal |A20| at 20 MHz, at the same corner"))
    params_path = write_params(folder / "model_params.txt", corner, params, notes)
    print("# model_params.txt begins")
    print(params_path.read_text(), end="")
    print("# model_params.txt ends")

    # MODEL: SPUR UNDER RIPPLE
    table = read_points(icarus(folder, params_path, "table", "model_table.txt", "+vt_lo=0.3", "+vt_hi=1.5",
                               f"+vt_step={TUNING_STEP}"))
    spur, carrier, hz, relative = model_spur(folder, params_path, ripple_code, RIPPLE_VTUNE, params["slow_corner_hz"],
                                             RIPPLE_HZ, "model_ripple_out.txt")
    write_spectrum(folder / "model_spectrum.txt", hz, relative, carrier)
    write_spectrum(folder / "transistor_spectrum.txt", *ripple["spectrum"], ripple["carrier"])

    print_figure("cs_ff_per_v", cs * 1e15)
    print_figure("cr_ff_per_v", params["cr_f_per_v"] * 1e15)
    print_figure("slow_corner_mhz", params["slow_corner_hz"] / 1e6)
    print_figure("am_static_pct_per_v", am_static * 100)
    print_figure("am_ripple_pct_per_v", params["am_ripple_per_v"] * 100)
    print_figure("static_pushing_mhz_per_v", pushing_static / 1e6)
    print_figure("static_vb_drift_mv", max(abs(drift_lo), abs(drift_hi)) * 1e3)
    print_figure("pushing_20mhz_mhz_per_v", abs(k20_hz) / 1e6)
    print_figure("am_20mhz_pct_per_v", abs(a20) * 100)
    print_figure("transistor_spur_dbc", ripple["spur_dbc"])
    print_figure("spur_dbc", spur)
    print_figure("spur_diff_db", abs(spur - ripple["spur_dbc"]))
    print_figure("ripple_code", ripple_code)
    print_figure("spur_carrier_ghz", carrier / 1e9)

    if mode == "--record":
        # RECORD AT FREQUENCIES THE FIT DID NOT USE
        lines = ["corner f_mod_mhz transistor_dbc model_dbc diff_db"]
        for f_mod in (*RECORD_HZ, RIPPLE_HZ):
            name = "model_ripple" if f_mod == RIPPLE_HZ else f"model_ripple_{f_mod / 1e6:g}mhz"
            transistor = ripple_result(folder, name, f_mod)["spur_dbc"]
            model_dbc = model_spur(folder, params_path, ripple_code, RIPPLE_VTUNE, params["slow_corner_hz"], f_mod,
                                   f"{name}_out.txt")[0]
            label = f"{f_mod / 1e6:g}mhz"
            print_figure(f"transistor_spur_{label}_dbc", transistor)
            print_figure(f"spur_{label}_dbc", model_dbc)
            print_figure(f"spur_diff_{label}_db", abs(model_dbc - transistor))
            lines.append(f"{corner} {f_mod / 1e6:g} {transistor:.2f} {model_dbc:.2f} {abs(model_dbc - transistor):.2f}")
        (folder / "ripple_record.txt").write_text("\n".join(lines) + "\n")
        print_figure("ngspice_cpu_s", runner.cpu_s)
        print_figure("wall_s", time.time() - started)
        return 0

    # MODEL: BAND TABLE AND TUNING CURVES
    tuning = folder / "model_tuning.txt"
    with open(tuning, "w") as handle:
        handle.write("vtune " + " ".join(f"band{code}_hz" for code in range(8)) + "\n")
        for vtune in sorted({v for _, v in table}):
            handle.write(f"{vtune:.3f} " + " ".join(f"{table[(code, vtune)]:.6e}" for code in range(8)) + "\n")
    model_bands = {code: (min(table[(code, 0.3)], table[(code, 1.5)]), max(table[(code, 0.3)], table[(code, 1.5)]))
                   for code in range(8)}

    # MODEL: EDGES FROM DIV16
    runner.wait(edges)
    model_points = read_points(icarus(folder, params_path, "edges", "model_edges.txt", "+vt_lo=0.3", "+vt_hi=1.5"))
    transistor_points = edge_results(folder)
    worst, worst_at = edge_err_pct(model_points, transistor_points)
    with open(folder / "model_points.txt", "w") as handle:
        handle.write("point code vtune transistor_hz model_hz\n")
        for point, key in enumerate(sorted(transistor_points)):
            handle.write(f"{point} {key[0]} {key[1]:.2f} {transistor_points[key]:.6e} {model_points[key]:.6e}\n")
    for key in sorted(transistor_points):
        name = f"c{key[0]}_vt{key[1]:g}".replace(".", "p")
        print_figure(f"f_tr_{name}_ghz", transistor_points[key] / 1e9)
        print_figure(f"f_model_{name}_ghz", model_points[key] / 1e9)
    print_figure("edge_err_pct", worst)
    print(f"# worst edge: code {worst_at[0]}, VTUNE {worst_at[1]:g} V")
    print_figure("overlap_pct", overlap_pct(model_bands))
    print_figure("ngspice_cpu_s", runner.cpu_s)
    print_figure("wall_s", time.time() - started)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
