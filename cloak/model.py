"""System model of the receiver: LNA two-port, mixer and IF buffer stages, Friis cascade."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy import constants, interpolate, optimize

from cloak import measure

LEVEL_OHM = 100.0          # every level is referred to 100 ohm differential
SOURCE_OHM = 100.0         # differential RF source
T0 = 290.0
BAND_HZ = (57e9, 59e9, 61e9, 63e9, 66e9)
CENTRE_HZ = 61e9
IF_HZ = 5e9
IMAGE_HZ = CENTRE_HZ - 2 * IF_HZ   # converts to the same IF with the LO at 56 GHz


class ModelError(ValueError):
    """Block figures that cannot feed the model."""


def db10(ratio):
    return 10 * math.log10(ratio)


def from_db10(value_db):
    return 10 ** (value_db / 10)


# LNA TWO-PORT

def differential_two_port(frequency_hz, s4):
    """Differential-mode two-port (reference 100 ohm) of a four-port in 50 ohm per pin.

    Ports 1 and 2 are the input pins (p, n) and ports 3 and 4 the output pins.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s4 = np.asarray(s4)
    if frequency_hz.ndim != 1 or len(frequency_hz) != len(s4):
        raise ModelError("one frequency is needed for each four-port")
    try:
        sdd, _ = measure.mixed_mode(s4)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="hz"), s=sdd, z0=2 * 50.0)


def read_sparameters(path):
    """Four-port from ngspice's wrdata of s_1_1 to s_4_4, as a differential two-port."""
    names = [f"s{row}{column}" for row in range(1, 5) for column in range(1, 5)]
    try:
        frequency, data = measure.read_complex_columns(path, names)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    s4 = np.stack([np.stack([data[f"s{row}{column}"] for column in range(1, 5)], axis=-1)
                   for row in range(1, 5)], axis=-2)
    return differential_two_port(frequency, s4)


def read_touchstone(path):
    """A two-port from a touchstone file, checked for what the model needs."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:   # scikit-rf raises many kinds on a bad file
        raise ModelError(f"{path}: not a readable touchstone file ({type(error).__name__}: {error})") from None
    if network.nports != 2:
        raise ModelError(f"{path}: {network.nports} ports, a two-port is needed")
    frequency = network.f
    if len(frequency) < 1 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies are missing or not rising")
    if not np.all(np.isfinite(network.s)):
        raise ModelError(f"{path}: S-parameters that are not numbers")
    return network


def at_frequency(network, frequency_hz):
    """S-parameters at one frequency of the network's own points."""
    index = int(np.argmin(np.abs(network.f - frequency_hz)))
    if abs(network.f[index] - frequency_hz) > 1e-6 * frequency_hz:
        raise ModelError(f"no S-parameters at {frequency_hz / 1e9:g} GHz")
    return network.s[index], complex(np.ravel(network.z0[index])[0])


def voltage_gain(network, frequency_hz, source_ohm=SOURCE_OHM, load_ohm=math.inf):
    """Output voltage over the source's open-circuit voltage.

    With the default open load the two-port must hold its real load inside,
    as the LNA's does (the line and the mixer input).
    """
    s, z0 = at_frequency(network, frequency_hz)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    gamma_source = (source_ohm - z0) / (source_ohm + z0)
    gamma_load = 1.0 if math.isinf(load_ohm) else (load_ohm - z0) / (load_ohm + z0)
    gamma_in = s11 + s12 * s21 * gamma_load / (1 - s22 * gamma_load)
    return ((1 + gamma_load) * s21 * (1 - gamma_source)
            / (2 * (1 - s22 * gamma_load) * (1 - gamma_source * gamma_in)))


def level_gain_db(gain, source_ohm=SOURCE_OHM):
    """Level at the output, referred to 100 ohm, over the source's available power."""
    if abs(gain) == 0:
        raise ModelError("no gain")
    return db10(abs(gain) ** 2 * 4 * source_ohm / LEVEL_OHM)


def stability(network):
    """Rollett K and |delta| at every frequency of a two-port."""
    try:
        return measure.rollett(network.s)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# NOISE

def noise_factor(input_noise_v2, level_ohm=LEVEL_OHM, temperature=T0):
    """Noise factor of a stage from its input-referred noise density (V^2/Hz, differential).

    In the level count a noise voltage e carries e^2/level_ohm, against kT
    from the source.
    """
    if not input_noise_v2 >= 0 or not math.isfinite(input_noise_v2):
        raise ModelError(f"input noise {input_noise_v2} is not a number of at least zero")
    return 1 + input_noise_v2 / (level_ohm * constants.Boltzmann * temperature)


# CASCADE

@dataclass
class Stage:
    name: str
    gain_db: float
    noise_factor: float = 1.0
    ip1db_dbm: float = math.inf     # the stage's own input 1 dB point


def cascade_gain_db(stages):
    if not stages:
        raise ModelError("no stages")
    return sum(stage.gain_db for stage in stages)


def cascade_noise_figure_db(stages):
    """Friis: F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..."""
    if not stages:
        raise ModelError("no stages")
    total, gain_ahead = 0.0, 1.0
    for index, stage in enumerate(stages):
        if stage.noise_factor < 1:
            raise ModelError(f"{stage.name}: noise factor {stage.noise_factor} is below 1")
        total += stage.noise_factor if index == 0 else (stage.noise_factor - 1) / gain_ahead
        gain_ahead *= from_db10(stage.gain_db)
    return db10(total)


def single_sideband_noise_figure_db(stages, image_noise_factor, image_gain_db):
    """Friis cascade with the noise of the image band added, referred to the signal.

    The LNA's output noise at the image (its noise factor there, which holds
    the source's own noise) reaches the IF through image_gain_db, the LNA's
    gain at the image plus the mixer's conversion of it. The mixer's and IF
    buffer's own noise lies at the IF and counts once, as in the cascade.
    """
    if len(stages) < 2:
        raise ModelError("an LNA and a mixer are needed ahead of the image term")
    if image_noise_factor is None or not math.isfinite(image_noise_factor) or image_noise_factor < 1:
        raise ModelError(f"image noise factor {image_noise_factor} is not a number of at least 1")
    if image_gain_db is None or not math.isfinite(image_gain_db):
        raise ModelError(f"image gain {image_gain_db} is not a number")
    signal_gain = from_db10(stages[0].gain_db + stages[1].gain_db)
    image = image_noise_factor * from_db10(image_gain_db) / signal_gain
    return db10(from_db10(cascade_noise_figure_db(stages)) + image)


def cascade_ip1db_dbm(stages):
    """Input 1 dB point of the cascade, each stage's own point referred to the input and added as powers."""
    if not stages:
        raise ModelError("no stages")
    inverse, gain_ahead = 0.0, 1.0
    for stage in stages:
        if not math.isinf(stage.ip1db_dbm):
            inverse += gain_ahead / from_db10(stage.ip1db_dbm)
        gain_ahead *= from_db10(stage.gain_db)
    if inverse == 0:
        raise ModelError("no stage has a 1 dB point")
    return -db10(inverse)


def referred_points_dbm(stages):
    """Each stage's own input 1 dB point referred to the cascade input."""
    points, gain_ahead_db = {}, 0.0
    for stage in stages:
        points[stage.name] = stage.ip1db_dbm - gain_ahead_db
        gain_ahead_db += stage.gain_db
    return points


def one_db_point(levels_dbm, gains_db):
    """Input level at which the gain has fallen 1 dB below its value at the lowest level.

    Linear in dB between the levels given, which must rise. None when the
    sweep never falls by 1 dB.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or len(levels) < 2:
        raise ModelError("levels and gains must pair up, two or more")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("levels must rise")
    if not np.all(np.isfinite(gains)):
        raise ModelError("a gain is not a number")
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= 1)[0]
    if not beyond.size:
        return None
    upper = beyond[0]
    curve = interpolate.interp1d(levels[:upper + 1], drop[:upper + 1] - 1)
    return float(optimize.brentq(curve, levels[upper - 1], levels[upper]))


# TRIM

def tail_error_pct(current, reference, ratio):
    """Signed error of a tail current against ratio times the reference, in percent."""
    if reference <= 0 or ratio <= 0:
        raise ModelError("the reference current and ratio must be positive")
    return 100 * (current / (ratio * reference) - 1)


def worst_error_pct(errors_pct):
    """The error of largest magnitude, with its sign."""
    errors = list(errors_pct)
    if not errors:
        raise ModelError("no errors")
    return max(errors, key=abs)


def trim_slope_db_per_pct(gain_a_db, error_a_pct, gain_b_db, error_b_pct):
    """LNA gain change per percent of stage-1 tail current, from two trim codes."""
    if abs(error_b_pct - error_a_pct) < 1e-3:
        raise ModelError("the two codes give the same tail current")
    return (gain_b_db - gain_a_db) / (error_b_pct - error_a_pct)


def gain_at_error_db(gain_db, error_pct, slope_db_per_pct, new_error_pct):
    """LNA gain moved from one tail current error to another along the trim slope."""
    return gain_db + slope_db_per_pct * (new_error_pct - error_pct)


# RIPPLE

def ripple_db(gains_by_frequency):
    """Largest less smallest gain over the band frequencies, all five of them."""
    missing = [f for f in BAND_HZ if f not in gains_by_frequency]
    if missing:
        raise ModelError(f"no gain at {', '.join(f'{f / 1e9:g}' for f in missing)} GHz")
    values = [gains_by_frequency[f] for f in BAND_HZ]
    return max(values) - min(values)


# RECEIVER

@dataclass
class Receiver:
    """Block figures at one corner, the LNA at the tail current error it was simulated at."""
    lna: skrf.Network
    lna_noise_factor: float
    mixer_gain_db: dict            # by RF frequency, mixer input to IF buffer input
    mixer_noise_factor: float      # estimate, .noise with the LO stopped
    ifbuf_gain_db: float
    ifbuf_noise_factor: float
    tail_error_pct: float          # stage 1, signed, as simulated
    trim_slope_db_per_pct: float
    lna_ip1db_dbm: float = math.inf
    mixer_ip1db_dbm: float = math.inf
    ifbuf_ip1db_dbm: float = math.inf
    lna_image_noise_factor: float | None = None   # at IMAGE_HZ
    mixer_image_gain_db: float | None = None      # RF at IMAGE_HZ, LO 5 GHz below CENTRE_HZ

    def lna_gain_db(self, frequency_hz, tail_error_pct=None):
        """Source to mixer input, with the trim error carried into the tail current."""
        gain = level_gain_db(voltage_gain(self.lna, frequency_hz))
        if tail_error_pct is None:
            return gain
        return gain_at_error_db(gain, self.tail_error_pct, self.trim_slope_db_per_pct, tail_error_pct)

    def stages(self, frequency_hz=CENTRE_HZ, tail_error_pct=None):
        if frequency_hz not in self.mixer_gain_db:
            raise ModelError(f"no mixer gain at {frequency_hz / 1e9:g} GHz")
        return [Stage("lna", self.lna_gain_db(frequency_hz, tail_error_pct), self.lna_noise_factor, self.lna_ip1db_dbm),
                Stage("mixer", self.mixer_gain_db[frequency_hz], self.mixer_noise_factor, self.mixer_ip1db_dbm),
                Stage("ifbuf", self.ifbuf_gain_db, self.ifbuf_noise_factor, self.ifbuf_ip1db_dbm)]

    def gain_db(self, frequency_hz=CENTRE_HZ, tail_error_pct=None):
        return cascade_gain_db(self.stages(frequency_hz, tail_error_pct))

    def noise_figure_db(self):
        """Signal-band figure: the Friis cascade at 61 GHz, with no noise from the image band."""
        return cascade_noise_figure_db(self.stages())

    def image_gain_db(self):
        """LNA gain at the image and the mixer's conversion of it, as simulated."""
        if self.mixer_image_gain_db is None:
            raise ModelError("the receiver has no mixer gain at the image")
        return self.lna_gain_db(IMAGE_HZ) + self.mixer_image_gain_db

    def image_rejection_db(self):
        """LNA and mixer gain at 61 GHz over that at its image, 51 GHz."""
        stages = self.stages()
        return stages[0].gain_db + stages[1].gain_db - self.image_gain_db()

    def noise_figure_ssb_db(self):
        """Single-sideband figure at 61 GHz, the image band's noise included."""
        if self.lna_image_noise_factor is None:
            raise ModelError("the receiver has no LNA noise at the image")
        return single_sideband_noise_figure_db(self.stages(), self.lna_image_noise_factor, self.image_gain_db())

    def ripple_db(self):
        return ripple_db({f: self.gain_db(f) for f in BAND_HZ})

    def trim_gain_db(self):
        """What the trim error costs or adds to the gain against an exact trim."""
        return self.gain_db() - self.gain_db(tail_error_pct=0.0)

    def ip1db_dbm(self):
        return cascade_ip1db_dbm(self.stages())
