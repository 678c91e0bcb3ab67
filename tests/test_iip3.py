# ------------------------------------------------------------------
# test_iip3.py  Known answers for the two-tone intercept
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from jialna import iip3_post, measure

LOW, HIGH = iip3_post.TONES_HZ
START, STOP = iip3_post.START_S, iip3_post.STOP_S
LEVELS_DBM = [-backoff for backoff in iip3_post.BACKOFFS_DB]
TIME = np.arange(48e-9, 101e-9, 5e-12)

# a1 = 5 and a3 = -50 put the intercept at 4/3 * 0.1 V^2 of EMF amplitude
A1, A2, A3 = 5.0, 2.0, -50.0


def emf_amplitude(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def expected_dbm(a1, a3):
    return 10 * math.log10((4 / 3) * abs(a1 / a3) / (8 * 50) / 1e-3)


def waveforms(level_dbm, a1=A1, a2=A2, a3=A3, extra=None):
    """Source EMF and output y = a1*x + a2*x^2 + a3*x^3 of two equal tones,
    with extra(time, amplitude) added to the output."""
    amplitude = emf_amplitude(level_dbm)
    x = amplitude * (np.cos(2 * math.pi * LOW * TIME) + np.cos(2 * math.pi * HIGH * TIME))
    y = a1 * x + a2 * x ** 2 + a3 * x ** 3
    if extra is not None:
        y = y + extra(TIME, amplitude)
    return x, y


def sweep(tones=(LOW, HIGH), levels=LEVELS_DBM, **options):
    runs = []
    for level in levels:
        x, y = waveforms(level, **options)
        runs.append(measure.two_tone_levels(TIME, x, y, tones, START, STOP))
    return runs


def product(frequency, a3, scale):
    """Output term equal to scale times the polynomial's own product."""
    return lambda time, amplitude: scale * 0.75 * a3 * amplitude ** 3 * np.cos(2 * math.pi * frequency * time)


# ------------------------------------------------------------------
# Intercept of the fitted lines
# ------------------------------------------------------------------

def test_lines_cross_at_known_level():
    levels = np.array([-50.0, -45.0, -40.0, -35.0, -30.0])
    result = measure.intercept(levels, levels + 10, 3 * levels + 60)
    assert result.input_dbm == pytest.approx(-25.0)
    assert result.output_db == pytest.approx(-15.0)
    assert result.fundamental_slope == pytest.approx(1.0)
    assert result.product_slope == pytest.approx(3.0)


def test_levels_in_any_order():
    levels = np.array([-30.0, -50.0, -40.0, -35.0, -45.0])
    assert measure.intercept(levels, levels + 10, 3 * levels + 60).input_dbm == pytest.approx(-25.0)


def test_compressed_levels_are_left_out():
    levels = np.array([-50.0, -46.0, -42.0, -38.0, -34.0, -30.0])
    fundamental = levels + 10 - np.array([0, 0, 0, 0, 1.0, 3.0])
    result = measure.intercept(levels, fundamental, 3 * levels + 60)
    assert (result.first_dbm, result.last_dbm) == (-50.0, -38.0)
    assert result.input_dbm == pytest.approx(-25.0)


def test_product_floor_at_low_levels_is_left_out():
    levels = np.array([-50.0, -46.0, -42.0, -38.0, -34.0, -30.0])
    product = np.maximum(3 * levels + 60, -70.0)
    result = measure.intercept(levels, levels + 10, product)
    assert (result.first_dbm, result.last_dbm) == (-42.0, -30.0)
    assert result.input_dbm == pytest.approx(-25.0)


@pytest.mark.parametrize("fundamental_slope, product_slope", [(1.0, 2.0), (0.8, 3.0), (1.0, 3.5), (1.0, 0.0)])
def test_no_region_of_slopes_fails(fundamental_slope, product_slope):
    levels = np.array([-50.0, -46.0, -42.0, -38.0, -34.0, -30.0])
    with pytest.raises(measure.MeasurementError, match="1:1"):
        measure.intercept(levels, fundamental_slope * levels, product_slope * levels)


@pytest.mark.parametrize("levels, fundamental, products", [
    ([-50.0, -40.0], [-40.0, -30.0], [-90.0, -60.0]),
    ([-50.0, -40.0, -30.0], [-40.0, -30.0], [-90.0, -60.0, -30.0]),
    ([-50.0, -40.0, -40.0], [-40.0, -30.0, -30.0], [-90.0, -60.0, -60.0]),
    ([-50.0, -40.0, -30.0], [-40.0, float("nan"), -20.0], [-90.0, -60.0, -30.0]),
])
def test_garbled_levels_fail(levels, fundamental, products):
    with pytest.raises(measure.MeasurementError):
        measure.intercept(levels, fundamental, products)


# ------------------------------------------------------------------
# Polynomial swept like the bench
# ------------------------------------------------------------------

def test_known_polynomial():
    result, _ = measure.iip3(sweep())
    assert result.input_dbm == pytest.approx(expected_dbm(A1, A3), abs=0.02)
    assert result.fundamental_slope == pytest.approx(1.0, abs=0.01)
    assert result.product_slope == pytest.approx(3.0, abs=0.01)


def test_factor_of_two_in_a3_is_3_db():
    base, _ = measure.iip3(sweep())
    doubled, _ = measure.iip3(sweep(a3=2 * A3))
    assert base.input_dbm - doubled.input_dbm == pytest.approx(3.01, abs=0.03)
    assert doubled.input_dbm == pytest.approx(expected_dbm(A1, 2 * A3), abs=0.03)


def test_even_order_leaves_intercept():
    result, _ = measure.iip3(sweep(a2=0.0))
    assert result.input_dbm == pytest.approx(expected_dbm(A1, A3), abs=0.02)


def test_compressed_top_of_sweep():
    # intercept near -18 dBm, so the top levels compress by up to 1.8 dB
    a3 = -(4 / 3) * A1 / (8 * 50 * 1e-3 * 10 ** (-18 / 10))
    result, _ = measure.iip3(sweep(a3=a3))
    assert result.last_dbm < -30
    assert result.input_dbm == pytest.approx(-18.0, abs=0.1)


def test_tones_high_then_low():
    result, _ = measure.iip3(sweep(tones=(HIGH, LOW)))
    assert result.input_dbm == pytest.approx(expected_dbm(A1, A3), abs=0.02)


@pytest.mark.parametrize("side, frequency", [("lower", 2 * LOW - HIGH), ("upper", 2 * HIGH - LOW)])
def test_worse_side_is_taken(side, frequency):
    # the product on one side doubled, so that side's intercept is 3 dB lower
    result, worse = measure.iip3(sweep(extra=product(frequency, A3, 1.0)))
    assert worse == side
    assert result.input_dbm == pytest.approx(expected_dbm(A1, A3) - 3.01, abs=0.02)


def test_product_rising_2_to_1_fails():
    def square_law(time, amplitude):
        return 0.5 * amplitude ** 2 * (np.cos(2 * math.pi * (2 * LOW - HIGH) * time)
                                       + np.cos(2 * math.pi * (2 * HIGH - LOW) * time))
    with pytest.raises(measure.MeasurementError, match="1:1"):
        measure.iip3(sweep(a3=0.0, extra=square_law))


def test_product_floor_fails():
    def floor(time, amplitude):
        return 1e-3 * (np.cos(2 * math.pi * (2 * LOW - HIGH) * time) + np.cos(2 * math.pi * (2 * HIGH - LOW) * time))
    with pytest.raises(measure.MeasurementError, match="1:1"):
        measure.iip3(sweep(extra=floor))


def test_window_of_broken_periods_fails():
    x, y = waveforms(-40)
    with pytest.raises(measure.MeasurementError, match="whole number"):
        measure.two_tone_levels(TIME, x, y, (LOW, HIGH), START, STOP - 0.05e-9)


def test_unequal_tones_fail():
    x, y = waveforms(-40)
    x = x + 0.1 * emf_amplitude(-40) * np.cos(2 * math.pi * LOW * TIME)
    with pytest.raises(measure.MeasurementError, match="differ"):
        measure.two_tone_levels(TIME, x, y, (LOW, HIGH), START, STOP)


def test_no_sweep_fails():
    with pytest.raises(measure.MeasurementError):
        measure.iip3([])


# ------------------------------------------------------------------
# Post script on written runs
# ------------------------------------------------------------------

def write_runs(folder, backoffs=iip3_post.BACKOFFS_DB):
    for backoff in backoffs:
        x, y = waveforms(-backoff)
        rows = np.column_stack([TIME, x, 0.5 * y, 0.25 * y])
        lines = [" ".join(iip3_post.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (folder / f"iip3_{backoff}.dat").write_text("\n".join(lines) + "\n")


def test_post_reads_the_runs(tmp_path):
    write_runs(tmp_path)
    figures = iip3_post.figures(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(expected_dbm(A1, A3), abs=0.02)
    assert figures["iip3_core_dbm"] == pytest.approx(expected_dbm(A1, A3), abs=0.02)
    # the output line at the intercept, 0.25*a1 of EMF amplitude, into 50 ohm
    oip3 = 10 * math.log10((0.25 * A1) ** 2 * (4 / 3) * abs(A1 / A3) / (2 * 50) / 1e-3)
    assert figures["oip3_dbm"] == pytest.approx(oip3, abs=0.05)
    assert (tmp_path / iip3_post.TABLE).is_file()


def test_post_missing_run_fails(tmp_path):
    write_runs(tmp_path, iip3_post.BACKOFFS_DB[:-1])
    with pytest.raises(measure.MeasurementError, match="no such"):
        iip3_post.figures(tmp_path)


def test_post_garbled_run_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / f"iip3_{iip3_post.BACKOFFS_DB[2]}.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="unparsed"):
        iip3_post.figures(tmp_path)


def test_post_run_at_wrong_level_fails(tmp_path):
    write_runs(tmp_path)
    first, second = (tmp_path / f"iip3_{backoff}.dat" for backoff in iip3_post.BACKOFFS_DB[:2])
    first.write_text(second.read_text())
    with pytest.raises(measure.MeasurementError, match="not -50 dBm"):
        iip3_post.figures(tmp_path)
