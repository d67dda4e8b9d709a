import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cloak import plotdata
from cloak.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "plots"
ROOT = Path(__file__).resolve().parent.parent


# PRINTED FIGURES

def test_ripple_gains_follow_the_tones():
    tones, gains = plotdata.ripple_gains(CASES / "ripple")
    assert list(tones) == [57e9, 59e9, 61e9, 63e9, 66e9]
    assert list(gains) == [26.1767, 26.363, 26.3219, 26.0984, 25.47]


def test_ripple_gains_leave_out_the_images():
    # a ripple run with its image segments: the plot keeps the five band tones
    tones, gains = plotdata.ripple_gains(CASES / "ripple_image")
    assert list(tones) == [57e9, 59e9, 61e9, 63e9, 66e9]
    assert list(gains) == [26.1767, 26.363, 26.3219, 26.0984, 25.47]


def test_ripple_garbled_or_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="gain_63g_db"):
        plotdata.ripple_gains(CASES / "ripple_garbled")
    shutil.copy(CASES / "ripple" / "run.log", tmp_path)
    text = (CASES / "ripple" / "post.log").read_text()
    (tmp_path / "post.log").write_text(text.replace("gain_66g_db = 25.47\n", ""))
    with pytest.raises(MeasureError, match="no gain_66g_db"):
        plotdata.ripple_gains(tmp_path)


def test_trim_errors_in_order():
    assert plotdata.trim_errors(CASES / "trim") == (3.22971, 0.476041)


def test_ground_gains_among_ngspice_lines():
    assert plotdata.ground_gains(CASES / "ground") == (13.2211, 6.54989)


def test_printed_twice_or_missing_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("lna_gain_db = 13.2\nsingle_gain_db = 6.5\nlna_gain_db = 13.4\n")
    with pytest.raises(MeasureError, match="twice"):
        plotdata.ground_gains(tmp_path)
    log.write_text("lna_gain_db = 13.2\nsingle_gain_db = nan\n")
    with pytest.raises(MeasureError, match="single_gain_db"):
        plotdata.ground_gains(tmp_path)
    with pytest.raises(MeasureError, match="no such file"):
        plotdata.trim_errors(tmp_path)


# CURVES

def test_noise_curve_of_known_densities():
    # the file holds the source's own noise times 1, 2 and 4
    frequency, nf = plotdata.noise_db(CASES / "noise")
    assert list(frequency) == [60e9, 61e9, 62e9]
    assert np.allclose(nf, [0, 10 * math.log10(2), 10 * math.log10(4)], atol=1e-6)


def test_match_curve_of_known_s_parameters():
    # s11, s12, s21, s22 of 0.3, 0.05, -0.15, 0.1 and of 0.1j, 0, 0, -0.3j
    frequency, s11 = plotdata.match_db(CASES / "match")
    assert list(frequency) == [58e9, 64e9]
    assert np.allclose(s11, [20 * math.log10(0.25), 20 * math.log10(0.1)], atol=1e-6)


def test_stability_curves_keep_the_modes_apart():
    # differential mode an attenuator at 1 GHz and an unstable two-port at 2 GHz,
    # common mode the other way round
    frequency, modes = plotdata.stability(CASES / "stability")
    assert list(frequency) == [1e9, 2e9]
    k, delta = modes["dm"]
    assert np.allclose(k, [2.125, 0.8375]) and np.allclose(delta, [0.25, 0.05])
    k, delta = modes["cm"]
    assert np.allclose(k, [0.8375, 2.125]) and np.allclose(delta, [0.05, 0.25])


def test_garbled_dat_fails(tmp_path):
    rows = (CASES / "noise" / "noise.dat").read_text().splitlines()
    (tmp_path / "noise.dat").write_text("\n".join(rows[:1] + [rows[1].replace("e-09", "e-O9")] + rows[2:]))
    with pytest.raises(MeasureError):
        plotdata.noise_db(tmp_path)
    rows = (CASES / "stability" / "stability.dat").read_text().splitlines()
    (tmp_path / "stability.dat").write_text("\n".join(row.rsplit(" ", 3)[0] for row in rows))
    with pytest.raises(MeasureError, match="fields"):
        plotdata.stability(tmp_path)


# RUN FOLDERS

@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("50p", 50e-12), ("1n", 1e-9), ("2.5meg", 2.5e6),
                                         ("1e-15", 1e-15), ("250P", 250e-12), ("100", 100.0)])
def test_spice_number(text, value):
    assert plotdata.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "50x", "1..5p", "fifty"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        plotdata.spice_number(text)


def make_runs(root, bench, names):
    for name in names:
        (root / "spec" / bench / name).mkdir(parents=True)


def test_corner_runs_need_every_corner(tmp_path):
    make_runs(tmp_path, "match", ["tt", "ss_hot", "ff_cold"])
    with pytest.raises(MeasureError, match="ss_cold"):
        plotdata.corner_runs(tmp_path, "match")
    with pytest.raises(MeasureError, match="noise"):
        plotdata.corner_runs(tmp_path, "noise")
    with pytest.raises(MeasureError, match="signoff output"):
        plotdata.corner_runs(tmp_path / "spec", "match")


def test_sample_runs_need_exactly_the_count(tmp_path):
    make_runs(tmp_path, "trim", ["tt", "tt_late_vcc_0"] + [f"tt_sample_{n}" for n in (1, 2, 3, 10, 11)])
    with pytest.raises(MeasureError, match=r"\[4, 5, 6, 7, 8, 9\]"):
        plotdata.sample_runs(tmp_path, "trim", 11)
    with pytest.raises(MeasureError, match="beyond"):
        plotdata.sample_runs(tmp_path, "trim", 3)
    make_runs(tmp_path, "trim", [f"tt_sample_{n}" for n in range(4, 10)])
    runs = plotdata.sample_runs(tmp_path, "trim", 11)
    assert [run.name for run in runs] == [f"tt_sample_{n}" for n in range(1, 12)]


def test_sweep_runs_in_the_order_given(tmp_path):
    make_runs(tmp_path, "ground", ["tt_lgnd_1f", "tt_lgnd_250p", "tt_lgnd_1n"])
    runs = plotdata.sweep_runs(tmp_path, "ground", "lgnd", ["1n", "1f", "250p"])
    assert [value for value, _ in runs] == pytest.approx([1e-9, 1e-15, 250e-12])
    assert [run.name for _, run in runs] == ["tt_lgnd_1n", "tt_lgnd_1f", "tt_lgnd_250p"]
    with pytest.raises(MeasureError, match="lgnd=500p"):
        plotdata.sweep_runs(tmp_path, "ground", "lgnd", ["1f", "500p"])


# THE SCRIPT

def load_script():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def make_output(root):
    """A signoff output folder and a ground sweep built from the cases, two mismatch samples."""
    signoff = root / "signoff"
    for bench in ("ripple", "match", "noise", "stability"):
        for corner in plotdata.CORNERS:
            shutil.copytree(CASES / bench, signoff / "spec" / bench / corner)
    for sample in (1, 2):
        shutil.copytree(CASES / "trim", signoff / "spec" / "trim" / f"tt_sample_{sample}")
    for value in ("1f", "250p"):
        shutil.copytree(CASES / "ground", root / "ground" / "spec" / "ground" / f"tt_lgnd_{value}")
    return ["--signoff", str(signoff), "--ground", str(root / "ground"), "--lgnd", "1f,250p",
            "--samples", "2", "--out", str(root / "png")]


def test_script_draws_every_plot_and_names_its_runs(tmp_path, capsys):
    arguments = make_output(tmp_path)
    assert load_script().main(arguments) == 0
    written = sorted(path.name for path in (tmp_path / "png").iterdir())
    assert written == sorted(["conversion_gain.png", "input_match.png", "noise_figure.png", "stability_dm.png",
                              "stability_cm.png", "tail_trim.png", "ground_bond.png"])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 7
    assert any("tt_sample_1 to tt_sample_2" in line for line in lines)
    assert any("lgnd = 1f, 250p" in line for line in lines)


def test_match_plot_covers_the_band_and_limits_the_span():
    script = load_script()
    frequency = np.arange(57, 67) * 1e9
    figure = script.plot_match({"tt": (frequency, -10 - 0.35 * (frequency / 1e9 - 57))})
    axis = figure.axes[0]
    assert axis.get_xlim() == script.BAND
    assert np.allclose(axis.lines[0].get_xdata(), np.arange(57, 67))
    # the limit is drawn from 58 to 64 GHz only
    (segment,) = axis.collections[0].get_segments()
    assert segment[:, 0].tolist() == [58, 64] and segment[:, 1].tolist() == [-7, -7]


def test_script_draws_nothing_when_a_run_is_missing(tmp_path, capsys):
    arguments = make_output(tmp_path)
    shutil.rmtree(tmp_path / "signoff" / "spec" / "stability" / "ss_cold")
    assert load_script().main(arguments) == 1
    assert not (tmp_path / "png").exists()
    assert "ss_cold" in capsys.readouterr().err
