import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from cloak import model, model_bench
from cloak.measure import MeasureError
from cloak.model import ModelError, Stage

CASES = Path(__file__).parent / "cases"


# S-PARAMETER EXTRACTION

def rc_expected(frequency, series_ohm, across_farad, z0=100.0):
    """Differential two-port of a series resistor per pin followed by a capacitor across the pins."""
    series = 2 * series_ohm
    shunt = 2j * math.pi * frequency * across_farad
    a, b, c, d = 1 + series * shunt, series, shunt, 1
    delta = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / delta, 2 * (a * d - b * c) / delta],
                     [2 / delta, (-a + b / z0 - c * z0 + d) / delta]])


@pytest.fixture(scope="module")
def rc_network(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_network.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_network.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return model.read_sparameters(folder / "rc_network.dat")


def test_rc_network_matches_its_formula(rc_network):
    assert rc_network.nports == 2
    assert np.allclose(np.ravel(rc_network.z0), 100)
    for frequency, s in zip(rc_network.f, rc_network.s):
        assert np.allclose(s, rc_expected(frequency, 40, 50e-15), atol=1e-6)


def test_rc_tolerance_catches_a_factor_of_two_and_swapped_ports(rc_network):
    frequency, s = rc_network.f[-1], rc_network.s[-1]
    for wrong in (rc_expected(frequency, 80, 50e-15), rc_expected(frequency, 40, 100e-15),
                  rc_expected(frequency, 40, 50e-15)[::-1, ::-1]):
        assert not np.allclose(s, wrong, atol=1e-6)


def test_open_load_voltage_gain_of_rc_network(rc_network):
    # open output: the capacitor divides the source against 100 ohm of source and 80 ohm in series
    frequency = 60e9
    capacitor = 1 / (2j * math.pi * frequency * 50e-15)
    expected = capacitor / (100 + 80 + capacitor)
    assert abs(model.voltage_gain(rc_network, frequency) - expected) < 1e-6
    assert abs(model.level_gain_db(expected) - 10 * math.log10(4 * abs(expected) ** 2)) < 1e-9


def test_matched_load_gain_of_a_thru():
    thru = skrf.Network(frequency=skrf.Frequency.from_f([61e9], unit="hz"),
                        s=np.array([[[0, 1], [1, 0]]]), z0=100)
    # a matched 100 ohm load takes the available power, an open load doubles the voltage
    assert abs(model.voltage_gain(thru, 61e9, load_ohm=100) - 0.5) < 1e-12
    assert abs(model.voltage_gain(thru, 61e9) - 1.0) < 1e-12
    with pytest.raises(ModelError):
        model.voltage_gain(thru, 60e9)


def test_sparameter_data_garbled_or_missing(tmp_path):
    with pytest.raises(ModelError):
        model.read_sparameters(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 1e9 0.1 0.0\n 2e9 0.1 0.0\n")
    with pytest.raises(ModelError):
        model.read_sparameters(garbled)


# STABILITY

def test_rollett_on_a_known_unstable_two_port():
    network = model.read_touchstone(CASES / "unstable.s2p")
    assert network.s[0, 1, 0] == 2.0 and network.s[0, 0, 1] == 0.2
    k, delta = model.stability(network)
    assert np.allclose(k, -0.564875, atol=1e-9)
    assert np.allclose(delta, 0.41, atol=1e-9)
    assert np.allclose(k, network.stability)


# TOUCHSTONE

def test_garbled_touchstone_fails_clearly():
    with pytest.raises(ModelError, match="garbled.s2p: not a readable touchstone file"):
        model.read_touchstone(CASES / "garbled.s2p")


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.read_touchstone(tmp_path / "lna.s2p")


def test_touchstone_round_trip(tmp_path):
    network = model.read_touchstone(CASES / "unstable.s2p")
    network.write_touchstone(str(tmp_path / "copy"), form="ri")
    again = model.read_touchstone(tmp_path / "copy.s2p")
    assert np.allclose(again.s, network.s) and np.allclose(again.f, network.f)


# FRIIS CASCADE

QUIET = Stage("quiet", gain_db=10, noise_factor=2, ip1db_dbm=-10)
LOUD = Stage("loud", gain_db=20, noise_factor=10, ip1db_dbm=0)


def test_friis_noise_in_both_orders():
    assert abs(model.cascade_noise_figure_db([QUIET, LOUD]) - 10 * math.log10(2 + 9 / 10)) < 1e-12
    assert abs(model.cascade_noise_figure_db([LOUD, QUIET]) - 10 * math.log10(10 + 1 / 100)) < 1e-12


def test_cascade_gain_in_both_orders():
    assert model.cascade_gain_db([QUIET, LOUD]) == model.cascade_gain_db([LOUD, QUIET]) == 30


def test_cascade_compression_in_both_orders():
    # 1/P = 1/0.1 mW + 10/1 mW, and 1/P = 1/1 mW + 100/0.1 mW
    assert abs(model.cascade_ip1db_dbm([QUIET, LOUD]) - 10 * math.log10(1 / 20)) < 1e-9
    assert abs(model.cascade_ip1db_dbm([LOUD, QUIET]) - 10 * math.log10(1 / 1001)) < 1e-9
    assert model.referred_points_dbm([LOUD, QUIET]) == {"loud": 0, "quiet": -30}


def test_cascade_refuses_bad_stages():
    with pytest.raises(ModelError):
        model.cascade_noise_figure_db([Stage("below", 10, noise_factor=0.5)])
    with pytest.raises(ModelError):
        model.cascade_gain_db([])
    with pytest.raises(ModelError):
        model.cascade_ip1db_dbm([Stage("linear", 10)])


def test_noise_factor_of_a_stage():
    source = model.LEVEL_OHM * 1.380649e-23 * 290
    assert abs(model.noise_factor(source) - 2) < 1e-12
    assert model.noise_factor(0) == 1
    with pytest.raises(ModelError):
        model.noise_factor(-source)
    with pytest.raises(ModelError):
        model.noise_factor(float("nan"))


# IMAGE

LNA = Stage("lna", gain_db=20, noise_factor=2)
MIXER = Stage("mixer", gain_db=8)
IFBUF = Stage("ifbuf", gain_db=-2)


def test_image_with_the_signal_gain_adds_3_db():
    cascade = model.cascade_noise_figure_db([LNA, MIXER, IFBUF])
    ssb = model.single_sideband_noise_figure_db([LNA, MIXER, IFBUF], 2, 28)
    assert abs(ssb - cascade - 10 * math.log10(2)) < 1e-9


def test_image_10_db_down():
    cascade = model.cascade_noise_figure_db([LNA, MIXER, IFBUF])
    ssb = model.single_sideband_noise_figure_db([LNA, MIXER, IFBUF], 2, 18)
    assert abs(ssb - cascade - 10 * math.log10(1.1)) < 1e-9


def test_image_term_beside_noisy_later_stages():
    # F = 2 + 10/10 = 3 for the signal, and the image adds 4 x 10^1.7 / 10^2
    stages = [Stage("lna", 10, 2), Stage("mixer", 10, 11), Stage("ifbuf", 0, 1)]
    ssb = model.single_sideband_noise_figure_db(stages, 4, 17)
    assert abs(ssb - 10 * math.log10(3 + 4 * 10 ** -0.3)) < 1e-9
    # the IF side counts once: the same stages with the image far down give the cascade
    assert abs(model.single_sideband_noise_figure_db(stages, 4, -100) - 10 * math.log10(3)) < 1e-9


@pytest.mark.parametrize("factor, gain", [(None, 18), (float("nan"), 18), (0.5, 18), (2, None), (2, float("inf"))])
def test_image_term_refuses_missing_inputs(factor, gain):
    with pytest.raises(ModelError):
        model.single_sideband_noise_figure_db([LNA, MIXER, IFBUF], factor, gain)


def test_image_term_needs_a_mixer():
    with pytest.raises(ModelError):
        model.single_sideband_noise_figure_db([LNA], 2, 18)


# COMPRESSION

def test_one_db_point_known_curve():
    assert abs(model.one_db_point([-40, -30, -20, -10], [10, 9.8, 9.5, 8.5]) - (-15)) < 1e-9
    assert model.one_db_point([-40, -30], [10, 9.5]) is None
    with pytest.raises(ModelError):
        model.one_db_point([-30, -40], [10, 9])


# TRIM

def test_worst_error_in_both_orders():
    assert model.worst_error_pct([1.0, -3.0]) == -3.0
    assert model.worst_error_pct([-3.0, 1.0]) == -3.0
    assert model.worst_error_pct([0.5, 2.0]) == 2.0
    assert model.worst_error_pct([2.0, 0.5]) == 2.0


def test_tail_error_sign_and_size():
    assert abs(model.tail_error_pct(5.1e-3, 100e-6, 50) - 2.0) < 1e-9
    assert abs(model.tail_error_pct(5.88e-3, 100e-6, 60) + 2.0) < 1e-9


def test_trim_slope_and_gain_shift():
    slope = model.trim_slope_db_per_pct(20.0, -1.0, 20.3, 2.0)
    assert abs(slope - 0.1) < 1e-12
    assert abs(model.gain_at_error_db(20.0, -1.0, slope, -11.0) - 19.0) < 1e-12
    with pytest.raises(ModelError):
        model.trim_slope_db_per_pct(20.0, 1.0, 20.3, 1.0)


# RIPPLE

def test_ripple_in_both_orders():
    rising = dict(zip(model.BAND_HZ, [20, 21, 22, 23, 24.5]))
    falling = dict(zip(model.BAND_HZ, [24.5, 23, 22, 21, 20]))
    assert model.ripple_db(rising) == model.ripple_db(falling) == 4.5
    with pytest.raises(ModelError):
        model.ripple_db(dict(zip(model.BAND_HZ[:4], [1, 2, 3, 4])))


# RECEIVER

def flat_lna(gain_db, image_gain_db=None):
    """A matched two-port whose open-load gain into the level count is gain_db, and image_gain_db at 51 GHz."""
    gains = dict.fromkeys(model.BAND_HZ, gain_db)
    if image_gain_db is not None:
        gains[model.IMAGE_HZ] = image_gain_db
    points = sorted(gains)
    s = np.zeros((len(points), 2, 2), dtype=complex)
    s[:, 1, 0] = [10 ** (gains[f] / 20) / 2 for f in points]
    return skrf.Network(frequency=skrf.Frequency.from_f(points, unit="hz"), s=s, z0=100)


def test_receiver_cascade_and_trim():
    receiver = model.Receiver(
        lna=flat_lna(20), lna_noise_factor=2, mixer_gain_db=dict(zip(model.BAND_HZ, [8, 8, 8.5, 8, 7])),
        mixer_noise_factor=101, ifbuf_gain_db=-2, ifbuf_noise_factor=1,
        tail_error_pct=-2.0, trim_slope_db_per_pct=0.05)
    assert abs(receiver.gain_db() - 26.5) < 1e-9
    assert abs(receiver.ripple_db() - 1.5) < 1e-9
    assert abs(receiver.noise_figure_db() - 10 * math.log10(3)) < 1e-9
    assert abs(receiver.trim_gain_db() + 0.1) < 1e-9
    with pytest.raises(ModelError, match="image"):
        receiver.noise_figure_ssb_db()


def image_receiver(lna, image_factor=3.0, mixer_image_db=7.5):
    return model.Receiver(
        lna=lna, lna_noise_factor=2, mixer_gain_db=dict.fromkeys(model.BAND_HZ, 8.5),
        mixer_noise_factor=101, ifbuf_gain_db=-2, ifbuf_noise_factor=1,
        tail_error_pct=0.0, trim_slope_db_per_pct=0.05,
        lna_image_noise_factor=image_factor, mixer_image_gain_db=mixer_image_db)


def test_receiver_single_sideband_figure():
    # the image is 4 dB down in the LNA and 1 dB down in the mixer, 5 dB in all
    receiver = image_receiver(flat_lna(20, image_gain_db=16))
    assert abs(receiver.image_rejection_db() - 5) < 1e-9
    assert abs(receiver.noise_figure_db() - 10 * math.log10(3)) < 1e-9
    assert abs(receiver.noise_figure_ssb_db() - 10 * math.log10(3 + 3 * 10 ** -0.5)) < 1e-9
    # an image that the LNA passes better than the signal gives a negative rejection
    assert abs(image_receiver(flat_lna(20, image_gain_db=23)).image_rejection_db() + 2) < 1e-9


def test_receiver_without_the_image_point_fails():
    with pytest.raises(ModelError, match="51 GHz"):
        image_receiver(flat_lna(20)).noise_figure_ssb_db()
    with pytest.raises(ModelError, match="LNA noise at the image"):
        image_receiver(flat_lna(20, 16), image_factor=None).noise_figure_ssb_db()
    with pytest.raises(ModelError, match="mixer gain at the image"):
        image_receiver(flat_lna(20, 16), mixer_image_db=None).image_rejection_db()


# BENCH HELPERS

def test_tone_fit_over_a_window_of_partial_periods():
    time = np.linspace(0, 1e-9, 4001)
    value = 0.02 * np.cos(2 * np.pi * 61e9 * time + 0.3) + 0.5 * np.sin(2 * np.pi * 56e9 * time) + 0.1
    amplitude = model_bench.tone_fit(time, value, 61e9, (56e9,), 0.2e-9, 0.8e-9)
    assert abs(abs(amplitude) - 0.02) < 1e-6
    assert abs(np.angle(amplitude) - 0.3) < 1e-4


def test_mixer_gains_of_each_segment_and_the_image(tmp_path):
    # the RF beside its LO, 5 GHz below it in the band and 5 GHz above it at the image;
    # no sample falls on a segment's end, where the made-up waveform jumps
    time = np.append(np.arange(0, 5.4e-9, 0.27e-12), 5.4e-9)
    segments = model_bench.MIXER_SEGMENTS
    rf_in = [0.01, 0.012, 0.01, 0.008, 0.01, 0.02]
    if_out = [0.025, 0.03, 0.03, 0.02, 0.02, 0.02]
    index = np.minimum((time // 0.9e-9).astype(int), len(segments) - 1)
    rf_hz = np.array([rf for rf, _ in segments])[index]
    lo_hz = np.array([lo for _, lo in segments])[index]
    rf = np.array(rf_in)[index] * np.sin(2 * np.pi * rf_hz * time) + 0.3 * np.sin(2 * np.pi * lo_hz * time)
    intermediate = np.array(if_out)[index] * np.cos(2 * np.pi * 5e9 * time)
    columns = [rf / 2, -rf / 2, intermediate / 2, -intermediate / 2, intermediate / 4, -intermediate / 4]
    lines = [" ".join(f"{t:.6e} {column[k]:.9e}" for column in columns) for k, t in enumerate(time)]
    (tmp_path / "mixer.dat").write_text("\n".join(lines) + "\n")
    gains = model_bench.mixer_gains(tmp_path / "mixer.dat")
    assert [rf for rf, _ in segments[-1:]] == [51e9] and segments[-1][1] == 56e9
    assert np.allclose(gains, [20 * math.log10(out / inp) for out, inp in zip(if_out, rf_in)], atol=0.02)
    with pytest.raises(MeasureError):
        model_bench.mixer_gains(tmp_path / "mixer.dat", segments=segments + [(47e9, 52e9)])


def test_code_and_tails_from_a_log(tmp_path):
    log = tmp_path / "lna.log"
    log.write_text("setup: trim3 1\nsetup: trim2 0\nsetup: trim1 1\nsetup: trim0 1\n"
                   "tails: found 5e-3 6e-3 1e-4\ntails: lsb0 4.9e-3 5.9e-3 1e-4\ntails: lsb1 5e-3 6e-3 1e-4\n")
    assert model_bench.read_code(log) == 11
    assert model_bench.read_tails(log)["lsb0"] == (4.9e-3, 5.9e-3, 1e-4)
    log.write_text("setup: trim3 1\nsetup: trim2 0\nsetup: trim0 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_code(log)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_tails(log)


def test_deck_is_flattened_with_its_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    (tmp_path / "benches" / "model").mkdir(parents=True)
    (tmp_path / "benches" / "rig.sp").write_text(".param code=8\nxsearch a b search_model\n")
    (tmp_path / "benches" / "model" / "block.sp").write_text(
        "block: a title\n.include benches/rig.sp\n.model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    lines = model_bench.write_deck("block", run, tmp_path, code=11).read_text().splitlines()
    assert lines[:3] == ["block: a title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param code=11" in lines and ".param code=8" not in lines
    assert f'.model m d_cosim sim_args=["{tmp_path}/build/x.vvp"]' in lines
    (tmp_path / "benches" / "rig.sp").write_text("xsearch a b search_model\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.write_deck("block", run, tmp_path, code=11)
