# ==============================================================================
# frontend.py   PAULA error and noise model
# ==============================================================================

from dataclasses import dataclass, field

import numpy
from scipy.interpolate import CubicSpline

# ------------------------------------------------------------------------------
# Element and application
# ------------------------------------------------------------------------------

# Callendar coefficients of the Pt-100 element (IEC 60751, above 0 C)
R0 = 100.0
A  = 3.9083e-3
B  = -5.775e-7

RSET        = 1.25e3    # external, zero TC
VREF_SOURCE = 1.25      # bench reference
VREF_SERIES = 10.0      # its series resistance
PEDESTAL    = 0.5
SLOPE       = {1: 0.010, 2: 0.005}
SPAN        = {1: (0, 85), 2: (0, 125)}
BOLTZMANN   = 1.380649e-23


def element(temperature):
    """Callendar resistance of the element, ohm."""
    t = numpy.asarray(temperature, dtype=float)
    return R0 * (1 + A * t + B * t ** 2)


def element_nonlinear(temperature):
    """The quadratic part of the Callendar resistance, ohm."""
    t = numpy.asarray(temperature, dtype=float)
    return R0 * B * t ** 2


# ------------------------------------------------------------------------------
# Curves from block simulations
# ------------------------------------------------------------------------------

def checked_points(abscissa, ordinate, what):
    """Two matching float arrays of two points or more, the first increasing and both finite."""
    abscissa = numpy.asarray(abscissa, dtype=float)
    ordinate = numpy.asarray(ordinate, dtype=float)
    if abscissa.ndim != 1 or abscissa.shape != ordinate.shape or len(abscissa) < 2:
        raise ValueError(f"{what} needs matching arrays of two points or more")
    if not numpy.all(numpy.diff(abscissa) > 0):
        raise ValueError(f"the points of {what} must increase")
    if not numpy.all(numpy.isfinite(ordinate)):
        raise ValueError(f"{what} holds a value that is not a number")
    return abscissa, ordinate


class Curve:
    """A quantity against temperature, from a simulation grid, cubic between the points."""

    def __init__(self, temperature, value):
        temperature, value = checked_points(temperature, value, "a curve")
        self.low, self.high = temperature[0], temperature[-1]
        self.spline = CubicSpline(temperature, value) if len(temperature) > 3 else None
        self.points = temperature, value

    @classmethod
    def constant(cls, value, low=0.0, high=125.0):
        return cls([low, high], [value, value])

    def __call__(self, temperature):
        t = numpy.asarray(temperature, dtype=float)
        if numpy.any(t < self.low - 1e-9) or numpy.any(t > self.high + 1e-9):
            raise ValueError(f"{t.min():g} to {t.max():g} C lies outside the curve's {self.low:g} to {self.high:g} C")
        if self.spline is None:
            return numpy.interp(t, *self.points)
        return self.spline(t)


class Spectrum:
    """A noise density in V per root hertz, power-law between the points."""

    def __init__(self, frequency, density):
        frequency, density = checked_points(frequency, density, "a spectrum")
        if frequency[0] <= 0 or numpy.any(density < 0):
            raise ValueError("a spectrum needs positive frequencies and no negative density")
        self.frequency, self.density = frequency, density

    @classmethod
    def white(cls, density, low=0.01, high=1e6):
        return cls([low, high], [density, density])

    def __call__(self, frequency):
        f = numpy.asarray(frequency, dtype=float)
        if numpy.any(f < self.frequency[0] * (1 - 1e-9)) or numpy.any(f > self.frequency[-1] * (1 + 1e-9)):
            raise ValueError("a frequency lies outside the spectrum")
        power = numpy.interp(numpy.log(f), numpy.log(self.frequency), numpy.log(numpy.maximum(self.density, 1e-30) ** 2))
        return numpy.sqrt(numpy.exp(power))


def band_rms(frequency, power, low, high):
    """rms over low to high of a power density given at points, each segment a power law."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.maximum(numpy.asarray(power, dtype=float), 1e-60)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the points {frequency[0]:g} to {frequency[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    f = numpy.concatenate(([low], frequency[inside], [high]))
    s = numpy.exp(numpy.interp(numpy.log(f), numpy.log(frequency), numpy.log(power)))
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        exponent = numpy.log(s2 / s1) / numpy.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * numpy.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(numpy.sqrt(total))


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@dataclass
class Excitation:
    """RTDN held at VREFX plus the amplifier's offset, so the element's drop is ratiometric."""
    offset: Curve                  # V(RTDN) - V(VREFX)
    noise: Spectrum                # drop across the element, element and RSET included
    rset: float = RSET

    def current(self, temperature, vrefx):
        return (vrefx + self.offset(temperature)) / self.rset

    def drop(self, temperature, vrefx):
        return self.current(temperature, vrefx) * element(temperature)


@dataclass
class Amplifier:
    """VIA = VIA0 + k_ref (VREFX - VREFX0) - G (drop - drop0), each term against temperature."""
    output: Curve                  # VIA0 at drop0 and VREFX0
    gain: Curve                    # G, about 5
    reference: Curve               # k_ref, about 1
    vrefx: Curve                   # VREFX0, the pin in its own simulation
    drop0: float
    current: Curve                 # drawn from VREFX
    noise: Spectrum                # input-referred

    def via(self, temperature, drop, vrefx):
        return (self.output(temperature) + self.reference(temperature) * (vrefx - self.vrefx(temperature))
                - self.gain(temperature) * (drop - self.drop0))

    def gain_change(self, low=0.0, high=125.0, step=1.0):
        """(G_max - G_min) / G_mean over low to high, a fraction."""
        if self.gain.low > low + 1e-9 or self.gain.high < high - 1e-9:
            raise ValueError(f"the gain curve spans {self.gain.low:g} to {self.gain.high:g} C, not {low:g} to {high:g} C")
        gain = self.gain(numpy.arange(low, high + step / 2, step))
        return float((gain.max() - gain.min()) / gain.mean())


@dataclass
class Bandgap:
    vbg: Curve
    noise: Spectrum


@dataclass
class Weights:
    """VO = VO0 + c_ia (VIA - VIA0) + c_bg (VBG - VBG0) + c_ref (VREFX - VREFX0) at one range and code."""
    output: Curve
    via: Curve
    vbg: Curve
    reference: Curve
    vrefx: Curve                   # VREFX0, the pin in its own simulation
    current: Curve                 # drawn from VREFX
    via0: float
    vbg0: float


@dataclass
class Summer:
    """Weights of one range at each of its 16 codes."""
    codes: dict                    # code -> Weights
    noise: Spectrum                # at the held code, ideal inputs

    def weights(self, code):
        if code not in self.codes:
            raise ValueError(f"code {code} has no summer weights")
        return self.codes[code]


# ------------------------------------------------------------------------------
# Whole front end
# ------------------------------------------------------------------------------

@dataclass
class FrontEnd:
    excitation: Excitation
    amplifier: Amplifier
    bandgap: Bandgap
    summers: dict                  # range -> Summer
    held: dict = field(default_factory=lambda: {1: 7, 2: 12})

    def vrefx(self, temperature, weights):
        """VREFX at the pin, the bench source less the drop of every block's current."""
        drawn = self.amplifier.current(temperature) + weights.current(temperature)
        return VREF_SOURCE - VREF_SERIES * drawn

    def vo(self, temperature, range_, code=None):
        code = self.held[range_] if code is None else code
        weights = self.summers[range_].weights(code)
        t = numpy.asarray(temperature, dtype=float)
        vrefx = self.vrefx(t, weights)
        drop = self.excitation.drop(t, vrefx)
        via = self.amplifier.via(t, drop, vrefx)
        vbg = self.bandgap.vbg(t)
        return (weights.output(t) + weights.via(t) * (via - weights.via0) + weights.vbg(t) * (vbg - weights.vbg0)
                + weights.reference(t) * (vrefx - weights.vrefx(t)))

    # linearity

    def nonlinearity_curve(self, range_, code=None, step=1.0):
        """Distance of VO from the line through its end points, in C of that line."""
        low, high = SPAN[range_]
        t = numpy.arange(low, high + step / 2, step)
        vo = self.vo(t, range_, code)
        return t, endpoint_residual(t, vo)

    def nonlinearity(self, range_, code=None):
        return float(numpy.max(numpy.abs(self.nonlinearity_curve(range_, code)[1])))

    def best_code(self, range_):
        """Code of least nonlinearity; a tie goes to the code nearer the middle."""
        return min(self.summers[range_].codes, key=lambda code: (round(self.nonlinearity(range_, code), 9), abs(code - 7.5)))

    def error(self, range_, code=None):
        """Untrimmed error against 0.5 V + S T, in C."""
        low, high = SPAN[range_]
        t = numpy.arange(low, high + 0.5, 1.0)
        return float(numpy.max(numpy.abs(self.vo(t, range_, code) - PEDESTAL - SLOPE[range_] * t)) / SLOPE[range_])

    # noise

    def slope(self, range_, code=None):
        low, high = SPAN[range_]
        return float((self.vo(high, range_, code) - self.vo(low, range_, code)) / (high - low))

    def input_gain(self, range_, temperature, code=None):
        """VO per volt of drop across the element."""
        weights = self.summers[range_].weights(self.held[range_] if code is None else code)
        return float(weights.via(temperature) * -self.amplifier.gain(temperature))

    def output_noise(self, frequency, range_, temperature):
        """VO noise density: the drop and the amplifier's input through both gains, VBG, the summer."""
        weights = self.summers[range_].weights(self.held[range_])
        gain = self.input_gain(range_, temperature)
        power = (gain ** 2 * (self.excitation.noise(frequency) ** 2 + self.amplifier.noise(frequency) ** 2)
                 + float(weights.vbg(temperature)) ** 2 * self.bandgap.noise(frequency) ** 2
                 + self.summers[range_].noise(frequency) ** 2)
        return numpy.sqrt(power)

    def low_frequency_noise(self, range_, temperature, low=0.1, high=10.0):
        """Output noise over low to high, rms, in C."""
        frequency = numpy.logspace(numpy.log10(low), numpy.log10(high), 201)
        rms = band_rms(frequency, self.output_noise(frequency, range_, temperature) ** 2, low, high)
        return rms / self.slope(range_)

    def spot_noise(self, range_, temperature, frequency=1e3):
        """Input-referred density at one frequency, V per root hertz at the element."""
        density = self.output_noise(numpy.array([frequency]), range_, temperature)[0]
        return float(density / abs(self.input_gain(range_, temperature)))


def endpoint_residual(temperature, output):
    """output less the line through its end points, in C of that line."""
    t = numpy.asarray(temperature, dtype=float)
    v = numpy.asarray(output, dtype=float)
    slope = (v[-1] - v[0]) / (t[-1] - t[0])
    if slope == 0:
        raise ValueError("the output does not move with temperature")
    return (v - v[0] - slope * (t - t[0])) / slope
