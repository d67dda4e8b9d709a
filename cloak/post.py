"""Figures from the benches' own output files, printed as 'name = number'."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from cloak import measure
from cloak.measure import MeasureError

SOURCE_OHM = 100.0    # differential RF source
LOAD_OHM = 100.0      # both IF loads in series
HBT_LIMITS = {"vbe_max": 1.6, "vbc_max": 5.1, "vce_max": 1.6}
MATCH_SPAN_HZ = (58e9, 64e9)   # the specification's input match row
BAND_HZ = (57e9, 66e9)
SIGNAL_HBTS = ("q.xdut.xlna.", "q.xdut.xmixer.", "q.xdut.xifbuf.")   # LNA core, mixer, IF buffer
SOA_LISTING = "soa_listing.txt"   # ngspice 'listing e'
SOA_NODES = "soa_nodes.txt"       # ngspice 'print all' after op
NO_CURRENT_A = 1e-6   # an HBT under this collector and base current carries none


# SETUP LINES

def read_setup(log_path):
    """Key and value pairs that a deck echoes as 'setup: key value'."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasureError(f"{log_path}: no such file")
    setup = {}
    for line in log_path.read_text(errors="replace").splitlines():
        if line.startswith("setup: "):
            fields = line[len("setup: "):].split()
            if len(fields) < 2:
                raise MeasureError(f"setup line '{line}' has no value")
            setup[fields[0]] = fields[1:]
    return setup


def setup_number(setup, key):
    if key not in setup:
        raise MeasureError(f"the deck gave no setup '{key}'")
    try:
        return float(setup[key][0])
    except ValueError:
        raise MeasureError(f"setup '{key}' is '{setup[key][0]}'") from None


# TRANSIENT BENCHES

def done_rise_time(time, done, vddl):
    """Time at which done rose for the last time, or None when it is low at the end."""
    high = done > vddl / 2
    if high.all():
        raise MeasureError("done is never low, so the search was never reset")
    if not high[-1]:
        return None
    return time[np.nonzero(~high)[0][-1] + 1]


def search_timing(time, done, vddl, moment):
    """done_ns and the margin from done to moment, the start of what needs a finished search."""
    rise = done_rise_time(time, done, vddl)
    if rise is None:
        raise MeasureError("the trim search never finished")
    return {"done_ns": 1e9 * rise, "done_margin_ns": 1e9 * (moment - rise)}


def chain_figures(folder, setup):
    time, data = measure.read_columns(folder / "chain.dat", ["ifp", "ifn", "psupply", "done", "vddl"])
    start, stop = setup_number(setup, "window_start"), setup_number(setup, "window_stop")
    figures = search_timing(time, data["done"], data["vddl"][-1], start - setup_number(setup, "settle"))
    if figures["done_margin_ns"] < 0:
        print("the trim search finished after the tones started, so no gain is taken", file=sys.stderr)
        return figures
    tones = setup.get("tone", [])
    if not tones:
        raise MeasureError("the deck gave no tone")

    # image segments, where a deck has them, follow the tones
    segments = [("gain", tone) for tone in tones] + [("image_gain", image) for image in setup.get("image", [])]
    for index, (label, tone) in enumerate(segments):
        rf = float(tone)
        tone_start = start + index * setup_number(setup, "segment")
        tone_stop = tone_start + (stop - start)
        amplitude = measure.tone_phasor(time, data["ifp"] - data["ifn"], setup_number(setup, "if_hz"),
                                        tone_start, tone_stop)
        figures[f"{label}_{rf / 1e9:.0f}g_db"] = measure.transducer_gain_db(
            amplitude, LOAD_OHM, setup_number(setup, "pin_dbm"))
    figures["power_mw"] = 1e3 * measure.window_mean(time, data["psupply"], start, stop)
    return figures


def gains_of(figures):
    return [value for name, value in figures.items() if name.startswith("gain_")]


def bench_chain(folder):
    setup = read_setup(folder / "run.log")
    figures = chain_figures(folder, setup)
    gains = gains_of(figures)
    if gains:
        figures["gain_db"] = gains[0]
    return figures


def bench_ripple(folder):
    setup = read_setup(folder / "run.log")
    if not setup.get("image"):
        raise MeasureError("the deck gave no image")
    figures = chain_figures(folder, setup)
    gains = gains_of(figures)
    if gains:
        figures["ripple_db"] = max(gains) - min(gains)
        figures["gain_min_db"] = min(gains)
        del figures["power_mw"]
        signal = {float(tone): figures[f"gain_{float(tone) / 1e9:.0f}g_db"] for tone in setup["tone"]}
        image = {float(rf): figures[f"image_gain_{float(rf) / 1e9:.0f}g_db"] for rf in setup["image"]}
        rejections = measure.image_rejection_db(signal, image, setup_number(setup, "if_hz"))
        for rf, rejection in rejections.items():
            figures[f"image_rejection_{rf / 1e9:.0f}g_db"] = rejection
        figures["image_rejection_min_db"] = min(rejections.values())
    return figures


def tail_error_pct(current, reference, ratio):
    return 100 * abs(current / (ratio * reference) - 1)


def bench_trim(folder):
    setup = read_setup(folder / "run.log")
    names = ["tail1", "tail2", "pin", "trim3", "trim2", "trim1", "trim0", "done", "vddl", "headroom"]
    time, data = measure.read_columns(folder / "trim.dat", names)
    vddl = data["vddl"][-1]
    ratios = setup_number(setup, "ratio1"), setup_number(setup, "ratio2")
    start, stop = setup_number(setup, "window_start"), setup_number(setup, "window_stop")
    figures = search_timing(time, data["done"], vddl, start)
    if figures["done_margin_ns"] < 0:
        print("the trim search finished inside the window, so no error is taken", file=sys.stderr)
        return figures

    bits = [data[f"trim{k}"] > vddl / 2 for k in (3, 2, 1, 0)]
    code = sum(bit.astype(int) << (3 - k) for k, bit in enumerate(bits))
    final = code[time >= start]
    if np.any(final != final[0]):
        raise MeasureError("the code moved inside the window")

    # untrimmed: the reset code 1000 just before the search first moves it
    moved = np.nonzero((time > setup_number(setup, "search_after")) & (code != 8))[0]
    if not moved.size:
        raise MeasureError("the search never left code 1000")
    first_move = time[moved[0]]
    before = (first_move - setup_number(setup, "untrimmed_span"), first_move - 0.05e-9)
    if code[np.searchsorted(time, before[0])] != 8:
        raise MeasureError("code 1000 did not hold long enough before the search")

    figures["code"] = float(final[0])
    for label, (start_time, stop_time) in (("untrimmed", before), ("trimmed", (start, stop))):
        pin = measure.window_mean(time, data["pin"], start_time, stop_time)
        errors = [tail_error_pct(measure.window_mean(time, data[tail], start_time, stop_time), pin, ratio)
                  for tail, ratio in zip(("tail1", "tail2"), ratios)]
        figures[f"{label}_error_pct"] = max(errors)
        if label == "trimmed":
            figures["tail1_ma"] = 1e3 * measure.window_mean(time, data["tail1"], start_time, stop_time)
            figures["tail2_ma"] = 1e3 * measure.window_mean(time, data["tail2"], start_time, stop_time)
            figures["iref_ua"] = 1e6 * pin
            figures["iref_headroom_v"] = measure.window_mean(time, data["headroom"], start_time, stop_time)
    figures["tail_error_pct"] = figures.pop("trimmed_error_pct")
    return figures


def last_rise_before(time, value, level, moment):
    """Time of the last rise of value through level before moment, or None."""
    high = value > level
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    rises = rises[time[rises] < moment]
    return time[rises[-1]] if rises.size else None


def bench_slowramp(folder):
    setup = read_setup(folder / "run.log")
    names = ["tail1", "tail2", "pin", "vcc", "ready", "done", "vddl", "trim3", "trim2", "trim1", "trim0"]
    time, data = measure.read_columns(folder / "slowramp.dat", names)
    vddl = data["vddl"][-1]
    done_at = done_rise_time(time, data["done"], vddl)
    if done_at is None:
        raise MeasureError("the trim search never finished")
    ready_at = last_rise_before(time, data["ready"], vddl / 2, done_at)
    if ready_at is None:
        raise MeasureError("ready never rose before done")
    start = done_at + setup_number(setup, "raise") + setup_number(setup, "settle")
    stop = start + setup_number(setup, "window")

    searching = (time >= ready_at) & (time <= done_at)
    figures = {"trip_v": float(np.interp(ready_at, time, data["vcc"])),
               "search_vcc_max_v": float(data["vcc"][searching].max()),
               "done_ns": 1e9 * done_at}
    bits = [data[f"trim{k}"] > vddl / 2 for k in (3, 2, 1, 0)]
    code = sum(bit.astype(int) << (3 - k) for k, bit in enumerate(bits))
    final = code[time >= done_at + 1e-9]
    if final.size == 0 or np.any(final != final[0]):
        raise MeasureError("the code moved after done")
    figures["code"] = float(final[0])
    pin = measure.window_mean(time, data["pin"], start, stop)
    figures["vcc_v"] = measure.window_mean(time, data["vcc"], start, stop)
    errors = [tail_error_pct(measure.window_mean(time, data[tail], start, stop), pin, setup_number(setup, ratio))
              for tail, ratio in (("tail1", "ratio1"), ("tail2", "ratio2"))]
    figures["tail_error_pct"] = max(errors)
    return figures


def bench_kick(folder):
    setup = read_setup(folder / "run.log")
    probes = setup.get("probes")
    if not probes:
        raise MeasureError("the deck gave no probes")
    time, data = measure.read_columns(folder / "kick.dat", probes)
    pulses = [float(value) for value in setup.get("pulses", [])]
    if not pulses:
        raise MeasureError("the deck gave no pulses")
    slot = setup_number(setup, "slot")
    quiet = setup_number(setup, "quiet")
    threshold = setup_number(setup, "threshold")

    idle = max(np.ptp(values[(time >= pulses[0] - quiet) & (time < pulses[0])]) for values in data.values())
    worst_ratio, worst_late = 0.0, 0.0
    seen = 0
    for pulse in pulses:
        for values in data.values():
            baseline = measure.window_mean(time, values, pulse - quiet, pulse)
            early = np.abs(values[(time >= pulse) & (time < pulse + 1e-9)] - baseline).max()
            late = np.abs(values[(time >= pulse + slot - 1e-9) & (time < pulse + slot)] - baseline).max()
            worst_late = max(worst_late, late)
            if early >= threshold:
                seen += 1
                worst_ratio = max(worst_ratio, late / early)
    if seen == 0:
        raise MeasureError("no probe saw any kick")
    return {"decay_ratio_max": worst_ratio, "late_deviation_mv": 1e3 * worst_late,
            "idle_ripple_mv": 1e3 * idle, "responses": float(seen)}


# SMALL-SIGNAL BENCHES

def match_curve(folder):
    """Frequency and differential S11 of the match bench."""
    frequency, data = measure.read_complex_columns(folder / "match.dat", ["s11", "s12", "s21", "s22"])
    return frequency, (data["s11"] - data["s12"] - data["s21"] + data["s22"]) / 2


def bench_match(folder):
    frequency, sdd11 = match_curve(folder)
    s11_db = measure.db20(sdd11)
    return {"s11_max_db": measure.span_max(frequency, s11_db, *MATCH_SPAN_HZ),
            "s11_band_max_db": measure.span_max(frequency, s11_db, *BAND_HZ),
            "s11_at_61g_db": float(np.interp(61e9, frequency, s11_db))}


def stability_curves(folder):
    """Frequency, and K and |delta| of the stability bench in each mode ('dm' and 'cm')."""
    names = [f"s{row}{column}" for row in range(1, 5) for column in range(1, 5)]
    frequency, data = measure.read_complex_columns(folder / "stability.dat", names)
    s4 = np.stack([np.stack([data[f"s{row}{column}"] for column in range(1, 5)], axis=-1)
                   for row in range(1, 5)], axis=-2)
    sdd, scc = measure.mixed_mode(s4)
    return frequency, {"dm": measure.rollett(sdd), "cm": measure.rollett(scc)}


def bench_stability(folder):
    frequency, modes = stability_curves(folder)
    figures = {}
    for mode, (k, delta) in modes.items():
        figures[f"k_{mode}_min"] = float(k.min())
        figures[f"delta_{mode}_max"] = float(delta.max())
        figures[f"k_{mode}_min_at_ghz"] = float(frequency[int(np.argmin(k))] / 1e9)
    return figures


def noise_curve(folder):
    """Frequency and noise figure in dB at every point of the noise bench."""
    frequency, data = measure.read_columns(folder / "noise.dat", ["inoise"])
    return frequency, np.array([measure.noise_figure_db(value ** 2, SOURCE_OHM) for value in data["inoise"]])


def bench_noise(folder):
    frequency, data = measure.read_columns(folder / "noise.dat", ["inoise"])
    setup = read_setup(folder / "run.log")
    target = setup_number(setup, "frequency")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"no noise point at {target:g} Hz")
    return {"nf_db": measure.noise_figure_db(data["inoise"][index] ** 2, SOURCE_OHM)}


def bench_soa(folder):
    for name in (SOA_LISTING, SOA_NODES):
        if not (folder / name).is_file():
            raise MeasureError(f"the deck wrote no {name}")
    terminals = measure.read_bipolar_terminals((folder / SOA_LISTING).read_text(errors="replace"))
    nodes = measure.read_node_voltages((folder / SOA_NODES).read_text(errors="replace"))
    devices = measure.terminal_junctions(terminals, nodes)
    over, vce = measure.limit_excess(devices, **HBT_LIMITS)
    vbc, worst = measure.largest_forward_vbc(devices, SIGNAL_HBTS)
    for name in sorted(over):
        print(f"note: {name} is beyond a limit of the model")
    print(f"note: the largest forward VBC is on {worst}")
    print(f"note: the largest VCE is on {max(devices, key=lambda name: devices[name]['vce'])}")
    return {"over_count": float(len(over)), "vce_max_v": vce, "vbc_forward_max_v": vbc}


# STANDBY AND WAKE

def standby_figures(folder, setup, label):
    """IP supply currents over the window and device limits at the operating point, one temperature."""
    start, stop = setup_number(setup, "window_start"), setup_number(setup, "window_stop")
    time, data = measure.read_columns(folder / f"standby{label}.dat", ["vcc", "vddl", "iref"])
    figures = {name: 1e6 * measure.window_mean(time, data[name], start, stop) for name in ("vcc", "vddl", "iref")}
    figures = {f"{name}_ua{label}": value for name, value in figures.items()}

    nodes_path = folder / f"standby{label}_nodes.txt"
    for path in (folder / SOA_LISTING, nodes_path):
        if not path.is_file():
            raise MeasureError(f"the deck wrote no {path.name}")
    terminals = measure.read_bipolar_terminals((folder / SOA_LISTING).read_text(errors="replace"))
    text = nodes_path.read_text(errors="replace")
    devices = measure.terminal_junctions(terminals, measure.read_node_voltages(text))
    idle = measure.idle_devices(devices, measure.read_bipolar_currents(text), NO_CURRENT_A)
    over, vce = measure.limit_excess(devices, **HBT_LIMITS, idle=idle)
    for name in sorted(over):
        print(f"note: {name} is beyond a limit of the model in standby{label.replace('_', ' at ')}")
    figures[f"over_count{label}"] = float(len(over))
    figures[f"idle_count{label}"] = float(len(idle))
    figures[f"vce_max_v{label}"] = vce
    return figures


def bench_standby(folder):
    setup = read_setup(folder / "run.log")
    figures = standby_figures(folder, setup, "")
    figures.update(standby_figures(folder, setup, "_hot"))
    start, stop = setup_number(setup, "window_start"), setup_number(setup, "window_stop")
    time, data = measure.read_columns(folder / "standby_novddl.dat", ["vcc", "vddl", "iref"])
    figures["vcc_ua_novddl"] = 1e6 * measure.window_mean(time, data["vcc"], start, stop)
    return figures


def falls(signal, threshold):
    """Number of falls through threshold after the signal's first rise through it."""
    high = signal > threshold
    if not high.any():
        return None
    after = high[np.argmax(high):]
    return int(np.count_nonzero(after[:-1] & ~after[1:]))


def bench_wake(folder):
    setup = read_setup(folder / "run.log")
    names = ["ifp", "ifn", "done", "vddl", "enable", "trim3", "trim2", "trim1", "trim0", "vcc"]
    time, data = measure.read_columns(folder / "wake.dat", names)
    vddl = data["vddl"][-1]
    sleep, wake = setup_number(setup, "sleep"), setup_number(setup, "wake")

    # the search is the last rise of done before standby, and what follows it must hold
    before = time < sleep
    finished = done_rise_time(time[before], data["done"][before], vddl)
    if finished is None:
        raise MeasureError("the trim search had not finished when enable fell")
    after = time >= finished
    figures = {"done_margin_ns": 1e9 * (sleep - finished),
               "done_falls": float(falls(data["done"][after], vddl / 2))}
    # the code's last bit lands on the edge that raises done, through buffers of its own
    settled = time >= finished + 1e-9
    code = sum(2 ** bit * (data[f"trim{bit}"][settled] > vddl / 2) for bit in range(4))
    figures["code_changes"] = float(np.count_nonzero(np.diff(code)))

    length = setup_number(setup, "window_length")
    labels = ("wake", "final")
    starts = [float(value) for value in setup.get("window_start", [])]
    if len(starts) != len(labels):
        raise MeasureError(f"the deck gave {len(starts)} windows, not {len(labels)}")
    for label, start in zip(labels, starts):
        amplitude = measure.tone_phasor(time, data["ifp"] - data["ifn"], setup_number(setup, "if_hz"),
                                        start, start + length)
        figures[f"gain_{label}_db"] = measure.transducer_gain_db(amplitude, LOAD_OHM, setup_number(setup, "pin_dbm"))
    low = time[(time > sleep) & (data["enable"] < vddl / 2)]
    if not low.size:
        raise MeasureError("enable never fell")
    enable_rise = time[(time > low[0]) & (data["enable"] > vddl / 2)]
    if not enable_rise.size or abs(enable_rise[0] - wake) > 1e-9:
        raise MeasureError("enable did not rise at the wake time")
    figures["wake_delay_ns"] = 1e9 * (starts[0] - enable_rise[0])
    figures["wake_step_db"] = abs(figures["gain_wake_db"] - figures["gain_final_db"])
    figures["standby_ua"] = 1e6 * measure.window_mean(time, data["vcc"], wake - 21e-9, wake - 1e-9)
    figures.update(transient_limits(folder, setup, sleep))
    return figures


def transient_limits(folder, setup, start):
    """Devices beyond a limit at any time from start on, from every HBT's terminal voltages and collector current.

    A device whose collector current is under NO_CURRENT_A at a time point is held to vbc_max on its VCE there.
    """
    names = setup.get("limit_vectors")
    if not names:
        raise MeasureError("the deck gave no limit_vectors")
    if not (folder / SOA_LISTING).is_file():
        raise MeasureError(f"the deck wrote no {SOA_LISTING}")
    terminals = measure.read_bipolar_terminals((folder / SOA_LISTING).read_text(errors="replace"))
    time, data = measure.read_columns(folder / "wake_limits.dat", [name.lower() for name in names])
    later = time >= start

    def node(device, name):
        if name == "0":
            return np.zeros(np.count_nonzero(later))
        if f"v({name})" not in data:
            raise MeasureError(f"device {device}: node {name} was not saved")
        return data[f"v({name})"][later]

    over = []
    conducting_vce = -math.inf
    for device, (collector, base, emitter) in terminals.items():
        if f"@{device}[ic]" not in data:
            raise MeasureError(f"device {device}: its collector current was not saved")
        current = data[f"@{device}[ic]"][later]
        vc, vb, ve = (node(device, name) for name in (collector, base, emitter))
        vce = vc - ve
        conducting = np.abs(current) >= NO_CURRENT_A
        vce_limit = np.where(conducting, HBT_LIMITS["vce_max"], HBT_LIMITS["vbc_max"])
        if (np.any(np.abs(vb - ve) > HBT_LIMITS["vbe_max"]) or np.any(np.abs(vb - vc) > HBT_LIMITS["vbc_max"])
                or np.any(np.abs(vce) > vce_limit)):
            over.append(device)
        if conducting.any():
            conducting_vce = max(conducting_vce, float(np.max(vce[conducting])))
    for device in sorted(over):
        print(f"note: {device} is beyond a limit of the model through standby or the wake")
    return {"limits_over_count": float(len(over)), "conducting_vce_max_v": conducting_vce}


BENCHES = {"chain": bench_chain, "ripple": bench_ripple, "trim": bench_trim, "slowramp": bench_slowramp,
           "kick": bench_kick,
           "match": bench_match, "stability": bench_stability, "noise": bench_noise, "soa": bench_soa,
           "standby": bench_standby, "wake": bench_wake}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    try:
        figures = BENCHES[args.bench](Path(args.dir))
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
