"""Block simulations for the system model, run in ngspice at the signoff corner, and the model's figures."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from cloak import measure, model
from cloak.measure import MeasureError
from cloak.model import ModelError

DECKS = Path("benches/model")
PARALLEL = 2
PIN_DBM = -40.0            # chain level
IF_HZ = model.IF_HZ
TAIL_RATIOS = (50, 60)     # stage-1 and stage-2 tail targets over the iref pin current
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|Undefined parameter|"
                        r"Unable to open input file|is not a valid .* line|doAnalyses", re.M)


class BenchError(RuntimeError):
    """A simulation that failed or left no output."""


# DECKS

def flatten(path, root):
    """The deck's lines with the project's own includes written out and $ROOT set."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            lines += flatten(root / match.group(1), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def write_deck(name, folder, root, code=None):
    """Write benches/model/NAME.sp into the run folder with the corner's models and cells."""
    lines = flatten(root / DECKS / f"{name}.sp", root)
    if code is not None:
        if ".param code=8" not in (line.strip() for line in lines):
            raise BenchError(f"{name}.sp has no line '.param code=8' to set the code in")
        lines = [f".param code={code}" if line.strip() == ".param code=8" else line for line in lines]
    deck = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck += lines[1:]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_decks(names, folder, root, code=None):
    """Run up to PARALLEL decks at once, each ngspice single-threaded. Any failure is an error."""
    running = []
    for name in names:
        deck = write_deck(name, folder, root, code)
        # stderr has a file of its own, because its notes, written at once, can
        # land inside a line that stdout still holds in its buffer
        log = (folder / f"{name}.log").open("w")
        errors = (folder / f"{name}.err").open("w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=errors)
        running.append((name, process, (log, errors)))
        if len(running) == PARALLEL:
            wait_for(running.pop(0), folder)
    for job in running:
        wait_for(job, folder)


def wait_for(job, folder):
    name, process, files = job
    code = process.wait()
    for file in files:
        file.close()
    text = "\n".join((folder / f"{name}{suffix}").read_text(errors="replace") for suffix in (".log", ".err"))
    if code != 0:
        raise BenchError(f"ngspice ended with {code} on {name}.sp, see {folder / name}.log and .err")
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise BenchError(f"{name}.sp: {line}")


def read_code(log_path):
    """The trim code that the operating-point search echoed as 'setup: trimN b'."""
    setup = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = re.match(r"^setup: trim([0-3]) ([01])\s*$", line)
        if match:
            setup[int(match.group(1))] = int(match.group(2))
    if sorted(setup) != [0, 1, 2, 3]:
        raise BenchError(f"{log_path}: the operating-point search gave no whole code")
    return sum(bit << index for index, bit in setup.items())


# BLOCK FIGURES

def read_tails(log_path):
    """Tail currents and iref pin current from the lines 'tails: LABEL tail1 tail2 pin'."""
    tails = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        if line.startswith("tails: "):
            fields = line.split()[1:]
            try:
                tails[fields[0]] = tuple(float(value) for value in fields[1:4])
            except (ValueError, IndexError):
                raise BenchError(f"{log_path}: '{line}' is not three currents") from None
    for label in ("found", "lsb0", "lsb1"):
        if label not in tails or len(tails[label]) != 3:
            raise BenchError(f"{log_path}: no tail currents for {label}")
    return tails


def tail_errors(currents):
    tail1, tail2, pin = currents
    return [model.tail_error_pct(tail, pin, ratio) for tail, ratio in zip((tail1, tail2), TAIL_RATIOS)]


def noise_at(path, frequency_hz):
    frequency, data = measure.read_columns(path, ["noise"])
    index = int(np.argmin(np.abs(frequency - frequency_hz)))
    if abs(frequency[index] - frequency_hz) > 1e-6 * frequency_hz:
        raise MeasureError(f"{path}: no point at {frequency_hz:g} Hz")
    return float(data["noise"][index])


def ifbuf_gain(path):
    """IF buffer voltage gain at 5 GHz, mixer IF nodes to the 50 ohm loads."""
    frequency, data = measure.read_complex_columns(path, ["inp", "inn", "outp", "outn"])
    index = int(np.argmin(np.abs(frequency - IF_HZ)))
    return abs((data["outp"][index] - data["outn"][index]) / (data["inp"][index] - data["inn"][index]))


def tone_fit(time, value, frequency, others, start, stop):
    """Complex amplitude of one tone over any window, fitted by least squares beside the other tones."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8 * (2 + len(others)):
        raise MeasureError(f"too few points from {start:g} to {stop:g} s")
    t = time[inside]
    columns = [np.ones_like(t)]
    for f in (frequency, *others):
        columns += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, value[inside], rcond=None)
    return solution[1] - 1j * solution[2]


# RF and LO of each segment of the mixer deck: the band, then the image of 61 GHz
MIXER_SEGMENTS = [(frequency, frequency - IF_HZ) for frequency in model.BAND_HZ] + [
    (model.IMAGE_HZ, model.CENTRE_HZ - IF_HZ)]


def mixer_gains(path, segments=MIXER_SEGMENTS, segment=0.9e-9, settle=0.3e-9, window=0.6e-9):
    """Mixer voltage conversion gain in dB of each segment, mixer input to IF buffer input."""
    time, data = measure.read_columns(path, ["rfp", "rfn", "ifp", "ifn", "loadp", "loadn"])
    rf = data["rfp"] - data["rfn"]
    intermediate = data["ifp"] - data["ifn"]
    gains = []
    for index, (frequency, lo) in enumerate(segments):
        start = index * segment + settle
        amplitude_in = tone_fit(time, rf, frequency, (lo, IF_HZ), start, start + window)
        amplitude_out = measure.tone_phasor(time, intermediate, IF_HZ, start, start + window)
        gains.append(20 * math.log10(abs(amplitude_out) / abs(amplitude_in)))
    return gains


def chain_gain(path):
    time, data = measure.read_columns(path, ["ifp", "ifn", "psupply"])
    amplitude = measure.tone_phasor(time, data["ifp"] - data["ifn"], IF_HZ, 0.3e-9, 0.9e-9)
    return measure.transducer_gain_db(amplitude, 100, PIN_DBM), 1e3 * measure.window_mean(time, data["psupply"], 0.3e-9, 0.9e-9)


# BENCHES

def bench_model(folder, root):
    run_decks(["lna", "noise"], folder, root)
    code = read_code(folder / "lna.log")
    if read_code(folder / "noise.log") != code:
        raise BenchError("the LNA and noise decks found different trim codes")
    run_decks(["mixer", "chain"], folder, root, code)

    # LNA at the found code and one LSB from it
    tails = read_tails(folder / "lna.log")
    neighbour = "lsb1" if code % 2 == 0 else "lsb0"
    found = model.read_sparameters(folder / "lna_found.dat")
    found.write_touchstone(str(folder / "lna"), form="ri")
    lna = model.read_touchstone(folder / "lna.s2p")
    other = model.read_sparameters(folder / f"lna_{neighbour}.dat")
    errors = tail_errors(tails["found"])
    other_errors = tail_errors(tails[neighbour])
    slope = model.trim_slope_db_per_pct(
        model.level_gain_db(model.voltage_gain(lna, model.CENTRE_HZ)), errors[0],
        model.level_gain_db(model.voltage_gain(other, model.CENTRE_HZ)), other_errors[0])

    # noise and IF buffer
    gains = mixer_gains(folder / "mixer.dat")
    mixer = dict(zip(model.BAND_HZ, gains))
    ifbuf = ifbuf_gain(folder / "ifbuf_ac.dat")
    lna_noise = noise_at(folder / "noise_lna.dat", model.CENTRE_HZ) ** 2
    lna_image_noise = noise_at(folder / "noise_lna.dat", model.IMAGE_HZ) ** 2
    mixer_out = noise_at(folder / "noise_mixer.dat", IF_HZ) ** 2
    load_out = noise_at(folder / "noise_load.dat", IF_HZ) ** 2
    mixer_voltage_gain = 10 ** (mixer[model.CENTRE_HZ] / 20)
    receiver = model.Receiver(
        lna=lna,
        lna_noise_factor=10 ** (measure.noise_figure_db(lna_noise, model.SOURCE_OHM) / 10),
        mixer_gain_db=mixer,
        mixer_noise_factor=model.noise_factor(mixer_out / mixer_voltage_gain ** 2),
        ifbuf_gain_db=20 * math.log10(ifbuf),
        ifbuf_noise_factor=model.noise_factor(max(load_out / ifbuf ** 2 - mixer_out, 0.0)),
        tail_error_pct=errors[0],
        trim_slope_db_per_pct=slope,
        lna_image_noise_factor=10 ** (measure.noise_figure_db(lna_image_noise, model.SOURCE_OHM) / 10),
        mixer_image_gain_db=gains[len(model.BAND_HZ)])

    chain_db, power_mw = chain_gain(folder / "chain.dat")
    gain_db = receiver.gain_db()
    stages = receiver.stages()
    return {
        "code": code,
        "tail_error_pct": abs(model.worst_error_pct(errors)),
        "tail1_error_pct": errors[0],
        "tail2_error_pct": errors[1],
        "trim_slope_db_per_pct": slope,
        "trim_gain_db": receiver.trim_gain_db(),
        "lna_gain_db": stages[0].gain_db,
        "mixer_gain_db": stages[1].gain_db,
        "ifbuf_gain_db": stages[2].gain_db,
        "lna_nf_db": 10 * math.log10(receiver.lna_noise_factor),
        "mixer_nf_db": 10 * math.log10(receiver.mixer_noise_factor),
        "ifbuf_nf_db": 10 * math.log10(receiver.ifbuf_noise_factor),
        "lna_image_gain_db": receiver.lna_gain_db(model.IMAGE_HZ),
        "lna_image_nf_db": 10 * math.log10(receiver.lna_image_noise_factor),
        "mixer_image_gain_db": receiver.mixer_image_gain_db,
        "image_rejection_db": receiver.image_rejection_db(),
        "nf_db": receiver.noise_figure_db(),
        "nf_ssb_db": receiver.noise_figure_ssb_db(),
        "ripple_db": receiver.ripple_db(),
        **{f"gain_{f / 1e9:.0f}g_db": receiver.gain_db(f) for f in model.BAND_HZ},
        "gain_db": gain_db,
        "chain_gain_db": chain_db,
        "chain_power_mw": power_mw,
        "gain_error_db": abs(gain_db - chain_db),
    }


def level_gains(path, levels, segment, settle=0.3e-9, window=0.6e-9):
    """Each block's input and output level in every segment of the level sweep, in dBm at 100 ohm."""
    time, data = measure.read_columns(path, ["rfp", "rfn", "ifp", "ifn", "loadp", "loadn"])
    rows = []
    for index, level in enumerate(levels):
        start = index * segment + settle
        stop = start + window
        amplitudes = {
            "rf": tone_fit(time, data["rfp"] - data["rfn"], model.CENTRE_HZ, (model.CENTRE_HZ - IF_HZ, IF_HZ),
                           start, stop),
            "if": measure.tone_phasor(time, data["ifp"] - data["ifn"], IF_HZ, start, stop),
            "load": measure.tone_phasor(time, data["loadp"] - data["loadn"], IF_HZ, start, stop)}
        row = {"source": level}
        for name, amplitude in amplitudes.items():
            if abs(amplitude) == 0:
                raise MeasureError(f"no tone at {name} in the segment at {level:g} dBm")
            row[name] = 10 * math.log10(abs(amplitude) ** 2 / (2 * model.LEVEL_OHM) / 1e-3)
        rows.append(row)
    return rows


def bench_linearity(folder, root):
    run_decks(["levels"], folder, root)
    setup = measure_setup(folder / "levels.log")
    levels = [float(value) for value in setup["levels"]]
    rows = level_gains(folder / "levels.dat", levels, float(setup["segment"][0]))

    figures, stages = {}, []
    small_signal = {"lna": float(setup["lna_ac_db"][0])}
    for name, before, after in (("lna", "source", "rf"), ("mixer", "rf", "if"), ("ifbuf", "if", "load")):
        inputs = [row[before] for row in rows]
        gains = [row[after] - row[before] for row in rows]
        point = model.one_db_point(inputs, gains) if np.all(np.diff(inputs) > 0) else None
        if point is None:
            # never compressed by 1 dB in the sweep: its largest input level is a lower bound
            point = max(inputs)
            figures[f"{name}_compressed"] = 0
        else:
            figures[f"{name}_compressed"] = 1
        gain = small_signal.get(name, gains[0])
        figures[f"{name}_gain_db"] = gain
        if name in small_signal:
            figures[f"{name}_transient_gain_db"] = gains[0]
        figures[f"{name}_ip1db_dbm"] = point
        stages.append(model.Stage(name, gain, ip1db_dbm=point))
    for name, value in model.referred_points_dbm(stages).items():
        figures[f"{name}_referred_ip1db_dbm"] = value
    figures["ip1db_dbm"] = model.cascade_ip1db_dbm(stages)
    chain = model.one_db_point(levels, [row["load"] - row["source"] for row in rows])
    if chain is not None:
        figures["chain_ip1db_dbm"] = chain
    return figures


def measure_setup(log_path):
    setup = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        if line.startswith("setup: "):
            fields = line.split()[1:]
            setup[fields[0]] = fields[1:]
    for key in ("levels", "segment", "lna_ac_db"):
        if key not in setup:
            raise BenchError(f"{log_path}: the deck gave no setup '{key}'")
    return setup


BENCHES = {"model": bench_model, "linearity": bench_linearity}

NOTES = {
    "lna_image_gain_db": "note: the image is 51 GHz, which converts to the 5 GHz IF with the LO at 56 GHz as 61 GHz does; "
                         "image_rejection_db is the LNA and mixer gain at 61 GHz over that at 51 GHz",
    "nf_db": "note: nf_db is the signal-band figure, the Friis cascade at 61 GHz with no noise from the image band; "
             "mixer_nf_db, ifbuf_nf_db and their part of nf_db and nf_ssb_db are estimates from .noise with the LO "
             "stopped, because ngspice has no periodic noise analysis of a clocked circuit",
    "nf_ssb_db": "note: nf_ssb_db is the single-sideband figure, nf_db with the source's and the LNA's noise at 51 GHz "
                 "added through the LNA's gain there and the mixer's conversion of the image",
    "ip1db_dbm": "note: ip1db_dbm is the model's cascade of each block's own 1 dB point, taken in the receiver at 61 GHz",
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            parser.error(f"{key} is not set")
    started = time.monotonic()
    try:
        figures = BENCHES[args.bench](Path(args.dir), Path.cwd())
    except (BenchError, MeasureError, ModelError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name in NOTES:
            print(NOTES[name])
        if not math.isfinite(value):
            print(f"{args.bench}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
