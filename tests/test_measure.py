import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cloak import measure, post
from cloak.measure import MeasureError

CASES = Path(__file__).parent / "cases"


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

SOA = CASES / "soa"


def soa_devices():
    terminals = measure.read_bipolar_terminals((SOA / "soa_listing.txt").read_text())
    nodes = measure.read_node_voltages((SOA / "soa_nodes.txt").read_text())
    return measure.terminal_junctions(terminals, nodes)


def test_terminal_junctions():
    devices = soa_devices()
    assert len(devices) == 6
    pair = devices["q.xdut.xmixer.xq1.qnpn13g2"]
    assert pair["vbe"] == pytest.approx(0.85) and pair["vbc"] == pytest.approx(-0.05) and pair["vce"] == pytest.approx(0.9)
    quad = devices["q.xdut.xmixer.xq3.qnpn13g2"]
    assert quad["vbc"] == pytest.approx(0.1) and quad["vce"] == pytest.approx(0.8)
    # an emitter on node 0
    assert devices["q.xdut.xbias.xqd2.qnpn13g2"]["vbe"] == pytest.approx(0.8)


def test_limits_and_forward_junction():
    devices = soa_devices()
    over, vce = measure.limit_excess(devices, vbe_max=1.6, vbc_max=5.1, vce_max=1.6)
    assert over == ["q.xdut.xbias.xqs.qnpn13g2"]
    assert vce == pytest.approx(1.65)
    # xqr in the bias block is further forward, but outside the signal path
    vbc, worst = measure.largest_forward_vbc(devices, post.SIGNAL_HBTS)
    assert vbc == pytest.approx(0.1) and worst == "q.xdut.xmixer.xq3.qnpn13g2"
    assert measure.largest_forward_vbc(devices, ["q.xdut.xbias."])[0] == pytest.approx(0.3)
    # the same devices listed the other way round give the same worst
    reordered = dict(reversed(list(devices.items())))
    assert measure.limit_excess(reordered, 1.6, 5.1, 1.6) == (over, vce)
    assert measure.largest_forward_vbc(reordered, post.SIGNAL_HBTS) == (vbc, worst)


def test_soa_bench(tmp_path):
    for name in ("soa_listing.txt", "soa_nodes.txt"):
        shutil.copy(SOA / name, tmp_path / name)
    figures = post.bench_soa(tmp_path)
    assert figures == {"over_count": 1.0, "vce_max_v": pytest.approx(1.65), "vbc_forward_max_v": pytest.approx(0.1)}
    (tmp_path / "soa_nodes.txt").unlink()
    with pytest.raises(MeasureError):
        post.bench_soa(tmp_path)


def test_soa_input_garbled():
    listing = (SOA / "soa_listing.txt").read_text()
    nodes = (SOA / "soa_nodes.txt").read_text()
    terminals = measure.read_bipolar_terminals(listing)
    with pytest.raises(MeasureError):
        measure.read_bipolar_terminals("\n".join(line for line in listing.splitlines() if " : q." not in line))
    with pytest.raises(MeasureError):
        measure.read_node_voltages(nodes.replace("1.1000000000e+00", "?????"))
    with pytest.raises(MeasureError):
        measure.read_node_voltages(nodes + "Error: no such vector\n")
    with pytest.raises(MeasureError):
        measure.read_node_voltages("")
    missing = nodes.replace("xdut.xmixer.cmp = 1.1000000000e+00\n", "")
    with pytest.raises(MeasureError):
        measure.terminal_junctions(terminals, measure.read_node_voltages(missing))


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


def write_match(folder, reflections):
    rows = []
    for frequency, s11 in reflections.items():
        # differential reflection only: s11 = s22 = g, s12 = s21 = -g gives sdd11 = 2 g
        g = s11 / 2
        values = [g, -g, -g, g]
        rows.append(" ".join(f"{frequency:.6e} {value:.9e} 0" for value in values))
    (folder / "match.dat").write_text("\n".join(rows) + "\n")


BAND_GRID = [f * 1e9 for f in range(57, 67)]


@pytest.mark.parametrize("worst_in_span, worst_outside", [(59e9, 57e9), (64e9, 66e9)])
def test_match_keeps_the_span_and_the_band_apart(tmp_path, worst_in_span, worst_outside):
    reflections = dict.fromkeys(BAND_GRID, 0.1)
    reflections[worst_in_span] = 0.25
    reflections[worst_outside] = 0.5
    write_match(tmp_path, reflections)
    figures = post.bench_match(tmp_path)
    assert abs(figures["s11_max_db"] - 20 * math.log10(0.25)) < 1e-6
    assert abs(figures["s11_band_max_db"] - 20 * math.log10(0.5)) < 1e-6
    assert abs(figures["s11_at_61g_db"] + 20) < 1e-6


def test_match_without_a_span_end_fails(tmp_path):
    write_match(tmp_path, {f: 0.1 for f in BAND_GRID if f != 64e9})
    with pytest.raises(MeasureError, match="64 GHz"):
        post.bench_match(tmp_path)
    # the former sweep from 58 to 64 GHz gives no band figure
    write_match(tmp_path, {58e9: 0.1, 61e9: 0.5, 64e9: 0.2})
    with pytest.raises(MeasureError, match="57 GHz"):
        post.bench_match(tmp_path)


def test_span_max_needs_numbers_on_its_ends():
    frequency = np.array([57e9, 58e9, 61e9, 64e9, 66e9])
    assert measure.span_max(frequency, [9, 1, 3, 2, 8], 58e9, 64e9) == 3
    assert measure.span_max(frequency, [9, 2, 3, 1, 8], 58e9, 64e9) == 3
    assert measure.span_max(frequency, [0, 4, 3, 1, 8], 58e9, 64e9) == 4
    with pytest.raises(MeasureError, match="60 GHz"):
        measure.span_max(frequency, [9, 1, 3, 2, 8], 58e9, 60e9)
    with pytest.raises(MeasureError, match="not a number"):
        measure.span_max(frequency, [9, 1, np.nan, 2, 8], 58e9, 64e9)


# IMAGE

def test_image_rejection_pairs_each_image_with_its_signal():
    signal = {57e9: 26.0, 59e9: 30.0, 61e9: 26.5, 66e9: 25.5}
    image = {47e9: 22.5, 51e9: 24.5, 56e9: 26.0}
    rejection = measure.image_rejection_db(signal, image, 5e9)
    # signal over image, so an image that converts more than its signal gives a negative figure
    assert rejection == pytest.approx({57e9: 3.5, 61e9: 2.0, 66e9: -0.5}, abs=1e-12)
    with pytest.raises(MeasureError, match="61 GHz"):
        measure.image_rejection_db({57e9: 26.0, 66e9: 25.5}, image, 5e9)
    with pytest.raises(MeasureError, match="no image"):
        measure.image_rejection_db(signal, {}, 5e9)
    with pytest.raises(MeasureError, match="not a number"):
        measure.image_rejection_db(signal, {51e9: float("nan")}, 5e9)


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


def write_trim(folder, tail_scale_untrimmed, tail_scale_trimmed, done_at=30e-9, stage2_extra=0.0):
    time = np.arange(0, 40e-9, 0.1e-9)
    pin = np.full_like(time, 100e-6)
    code = np.where(time < 10e-9, 8, np.where(time < 12e-9, 12, 9))
    scale = np.where(time < 10.25e-9, tail_scale_untrimmed, tail_scale_trimmed)  # the tail lags the code
    tail1 = 50 * pin * scale
    tail2 = 60 * pin * (scale + stage2_extra)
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
    assert abs(figures["done_ns"] - 30) < 1e-6
    assert abs(figures["done_margin_ns"] - 5) < 1e-6


@pytest.mark.parametrize("stage2_extra, worst", [(0.02, 1.0), (-0.02, 3.0)])
def test_trim_takes_the_worse_stage_in_either_order(tmp_path, stage2_extra, worst):
    # stage 2 at 1.01 against stage 1 at 0.99, then stage 2 at 0.97
    write_trim(tmp_path, 1.06, 0.99, stage2_extra=stage2_extra)
    assert abs(post.bench_trim(tmp_path)["tail_error_pct"] - worst) < 1e-6


def test_trim_with_late_done_gives_only_the_timing(tmp_path, capsys):
    write_trim(tmp_path, 1.06, 0.99, done_at=36.5e-9)
    figures = post.bench_trim(tmp_path)
    assert abs(figures["done_margin_ns"] + 1.5) < 1e-6
    assert "tail_error_pct" not in figures
    assert "window" in capsys.readouterr().err


def test_trim_without_done_gives_no_figure(tmp_path):
    write_trim(tmp_path, 1.06, 0.99, done_at=45e-9)
    with pytest.raises(MeasureError):
        post.bench_trim(tmp_path)


def test_done_rise_time():
    time = np.linspace(0, 10e-9, 101)
    done = np.where((time >= 2e-9) & (time < 3e-9) | (time >= 6e-9), 1.2, 0.0)
    # the last rise counts, a short pulse before it does not
    assert abs(post.done_rise_time(time, done, 1.2) - 6e-9) < 1e-15
    assert post.done_rise_time(time, np.where(time < 6e-9, 1.2, 0.0), 1.2) is None
    with pytest.raises(MeasureError):
        post.done_rise_time(time, np.full_like(time, 1.2), 1.2)


def write_chain(folder, done_at, amplitude=0.1, tone_start=20e-9):
    time = np.concatenate([np.arange(0, tone_start, 0.1e-9), uneven_time(tone_start, 23e-9, 6000)[1:]])
    signal = np.where(time >= tone_start, amplitude * np.sin(2 * np.pi * 5e9 * time), 0.0)
    done = np.where(time >= done_at, 1.2, 0.0)
    power = np.full_like(time, 0.06)
    columns = [signal / 2, -signal / 2, power, done, np.full_like(time, 1.2)]
    lines = [" ".join(f"{t:.9e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    (folder / "chain.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(
        "setup: tone 61e9\nsetup: if_hz 5e9\nsetup: pin_dbm -40\nsetup: window_start 22e-9\n"
        "setup: window_stop 23e-9\nsetup: settle 2e-9\nsetup: segment 0\n")


def test_chain_gain_and_search_margin(tmp_path):
    write_chain(tmp_path, done_at=15e-9)
    figures = post.bench_chain(tmp_path)
    # 0.1 V peak across 100 ohm is 50 uW, 27 dB over -40 dBm
    assert abs(figures["gain_db"] - 10 * math.log10(50e-6 / 1e-7)) < 0.01
    assert abs(figures["done_margin_ns"] - 5) < 1e-6
    assert abs(figures["power_mw"] - 60) < 1e-6


def test_chain_with_late_done_gives_no_gain(tmp_path):
    write_chain(tmp_path, done_at=21e-9)
    figures = post.bench_chain(tmp_path)
    assert abs(figures["done_margin_ns"] + 1) < 0.01
    assert "gain_db" not in figures


TONES_HZ = [57e9, 59e9, 61e9, 63e9, 66e9]
IMAGES_HZ = [47e9, 51e9, 56e9]


def write_ripple(folder, amplitudes, images=True, tone_start=20e-9, segment=0.9e-9):
    """Segments of a 5 GHz IF of the given peak amplitudes, one after another from tone_start."""
    stop = tone_start + len(amplitudes) * segment
    time = np.concatenate([np.arange(0, tone_start, 0.1e-9), uneven_time(tone_start, stop, 4000 * len(amplitudes))])
    index = np.clip(((time - tone_start) // segment).astype(int), 0, len(amplitudes) - 1)
    signal = np.where(time >= tone_start, np.asarray(amplitudes)[index] * np.sin(2 * np.pi * 5e9 * time), 0.0)
    done = np.where(time >= 15e-9, 1.2, 0.0)
    columns = [signal / 2, -signal / 2, np.full_like(time, 0.06), done, np.full_like(time, 1.2)]
    lines = [" ".join(f"{t:.9e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    (folder / "chain.dat").write_text("\n".join(lines) + "\n")
    log = [f"setup: tone {' '.join(f'{f:g}' for f in TONES_HZ)}"]
    if images:
        log.append(f"setup: image {' '.join(f'{f:g}' for f in IMAGES_HZ)}")
    log += ["setup: if_hz 5e9", "setup: pin_dbm -40", f"setup: window_start {tone_start + 0.3e-9:g}",
            f"setup: window_stop {tone_start + 0.9e-9:g}", "setup: settle 0.3e-9", f"setup: segment {segment:g}"]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def gain_db(amplitude):
    # peak volts across the 100 ohm pair of loads, over -40 dBm available
    return 10 * math.log10(amplitude ** 2 / 200 / 1e-7)


@pytest.mark.parametrize("image_amplitudes, worst", [((0.05, 0.1, 0.18), 66e9), ((0.2, 0.1, 0.045), 57e9)])
def test_ripple_gains_and_image_rejection(tmp_path, image_amplitudes, worst):
    tones = (0.1, 0.11, 0.12, 0.1, 0.09)
    write_ripple(tmp_path, tones + image_amplitudes)
    figures = post.bench_ripple(tmp_path)
    assert abs(figures["ripple_db"] - 20 * math.log10(0.12 / 0.09)) < 0.01
    assert abs(figures["gain_min_db"] - gain_db(0.09)) < 0.01
    assert abs(figures["image_gain_51g_db"] - gain_db(0.1)) < 0.01
    expected = {57e9: 20 * math.log10(0.1 / image_amplitudes[0]), 61e9: 20 * math.log10(0.12 / 0.1),
                66e9: 20 * math.log10(0.09 / image_amplitudes[2])}
    for rf, rejection in expected.items():
        assert abs(figures[f"image_rejection_{rf / 1e9:.0f}g_db"] - rejection) < 0.01
    assert abs(figures["image_rejection_min_db"] - expected[worst]) < 0.01
    assert "power_mw" not in figures


def test_ripple_without_image_segments_fails(tmp_path):
    write_ripple(tmp_path, (0.1, 0.11, 0.12, 0.1, 0.09), images=False)
    with pytest.raises(MeasureError, match="no image"):
        post.bench_ripple(tmp_path)
    # image segments written but never run
    write_ripple(tmp_path, (0.1, 0.11, 0.12, 0.1, 0.09))
    with pytest.raises(MeasureError, match="does not cover"):
        post.bench_ripple(tmp_path)


def test_ripple_image_without_its_signal_fails(tmp_path):
    write_ripple(tmp_path, (0.1, 0.11, 0.1, 0.09, 0.05, 0.1, 0.18))
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text.replace("setup: tone 5.7e+10 5.9e+10 6.1e+10", "setup: tone 5.7e+10 5.9e+10"))
    with pytest.raises(MeasureError, match="no signal gain at 61 GHz"):
        post.bench_ripple(tmp_path)


def write_slowramp(folder, done_at=60e-9, code_after=9, trimmed_scale=1.02):
    time = np.arange(0, 100e-9, 0.1e-9)
    pin = np.full_like(time, 100e-6)
    vcc = np.where(time < 70e-9, np.minimum(2.0 + 3e6 * np.maximum(time - 8e-9, 0), 2.2), 2.5)
    # a glitch at the start, as a run from uic gives, then the real rise
    ready = np.where((time >= 20e-9) | ((time > 0.4e-9) & (time < 0.8e-9)), 1.2, 0.0)
    done = np.where(time >= done_at, 1.2, 0.0)
    code = np.where(time < done_at, 8, code_after)
    # stage 1 reads high once vcc is raised, stage 2 sits at the target
    scale1 = np.where(time < 70e-9, 1.0, trimmed_scale)
    bits = [((code >> bit) & 1) * 1.2 for bit in (3, 2, 1, 0)]
    columns = [50 * pin * scale1, 60 * pin, pin, vcc, ready, done, np.full_like(time, 1.2), *bits]
    lines = [" ".join(f"{t:.6e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    (folder / "slowramp.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("setup: ratio1 50\nsetup: ratio2 60\nsetup: raise 10e-9\n"
                                    "setup: settle 10e-9\nsetup: window 4e-9\n")


def test_slowramp_error_after_the_raise(tmp_path):
    write_slowramp(tmp_path)
    figures = post.bench_slowramp(tmp_path)
    assert abs(figures["tail_error_pct"] - 2) < 1e-6
    assert abs(figures["trip_v"] - 2.036) < 1e-3
    assert figures["code"] == 9
    assert abs(figures["vcc_v"] - 2.5) < 1e-9


def test_slowramp_without_ready_or_done_fails(tmp_path):
    write_slowramp(tmp_path, done_at=120e-9)
    with pytest.raises(MeasureError):
        post.bench_slowramp(tmp_path)


# STANDBY AND WAKE

def test_bipolar_currents_and_idle_devices():
    text = ("@q.xdut.xmixer.xq1.qnpn13g2[ic] = 2.5e-03\n@q.xdut.xmixer.xq1.qnpn13g2[ib] = 1e-05\n"
            "@q.xdut.xlna.xq1.qnpn13g2[ic] = 3e-12\n@q.xdut.xlna.xq1.qnpn13g2[ib] = -2e-12\n"
            "@q.xdut.xlna.xq1.qnpn13g2[ie] = 1e-12\nvcc = 2.5\n")
    currents = measure.read_bipolar_currents(text)
    assert currents["q.xdut.xlna.xq1.qnpn13g2"] == {"ic": 3e-12, "ib": -2e-12}
    devices = {"q.xdut.xmixer.xq1.qnpn13g2": {"vbe": 0.8, "vbc": -1.2, "vce": 2.0},
               "q.xdut.xlna.xq1.qnpn13g2": {"vbe": 0.0, "vbc": -2.2, "vce": 2.2}}
    idle = measure.idle_devices(devices, currents, 1e-7)
    assert idle == {"q.xdut.xlna.xq1.qnpn13g2"}
    # the idle device is held to vbc_max, the conducting one to vce_max
    over, vce = measure.limit_excess(devices, 1.6, 5.1, 1.6, idle=idle)
    assert over == ["q.xdut.xmixer.xq1.qnpn13g2"] and vce == pytest.approx(2.2)
    assert measure.limit_excess(devices, 1.6, 5.1, 1.6)[0] == list(devices)
    assert measure.limit_excess(devices, 1.6, 2.0, 1.6, idle=idle)[0] == list(devices)
    # a device without both currents, garbled values and a deck without savecurrents fail
    with pytest.raises(MeasureError):
        measure.idle_devices(devices, {"q.xdut.xlna.xq1.qnpn13g2": {"ic": 0.0}}, 1e-7)
    with pytest.raises(MeasureError):
        measure.read_bipolar_currents(text.replace("3e-12", "nan"))
    with pytest.raises(MeasureError):
        measure.read_bipolar_currents(text.replace("2.5e-03", "x"))
    with pytest.raises(MeasureError):
        measure.read_bipolar_currents("vcc = 2.5\n")
    # currents are no node voltages
    assert set(measure.read_node_voltages(text)) == {"vcc"}


def write_standby(folder, vcc_ua=(0.2, 3.0, 0.1), idle_current=1e-12):
    time = np.linspace(0, 70e-9, 141)
    for label, current in zip(("", "_hot", "_novddl"), vcc_ua):
        vcc = np.where(time < 20e-9, 5e-3, current * 1e-6)
        columns = [vcc, np.full_like(time, 2e-9), np.full_like(time, 100e-6)]
        lines = [" ".join(f"{t:.6e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
        (folder / f"standby{label}.dat").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "soa" / "soa_listing.txt", folder / "soa_listing.txt")
    nodes = (CASES / "soa" / "soa_nodes.txt").read_text()
    terminals = measure.read_bipolar_terminals((CASES / "soa" / "soa_listing.txt").read_text())
    # every device idle but xqs, which is 1.65 V across and carries 10 uA
    currents = "".join(f"@{name}[ic] = {10e-6 if 'xqs' in name else idle_current:e}\n"
                       f"@{name}[ib] = {idle_current:e}\n" for name in terminals)
    for label in ("", "_hot"):
        (folder / f"standby{label}_nodes.txt").write_text(nodes + currents)
    (folder / "run.log").write_text("setup: window_start 60e-9\nsetup: window_stop 70e-9\n")


def test_standby_currents_and_limits(tmp_path):
    write_standby(tmp_path)
    figures = post.bench_standby(tmp_path)
    assert figures["vcc_ua"] == pytest.approx(0.2) and figures["vcc_ua_hot"] == pytest.approx(3.0)
    assert figures["vcc_ua_novddl"] == pytest.approx(0.1)
    assert figures["vddl_ua"] == pytest.approx(2e-3) and figures["iref_ua"] == pytest.approx(100)
    # xqs conducts, so its 1.65 V is judged against vce_max
    assert figures["over_count"] == 1 and figures["idle_count"] == 5
    assert figures["over_count_hot"] == 1


def test_standby_limits_follow_the_device_currents(tmp_path):
    # with every device conducting, no device is held to vbc_max
    write_standby(tmp_path, idle_current=2e-6)
    figures = post.bench_standby(tmp_path)
    assert figures["idle_count"] == 0 and figures["over_count"] == 1


def test_standby_without_a_file_fails(tmp_path):
    write_standby(tmp_path)
    (tmp_path / "standby_novddl.dat").unlink()
    with pytest.raises(MeasureError):
        post.bench_standby(tmp_path)
    write_standby(tmp_path)
    (tmp_path / "standby_hot_nodes.txt").unlink()
    with pytest.raises(MeasureError):
        post.bench_standby(tmp_path)


def test_falls():
    assert post.falls(np.array([0, 0, 1, 1, 0, 1, 1]), 0.5) == 1
    assert post.falls(np.array([0, 1, 1, 1]), 0.5) == 0
    assert post.falls(np.array([0, 0, 0]), 0.5) is None
    assert post.falls(np.array([0, 1, 0, 1, 0]), 0.5) == 2


def write_wake(folder, amplitudes=(0.09, 0.1), done_drop=None, code_step=None, spike=False):
    starts = (291.0e-9, 341.0e-9)
    pieces = [np.arange(0, 400e-9, 0.1e-9)]
    pieces += [uneven_time(start - 0.3e-9, start + 0.7e-9, 3000) for start in starts]
    time = np.unique(np.concatenate(pieces))
    signal = np.zeros_like(time)
    for start, amplitude in zip(starts, amplitudes):
        burst = (time >= start - 0.3e-9) & (time < start + 0.7e-9)
        signal[burst] = amplitude * np.sin(2 * np.pi * 5e9 * time[burst])
    done = np.where(time >= 70e-9, 1.2, 0.0)
    if done_drop is not None:
        done[(time >= done_drop) & (time < done_drop + 5e-9)] = 0.0
    enable = np.where((time >= 91e-9) & (time < 191e-9), 0.0, 1.2)
    code = np.where(time < 70e-9, 8, 9)
    if code_step is not None:
        code = np.where(time >= code_step, 10, code)
    bits = [((code >> bit) & 1) * 1.2 for bit in (3, 2, 1, 0)]
    vcc = np.where(enable > 0.6, 0.09, 1e-7)
    columns = [signal / 2, -signal / 2, done, np.full_like(time, 1.2), enable, *bits, vcc]
    lines = [" ".join(f"{t:.9e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    (folder / "wake.dat").write_text("\n".join(lines) + "\n")
    vectors = write_wake_limits(folder, time, spike)
    (folder / "run.log").write_text(
        "setup: if_hz 5e9\nsetup: pin_dbm -40\nsetup: window_start 291.0e-9 341.0e-9\n"
        "setup: window_length 0.6e-9\nsetup: sleep 91e-9\nsetup: wake 191e-9\n"
        f"setup: limit_vectors {' '.join(vectors)}\n")


# The devices of the listing case at their fixed nodes, at most 1.5 V across
# (xqr), all idle from 91 to 195 ns with the mixer's RF pair 2.4 V across
# meanwhile. spike adds 0.7 V to that pair's collector from 195 to 196 ns,
# while it conducts again.
LIMIT_NODES = {"xdut.xmixer.cmp": 1.5, "xdut.xmixer.brfp": 1.3, "xdut.xmixer.ep": 0.5,
               "xdut.mixifp": 2.2, "xdut.xmixer.blop": 1.9, "xdut.xifbuf.cf": 2.4,
               "xdut.xifbuf.bfp": 2.2, "xdut.xifbuf.efp": 1.4, "xdut.xbias.vp": 2.2,
               "iref": 1.7, "xdut.xbias.es": 0.9, "xdut.xbias.ny": 0.8, "xdut.xbias.qrc": 1.5}


def write_wake_limits(folder, time, spike):
    shutil.copy(CASES / "soa" / "soa_listing.txt", folder / "soa_listing.txt")
    terminals = measure.read_bipolar_terminals((CASES / "soa" / "soa_listing.txt").read_text())
    idle = (time >= 91e-9) & (time < 195e-9)
    columns, vectors = [], []
    for name, level in LIMIT_NODES.items():
        value = np.full_like(time, level)
        if name == "xdut.xmixer.cmp":
            value = np.where(idle, 2.9, value)
            if spike:
                value = np.where((time >= 195e-9) & (time < 196e-9), level + 0.7, value)
        columns.append(value)
        vectors.append(f"v({name})")
    for device in terminals:
        columns.append(np.where(idle, 1e-12, 1e-3))
        vectors.append(f"@{device}[ic]")
    lines = [" ".join(f"{t:.9e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    (folder / "wake_limits.dat").write_text("\n".join(lines) + "\n")
    return vectors


def test_wake_gain_step_and_holds(tmp_path):
    write_wake(tmp_path)
    figures = post.bench_wake(tmp_path)
    assert figures["gain_final_db"] == pytest.approx(10 * math.log10(50e-6 / 1e-7), abs=0.01)
    # 0.09 V against 0.1 V is 0.915 dB down
    assert figures["wake_step_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)
    assert figures["done_falls"] == 0 and figures["code_changes"] == 0
    assert figures["done_margin_ns"] == pytest.approx(21, abs=0.2)
    assert figures["wake_delay_ns"] == pytest.approx(100, abs=0.2)
    assert figures["standby_ua"] == pytest.approx(0.1, rel=1e-3)
    # the RF pair's 2.4 V while idle is judged against vbc_max
    assert figures["limits_over_count"] == 0
    assert figures["conducting_vce_max_v"] == pytest.approx(1.5)


def test_wake_limits_catch_a_conducting_device(tmp_path):
    write_wake(tmp_path, spike=True)
    figures = post.bench_wake(tmp_path)
    assert figures["limits_over_count"] == 1
    assert figures["conducting_vce_max_v"] == pytest.approx(1.7)
    (tmp_path / "wake_limits.dat").unlink()
    with pytest.raises(MeasureError):
        post.bench_wake(tmp_path)


def test_wake_sees_a_new_search(tmp_path):
    write_wake(tmp_path, done_drop=200e-9, code_step=250e-9)
    figures = post.bench_wake(tmp_path)
    assert figures["done_falls"] == 1 and figures["code_changes"] == 1


def test_wake_without_its_windows_fails(tmp_path):
    write_wake(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace(" 341.0e-9", ""))
    with pytest.raises(MeasureError):
        post.bench_wake(tmp_path)
