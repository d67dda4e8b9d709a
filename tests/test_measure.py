import math

import numpy as np
import pytest

from cloak import measure, post
from cloak.measure import MeasureError


def uneven_time(start, stop, count, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, count)
    time = np.concatenate([[0], np.cumsum(steps)])
    return start + (stop - start) * time / time[-1]


# TONES

def test_tone_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(0, 3e-9, 6000)
    wanted = 0.3 * np.sin(2 * np.pi * 5e9 * time)
    interferer = 0.5 * np.cos(2 * np.pi * 61e9 * time)
    phasor = measure.tone_phasor(time, wanted + interferer, 5e9, 2e-9, 3e-9)
    assert abs(abs(phasor) - 0.3) < 1e-3
    # sin is cos delayed by a quarter period: phase -90 degrees, not +90
    assert abs(np.angle(phasor, deg=True) + 90) < 0.5


def test_tone_rejects_partial_periods_and_short_data():
    time = np.linspace(0, 2e-9, 4001)
    value = np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, value, 5e9, 1e-9, 1.55e-9)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, value, 5e9, 1.5e-9, 2.5e-9)


def test_window_mean():
    time = uneven_time(0, 4e-9, 3000)
    value = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert abs(measure.window_mean(time, value, 1e-9, 3e-9) - 2e-3) < 1e-6


def test_transducer_gain_known_powers():
    emf = measure.emf_amplitude(-40, 100)
    assert abs(emf - math.sqrt(8 * 100 * 1e-7)) < 1e-12
    # a matched 100 ohm load straight across that source takes all of the available power
    assert abs(measure.transducer_gain_db(emf / 2, 100, -40)) < 1e-9
    # 10 times the voltage is 20 dB, a factor of 2 is 6 dB
    assert abs(measure.transducer_gain_db(5 * emf, 100, -40) - 20) < 1e-9
    with pytest.raises(MeasureError):
        measure.transducer_gain_db(0, 100, -40)


# S-PARAMETERS

def test_rollett_known_two_ports():
    unstable = np.array([[[0.5, 0.1], [3.0, 0.5]]])
    k, delta = measure.rollett(unstable)
    assert abs(k[0] - 0.8375) < 1e-12
    assert abs(delta[0] - 0.05) < 1e-12
    attenuator = np.array([[[0, 0.5], [0.5, 0]]])
    k, delta = measure.rollett(attenuator)
    assert abs(k[0] - 2.125) < 1e-12
    assert abs(delta[0] - 0.25) < 1e-12


def test_rollett_shape_is_checked():
    with pytest.raises(MeasureError):
        measure.rollett(np.zeros((3, 4, 4)))


def four_port(sdd, scc):
    """Build a four-port from chosen mixed-mode blocks, with no mode conversion."""
    root = 1 / math.sqrt(2)
    transform = root * np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]])
    mixed = np.zeros((1, 4, 4), dtype=complex)
    mixed[0, :2, :2] = sdd
    mixed[0, 2:, 2:] = scc
    return transform.T @ mixed @ transform


def test_mixed_mode_recovers_each_mode():
    sdd = np.array([[0.2, 0.01], [4.0, 0.3]])
    scc = np.array([[0.9, 0.0], [0.05, 0.8]])
    recovered_dd, recovered_cc = measure.mixed_mode(four_port(sdd, scc))
    assert np.allclose(recovered_dd[0], sdd)
    assert np.allclose(recovered_cc[0], scc)


# NOISE

def test_noise_figure():
    source = 4 * measure.BOLTZMANN * 290 * 100
    assert abs(measure.noise_figure_db(2 * source, 100) - 10 * math.log10(2)) < 1e-9
    assert abs(measure.noise_figure_db(source, 100)) < 1e-9
    with pytest.raises(MeasureError):
        measure.noise_figure_db(0.5 * source, 100)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(float("nan"), 100)


# DEVICE LIMITS

SHOW = """ VBIC: Vertical Bipolar Inter-Company Model
     device        q.xq2.qnpn13g2         q.xq.qnpn13g2
      model   xq2:npn13g2_nx_vbic    xq:npn13g2_nx_vbic
        vbe              0.833205              0.831872
        vbc             -0.288503             -0.882585
"""


def test_show_table_and_limits():
    devices = measure.read_show(SHOW)
    assert set(devices) == {"q.xq2.qnpn13g2", "q.xq.qnpn13g2"}
    over, vce = measure.limit_excess(devices, vbe_max=1.6, vbc_max=5.1, vce_max=1.6)
    assert over == ["q.xq.qnpn13g2"]
    assert abs(vce - (0.831872 + 0.882585)) < 1e-9
    # the same devices listed the other way round give the same worst
    reordered = dict(reversed(list(devices.items())))
    assert measure.limit_excess(reordered, 1.6, 5.1, 1.6) == (over, vce)


def test_show_table_garbled():
    with pytest.raises(MeasureError):
        measure.read_show(SHOW.replace("-0.882585", "?????????"))
    with pytest.raises(MeasureError):
        measure.read_show(SHOW.replace("        vbc             -0.288503             -0.882585\n", ""))


# BENCH FILES

def test_read_columns(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    scale, columns = measure.read_columns(path, ["a", "b"])
    assert list(columns["b"]) == [2, 4]
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.dat", ["a"])
    path.write_text("0 1 0 2\n1e-9 3 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])
    path.write_text("0 1 0 2\n1e-9 nan? 1e-9 4\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])


def write_stability(folder, frequencies, k_values):
    """A four-port whose differential K at each point is set by S21 (cm: an attenuator)."""
    lines = []
    for frequency, k in zip(frequencies, k_values):
        # s11 = s22 = 0.5, s12 = 0.1: K = (0.5 + (0.25 - 0.1 s21)^2) / (0.2 s21); solve for s21
        gain = np.roots([0.01, -(0.05 + 0.2 * k), 0.5625]).real.min()
        sdd = np.array([[0.5, 0.1], [gain, 0.5]])
        scc = np.array([[0, 0.5], [0.5, 0]])
        s4 = four_port(sdd, scc)[0]
        fields = []
        for row in range(4):
            for column in range(4):
                value = s4[row, column]
                fields += [f"{frequency:.6e}", f"{value.real:.12e}", f"{value.imag:.12e}"]
        lines.append(" ".join(fields))
    (folder / "stability.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("k_values", [[3.0, 0.8, 2.0], [2.0, 0.8, 3.0]])
def test_stability_picks_the_worst_in_either_order(tmp_path, k_values):
    write_stability(tmp_path, [1e9, 60e9, 110e9], k_values)
    figures = post.bench_stability(tmp_path)
    assert abs(figures["k_dm_min"] - 0.8) < 1e-6
    assert figures["k_dm_min_at_ghz"] == 60
    assert abs(figures["k_cm_min"] - 2.125) < 1e-6


def test_match_picks_the_worst(tmp_path):
    rows = []
    for frequency, s11 in ((58e9, 0.1), (61e9, 0.5), (64e9, 0.2)):
        # differential reflection only: s11 = s22 = g, s12 = s21 = -g gives sdd11 = 2 g
        g = s11 / 2
        values = [g, -g, -g, g]
        rows.append(" ".join(f"{frequency:.6e} {value:.9e} 0" for value in values))
    (tmp_path / "match.dat").write_text("\n".join(rows) + "\n")
    figures = post.bench_match(tmp_path)
    assert abs(figures["s11_max_db"] - 20 * math.log10(0.5)) < 1e-6


def test_post_fails_on_missing_output(tmp_path, capsys):
    assert post.main(["match", "--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_setup_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nsetup: frequency 61e9\nsetup: tone 57e9 61e9\n")
    setup = post.read_setup(log)
    assert post.setup_number(setup, "frequency") == 61e9
    assert setup["tone"] == ["57e9", "61e9"]
    with pytest.raises(MeasureError):
        post.setup_number(setup, "window_start")
    log.write_text("setup: frequency sixty\n")
    with pytest.raises(MeasureError):
        post.setup_number(post.read_setup(log), "frequency")


def write_trim(folder, tail_scale_untrimmed, tail_scale_trimmed, done_at=30e-9):
    time = np.arange(0, 40e-9, 0.1e-9)
    pin = np.full_like(time, 100e-6)
    code = np.where(time < 10e-9, 8, np.where(time < 12e-9, 12, 9))
    scale = np.where(time < 10.25e-9, tail_scale_untrimmed, tail_scale_trimmed)  # the tail lags the code
    tail1 = 50 * pin * scale
    tail2 = 60 * pin * scale
    bits = [((code >> bit) & 1) * 1.2 for bit in (3, 2, 1, 0)]
    done = np.where(time >= done_at, 1.2, 0.0)
    columns = [tail1, tail2, pin, *bits, done, np.full_like(time, 1.2), np.full_like(time, 0.6)]
    lines = [" ".join(f"{t:.6e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    (folder / "trim.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(
        "setup: ratio1 50\nsetup: ratio2 60\nsetup: window_start 35e-9\n"
        "setup: window_stop 39e-9\nsetup: search_after 5e-9\nsetup: untrimmed_span 2e-9\n")


def test_trim_errors_and_code(tmp_path):
    write_trim(tmp_path, 1.06, 0.99)
    figures = post.bench_trim(tmp_path)
    assert figures["code"] == 9
    assert abs(figures["untrimmed_error_pct"] - 6) < 1e-6
    assert abs(figures["tail_error_pct"] - 1) < 1e-6


def test_trim_without_done_gives_no_figure(tmp_path):
    write_trim(tmp_path, 1.06, 0.99, done_at=39.5e-9)
    with pytest.raises(MeasureError):
        post.bench_trim(tmp_path)
