"""Measurements on ngspice bench output: tones, gain, S-parameters, noise, device limits."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    """Bench output that cannot give the figure."""


# BENCH FILES

def read_rows(path, width):
    """Rows of numbers from an ngspice wrdata file, each exactly width fields wide.

    A missing file, a short row, text in a number or fewer than two rows is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_columns(path, names):
    """Scale and value columns of wrdata written as (scale, value) pairs, one pair per name."""
    data = read_rows(path, 2 * len(names))
    scale = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: column {names[k]} has another scale")
    return scale, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def read_complex_columns(path, names):
    """Scale and complex columns of wrdata of complex vectors: scale, real, imaginary per name."""
    data = read_rows(path, 3 * len(names))
    return data[:, 0], {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(names)}


# TONES

def tone_phasor(time, value, frequency, start, stop):
    """Complex amplitude of one tone over a window holding whole periods.

    The samples may be unevenly spaced (a transient's own steps), so the
    Fourier integral is taken by the trapezoid rule on the raw points.
    """
    periods = (stop - start) * frequency
    if stop <= start or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s is not a whole number of periods at {frequency:g} Hz")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"data from {time[0]:g} to {time[-1]:g} s does not cover the window")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    rotation = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.trapezoid(samples * rotation, grid) / (stop - start)


def window_mean(time, value, start, stop):
    """Time average of a waveform over a window."""
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"data does not cover {start:g} to {stop:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def dbm_to_watt(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def transducer_gain_db(differential_amplitude, load_ohm, available_dbm):
    """Power into a differential load of load_ohm from a peak amplitude, over available power."""
    delivered = abs(differential_amplitude) ** 2 / (2 * load_ohm)
    if delivered <= 0:
        raise MeasureError("no output tone")
    return 10 * math.log10(delivered / dbm_to_watt(available_dbm))


def emf_amplitude(available_dbm, source_ohm):
    """Peak open-circuit voltage of a source of source_ohm with that available power."""
    return math.sqrt(8 * source_ohm * dbm_to_watt(available_dbm))


# S-PARAMETERS

def mixed_mode(s4):
    """Differential and common-mode two-ports from a four-port.

    Ports 1 and 2 are the input pair (p, n), ports 3 and 4 the output pair.
    s4 has shape (points, 4, 4). Returns (sdd, scc), each (points, 2, 2).
    """
    s4 = np.asarray(s4)
    if s4.ndim != 3 or s4.shape[1:] != (4, 4):
        raise MeasureError(f"four-port expected, got shape {s4.shape}")
    root = 1 / math.sqrt(2)
    differential = root * np.array([[1, -1, 0, 0], [0, 0, 1, -1]])
    common = root * np.array([[1, 1, 0, 0], [0, 0, 1, 1]])
    sdd = differential @ s4 @ differential.T
    scc = common @ s4 @ common.T
    return sdd, scc


def rollett(s2):
    """Rollett K and |delta| of two-ports of shape (points, 2, 2)."""
    s2 = np.asarray(s2)
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise MeasureError(f"two-port expected, got shape {s2.shape}")
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * coupling)
    k = np.where(coupling == 0, np.inf, k)
    return k, np.abs(delta)


def db20(value):
    return 20 * np.log10(np.abs(value))


def on_grid(frequency, target):
    return bool(np.any(np.abs(np.asarray(frequency) - target) <= 1e-6 * target))


def span_max(frequency, value, low, high):
    """Largest value over the points from low to high, both of which must be points of the sweep."""
    frequency, value = np.asarray(frequency, dtype=float), np.asarray(value, dtype=float)
    for end in (low, high):
        if not on_grid(frequency, end):
            raise MeasureError(f"no point at {end / 1e9:g} GHz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if not np.all(np.isfinite(value[inside])):
        raise MeasureError(f"a value from {low / 1e9:g} to {high / 1e9:g} GHz is not a number")
    return float(value[inside].max())


# IMAGE

def image_rejection_db(signal_db, image_db, if_hz):
    """Signal gain over image gain in dB, keyed by the signal's RF.

    Both are keyed by their own RF. An image at f pairs with the signal at
    f + 2 IF, which shares its LO. Every image needs its signal.
    """
    if not image_db:
        raise MeasureError("no image gain")
    rejection = {}
    for image_hz, image_gain in image_db.items():
        signal_hz = image_hz + 2 * if_hz
        match = [f for f in signal_db if abs(f - signal_hz) <= 1e-6 * signal_hz]
        if not match:
            raise MeasureError(f"no signal gain at {signal_hz / 1e9:g} GHz for the image at {image_hz / 1e9:g} GHz")
        difference = signal_db[match[0]] - image_gain
        if not math.isfinite(difference):
            raise MeasureError(f"the gain at {signal_hz / 1e9:g} GHz or its image is not a number")
        rejection[match[0]] = difference
    return rejection


# NOISE

def noise_figure_db(input_noise_v2, source_ohm, temperature=T0):
    """Noise figure from ngspice's input-referred noise density of a source of source_ohm at T0."""
    source = 4 * BOLTZMANN * temperature * source_ohm
    if input_noise_v2 <= 0 or not math.isfinite(input_noise_v2):
        raise MeasureError(f"input noise {input_noise_v2} is not a positive number")
    ratio = input_noise_v2 / source
    if ratio < 1 - 1e-6:
        raise MeasureError("input noise below the source's own noise")
    return 10 * math.log10(ratio)


# DEVICE LIMITS

LISTING_ROW = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
NODE_ROW = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def finite_number(text, what):
    """text as a finite number; what names it in the error."""
    try:
        number = float(text)
    except ValueError:
        raise MeasureError(f"{what} is '{text}'") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is {text}")
    return number


def read_bipolar_terminals(text):
    """Collector, base and emitter node of each bipolar device in ngspice's expanded listing."""
    devices = {}
    for line in text.splitlines():
        match = LISTING_ROW.match(line)
        if match:
            name, collector, base, emitter = (field.lower() for field in match.groups())
            devices[name] = (collector, base, emitter)
    if not devices:
        raise MeasureError("the listing holds no bipolar device")
    return devices


def read_node_voltages(text):
    """Node voltages from ngspice 'print all' after an operating point; branch and device currents are left out."""
    nodes = {}
    for line in text.splitlines():
        match = NODE_ROW.match(line)
        if not match:
            if line.strip():
                raise MeasureError(f"node line '{line.strip()}' is not 'name = value'")
            continue
        name, value = match.group(1).lower(), match.group(2)
        if "#" in name or name.startswith("@"):
            continue
        nodes[name] = finite_number(value, f"node {name}")
    if not nodes:
        raise MeasureError("no node voltages")
    return nodes


def terminal_junctions(terminals, nodes):
    """Each device's VBE, VBC and VCE from the voltages at its own terminals."""
    def voltage(device, node):
        if node == "0":
            return 0.0
        if node not in nodes:
            raise MeasureError(f"device {device}: no voltage for node {node}")
        return nodes[node]

    devices = {}
    for name, (collector, base, emitter) in terminals.items():
        vc, vb, ve = (voltage(name, node) for node in (collector, base, emitter))
        devices[name] = {"vbe": vb - ve, "vbc": vb - vc, "vce": vc - ve}
    return devices


def limit_excess(devices, vbe_max, vbc_max, vce_max, idle=()):
    """Devices beyond any limit, either polarity, and the largest VCE.

    vce_max is an open-base figure. A device in idle carries no current and
    has its base held, so its VCE is judged against vbc_max instead.
    """
    over = []
    largest_vce = -math.inf
    for name, values in devices.items():
        largest_vce = max(largest_vce, values["vce"])
        vce_limit = vbc_max if name in idle else vce_max
        if abs(values["vbe"]) > vbe_max or abs(values["vbc"]) > vbc_max or abs(values["vce"]) > vce_limit:
            over.append(name)
    return over, largest_vce


CURRENT_ROW = re.compile(r"^\s*@(q\S*)\[(ic|ib)\]\s*=\s*(\S+)\s*$", re.I)


def read_bipolar_currents(text):
    """Collector and base current of each bipolar device in 'print all' of a deck with savecurrents."""
    currents = {}
    for line in text.splitlines():
        match = CURRENT_ROW.match(line)
        if not match:
            continue
        name, kind, value = match.group(1).lower(), match.group(2).lower(), match.group(3)
        currents.setdefault(name, {})[kind] = finite_number(value, f"current {kind} of {name}")
    if not currents:
        raise MeasureError("no bipolar currents, so the deck did not save them")
    return currents


def idle_devices(devices, currents, no_current):
    """Devices whose collector and base currents are both under no_current in size."""
    idle = set()
    for name in devices:
        if name not in currents or set(currents[name]) != {"ic", "ib"}:
            raise MeasureError(f"device {name}: no collector or base current")
        if abs(currents[name]["ic"]) < no_current and abs(currents[name]["ib"]) < no_current:
            idle.add(name)
    return idle


def largest_forward_vbc(devices, prefixes):
    """The largest base-collector voltage among devices whose names start with one of prefixes, and its device."""
    chosen = {name: values["vbc"] for name, values in devices.items() if name.startswith(tuple(prefixes))}
    if not chosen:
        raise MeasureError(f"no device under {', '.join(prefixes)}")
    worst = max(chosen, key=chosen.get)
    return chosen[worst], worst
