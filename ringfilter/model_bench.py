import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError, level_db, measure_state
from .states import StateTableError
from .states import read_states as band_states

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "arm_bank.va"
RING = ROOT / "spice" / "ring_filter.sp"
TARGETS = ROOT / "design" / "targets.toml"
SWEEP_EXPORT = ROOT / "build" / "model" / "sweep"

BANKS = {"z1": "arm_bank_z1", "z2": "arm_bank_z2"}
MODEL_TAPS = ("w1", "n1", "n1b", "c", "n2", "n2b", "w2")
CONTROL_CELLS = ("band_decoder", "switch_driver")
PORT_OHM = 50.0
CODE_OHM = 1e3
TAP_DC_OHM = 1e9          # DC path of a bank tap, which otherwise hangs on MIMs alone
LEAST_OHM = 1e-3          # floor of a fitted series R
WORKERS = 2

# SMALL SIGNAL
FIT_HZ = (135e9, 155e9)
BANK_SWEEP = (110e9, 180e9, 71)
RING_SWEEP = (105e9, 185e9, 321)
FULL_SWEEP = (90e9, 220e9, 521)

# LARGE SIGNAL
TONE_VOLTS = (0.05, 0.5)  # tap amplitudes of the compression fit
TONE_PERIODS = 16
TONE_WINDOW = 6           # last periods taken for the fundamental
TONE_POINTS = 64          # points a period
TWO_TONE_DBM = (0.0, 5.0)  # available power of each tone
TWO_TONE_SPACING = 1e9
TWO_TONE_SETTLE = 0.5e-9
TWO_TONE_WINDOW = 2e-9    # at least; always whole periods of the beat
TWO_TONE_POINTS = 80      # points a period of the upper tone; 40 let the step vary and lifted the floor to -55 dBm
SLOPE_TOLERANCE = 0.3     # off 3:1, in dB per dB

# SWEEPS
SWEEP_SPACINGS = (0.2e9, 0.5e9, 1e9, 2e9, 5e9)
SWEEP_OFFSETS = (-5e9, -2.5e9, 0.0, 2.5e9, 5e9)

LOG_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|unable to open|unknown model type|undefined parameter|"
                       r"is not a valid .* line|too (few|many) parameters|transient op", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass
class Context:
    folder: Path
    header: Path
    netlist: Path
    osdi: Path
    project: str
    bank_ports: dict
    taps: dict
    ring_model: str
    states: list


# INPUTS

def read_states(path=TARGETS):
    try:
        return band_states(path)
    except StateTableError as error:
        raise BenchError(str(error)) from None


def read_columns(path, names, scale="frequency"):
    """A wrdata file with a header: the scale and one array a vector, complex where written as two columns."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    header = lines[0].split() if lines else []
    width = 2 if scale == "frequency" else 1
    expected = [scale] + [name for name in names for _ in range(width)]
    if header != expected:
        raise BenchError(f"{path}: the header is {' '.join(header)!r}, not {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(expected) or not np.all(np.isfinite(values)):
            raise BenchError(f"{path}: line {number} is not {len(expected)} finite numbers: {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if width == 2:
        return table[:, 0], [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(len(names))]
    return table[:, 0], [table[:, 1 + index] for index in range(len(names))]


# NETLISTS

def spice_lines(path, seen=None):
    """The file's lines with its .include files read in once each, relative to the including file."""
    path = Path(path).resolve()
    top = seen is None
    seen = set() if top else seen
    if not path.is_file():
        raise BenchError(f"missing netlist file {path}")
    seen.add(path)
    for line in path.read_text(errors="replace").split("\n")[1 if top else 0:]:
        match = re.match(r"""\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            yield line
            continue
        other = (path.parent / os.path.expandvars(match[1])).resolve()
        if other not in seen:
            yield from spice_lines(other, seen)


def joined(lines):
    """Logical lines: continuations joined, comments dropped."""
    result = []
    for line in lines:
        line = re.sub(r"(\s\$|;).*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and result:
            result[-1] += " " + line.lstrip()[1:].strip()
        else:
            result.append(line.strip())
    return result


def subckt_names(lines):
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt ")}


def subckt_ports(lines, name):
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise BenchError(f"no definition of subcircuit {name}")


def without_subckts(lines, names):
    kept, skipping = [], False
    for line in lines:
        words = line.lower().split()
        if not skipping and len(words) > 1 and words[0] == ".subckt" and words[1] in names:
            skipping = True
        elif skipping and words[0] == ".ends":
            skipping = False
        elif not skipping and words[0] != ".end":
            kept.append(line)
    return kept


def model_ring(lines, bank_ports):
    """The ring_filter subcircuit as ring_model (rf_in rf_out vss): every bank becomes an arm_bank
    device, and the band control goes, with the wire loads of the nets that only it used."""
    body, ports = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "ring_filter":
            body, ports = [], [word.lower() for word in words[2:]]
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        raise BenchError("no subcircuit ring_filter in the ring netlist")
    if not {"rf_in", "rf_out", "vss"} <= set(ports):
        raise BenchError(f"ring_filter has the ports {' '.join(ports)}, not rf_in, rf_out and vss")

    elements, banks = [], 0
    for words in body:
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        settings = [word for word in words[1:] if "=" in word]
        cell = nodes.pop() if words[0][0] in "xX" else None
        if cell in CONTROL_CELLS:
            continue
        if cell in BANKS.values():
            arm = next(arm for arm, name in BANKS.items() if name == cell)
            if len(nodes) != len(bank_ports[arm]):
                raise BenchError(f"{words[0]} connects {len(nodes)} nodes to {cell}, which has {len(bank_ports[arm])} ports")
            mapping = dict(zip(bank_ports[arm], nodes))
            taps = [mapping.get(f"tap_{tap}", mapping["vss"]) for tap in MODEL_TAPS]
            elements.append((f"n{words[0].lower()}", [*taps, mapping["vss"]], f"bank_{arm}", ["state={model_state}"]))
            banks += 1
        else:
            elements.append((words[0].lower(), nodes, cell, settings))
    if not banks:
        raise BenchError("ring_filter holds no arm_bank_z1 or arm_bank_z2 instance")

    used = {node for _, nodes, cell, _ in elements if cell != "cparasitic" for node in nodes}
    kept = [element for element in elements if element[2] != "cparasitic" or set(element[1]) <= used | {"vss"}]
    stray = used & (set(ports) - {"rf_in", "rf_out", "vss"})
    if stray:
        raise BenchError(f"the model ring still uses the pins {', '.join(sorted(stray))} after the band control was dropped")
    lines = [".subckt ring_model rf_in rf_out vss"]
    lines += [" ".join([name, *nodes, *([cell] if cell else []), *settings]) for name, nodes, cell, settings in kept]
    return "\n".join(lines + [".ends ring_model"])


def load_context(folder, header, netlist, osdi):
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")
    supplied = subckt_names(joined(Path(netlist).read_text(errors="replace").split("\n")))
    lines = joined(spice_lines(RING))
    bank_ports = {arm: subckt_ports(lines, cell) for arm, cell in BANKS.items()}
    taps = {arm: tuple(port[4:] for port in ports if port.startswith("tap_")) for arm, ports in bank_ports.items()}
    for arm, names in taps.items():
        if not names or not set(names) <= set(MODEL_TAPS):
            raise BenchError(f"{BANKS[arm]} has the taps {', '.join(names) or 'none'}, which the model does not hold")
    project = "\n".join(without_subckts(lines, supplied))
    return Context(Path(folder), Path(header), Path(netlist), Path(osdi), project, bank_ports, taps,
                   model_ring(lines, bank_ports), read_states())


# DECKS

def deck_start(title, context):
    return [f"* {title}", f'.include "{context.header}"', f'.include "{context.netlist}"', context.project, ""]


def control_block(context, body, osdi=False):
    lines = [".control"] + ([f"pre_osdi {context.osdi}"] if osdi else [])
    return lines + ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, ".endc", ".end"]


def code_drive():
    """Supply, and each code pin driven through 1 kohm from a source whose gain against vdd
    (0 or 1) selects the state."""
    return ["vsupply vdd 0 {vdd}", "ecode0 code0_drive 0 vdd 0 0", "ecode1 code1_drive 0 vdd 0 0",
            f"rcode0 code0_drive code0 {CODE_OHM:g}", f"rcode1 code1_drive code1 {CODE_OHM:g}", ""]


def band_control():
    return code_drive() + ["xdecoder code0 code1 enable_a enable_b enable_w vbp vbn vdd 0 band_decoder",
                           "xdrive_a enable_a gate_a bias_a vbp vbn vdd 0 switch_driver",
                           "xdrive_b enable_b gate_b bias_b vbp vbn vdd 0 switch_driver",
                           "xdrive_w enable_w gate_w bias_w vbp vbn vdd 0 switch_driver", ""]


def select(state):
    return [f"* STATE {state.name}", f"alter @ecode1[gain] = {state.code[0]}", f"alter @ecode0[gain] = {state.code[1]}"]


def tap_nodes(context):
    return [(arm, tap, f"{arm}_{tap}") for arm in BANKS for tap in context.taps[arm]]


def bank_instances(context):
    lines = []
    for arm, cell in BANKS.items():
        mapping = {f"tap_{tap}": f"{arm}_{tap}" for tap in context.taps[arm]} | {"vss": "0"}
        lines.append(f"x{arm} {' '.join(mapping.get(port, port) for port in context.bank_ports[arm])} {cell}")
    return lines + [""]


def sweep_words(sweep):
    return f"ac lin {sweep[2]} {sweep[0]:.6e} {sweep[1]:.6e}"


def bank_ac_deck(context):
    """Each tap driven by 1 A in turn, so that the tap voltages are a column of the bank's Z matrix."""
    lines = deck_start("arm banks alone, tap impedances in every state", context) + band_control() + bank_instances(context)
    for _, _, node in tap_nodes(context):
        lines += [f"i{node} 0 {node} dc 0 ac 0", f"rdc_{node} {node} 0 {TAP_DC_OHM:g}"]
    body = []
    for state in context.states:
        body += select(state)
        for arm, tap, node in tap_nodes(context):
            vectors = " ".join(f"v({arm}_{other})" for other in context.taps[arm])
            body += [f"alter @i{node}[acmag] = 1", sweep_words(BANK_SWEEP),
                     f"wrdata bank_{state.name}_{node}.txt {vectors}", f"alter @i{node}[acmag] = 0"]
    return "\n".join(lines + control_block(context, body)) + "\n"


def bank_tone_deck(context, state, frequency):
    """Every tap of both banks driven by the same tone at once; the taps couple by less than 1e-4
    of their own impedance, so each source's current gives its own tap."""
    lines = deck_start(f"arm banks alone, one tone on every tap, state {state.name}", context)
    lines += band_control() + bank_instances(context)
    nodes = [node for _, _, node in tap_nodes(context)]
    lines += [f"v{node} {node} 0 dc 0 sin(0 0 {frequency:.12e})" for node in nodes]
    step = 1 / (frequency * TONE_POINTS)
    vectors = " ".join(f"v({node}) i(v{node})" for node in nodes)
    body = select(state)
    for number, amplitude in enumerate(TONE_VOLTS):
        body += [f"alter @v{node}[sin] = [ 0 {amplitude:g} {frequency:.12e} ]" for node in nodes]
        body += [f"tran {step:.12e} {TONE_PERIODS / frequency:.12e} 0 {step:.12e}", f"linearize {vectors}",
                 f"wrdata tone_{state.name}_{number}.txt {vectors}"]
    return "\n".join(lines + control_block(context, body)) + "\n"


def ports(model):
    cell = "xdut rf_in rf_out 0 ring_model" if model else "xdut rf_in rf_out code0 code1 vdd 0 ring_filter"
    return ["* the source is 2 V, so S21 = v(rf_out) and S11 = v(rf_in) - 1",
            "vport source 0 dc 0 ac 2", f"rport1 source rf_in {PORT_OHM:g}", f"rport2 rf_out 0 {PORT_OHM:g}", cell, ""]


def transistor_ring_deck(context):
    lines = deck_start("transistor ring, S-parameters in every state", context) + code_drive() + ports(False)
    body = []
    for state in context.states:
        body += select(state) + [sweep_words(RING_SWEEP), "let s21 = v(rf_out)", "let s11 = v(rf_in) - 1",
                                 f"wrdata ring_{state.name}.txt s21 s11"]
    return "\n".join(lines + control_block(context, body)) + "\n"


def model_card(arm, fits):
    values = []
    for state, taps in fits.items():
        for tap, fit in taps[arm].items():
            values += [f"r_{tap}_{state.index}={fit.resistance:.6e}", f"c_{tap}_{state.index}={fit.capacitance:.6e}",
                       f"k_{tap}_{state.index}={fit.compression:.6e}"]
    return f".model bank_{arm} arm_bank " + " ".join(values)


def model_start(title, context, fits, state=None):
    lines = deck_start(title, context)
    return lines + [f".param model_state={state.index if state else 0}", context.ring_model,
                    *(model_card(arm, fits) for arm in BANKS), ""]


def model_ring_deck(context, fits, sweep, prefix, both_ports=False):
    lines = model_start("model ring, S-parameters in every state", context, fits) + ports(True)
    if both_ports:
        lines += ["vback back 0 dc 0 ac 0", f"rback back rf_out {PORT_OHM:g}", ""]
        lines.remove(f"rport2 rf_out 0 {PORT_OHM:g}")
    body = []
    for state in context.states:
        body += [f"* STATE {state.name}", f"alterparam model_state={state.index}", "reset", sweep_words(sweep),
                 "let s21 = v(rf_out)", "let s11 = v(rf_in) - 1", f"wrdata {prefix}_{state.name}.txt s21 s11"]
        if both_ports:
            body += ["alter @vport[acmag] = 0", "alter @vback[acmag] = 2", sweep_words(sweep),
                     "let s12 = v(rf_in)", "let s22 = v(rf_out) - 1", f"wrdata {prefix}_{state.name}_back.txt s12 s22",
                     "alter @vback[acmag] = 0", "alter @vport[acmag] = 2"]
    return "\n".join(lines + control_block(context, body, osdi=True)) + "\n"


def two_tone_deck(context, fits, state, tones, window, name):
    """The model ring between 50 ohm ports, two equal tones in series at the source, one transient a level."""
    lines = model_start(f"model ring, two tones, state {state.name}", context, fits, state)
    lines += [f"vtone1 source 0 dc 0 sin(0 0 {tones[0]:.12e})", f"vtone2 source2 source dc 0 sin(0 0 {tones[1]:.12e})",
              f"rport1 source2 rf_in {PORT_OHM:g}", f"rport2 rf_out 0 {PORT_OHM:g}", "xdut rf_in rf_out 0 ring_model", ""]
    step = 1 / (max(tones) * TWO_TONE_POINTS)
    body = []
    for number, level in enumerate(TWO_TONE_DBM):
        amplitude = source_amplitude(level)
        body += [f"alter @vtone1[sin] = [ 0 {amplitude:.6e} {tones[0]:.12e} ]",
                 f"alter @vtone2[sin] = [ 0 {amplitude:.6e} {tones[1]:.12e} ]",
                 f"tran {step:.12e} {TWO_TONE_SETTLE + window:.12e} {TWO_TONE_SETTLE:.12e} {step:.12e}",
                 "linearize v(rf_out)", f"wrdata {name}_{number}.txt v(rf_out)"]
    return "\n".join(lines + control_block(context, body, osdi=True)) + "\n"


# RUNS

def run_deck(folder, name, text, outputs):
    """Run one deck in the folder; any error in its log or any missing output is a failure."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [match.group(0).strip() for match in LOG_ERROR.finditer(text)]
    if done.returncode != 0 or errors:
        line = next((line.strip() for line in text.split("\n") if LOG_ERROR.search(line)), f"exit code {done.returncode}")
        raise BenchError(f"ngspice failed on {name}.sp: {line[:200]}; see {folder / (name + '.log')}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{name}.sp wrote no {', '.join(missing)}; see {folder / (name + '.log')}")


def run_all(jobs):
    """Run (folder, name, text, outputs) jobs, two at a time, and raise the first failure."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(run_deck, *job) for job in jobs]:
            future.result()


def compile_model(folder):
    target = Path(folder) / "arm_bank.osdi"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("openvaf is not on the PATH, so the model cannot be compiled") from None
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


# SMALL-SIGNAL FIT

@dataclass(frozen=True)
class TapFit:
    resistance: float
    capacitance: float
    compression: float = 0.0


def fit_series_rc(frequency, impedance):
    """Least-squares R and C of Z = R + 1/(j w C) over the given points."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if omega.size < 2 or omega.shape != impedance.shape or not np.all(np.isfinite(impedance)):
        raise BenchError("the R-C fit needs finite impedances at two frequencies or more")
    resistance = float(np.mean(impedance.real))
    elastance = float(-np.sum(impedance.imag / omega) / np.sum(1 / omega ** 2))
    if not elastance > 0:
        raise BenchError(f"the fitted capacitance is not positive (1/C = {elastance:.3e} per farad)")
    reactance = float(np.max(np.abs(impedance.imag)))
    if resistance < -1e-4 * reactance:
        raise BenchError(f"the fitted series resistance is negative ({resistance:.4g} ohm)")
    # A MIM-only tap fits to a few milliohm or to a rounding error either side of zero, and the model
    # needs a positive R, so the fit is floored at 1 mohm.
    return max(resistance, LEAST_OHM), 1 / elastance


def fit_banks(context):
    fits = {}
    for state in context.states:
        fits[state] = {arm: {} for arm in BANKS}
        for arm, tap, node in tap_nodes(context):
            path = context.folder / f"bank_{state.name}_{node}.txt"
            frequency, columns = read_columns(path, [f"v({arm}_{other})" for other in context.taps[arm]])
            picks = [int(np.argmin(np.abs(frequency - target))) for target in FIT_HZ]
            if any(abs(frequency[pick] - target) > 1e3 for pick, target in zip(picks, FIT_HZ)):
                raise BenchError(f"{path}: the sweep does not hold the fit frequencies")
            impedance = columns[context.taps[arm].index(tap)]
            try:
                fits[state][arm][tap] = TapFit(*fit_series_rc(frequency[picks], impedance[picks]))
            except BenchError as error:
                raise BenchError(f"state {state.name}, {BANKS[arm]} tap {tap}: {error}") from None
    return fits


# LARGE-SIGNAL FIT

def uniform_step(time):
    """The step of a linearized record. Its times are printed to ten digits, so the steps between
    them scatter by about 1e-6 of their size."""
    if time.size < 2:
        raise BenchError("the record holds fewer than two points")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0 or not np.allclose(np.diff(time), step, rtol=1e-4, atol=0):
        raise BenchError("the record is not uniform in time")
    return step


def phasor(time, values, frequency, periods):
    """Complex amplitude at the frequency over the last whole periods of a uniform record."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    step = uniform_step(time)
    count = int(round(periods / (frequency * step)))
    if count < 8 or count > time.size:
        raise BenchError("the record is shorter than the window")
    time, values = time[-count:], values[-count:]
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


def effective_capacitance(time, voltage, current, frequency, periods):
    """Capacitance and its own voltage amplitude, as the fundamental sees them, of a series R-C tap."""
    impedance = phasor(time, voltage, frequency, periods) / phasor(time, current, frequency, periods)
    omega = 2 * np.pi * frequency
    if not impedance.imag < 0:
        raise BenchError(f"the tap is not capacitive at {frequency / 1e9:.2f} GHz")
    capacitance = -1 / (omega * impedance.imag)
    amplitude = abs(phasor(time, current, frequency, periods)) / (omega * capacitance)
    return capacitance, amplitude


def fit_compression(small, large):
    """k of C(v) = C0 (1 - k v^2) from (capacitance, amplitude) at two amplitudes. For v = A cos(w t),
    q = C0 (v - k v^3 / 3) gives the fundamental C0 (1 - k A^2 / 4)."""
    (c_small, a_small), (c_large, a_large) = small, large
    if not (c_small > 0 and c_large > 0 and a_large > a_small > 0):
        raise BenchError("the compression fit needs two positive capacitances at two rising amplitudes")
    compression = 4 * (c_small - c_large) / (c_small * a_large ** 2 - c_large * a_small ** 2)
    if not 1 - compression * a_large ** 2 > 0:
        raise BenchError(f"the fitted compression {compression:.3g} per V^2 turns the capacitance negative at {a_large:.2f} V")
    return float(compression)


def fit_tones(context, fits, frequencies):
    fitted = {}
    for state in context.states:
        fitted[state] = {arm: {} for arm in BANKS}
        records = []
        for number in range(len(TONE_VOLTS)):
            path = context.folder / f"tone_{state.name}_{number}.txt"
            names = [name for _, _, node in tap_nodes(context) for name in (f"v({node})", f"i(v{node})")]
            records.append(read_columns(path, names, scale="time"))
        for index, (arm, tap, node) in enumerate(tap_nodes(context)):
            points = []
            for time, columns in records:
                # ngspice counts a source's current from its + node through it, so the tap takes the opposite
                points.append(effective_capacitance(time, columns[2 * index], -columns[2 * index + 1],
                                                    frequencies[state], TONE_WINDOW))
            try:
                compression = fit_compression(*points)
            except BenchError as error:
                raise BenchError(f"state {state.name}, {BANKS[arm]} tap {tap}: {error}") from None
            small = fits[state][arm][tap]
            fitted[state][arm][tap] = TapFit(small.resistance, small.capacitance, compression)
    return fitted


# RING FIGURES

def read_sparameters(path, names=("s21", "s11")):
    frequency, (first, second) = read_columns(path, list(names))
    return frequency, first, second


def centres(context, prefix):
    found = {}
    for state in context.states:
        frequency, s21, s11 = read_sparameters(context.folder / f"{prefix}_{state.name}.txt")
        try:
            found[state] = measure_state(frequency, s21, s11, state.target_hz, state=state.name)
        except MeasurementError as error:
            raise BenchError(f"{prefix} ring: no centre found: {error}") from None
    return found


def worst(values, pick=max):
    """The state and value that pick chooses, of a {state name: value} table."""
    if not values:
        raise BenchError("no state to choose from")
    name = pick(values, key=values.get)
    return name, values[name]


# TWO TONES

def source_amplitude(level_dbm):
    """Open-circuit amplitude of a 50 ohm source whose available power is level_dbm."""
    return float(np.sqrt(8 * PORT_OHM * 1e-3 * 10 ** (level_dbm / 10)))


def load_dbm(amplitude):
    return 10 * np.log10(np.maximum(np.abs(amplitude), 1e-30) ** 2 / (2 * PORT_OHM) / 1e-3)


def tone_plan(centre, spacing, offset=0.0):
    """Tones about centre + offset, on the grid of a window of whole beat periods and of TWO_TONE_WINDOW or more."""
    window = np.ceil(TWO_TONE_WINDOW * spacing - 1e-9) / spacing
    bin_hz = 1 / window
    lower = round((centre + offset - spacing / 2) / bin_hz) * bin_hz
    return (lower, lower + spacing), window


def tone_powers(time, voltage, tones, window):
    """Load powers in dBm of the two tones and of the lower and upper third-order products,
    from a uniform record over exactly the window."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    step = uniform_step(time)
    count = int(round(window / step))
    if count > time.size or abs(count * step - window) > 1e-3 * step:
        raise BenchError("the two-tone record does not hold the whole window")
    spectrum = np.fft.rfft(voltage[:count]) * 2 / count
    lower, upper = tones
    bins = [int(round(frequency * window)) for frequency in (lower, upper, 2 * lower - upper, 2 * upper - lower)]
    if any(abs(number / window - frequency) > 1e-6 * frequency
           for number, frequency in zip(bins, (lower, upper, 2 * lower - upper, 2 * upper - lower))):
        raise BenchError("a tone or product is off the grid of the window")
    return [float(load_dbm(spectrum[number])) for number in bins]


def input_ip3(level_dbm, fundamental_dbm, im3_dbm):
    return level_dbm + (fundamental_dbm - im3_dbm) / 2


def two_tone_result(folder, name, tones, window):
    """Rows of (level, fundamental, lower product, upper product), the IIP3 at the upper level from the
    worse product, and the slope of that product over the two levels."""
    rows = []
    for number, level in enumerate(TWO_TONE_DBM):
        time, (voltage,) = read_columns(Path(folder) / f"{name}_{number}.txt", ["v(rf_out)"], scale="time")
        keep = time >= TWO_TONE_SETTLE - 1e-15
        first, second, lower, upper = tone_powers(time[keep], voltage[keep], tones, window)
        rows.append((level, min(first, second), lower, upper))
    return rows, *ip3_from_rows(rows)


def ip3_from_rows(rows):
    (low_level, _, low_lower, low_upper), (high_level, fundamental, lower, upper) = rows[0], rows[-1]
    im3, im3_low = (lower, low_lower) if lower > upper else (upper, low_upper)
    slope = (im3 - im3_low) / (high_level - low_level)
    return input_ip3(high_level, fundamental, im3), slope


def check_slope(slope, where):
    if abs(slope - 3) > SLOPE_TOLERANCE:
        raise BenchError(f"{where}: the third-order product rose {slope:.2f} dB per dB between "
                         f"{TWO_TONE_DBM[0]:g} and {TWO_TONE_DBM[-1]:g} dBm, not 3, so the intercept cannot be read")


# OUTPUTS

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_touchstone(path, frequency, s11, s21, s12, s22, comment):
    lines = [f"! {comment}", f"# Hz S RI R {PORT_OHM:g}"]
    for values in zip(frequency, s11, s21, s12, s22):
        lines.append(" ".join([f"{values[0]:.6e}"] + [f"{part:.9e}" for value in values[1:] for part in (value.real, value.imag)]))
    Path(path).write_text("\n".join(lines) + "\n")


def fit_figures(fits):
    figures = []
    for state, arms in fits.items():
        for arm, taps in arms.items():
            for tap, fit in taps.items():
                figures += [(f"fit_{arm}_{tap}_{state.name}_r_ohm", fit.resistance),
                            (f"fit_{arm}_{tap}_{state.name}_c_ff", fit.capacitance * 1e15),
                            (f"fit_{arm}_{tap}_{state.name}_k_per_v2", fit.compression)]
    return figures


def group_a_capacitance(fits, states):
    """Capacitance that group A adds at a narrow tap of the z2 bank: 145 (a on) less 155 (none on)."""
    by_code = {state.code: state for state in states}
    if "00" not in by_code or "01" not in by_code:
        raise BenchError("the states with codes 00 and 01 are needed for the group A capacitance")
    return fits[by_code["01"]]["z2"]["n1"].capacitance - fits[by_code["00"]]["z2"]["n1"].capacitance


# BENCH

def bank_figures(context):
    """The small-signal fits alone, which need no ring and so still run where a ring has no passband."""
    folder, states = context.folder, context.states
    run_deck(folder, "bank_ac", bank_ac_deck(context),
             [f"bank_{state.name}_{node}.txt" for state in states for _, _, node in tap_nodes(context)])
    fits = fit_banks(context)
    figures = [("group_a_cap_ff", group_a_capacitance(fits, states) * 1e15)]
    return figures + [figure for figure in fit_figures(fits) if not figure[0].endswith("_k_per_v2")]


def bench(context, sweep=False, corner="", two_tone=False):
    folder = context.folder
    states = context.states

    # transistor ring and bank impedances
    run_all([(folder, "ring", transistor_ring_deck(context), [f"ring_{state.name}.txt" for state in states]),
             (folder, "bank_ac", bank_ac_deck(context),
              [f"bank_{state.name}_{node}.txt" for state in states for _, _, node in tap_nodes(context)])])
    transistor = centres(context, "ring")
    fits = fit_banks(context)

    # compression at each state's centre
    centre_hz = {state: transistor[state].passband.centre_hz for state in states}
    run_all([(folder, f"tone_{state.name}", bank_tone_deck(context, state, centre_hz[state]),
              [f"tone_{state.name}_{number}.txt" for number in range(len(TONE_VOLTS))]) for state in states])
    fits = fit_tones(context, fits, centre_hz)

    # model ring against transistor ring
    run_deck(folder, "model", model_ring_deck(context, fits, RING_SWEEP, "model"), [f"model_{state.name}.txt" for state in states])
    model = centres(context, "model")
    error_db, shift_pct = {}, {}
    for state in states:
        at = centre_hz[state]
        frequency, s21, _ = read_sparameters(folder / f"ring_{state.name}.txt")
        model_frequency, model_s21, _ = read_sparameters(folder / f"model_{state.name}.txt")
        try:
            error_db[state.name] = abs(level_db(model_frequency, model_s21, at) - level_db(frequency, s21, at))
        except MeasurementError as error:
            raise BenchError(f"state {state.name}: {error}") from None
        shift_pct[state.name] = 100 * (model[state].passband.centre_hz - at) / at

    # two tones about the model ring's own centre
    plans = {state: tone_plan(model[state].passband.centre_hz, TWO_TONE_SPACING) for state in states}
    run_all([(folder, f"two_tone_{state.name}", two_tone_deck(context, fits, state, *plans[state], f"two_tone_{state.name}"),
              [f"two_tone_{state.name}_{number}.txt" for number in range(len(TWO_TONE_DBM))]) for state in states])
    iip3, slopes, table = {}, {}, []
    for state in states:
        tones, window = plans[state]
        rows, iip3[state.name], slopes[state.name] = two_tone_result(folder, f"two_tone_{state.name}", tones, window)
        check_slope(slopes[state.name], f"state {state.name}")
        table += [(state.name, f"{tones[0] / 1e9:.4f}", f"{tones[1] / 1e9:.4f}", *(f"{value:.4f}" for value in row)) for row in rows]
    write_csv(folder / "two_tone.csv", ["state", "tone1_ghz", "tone2_ghz", "level_dbm", "fundamental_dbm",
                                        "im3_lower_dbm", "im3_upper_dbm"], table)
    write_csv(folder / "fits.csv", ["state", "bank", "tap", "r_ohm", "c_ff", "k_per_v2"],
              [(state.name, BANKS[arm], tap, f"{fit.resistance:.6g}", f"{fit.capacitance * 1e15:.6g}", f"{fit.compression:.6g}")
               for state, arms in fits.items() for arm, taps in arms.items() for tap, fit in taps.items()])

    figures = [("s21_error_db", worst(error_db)[1]), ("iip3_dbm", worst(iip3, min)[1])]
    for state in states:
        figures += [(f"s21_error_{state.name}_db", error_db[state.name]),
                    (f"model_centre_shift_{state.name}_pct", shift_pct[state.name]),
                    (f"centre_{state.name}_ghz", centre_hz[state] / 1e9),
                    (f"model_centre_{state.name}_ghz", model[state].passband.centre_hz / 1e9),
                    (f"iip3_{state.name}_dbm", iip3[state.name]),
                    (f"im3_slope_{state.name}", slopes[state.name])]
    figures += [("group_a_cap_ff", group_a_capacitance(fits, states) * 1e15)] + fit_figures(fits)
    if sweep:
        figures += sweeps(context, fits, corner, model, two_tone)
    return figures


def sweeps(context, fits, corner, model, two_tone):
    folder, states = context.folder, context.states
    export = SWEEP_EXPORT / corner
    export.mkdir(parents=True, exist_ok=True)

    # full band
    outputs = [f"band_{state.name}{part}.txt" for state in states for part in ("", "_back")]
    run_deck(folder, "band", model_ring_deck(context, fits, FULL_SWEEP, "band", both_ports=True), outputs)
    figures, rows = [], []
    for state in states:
        frequency, s21, s11 = read_sparameters(folder / f"band_{state.name}.txt")
        back_frequency, s12, s22 = read_sparameters(folder / f"band_{state.name}_back.txt", ("s12", "s22"))
        if not np.array_equal(frequency, back_frequency):
            raise BenchError(f"state {state.name}: the two sweeps of the full band differ in frequency")
        for target in (folder, export):
            write_touchstone(target / f"model_{state.name}.s2p", frequency, s11, s21, s12, s22,
                             f"model ring at {corner}, state {state.name}, code {state.code}, fitted by this run")
        try:
            band = measure_state(frequency, s21, s11, state.target_hz, state=state.name).passband
        except MeasurementError as error:
            raise BenchError(f"full-band sweep: {error}") from None
        rows.append((state.name, corner, f"{band.centre_hz / 1e9:.3f}", f"{band.insertion_loss_db:.3f}",
                     f"{band.bandwidth_hz / 1e9:.3f}", f"{band.return_loss_db:.3f}"))
        figures += [(f"band_centre_{state.name}_ghz", band.centre_hz / 1e9), (f"band_loss_{state.name}_db", band.insertion_loss_db),
                    (f"band_width_{state.name}_ghz", band.bandwidth_hz / 1e9), (f"band_return_loss_{state.name}_db", band.return_loss_db)]
    for target in (folder, export):
        write_csv(target / "bands.csv", ["state", "corner", "centre_ghz", "loss_db", "bandwidth_ghz", "return_loss_db"], rows)
    if not two_tone:
        return figures

    # IIP3 against tone spacing and centre offset
    points = [(spacing, 0.0) for spacing in SWEEP_SPACINGS] + [(TWO_TONE_SPACING, offset) for offset in SWEEP_OFFSETS if offset]
    jobs, plans = [], {}
    for state in states:
        for number, (spacing, offset) in enumerate(points):
            name = f"sweep_{state.name}_{number}"
            plans[state, number] = tone_plan(model[state].passband.centre_hz, spacing, offset)
            jobs.append((folder, name, two_tone_deck(context, fits, state, *plans[state, number], name),
                         [f"{name}_{level}.txt" for level in range(len(TWO_TONE_DBM))]))
    run_all(jobs)
    rows = []
    for state in states:
        for number, (spacing, offset) in enumerate(points):
            tones, window = plans[state, number]
            _, intercept, slope = two_tone_result(folder, f"sweep_{state.name}_{number}", tones, window)
            check_slope(slope, f"state {state.name}, {spacing / 1e9:g} GHz apart, {offset / 1e9:+g} GHz off centre")
            rows.append((state.name, f"{spacing / 1e9:g}", f"{offset / 1e9:g}", f"{tones[0] / 1e9:.4f}", f"{tones[1] / 1e9:.4f}",
                         f"{intercept:.3f}", f"{slope:.3f}"))
            figures.append((f"sweep_iip3_{state.name}_{number}_dbm", intercept))
    for target in (folder, export):
        write_csv(target / "two_tone_sweep.csv", ["state", "spacing_ghz", "offset_ghz", "tone1_ghz", "tone2_ghz", "iip3_dbm", "im3_slope"], rows)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringfilter.model_bench",
                                     description="Fit the Verilog-A arm bank to the transistor banks and compare the rings.")
    parser.add_argument("--banks", action="store_true", help="only fit R and C of the transistor banks")
    parser.add_argument("--sweep", action="store_true",
                        help="also sweep the model ring over the full band, and two tones where the parameter two_tone is 1")
    arguments = parser.parse_args(argv)
    try:
        needed = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "CORNER")}
        missing = [f"SIGNOFF_{name}" for name, value in needed.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; this bench runs under signoff")
        folder = Path(needed["DIR"])
        context = load_context(folder, needed["HEADER"], needed["NETLIST"], compile_model(folder))
        two_tone = os.environ.get("SIGNOFF_TWO_TONE", "0") not in ("", "0")
        if arguments.banks:
            figures = bank_figures(context)
        else:
            figures = bench(context, arguments.sweep, needed["CORNER"], two_tone)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
