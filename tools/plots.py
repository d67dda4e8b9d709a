import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cloak import plotdata  # noqa: E402
from cloak.measure import MeasureError  # noqa: E402

SIZE = (6, 4)
DPI = 100
LIMIT = {"color": "black", "linestyle": "--", "linewidth": 1}
BAND = (56.5, 66.5)
MODES = {"dm": "differential", "cm": "common"}
MARKERS = {"tt": "o", "ss_hot": "s", "ss_cold": "^", "ff_cold": "v"}


# GATHERING

def gather(args):
    """Every curve of every plot, read before anything is drawn, with the source of each plot."""
    root = Path(args.signoff)
    data, sources = {}, {}
    corners = ", ".join(plotdata.CORNERS)

    runs = plotdata.corner_runs(root, "ripple")
    data["gain"] = {corner: plotdata.ripple_gains(run) for corner, run in runs.items()}
    sources["conversion_gain"] = f"ripple bench, {plotdata.bench_folder(root, 'ripple')} at {corners}"

    runs = plotdata.corner_runs(root, "match")
    data["match"] = {corner: plotdata.match_db(run) for corner, run in runs.items()}
    sources["input_match"] = f"match bench, {plotdata.bench_folder(root, 'match')} at {corners}"

    runs = plotdata.corner_runs(root, "noise")
    data["noise"] = {corner: plotdata.noise_db(run) for corner, run in runs.items()}
    sources["noise_figure"] = f"noise bench, {plotdata.bench_folder(root, 'noise')} at {corners}"

    runs = plotdata.corner_runs(root, "stability")
    data["stability"] = {corner: plotdata.stability(run) for corner, run in runs.items()}
    for mode in ("dm", "cm"):
        sources[f"stability_{mode}"] = f"stability bench, {plotdata.bench_folder(root, 'stability')} at {corners}"

    runs = plotdata.sample_runs(root, "trim", args.samples)
    data["trim"] = np.array([plotdata.trim_errors(run) for run in runs])
    sources["tail_trim"] = (f"trim bench, {plotdata.bench_folder(root, 'trim')} "
                            f"at tt_sample_1 to tt_sample_{args.samples}")

    values = args.lgnd.split(",")
    runs = plotdata.sweep_runs(args.ground, "ground", "lgnd", values)
    data["ground"] = (np.array([inductance for inductance, _ in runs]),
                      np.array([plotdata.ground_gains(run) for _, run in runs]))
    sources["ground_bond"] = (f"ground bench, {plotdata.bench_folder(args.ground, 'ground')} "
                              f"at tt, lgnd = {', '.join(values)}")
    return data, sources


# PLOTS

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def corner_curves(axis, curves, scale=1e-9, marker=True):
    for corner, (frequency, value) in curves.items():
        axis.plot(frequency * scale, value, marker=MARKERS[corner] if marker else None, markersize=4,
                  linewidth=1.2, label=corner)


def plot_gain(curves):
    figure, (axis,) = new_figure()
    corner_curves(axis, curves)
    axis.axhline(15, **LIMIT, label="15 dB, minimum at 61 GHz")
    axis.axhline(20, color="grey", linestyle="--", linewidth=1, label="20 dB, stretch")
    axis.set_xlim(*BAND)
    axis.set_xlabel("RF frequency (GHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_ylim(10, None)
    axis.legend(fontsize=8, ncol=2, loc="lower left")
    return figure


def plot_match(curves):
    figure, (axis,) = new_figure()
    corner_curves(axis, curves)
    axis.hlines(-7, 58, 64, **LIMIT, label="-7 dB, maximum from 58 to 64 GHz")
    axis.set_xlim(*BAND)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential S11 (dB)")
    axis.set_ylim(None, 0)
    axis.legend(fontsize=8, loc="upper right")
    return figure


def plot_noise(curves):
    figure, (axis,) = new_figure()
    corner_curves(axis, curves)
    axis.axhline(8, **LIMIT, label="8 dB, maximum at 61 GHz")
    axis.set_xlim(*BAND)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("LNA noise figure (dB)")
    axis.set_ylim(0, 10)
    axis.legend(fontsize=8, ncol=2, loc="lower right")
    return figure


def plot_stability(curves, mode):
    figure, (k_axis, delta_axis) = new_figure(rows=2)
    for corner, (frequency, modes) in curves.items():
        k, delta = modes[mode]
        k_axis.plot(frequency * 1e-9, k, linewidth=1.2, label=corner)
        delta_axis.plot(frequency * 1e-9, delta, linewidth=1.2, label=corner)
    k_axis.axhline(1, **LIMIT, label="K = 1 and |delta| = 1")
    delta_axis.axhline(1, **LIMIT)
    k_axis.set_yscale("log")
    k_axis.set_ylabel("Rollett K")
    delta_axis.set_ylabel("|delta|")
    delta_axis.set_ylim(0, 1.2)
    delta_axis.set_xlabel(f"frequency (GHz), {MODES[mode]} mode, 250 pH ground bond")
    figure.legend(*k_axis.get_legend_handles_labels(), fontsize=8, ncol=5, loc="upper center")
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    return figure


def plot_trim(errors):
    figure, (axis,) = new_figure()
    samples = np.arange(1, len(errors) + 1)
    axis.plot(samples, errors[:, 0], "o", markerfacecolor="none", label="before trim (code 1000)")
    axis.plot(samples, errors[:, 1], "o", label="after trim")
    axis.axhline(5, **LIMIT, label="5%, maximum after trim")
    axis.set_xticks(samples[samples % 5 == 0])
    axis.set_xlabel("mismatch sample at tt")
    axis.set_ylabel("LNA tail current error, worse stage (%)")
    axis.set_ylim(0, max(7, 1.4 * errors.max()))
    axis.legend(fontsize=8, ncol=3, loc="upper left")
    return figure


def centred_limits(axis, values, span=1.0):
    """At least span dB of axis around the values, so that a flat curve stays flat."""
    middle = (values.max() + values.min()) / 2
    half = max(span, 1.2 * (values.max() - values.min())) / 2
    axis.set_ylim(middle - half, middle + half)


def plot_ground(inductance, gains):
    figure, (differential_axis, single_axis) = new_figure(rows=2)
    picohenry = inductance * 1e12
    differential_axis.plot(picohenry, gains[:, 0], "o-", markersize=4, label="differential drive, lnap - lnan")
    single_axis.plot(picohenry, gains[:, 1], "s-", markersize=4, color="tab:red",
                     label="rfp driven alone, output at lnap")
    for axis, column in ((differential_axis, 0), (single_axis, 1)):
        axis.axvline(250, color="grey", linestyle=":", linewidth=1)
        centred_limits(axis, gains[:, column])
        axis.set_ylabel("LNA gain (dB)")
        axis.legend(fontsize=8, loc="upper right")
    single_axis.set_xlabel("ground bond inductance (pH), 250 pH in every other bench")
    return figure


def draw(data, out):
    figures = {"conversion_gain": plot_gain(data["gain"]),
               "input_match": plot_match(data["match"]),
               "noise_figure": plot_noise(data["noise"]),
               "stability_dm": plot_stability(data["stability"], "dm"),
               "stability_cm": plot_stability(data["stability"], "cm"),
               "tail_trim": plot_trim(data["trim"]),
               "ground_bond": plot_ground(*data["ground"])}
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        for axis in figure.axes:
            axis.grid(True, linewidth=0.5, alpha=0.4)
        if not figure.get_layout_engine():
            figure.tight_layout()
        figure.savefig(out / f"{name}.png", dpi=DPI)
        plt.close(figure)
    return list(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff run folders.")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF_OUT", "build/signoff/cloak"),
                        help="output folder of signoff run signoff/cloak.toml")
    parser.add_argument("--ground", default="build/plots/ground", help="output folder of the ground sweep")
    parser.add_argument("--lgnd", default="1f,25p,50p,75p,100p,150p,250p,500p,1n",
                        help="ground bond inductances of the sweep, as given to signoff sim --at")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the trim bench")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    try:
        data, sources = gather(args)
    except MeasureError as error:
        print(f"plots: {error}; no plot was drawn", file=sys.stderr)
        return 1
    out = Path(args.out)
    for name in draw(data, out):
        print(f"{out / name}.png: {sources[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
