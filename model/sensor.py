# =============================================================================
# sensor.py           Sensor model of current, frequency and count
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

from model import arithmetic

CLOCK_HZ     = 1e6
LONG_CYCLES  = 256
SHORT_CYCLES = 32
TRIM_TEMPS   = (30.0, 100.0)
TRIP_C       = 125
RELEASE_C    = 100

# Each starved stage source is two fingers of the PMOS diode's size, and its
# NMOS copy two of the NMOS diode's, so a stage carries twice the converter current.
STAGE_MIRROR = 2.0
STAGES       = 3

# Effective capacitance polynomial in (T - CAPACITANCE_CENTRE) / CAPACITANCE_SCALE
CAPACITANCE_CENTRE = 30.0
CAPACITANCE_SCALE  = 100.0
CAPACITANCE_ORDER  = 4


class ParameterError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Parameter set
# -----------------------------------------------------------------------------

def _number(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError("%s must be a number" % key)
    return float(value)


def _vector(data, key, length=None):
    if key not in data:
        raise ParameterError("missing %s" % key)
    try:
        values = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError("%s is not a list of numbers" % key) from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ParameterError("%s must be a list of finite numbers" % key)
    if length is not None and values.size != length:
        raise ParameterError("%s has %d values, not %d" % (key, values.size, length))
    return values


def _table(data, key, rows, columns):
    if key not in data:
        raise ParameterError("missing %s" % key)
    try:
        values = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError("%s is not a table of numbers" % key) from None
    if values.shape != (rows, columns) or not np.all(np.isfinite(values)):
        raise ParameterError("%s must be a %d by %d table of finite numbers" % (key, rows, columns))
    return values


def _rising(values, key):
    if values.size < 2 or not np.all(np.diff(values) > 0):
        raise ParameterError("%s must rise strictly" % key)
    return values


def _section(data, key):
    section = data.get(key)
    if not isinstance(section, dict):
        raise ParameterError("missing %s" % key)
    return section


class Parameters:
    """Block tables of one corner, with the interpolants that the model reads."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a mapping")
        self.data = data
        self.corner = str(data.get("corner", ""))
        if not self.corner:
            raise ParameterError("missing corner")
        self.vdd = _number(data, "vdd")
        self.trim_vdd = _number(data, "trim_vdd")
        self.temps = _rising(_vector(data, "temps"), "temps")
        if self.temps.size < 4:
            raise ParameterError("temps needs at least four points")
        count = self.temps.size

        # Stack and rail against temperature, per supply
        supplies = _section(data, "supplies")
        self.stack, self.rail = {}, {}
        for key, table in supplies.items():
            try:
                supply = float(key)
            except ValueError:
                raise ParameterError("supply %r is not a number" % key) from None
            if not isinstance(table, dict):
                raise ParameterError("supply %s must be a mapping" % key)
            self.stack[supply] = CubicSpline(self.temps, _vector(table, "vcs", count))
            self.rail[supply] = CubicSpline(self.temps, _vector(table, "vreg", count))
        for supply in (self.vdd, self.trim_vdd):
            self._supply(supply)

        # Converter: current and source voltage over a gate sweep, per temperature
        converter = _section(data, "converter")
        gate = _rising(_vector(converter, "vcs"), "converter vcs")
        current = _table(converter, "current", count, gate.size)
        source = _table(converter, "source", count, gate.size)
        if not np.all(np.diff(current, axis=1) > 0) or not np.all(current > 0):
            raise ParameterError("converter current must be positive and rise with vcs")
        low = current[:, 0].max()
        high = current[:, -1].min()
        if not low < high:
            raise ParameterError("converter sweeps share no current range")
        self.converter_range = (low, high)
        grid = np.linspace(low, high, 64)
        vgs = np.array([np.interp(grid, row, gate - drop) for row, drop in zip(current, source)])
        resistance = np.array([np.interp(grid, row, drop / row) for row, drop in zip(current, source)])
        self._vgs = RectBivariateSpline(self.temps, grid, vgs)
        self._resistance = RectBivariateSpline(self.temps, grid, resistance)

        # Stage switches, diode-connected, over a current sweep
        switches = _section(data, "switches")
        self.switch_current = _rising(_vector(switches, "current"), "switch current")
        columns = self.switch_current.size
        if columns < 4:
            raise ParameterError("switch current needs at least four points")
        self._vgsn = RectBivariateSpline(self.temps, self.switch_current,
                                         _table(switches, "vgsn", count, columns))
        self._vsgp = RectBivariateSpline(self.temps, self.switch_current,
                                         _table(switches, "vsgp", count, columns))

        self.coefficients = None
        if "capacitance" in data:
            self.coefficients = _vector(data, "capacitance", CAPACITANCE_ORDER + 1)

    @classmethod
    def load(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ParameterError("cannot read %s: %s" % (path, error)) from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError("%s: %s" % (path, error)) from None
        return cls(data)

    def save(self, path):
        data = dict(self.data)
        if self.coefficients is not None:
            data["capacitance"] = [float(value) for value in self.coefficients]
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def _supply(self, supply):
        for known in self.stack:
            if abs(known - supply) < 1e-6:
                return known
        raise ParameterError("no stack and rail tables at %g V" % supply)

    def _temperature(self, temp):
        if not self.temps[0] - 1e-9 <= temp <= self.temps[-1] + 1e-9:
            raise ParameterError("%g C lies outside the tables (%g C to %g C)"
                                 % (temp, self.temps[0], self.temps[-1]))
        return float(temp)

    # Block laws
    def vcs(self, temp, supply):
        return float(self.stack[self._supply(supply)](self._temperature(temp)))

    def vreg(self, temp, supply):
        return float(self.rail[self._supply(supply)](self._temperature(temp)))

    def vgs(self, current, temp):
        return float(self._vgs(self._temperature(temp), current)[0, 0])

    def resistance(self, current, temp):
        return float(self._resistance(self._temperature(temp), current)[0, 0])

    def vgsn(self, current, temp):
        return float(self._vgsn(self._temperature(temp), self._switch(current))[0, 0])

    def vsgp(self, current, temp):
        return float(self._vsgp(self._temperature(temp), self._switch(current))[0, 0])

    def _switch(self, current):
        if not self.switch_current[0] <= current <= self.switch_current[-1]:
            raise ParameterError("stage current %.3g A lies outside the switch sweep" % current)
        return current

    def capacitance(self, temp):
        if self.coefficients is None:
            raise ParameterError("the stage capacitance is not fitted")
        scaled = (self._temperature(temp) - CAPACITANCE_CENTRE) / CAPACITANCE_SCALE
        return float(np.polyval(self.coefficients[::-1], scaled))


# -----------------------------------------------------------------------------
# Converter and ring
# -----------------------------------------------------------------------------

def converter_current(parameters, vcs, temp):
    """Solve I = (vcs - VGS(I, T)) / Rs(I, T)."""
    def balance(current):
        return vcs - parameters.vgs(current, temp) - current * parameters.resistance(current, temp)

    low, high = parameters.converter_range
    if balance(low) * balance(high) > 0:
        raise ParameterError("vcs %.4f V at %g C lies outside the converter sweep" % (vcs, temp))
    return brentq(balance, low, high, xtol=1e-15, rtol=1e-12)


def stage_current(parameters, temp, supply):
    vcs = parameters.vcs(temp, supply)
    return STAGE_MIRROR * converter_current(parameters, vcs, temp)


def effective_swing(parameters, current, temp):
    """Veff, the voltage a stage node slews through in one period."""
    return parameters.vgsn(current, temp) + parameters.vsgp(current, temp)


def frequency(parameters, temp, supply):
    """f = I / (3 C Veff), with I the starved stage current."""
    current = stage_current(parameters, temp, supply)
    swing = effective_swing(parameters, current, temp)
    return current / (STAGES * parameters.capacitance(temp) * swing)


def fit_capacitance(parameters, temps, frequencies):
    """Effective stage capacitance C(T) from ring transients at the run's supply."""
    temps = np.asarray(temps, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if temps.size != frequencies.size or temps.size < CAPACITANCE_ORDER + 2:
        raise ParameterError("the fit needs %d ring frequencies" % (CAPACITANCE_ORDER + 2))
    if not np.all(frequencies > 0):
        raise ParameterError("ring frequencies must be positive")
    capacitances = []
    for temp, ring in zip(temps, frequencies):
        current = stage_current(parameters, temp, parameters.vdd)
        capacitances.append(current / (STAGES * ring * effective_swing(parameters, current, temp)))
    scaled = (temps - CAPACITANCE_CENTRE) / CAPACITANCE_SCALE
    parameters.coefficients = np.polyfit(scaled, capacitances, CAPACITANCE_ORDER)[::-1]
    fitted = np.array([frequency(parameters, temp, parameters.vdd) for temp in temps])
    return np.array(capacitances), fitted / frequencies - 1.0


# -----------------------------------------------------------------------------
# Count, trim and reading
# -----------------------------------------------------------------------------

def mean_count(ring_hz, cycles=LONG_CYCLES):
    """Mean count of one window, in its own units."""
    if not ring_hz > 0:
        raise ParameterError("ring frequency must be positive")
    return ring_hz * cycles / CLOCK_HZ


def window_counts(ring_hz, cycles=LONG_CYCLES):
    """Counts in 256-cycle units that a window can give, by its phase."""
    if cycles not in (LONG_CYCLES, SHORT_CYCLES):
        raise ParameterError("a window is %d or %d cycles" % (LONG_CYCLES, SHORT_CYCLES))
    count = mean_count(ring_hz, cycles)
    raws = sorted({math.floor(count), math.ceil(count)})
    return [(raw, arithmetic.scaled_count(raw, cycles == LONG_CYCLES)) for raw in raws]


def trim_codes(count_low, count_high):
    """trim_slope and trim_offset of the line through the 30 C and 100 C counts."""
    return arithmetic.trim_pins(count_low, count_high, *TRIM_TEMPS)


def reading_error(ring_hz, temp, slope, offset, cycles=LONG_CYCLES):
    """Worst signed reading error over both window phases, through the logic."""
    errors = []
    for raw, (count, overflow) in window_counts(ring_hz, cycles):
        result = arithmetic.conversion(raw, cycles == LONG_CYCLES, slope, offset,
                                       TRIP_C, RELEASE_C)
        if result["fault"]:
            raise ParameterError("count %d faults at %g C" % (count, temp))
        errors.append(result["temp"] * arithmetic.TEMP_LSB - temp)
    return max(errors, key=abs)


def trimmed_errors(trim_frequencies, read_frequencies, cycles=LONG_CYCLES):
    """Errors at each reading temperature, on the trim of the two trim frequencies."""
    slope, offset = trim_codes(*[mean_count(ring) for ring in trim_frequencies])
    errors = {temp: reading_error(ring, temp, slope, offset, cycles)
              for temp, ring in read_frequencies.items()}
    return slope, offset, errors


def counts_per_degree(parameters, temp, supply, step=2.5):
    low = max(temp - step, parameters.temps[0])
    high = min(temp + step, parameters.temps[-1])
    rise = mean_count(frequency(parameters, high, supply)) - mean_count(frequency(parameters, low, supply))
    return abs(rise) / (high - low)


# -----------------------------------------------------------------------------
# Jitter estimate
# -----------------------------------------------------------------------------

def count_spread(noise_hz, spectrum, current, ring_hz, cycles):
    """Count sigma, in 256-cycle units, from the stage current's noise density.

    The stage current's noise, taken as fractional frequency noise, is averaged
    by the window, whose weight is sinc^2 of the noise frequency times its length.
    """
    noise_hz = np.asarray(noise_hz, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if noise_hz.size < 2 or noise_hz.size != spectrum.size:
        raise ParameterError("noise needs matching frequency and density lists")
    if not np.all(np.diff(noise_hz) > 0) or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ParameterError("noise density must be finite and non-negative on rising frequencies")
    if not current > 0:
        raise ParameterError("stage current must be positive")
    window_s = cycles / CLOCK_HZ
    weight = np.sinc(noise_hz * window_s) ** 2
    fraction = math.sqrt(trapezoid((spectrum / current) ** 2 * weight, noise_hz))
    return mean_count(ring_hz, cycles) * fraction * LONG_CYCLES / cycles


def ring_count_spread(pullup, pulldown, ring_hz, cycles):
    """Count sigma of the ring from its pull-up and pull-down current noise.

    Rising and falling edges take about half a period each, so the ring's
    fractional frequency noise is the mean of the two sides. The sides share the
    converter's noise, so their sigmas are added, which bounds the mean from above.
    """
    spreads = [count_spread(side["frequency"], side["spectrum"], side["current"], ring_hz, cycles)
               for side in (pullup, pulldown)]
    return 0.5 * sum(spreads)
