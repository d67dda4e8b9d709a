"""Curves for the datasheet's plots, gathered from signoff run folders."""

import re
from pathlib import Path

import numpy as np

from cloak import measure, post
from cloak.measure import MeasureError, finite_number

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?$")


# RUN FOLDERS

def bench_folder(root, bench):
    """The folder of one bench's runs under a signoff output folder."""
    root = Path(root)
    if not (root / "spec").is_dir():
        raise MeasureError(f"{root}: no spec folder, so not a signoff output folder")
    folder = root / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, so bench {bench} was not run there")
    return folder


def corner_runs(root, bench, corners=CORNERS):
    """Each corner's run folder of a bench, every one of them required."""
    folder = bench_folder(root, bench)
    runs = {}
    for corner in corners:
        run = folder / corner
        if not run.is_dir():
            raise MeasureError(f"{run}: no such folder, so bench {bench} was not run at {corner}")
        runs[corner] = run
    return runs


def sample_runs(root, bench, count, corner="tt"):
    """Run folders of mismatch samples 1 to count, which must be all that there are."""
    folder = bench_folder(root, bench)
    found = {int(path.name.rsplit("_", 1)[1]): path for path in folder.glob(f"{corner}_sample_*")
             if path.is_dir() and re.fullmatch(rf"{corner}_sample_\d+", path.name)}
    missing = sorted(set(range(1, count + 1)) - set(found))
    if missing:
        raise MeasureError(f"{folder}: samples {missing} of {count} have no run folder")
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise MeasureError(f"{folder}: samples {extra} lie beyond the {count} expected")
    return [found[number] for number in range(1, count + 1)]


def spice_number(text):
    """A number written the SPICE way (50p, 1n, 2.5meg, 1e-15)."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sweep_runs(root, bench, parameter, values, corner="tt"):
    """Run folders of a signoff sim --at sweep, one for each value, with the value in henry, farad or the like."""
    folder = bench_folder(root, bench)
    runs = []
    for value in values:
        run = folder / f"{corner}_{parameter}_{value}"
        if not run.is_dir():
            raise MeasureError(f"{run}: no such folder, so {parameter}={value} was not run")
        runs.append((spice_number(value), run))
    return runs


# PRINTED FIGURES

def read_printed(path, names):
    """The figures that a bench or its post printed as 'name = number'.

    A name that is missing, printed twice with other values, or not a number is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        value = finite_number(text, f"{path}: {name}")
        if name in found and found[name] != value:
            raise MeasureError(f"{path}: {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


# CURVES

def ripple_gains(run):
    """RF tone frequencies in Hz and the conversion gain in dB at each, from a ripple run."""
    setup = post.read_setup(run / "run.log")
    tones = [float(tone) for tone in setup.get("tone", [])]
    if not tones:
        raise MeasureError(f"{run / 'run.log'}: the deck gave no tone")
    names = [f"gain_{tone / 1e9:.0f}g_db" for tone in tones]
    printed = read_printed(run / "post.log", names)
    return np.array(tones), np.array([printed[name] for name in names])


def trim_errors(run):
    """Worst-stage tail current error in % before and after trim, from a trim run."""
    printed = read_printed(run / "post.log", ["untrimmed_error_pct", "tail_error_pct"])
    return printed["untrimmed_error_pct"], printed["tail_error_pct"]


def ground_gains(run):
    """LNA gain in dB at 61 GHz with the bond as run, driven differentially and on rfp alone."""
    printed = read_printed(run / "run.log", ["lna_gain_db", "single_gain_db"])
    return printed["lna_gain_db"], printed["single_gain_db"]


def match_db(run):
    frequency, sdd11 = post.match_curve(run)
    return frequency, measure.db20(sdd11)


def noise_db(run):
    return post.noise_curve(run)


def stability(run):
    return post.stability_curves(run)
