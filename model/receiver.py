"""Wake threshold model of the receiver."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.calibrated import NUMBER, values
from measure.offset import input_offset  # noqa: F401, the bench refers its offsets to the input with it
from measure.tables import MeasureError, read_columns

# Burst and clock
BURST_HZ = 25e6
PERIOD = 1 / BURST_HZ
EDGE = 2e-9
CLOCK = 10e-9
PHASES = (0.0, 10e-9, 20e-9, 30e-9)
SHAPES = {0: "trapezoid", 1: "sine"}

# Per-device noise run at the comparator's preamplifier output, and the comparator's devices in it
NOISE_FILE = "comparator_noise.txt"
COMPARATOR = ".xdut.xcomp."
NOISE_SUM_TOLERANCE = 0.01

# Points of one burst period, and the odd harmonics at which the path's response is taken
STEPS = 2000
HARMONICS = (1, 3, 5, 7, 9, 11, 13, 15)

IDLE_NAMES = ["reset_output", "o2_offset", "o2_cm", "env_idle", "envref_idle", "replica_vd", "balance_offset",
              "gain_dc", "a1", "a2", "gain_25_re", "gain_25_im", "supply_o1", "supply_o2", "supply_env", "psrr_db",
              "noise_o2_out_total", "noise_env_out_total", "sweep_points"]

# Line grid of the static curves
GRID_POINTS = 301


@dataclass
class Blocks:
    """What the block runs give at the calibrated code."""
    figures: dict
    untrimmed: tuple
    codes: dict
    common_modes: list
    filter_points: list
    sweep: dict = field(default_factory=dict)
    path_points: list = field(default_factory=list)

    @property
    def gain_25(self):
        return complex(self.figures["gain_25_re"], self.figures["gain_25_im"])


def point_lines(text, tag, count):
    """Rows of numbers printed as 'TAG n1 n2 ...', each with exactly `count` numbers."""
    rows = []
    for line in text.splitlines():
        if not line.startswith(tag + " "):
            continue
        fields = line.split()[1:]
        if len(fields) != count or not all(re.fullmatch(NUMBER, value) for value in fields):
            raise MeasureError(f"garbled line: {line.strip()}")
        row = tuple(float(value) for value in fields)
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"not finite: {line.strip()}")
        rows.append(row)
    return rows


def static_curves(line, o2, detector):
    """Curves of a ramp up and back down, each direction put on one line grid, then averaged.

    The ramp starts at zero, rises to its top, falls to its bottom and returns to zero, so the
    first and last pieces make the rising direction."""
    top, bottom = int(np.argmax(line)), int(np.argmin(line))
    if not 0 < top < bottom < len(line) - 1:
        raise MeasureError("the sweep is not a ramp up, down and back")
    rising = np.r_[bottom:len(line), 0:top + 1]
    falling = np.arange(bottom, top - 1, -1)
    grid = np.linspace(max(line[rising][0], line[falling][0]), min(line[rising][-1], line[falling][-1]), GRID_POINTS)
    curves = []
    for branch in (rising, falling):
        if np.any(np.diff(line[branch]) <= 0):
            raise MeasureError("the sweep's line voltage is not monotonic in one direction")
        curves.append([np.interp(grid, line[branch], values[branch]) for values in (o2, detector)])
    return {"line": grid, "o2": (curves[0][0] + curves[1][0]) / 2, "detector": (curves[0][1] + curves[1][1]) / 2}


def parse_blocks(text, sweep_path):
    """Read the block runs' log and sweep table; anything missing or garbled raises."""
    figures = values(text, IDLE_NAMES)
    untrimmed = point_lines(text.replace("offset_point untrimmed", "offset_point"), "offset_point", 3)
    codes = {round(code): out for code, out in point_lines(text, "code_point", 2)}
    common_modes = point_lines(text, "cm_point", 5)
    filter_points = point_lines(text, "filter_point", 3)
    path_points = point_lines(text, "path_point", 3)
    if len(untrimmed) != 1 or len(codes) < 2 or len(common_modes) < 5 or len(filter_points) < 3:
        raise MeasureError(f"{len(untrimmed)} untrimmed, {len(codes)} code, {len(common_modes)} common-mode and "
                           f"{len(filter_points)} filter points; 1, 2, 5 and 3 at least expected")
    harmonics = sorted(round(frequency / BURST_HZ) for frequency, _, _ in path_points)
    if harmonics != list(HARMONICS):
        raise MeasureError(f"path response at harmonics {harmonics}, {list(HARMONICS)} expected")
    line, o2, env, envref = (np.array(column) for column in read_columns(sweep_path, 5)[1:])
    if len(line) != round(figures["sweep_points"]):
        raise MeasureError(f"{sweep_path}: {len(line)} rows, {figures['sweep_points']:.0f} in the run")
    sweep = static_curves(line, o2, env - envref)
    return Blocks(figures, untrimmed[0], codes, common_modes, filter_points, sweep, path_points)


# Threshold formula

def formula_threshold(replica_vd, a1, a2, k=1.0):
    """Input threshold in Vppd: a burst of peak k*Vd at O2 matches the replica, and peak to peak is twice that."""
    return 2 * k * replica_vd / (a1 * a2)


# Envelope filter

def filter_tau(points):
    """Time constant of one pole from the ENV to O2 ratio against its lowest-frequency value."""
    points = sorted(points)
    base = abs(complex(points[0][1], points[0][2]))
    taus = []
    for frequency, real, imaginary in points[1:]:
        loss = base / abs(complex(real, imaginary))
        if loss <= 1:
            raise MeasureError(f"the filter does not attenuate at {frequency:g} Hz")
        taus.append(math.sqrt(loss**2 - 1) / (2 * math.pi * frequency))
    return float(np.mean(taus)), (max(taus) - min(taus)) / np.mean(taus)


def periodic_filter(signal, step, tau):
    """Periodic steady state of a one-pole filter over one period of `signal` (sampled every `step`)."""
    decay = math.exp(-step / tau)
    response = np.empty_like(signal)
    level = 0.0
    for index, value in enumerate(signal):
        level = value + (level - value) * decay
        response[index] = level
    # add the start level that makes the period repeat
    start = response[-1] / (1 - decay ** len(signal))
    return response + start * decay ** np.arange(1, len(signal) + 1)


# Burst at the line

def burst(shape, time):
    """Line differential of a unit burst (peak 1) at times after a clock edge, as the wake bench draws it."""
    phase = np.mod(time, PERIOD)
    if shape == 1:
        return np.sin(2 * np.pi * BURST_HZ * phase)
    if shape != 0:
        raise MeasureError(f"unknown burst shape {shape}")
    half = PERIOD / 2
    rising = np.clip(phase / EDGE, 0, 1) * 2 - 1
    falling = 1 - np.clip((phase - half) / EDGE, 0, 1) * 2
    return np.where(phase < half, rising, falling)


# Signal path

class Chain:
    """Line to ENV - ENVREF from the static curves, with the path's gain and delay at 25 MHz."""

    def __init__(self, blocks):
        line, o2 = blocks.sweep["line"], blocks.sweep["o2"]
        if np.any(np.diff(line) <= 0):
            raise MeasureError("the sweep's line voltage is not rising")
        # keep the monotonic part about zero, because O2 flattens into noise where the path clips
        slope = np.sign(o2[-1] - o2[0])
        rising = np.diff(o2) * slope > 0
        centre = int(np.clip(np.searchsorted(line, 0.0), 1, len(line) - 1)) - 1
        if slope == 0 or not rising[centre]:
            raise MeasureError("the line to O2 curve does not rise through zero")
        first, last = centre, centre
        while first > 0 and rising[first - 1]:
            first -= 1
        while last < len(rising) - 1 and rising[last + 1]:
            last += 1
        kept = slice(first, last + 2)
        self.line, self.o2 = line[kept], o2[kept]
        self.detector = blocks.sweep["detector"][kept]
        self.o2_rest = float(np.interp(0.0, self.line, self.o2))
        gain_dc = blocks.figures["gain_dc"]
        if abs(gain_dc) < 1e-3:
            raise MeasureError(f"no gain to O2 ({gain_dc})")
        self.scale = abs(blocks.gain_25) / abs(gain_dc)
        self.delay = -np.angle(blocks.gain_25 * np.sign(gain_dc)) / (2 * np.pi * BURST_HZ)
        self.response = {round(frequency / BURST_HZ): complex(real, imaginary) / gain_dc
                         for frequency, real, imaginary in blocks.path_points}
        self.tau = filter_tau(blocks.filter_points)[0]

    def through_path(self, line):
        """The line waveform over one period shaped by the path's response, as the static curve's input.

        Harmonics above the highest one measured are dropped; the path has lost most of its gain there."""
        spectrum = np.fft.rfft(line)
        shaped = np.zeros_like(spectrum)
        shaped[0] = spectrum[0]
        for harmonic, response in self.response.items():
            shaped[harmonic] = spectrum[harmonic] * response
        return np.fft.irfft(shaped, len(line))

    def at_o2(self, line):
        """O2 differential for a line-equivalent differential."""
        if np.any(line > self.line[-1]) or np.any(line < self.line[0]):
            raise MeasureError("the burst leaves the swept line range")
        return np.interp(line, self.line, self.o2)

    def at_detector(self, o2):
        """ENV - ENVREF for a static O2 differential, from the same sweep."""
        order = np.argsort(self.o2)
        return np.interp(o2, self.o2[order], self.detector[order])

    def envelope(self, vppd, shape):
        """Filtered ENV - ENVREF over one burst period in steady state, and its time points after a clock edge."""
        time = np.arange(STEPS) * PERIOD / STEPS
        line = self.through_path(vppd / 2 * burst(shape, time))
        return time, periodic_filter(self.at_detector(self.at_o2(line)), PERIOD / STEPS, self.tau)

    def samples(self, vppd, shape):
        """ENV - ENVREF at the four clock edges of a burst period."""
        time, level = self.envelope(vppd, shape)
        return [float(np.interp(phase, time, level, period=PERIOD)) for phase in PHASES]

    def least_sample(self, vppd, shape):
        return least(self.samples(vppd, shape))

    def threshold(self, shape, level=0.0, low=1e-3, tolerance=1e-6):
        """Burst amplitude in Vppd whose least clock-edge sample of ENV - ENVREF reaches the comparator's trip.

        level is the trip in V of the static ENV - ENVREF, the detector's unclocked level."""
        time = np.arange(STEPS) * PERIOD / STEPS
        peak = np.abs(self.through_path(burst(shape, time))).max()
        high = 2 * min(-self.line[0], self.line[-1]) / peak * 0.999
        if self.least_sample(low, shape) >= level:
            raise MeasureError(f"the detector is above the trip at {low*1e3:g} mVppd")
        if self.least_sample(high, shape) <= level:
            raise MeasureError(f"the detector stays below the trip up to {high*1e3:g} mVppd")
        while high - low > tolerance:
            middle = (low + high) / 2
            if self.least_sample(middle, shape) > level:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def level_sensitivity(self, shape, level=0.0, change=0.5e-3):
        """Change of the threshold in Vppd per V of trip, about the given trip."""
        return (self.threshold(shape, level + change) - self.threshold(shape, level - change)) / (2 * change)

    def line_at(self, level, from_rest=False):
        """Positive line differential in V at which the static ENV - ENVREF first reaches the level.

        With from_rest, a level that the detector already passes at the least positive line differential gives
        that differential, as for a part whose threshold lies close to its idle level."""
        positive = self.line > 0
        line, detector = self.line[positive], self.detector[positive]
        above = np.nonzero(detector >= level)[0]
        if from_rest and len(above) and above[0] == 0:
            return float(line[0])
        if not len(above) or above[0] == 0:
            raise MeasureError(f"the static ENV - ENVREF does not rise through {level*1e3:+.3f} mV on the positive "
                               f"line side ({detector[0]*1e3:+.3f} to {detector.max()*1e3:+.3f} mV)")
        index = above[0]
        fraction = (level - detector[index - 1]) / (detector[index] - detector[index - 1])
        return float(line[index - 1] + fraction * (line[index] - line[index - 1]))

    def detector_offset(self, vd):
        """Static ENV - ENVREF with the signal squarer at the replica's own differential, both polarities averaged."""
        if not 0 < vd < min(-self.o2.min(), self.o2.max()):
            raise MeasureError(f"replica differential {vd*1e3:.1f} mV outside the swept O2 range")
        return float((self.at_detector(vd) + self.at_detector(-vd)) / 2)

    def square_line(self, rise, tolerance=1e-7):
        """Peak-to-peak line differential of a steady square wave that lifts the static ENV - ENVREF by `rise`.

        Both polarities of the square are averaged, as the envelope filter does. No rise needs no line."""
        if rise <= 0:
            return 0.0

        def lift(vppd):
            both = self.at_detector(self.at_o2(np.array([vppd / 2, -vppd / 2])))
            return float(np.mean(both) - self.at_detector(self.o2_rest))

        low, high = 0.0, 2 * min(-self.line[0], self.line[-1]) * 0.999
        if lift(high) < rise:
            raise MeasureError(f"the static ENV - ENVREF rises by less than {rise*1e3:.3f} mV up to "
                               f"{high*1e3:.1f} mVppd")
        while high - low > tolerance:
            middle = (low + high) / 2
            if lift(middle) >= rise:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def ripple(self, vppd, shape):
        """Peak-to-peak of the filtered ENV - ENVREF over a period, in volts."""
        level = self.envelope(vppd, shape)[1]
        return float(level.max() - level.min())

    def curvature(self):
        """Second derivative of ENV - ENVREF against the O2 differential at rest."""
        order = np.argsort(self.o2)
        o2, detector = self.o2[order], self.detector[order]
        index = int(np.searchsorted(o2, self.o2_rest))
        index = min(max(index, 2), len(o2) - 3)
        return float(np.polyfit(o2[index - 2:index + 3] - self.o2_rest, detector[index - 2:index + 3], 2)[0] * 2)


def least(samples):
    """Least of the sampled values, which sets the threshold."""
    if not samples:
        raise MeasureError("no samples")
    return min(samples)


# Gain against common mode

def deviation_pct(values_):
    """Largest deviation from the mid value (the middle point of the list) in percent."""
    middle = values_[len(values_) // 2]
    return max(abs(value / middle - 1) for value in values_) * 100


# Offset

def trim_step(codes, gain):
    """Input-referred step of one code from the outputs at neighbouring codes."""
    ordered = sorted(codes.items())
    (first, low), (last, high) = ordered[0], ordered[-1]
    if last == first:
        raise MeasureError("one code only")
    return abs(high - low) / (last - first) / abs(gain)


def pair_sigma(coefficient, width, length):
    """Offset sigma of a pair from the kit's threshold mismatch coefficient (V um) and one device's area."""
    return math.sqrt(2) * coefficient / math.sqrt(width * length)


def kit_coefficients(pdk_root):
    """The kit's threshold mismatch coefficients of nfet_01v8 and pfet_01v8, in V um."""
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    found = {}
    for kind in ("nfet_01v8", "pfet_01v8"):
        hit = re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\s*=\s*({NUMBER})", text)
        if not hit:
            raise MeasureError(f"{path}: no mismatch coefficient of {kind}")
        found[kind] = float(hit.group(1))
    return found


def device_size(netlist_text, name):
    """Width and length of a named device in a subcircuit text."""
    hit = re.search(rf"(?mi)^{re.escape(name)}\s.*?\bw=({NUMBER})\s+l=({NUMBER})", netlist_text)
    if not hit:
        raise MeasureError(f"no device {name}")
    return float(hit.group(1)), float(hit.group(2))


def farthest(common_modes, line_cm):
    """The common-mode point farthest from the calibration's, the lower one on a tie."""
    return max(common_modes, key=lambda point: (abs(point[0] - line_cm), -point[0]))


# Idle line

def noise_totals(path):
    """Integrated output noise of each device from the per-device noise run's table.

    ngspice prints each device's total and then one total for each of its noise generators, whose names extend
    the device's name by a dot (MOS) or an underscore (resistors); a name that others extend so is a device."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    overall, totals = None, {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("onoise_total"):
            continue
        hit = re.fullmatch(rf"onoise_total(?:[._](\S+))?\s*=\s*({NUMBER})\s*", line)
        if not hit or not math.isfinite(float(hit.group(2))) or float(hit.group(2)) < 0:
            raise MeasureError(f"garbled noise line: {line.strip()}")
        if hit.group(1) is None:
            overall = float(hit.group(2))
        elif hit.group(1) in totals:
            raise MeasureError(f"{path}: {hit.group(1)} twice")
        else:
            totals[hit.group(1)] = float(hit.group(2))
    devices = {name[:index]: totals[name[:index]] for name in totals
               for index, letter in enumerate(name) if letter in "._" and name[:index] in totals}
    if overall is None or not overall > 0 or not devices:
        raise MeasureError(f"{path}: no total or no devices")
    summed = math.sqrt(sum(value**2 for value in devices.values()))
    if abs(summed / overall - 1) > NOISE_SUM_TOLERANCE:
        raise MeasureError(f"the devices' noise adds up to {summed:.4g} V rms, the run's total is {overall:.4g}")
    return devices


def comparator_noise(devices, env_noise):
    """The comparator's own noise referred to ENV - ENVREF, and its gain from there to its preamplifier output.

    Every other device reaches the preamplifier's output through ENV - ENVREF, whose noise is env_noise, so
    their share there over env_noise is the gain."""
    own = [value for name, value in devices.items() if COMPARATOR in "." + name]
    rest = [value for name, value in devices.items() if COMPARATOR not in "." + name]
    if not own or not rest:
        raise MeasureError(f"{len(own)} comparator devices and {len(rest)} others in the noise run")
    if not env_noise > 0:
        raise MeasureError(f"no noise at ENV - ENVREF ({env_noise})")
    gain = math.sqrt(sum(value**2 for value in rest)) / env_noise
    return math.sqrt(sum(value**2 for value in own)) / gain, gain


def margin_sigma(margin, *noises):
    """Idle margin in units of the rms sum of the given noises."""
    if not noises or not all(noise > 0 for noise in noises):
        raise MeasureError(f"a noise figure is missing or not positive ({noises})")
    return margin / math.sqrt(sum(noise**2 for noise in noises))
