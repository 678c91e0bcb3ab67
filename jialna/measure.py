# ------------------------------------------------------------------
# measure.py  RF figures from ngspice output files
# ------------------------------------------------------------------
import math
import pathlib
import re
import sys
from typing import NamedTuple

import numpy as np
import skrf
from scipy import interpolate

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0                 # the noise figure's source temperature
Z0_OHM = 50.0                     # source, ports and load of every bench
PORT_COUPLING_F = 47e-12          # series capacitor ahead of rf_in in every bench
PAD_F = 300e-15                   # pad and ESD on rf_in
MATCH_HZ = 1.6e9                  # where Re(Zin), gain and the trim are read
BAND_HZ = (0.8e9, 2.4e9)
STABILITY_HZ = (10e6, 10e9)


class MeasurementError(Exception):
    pass


def print_values(figures):
    """Prints figures as the name = value lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_figures(script, compute):
    """Prints the figures that compute() returns, or the error, for a bench's
    post script. Returns the exit status."""
    try:
        results = compute()
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_values(results)
    return 0


def printed_value(text, name, what):
    """The one value that a run printed as a name = value line in text."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{what}: {name} printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise MeasurementError(f"{what}: {name} reads {values[0]!r}, not a number") from None


# ------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------

def read_touchstone(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such Touchstone file")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path}: empty Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone file ({error})") from error
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) < 2:
        raise MeasurementError(f"{path}: fewer than two frequency points")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S-parameters are not all finite")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    return network


def _span(frequency, span, what):
    low, high = span
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(
            f"{what}: data cover {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            f"not the whole {low:.4g} to {high:.4g} Hz")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"{what}: fewer than two points between {low:.4g} and {high:.4g} Hz")
    return keep


def sample_index(frequency, at_hz, what):
    """Index of the sample at at_hz itself; fails where there is none."""
    match = np.nonzero(np.abs(np.asarray(frequency) / at_hz - 1) <= 1e-9)[0]
    if match.size == 0:
        raise MeasurementError(f"{what}: no sample at {at_hz:.4g} Hz")
    return int(match[0])


def require_edges(frequency, span, what):
    """Fails unless the data hold a sample at each end of the span."""
    for edge in span:
        sample_index(frequency, edge, what)


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def s21_min_db(network, band=BAND_HZ):
    keep = _span(network.f, band, "S21")
    return float(np.min(db(network.s[keep, 1, 0])))


def s11_max_db(network, band=BAND_HZ):
    keep = _span(network.f, band, "S11")
    return float(np.max(db(network.s[keep, 0, 0])))


def rollett(network):
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    product = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(product == 0):
        raise MeasurementError("Rollett K: S12*S21 is zero at some frequency")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def k_min(network, span=STABILITY_HZ):
    keep = _span(network.f, span, "K")
    k, _ = rollett(network)
    return float(np.min(k[keep]))


def delta_max(network, span=STABILITY_HZ):
    keep = _span(network.f, span, "delta")
    _, delta = rollett(network)
    return float(np.max(delta[keep]))


def _input_impedance(network, coupling_f, z0):
    if coupling_f <= 0:
        raise MeasurementError("input impedance: the coupling capacitance must be positive")
    omega = 2 * np.pi * network.f
    s11 = network.s[:, 0, 0]
    return z0 * (1 + s11) / (1 - s11) - 1 / (1j * omega * coupling_f)


def input_resistance_ohm(network, coupling_f, at_hz, z0=50.0, sampled=False):
    """Re(Zin) at at_hz behind the port's series coupling capacitor. With
    sampled, the data must hold at_hz itself; without, the value is
    interpolated between the two nearest frequencies."""
    if not network.f[0] <= at_hz <= network.f[-1]:
        raise MeasurementError(f"input impedance: {at_hz:.4g} Hz is outside the data")
    zin = _input_impedance(network, coupling_f, z0)
    if sampled:
        return float(zin.real[sample_index(network.f, at_hz, "input impedance")])
    return float(np.interp(at_hz, network.f, zin.real))


def input_resonance_hz(network, coupling_f, span=BAND_HZ, z0=50.0):
    """Frequency where the input susceptance behind the port's series
    coupling capacitor falls through zero from inductive to capacitive,
    interpolated. Fails where it never does between the data's ends."""
    zin = _input_impedance(network, coupling_f, z0)
    susceptance = np.imag(1 / zin)
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasurementError(
            f"input resonance: the susceptance never crosses zero from {network.f[0]:.4g} "
            f"to {network.f[-1]:.4g} Hz")
    k = rising[-1]
    f0, f1 = network.f[k], network.f[k + 1]
    b0, b1 = susceptance[k], susceptance[k + 1]
    return float(f0 + (f1 - f0) * (-b0) / (b1 - b0))


# ------------------------------------------------------------------
# Tables written by wrdata with wr_vecnames and wr_singlescale
# ------------------------------------------------------------------

def read_matrix(path):
    """The header's names and the data rows as one array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty data file")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unparsed line ({error})") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values are not all finite")
    return header, table


def read_table(path, columns):
    header, table = read_matrix(path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path}: header lacks {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in columns}


# ------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------

def noise_figure_db(inoise, source_ohm, temp_c=None):
    """NF against a 290 K source, from input-referred noise density (V/sqrt(Hz)).

    temp_c is the temperature of a noisy source resistor in the run. Give None
    where the source makes no noise in the run (an S-parameter port), so that
    inoise holds the two-port's own noise alone."""
    excess = np.asarray(inoise) ** 2
    if temp_c is not None:
        excess = excess - 4 * BOLTZMANN * (temp_c + 273.15) * source_ohm
    factor = 1 + excess / (4 * BOLTZMANN * T0_KELVIN * source_ohm)
    if np.any(factor <= 0):
        raise MeasurementError("noise factor below zero: the source resistor is not in the noise run")
    return 10 * np.log10(factor)


def read_noise(path):
    table = read_table(path, ["frequency", "inoise_spectrum"])
    if np.any(np.diff(table["frequency"]) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    return table["frequency"], table["inoise_spectrum"]


def nf_max_db(frequency, inoise, source_ohm, temp_c=None, band=BAND_HZ):
    keep = _span(np.asarray(frequency), band, "NF")
    return float(np.max(noise_figure_db(np.asarray(inoise)[keep], source_ohm, temp_c)))


# ------------------------------------------------------------------
# Transient windows
# ------------------------------------------------------------------

def window(time, start, frequency, periods=16, points_per_period=64):
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    count = periods * points_per_period
    return start + (np.arange(count) + 0.5) * (stop - start) / count


def _resample(time, values, grid):
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not rise")
    return np.interp(grid, time, values)


def real_impedance_ohm(time, voltage, current, frequency, start, periods=16):
    """AC power over mean-square AC current, over whole periods from start."""
    grid = window(time, start, frequency, periods)
    v = _resample(time, voltage, grid)
    i = _resample(time, current, grid)
    v = v - v.mean()
    i = i - i.mean()
    square = np.mean(i * i)
    if square <= 0:
        raise MeasurementError("no AC current in the window")
    return float(np.mean(v * i) / square)


def amplitude(time, values, frequency, start, periods=16):
    """Amplitude of the fundamental over whole periods from start."""
    grid = window(time, start, frequency, periods)
    x = _resample(time, values, grid)
    phasor = 2 * np.mean(x * np.exp(-2j * math.pi * frequency * grid))
    return float(abs(phasor))


def gain_db(time, output, emf, frequency, start, periods=16):
    """Transducer gain from a source EMF into a matched load, 20*log10(2*Vout/Vemf)."""
    source = amplitude(time, emf, frequency, start, periods)
    if source <= 0:
        raise MeasurementError("no source EMF in the window")
    return float(20 * math.log10(2 * amplitude(time, output, frequency, start, periods) / source))


def peak_to_peak(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two points in the window")
    return float(np.max(values[keep]) - np.min(values[keep]))


def mean_over(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(_resample(time, values, grid), grid) / (stop - start))


def first_crossing(time, values, level, after=0.0, rising=True):
    """Time at which values first cross level after a given time, or None."""
    keep = time >= after
    t = time[keep]
    x = values[keep] - level
    if len(t) < 2:
        return None
    sign = x > 0 if rising else x < 0
    index = np.nonzero(~sign[:-1] & sign[1:])[0]
    if len(index) == 0:
        return None
    k = index[0]
    return float(t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k]))


# ------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------
# Slopes outside these ranges mean that the levels never reached the
# region where the fundamental rises 1:1 and the third-order product 3:1.
FUNDAMENTAL_SLOPE = (0.95, 1.05)
PRODUCT_SLOPE = (2.85, 3.15)
FIT_LEAST_LEVELS = 3
TONE_BALANCE_DB = 0.05


class TwoTone(NamedTuple):
    available_dbm: float
    lower: tuple
    upper: tuple


class Intercept(NamedTuple):
    input_dbm: float
    output_db: float
    fundamental_slope: float
    product_slope: float
    first_dbm: float
    last_dbm: float


def tone_amplitude(time, values, frequency, start, stop, points=16384):
    """Amplitude at one frequency over a window that holds whole periods of it.

    The samples are joined by a cubic spline. Straight lines between samples
    10 ps apart read a 1.6 GHz tone 0.007 dB low."""
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"window of {(stop - start) * 1e9:.3f} ns holds {cycles:.4f} periods "
                               f"of {frequency / 1e9:.4f} GHz, not a whole number")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 4:
        raise MeasurementError("tone window: too few samples")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"tone window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                               f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    first = max(np.searchsorted(time, start) - 2, 0)
    last = min(np.searchsorted(time, stop) + 2, len(time))
    spline = interpolate.CubicSpline(time[first:last], values[first:last])
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return float(abs(2 * np.mean(spline(grid) * np.exp(-2j * math.pi * frequency * grid))))


def _dbv(amplitude, what):
    if not amplitude > 0:
        raise MeasurementError(f"no signal at {what}")
    return 20 * math.log10(amplitude)


def two_tone_levels(time, emf, output, tones_hz, start, stop, source_ohm=50.0):
    """Available power of each source tone (dBm) and the output amplitudes
    (dBV) of the tones and their third-order products, as (tone, product)
    for the lower and the upper side."""
    low, high = sorted(tones_hz)
    if low <= 0 or high - low <= 0:
        raise MeasurementError(f"tones of {low / 1e9:.4f} and {high / 1e9:.4f} GHz are not two tones")
    spacing = high - low
    if low - spacing <= 0:
        raise MeasurementError("the lower third-order product falls at or below zero frequency")

    source = [_dbv(tone_amplitude(time, emf, frequency, start, stop), f"the source at {frequency / 1e9:.4f} GHz")
              for frequency in (low, high)]
    if abs(source[0] - source[1]) > TONE_BALANCE_DB:
        raise MeasurementError(f"the source tones differ by {abs(source[0] - source[1]):.3f} dB")
    available_dbm = (source[0] + source[1]) / 2 - 10 * math.log10(8 * source_ohm * 1e-3)

    def level(frequency):
        return _dbv(tone_amplitude(time, output, frequency, start, stop), f"{frequency / 1e9:.4f} GHz")

    return TwoTone(available_dbm,
                   (level(low), level(low - spacing)),
                   (level(high), level(high + spacing)))


def _slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def intercept(levels_dbm, fundamental_db, product_db):
    """Crossing of a 1:1 line through the fundamental and a 3:1 line
    through the third-order product, both fitted over the longest run of
    levels where every step between neighbours holds those slopes within
    the ranges (the lowest such run where two are equal). The free slopes
    fitted over the same run are returned as the check of the region."""
    levels = np.asarray(levels_dbm, dtype=float)
    fundamental = np.asarray(fundamental_db, dtype=float)
    product = np.asarray(product_db, dtype=float)
    if not len(levels) == len(fundamental) == len(product):
        raise MeasurementError("intercept: levels, tones and products differ in number")
    if len(levels) < FIT_LEAST_LEVELS:
        raise MeasurementError(f"intercept: {len(levels)} levels, at least {FIT_LEAST_LEVELS} needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(fundamental)) and np.all(np.isfinite(product))):
        raise MeasurementError("intercept: levels are not all finite")
    order = np.argsort(levels)
    levels, fundamental, product = levels[order], fundamental[order], product[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("intercept: two runs at the same level")

    # steps where both slopes hold
    step = np.diff(levels)
    rise = np.diff(fundamental) / step
    product_rise = np.diff(product) / step
    holds = ((rise >= FUNDAMENTAL_SLOPE[0]) & (rise <= FUNDAMENTAL_SLOPE[1])
             & (product_rise >= PRODUCT_SLOPE[0]) & (product_rise <= PRODUCT_SLOPE[1]))
    best, run_start = (0, 0), None
    for index, held in enumerate(list(holds) + [False]):
        if held and run_start is None:
            run_start = index
        elif not held and run_start is not None:
            if index - run_start > best[1] - best[0]:
                best = (run_start, index)
            run_start = None
    if best[1] - best[0] + 1 < FIT_LEAST_LEVELS:
        slopes = ", ".join(f"{a:.3f}/{b:.3f}" for a, b in zip(rise, product_rise))
        raise MeasurementError(f"no {FIT_LEAST_LEVELS} levels where the tone rises 1:1 and the product 3:1 "
                               f"(slopes between levels {slopes})")

    # fitted slopes
    keep = slice(best[0], best[1] + 1)
    fundamental_slope = _slope(levels[keep], fundamental[keep])
    product_slope = _slope(levels[keep], product[keep])
    if not (FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]
            and PRODUCT_SLOPE[0] <= product_slope <= PRODUCT_SLOPE[1]):
        raise MeasurementError(f"fitted slopes {fundamental_slope:.3f} and {product_slope:.3f} "
                               f"are not 1:1 and 3:1")

    # The lines are drawn at exactly 1:1 and 3:1. Crossing the freely
    # fitted lines would carry the compression of the top levels some
    # 30 dB out to the intercept, where a fitted 0.98 moves it by 0.5 dB.
    fundamental_offset = float(np.mean(fundamental[keep] - levels[keep]))
    product_offset = float(np.mean(product[keep] - 3 * levels[keep]))
    crossing = (fundamental_offset - product_offset) / 2
    return Intercept(crossing, crossing + fundamental_offset, fundamental_slope, product_slope,
                     float(levels[keep][0]), float(levels[keep][-1]))


def iip3(sweep):
    """Intercept of the worse side over a sweep of TwoTone levels, with the
    side's name."""
    if not sweep:
        raise MeasurementError("no two-tone runs")
    levels = [run.available_dbm for run in sweep]
    sides = {}
    for side in ("lower", "upper"):
        pairs = [getattr(run, side) for run in sweep]
        sides[side] = intercept(levels, [pair[0] for pair in pairs], [pair[1] for pair in pairs])
    side = min(sides, key=lambda name: sides[name].input_dbm)
    return sides[side], side
