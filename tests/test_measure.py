# ----------------------------------------------------------------------------
# test_measure.py    cut-off, peaking, noise and wrdata reading tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from lenbandtrim.measure import (Bound, MeasureError, gain_db, highcut_hz, integrate_noise,
                                 lowcut_hz, peaking_db, read_wrdata, settle_time, value_at)

# 20 points a decade, 1 mHz to 1 MHz
FREQ = np.logspace(-3, 6, 181)


def band_pass(freq, f_low, f_high):
    s = 1j * freq
    return (s / f_low) / ((1 + s / f_low) * (1 + s / f_high))


def exact_corners(f_low, f_high, ref_freq):
    """Both frequencies where |H| is 3 dB under |H(ref_freq)|, from the transfer function."""
    level = abs(band_pass(ref_freq, f_low, f_high)) ** 2 * 10 ** -0.3
    ratio = (f_low / f_high) ** 2
    # |H|^2 = x / ((1 + x)(1 + ratio x)), x = (f / f_low)^2
    roots = np.roots([level * ratio, level * (1 + ratio) - 1, level])
    return tuple(f_low * np.sqrt(np.sort(roots.real)))


# ----------------------------------------------------------------------------
# Cut-offs
# ----------------------------------------------------------------------------

def test_spike_band_corners():
    gain = gain_db(band_pass(FREQ, 1.6, 14e3))
    low, high = exact_corners(1.6, 14e3, 1e3)

    assert lowcut_hz(FREQ, gain, value_at(FREQ, gain, 1e3)) == pytest.approx(low, rel=0.01)
    assert highcut_hz(FREQ, gain, 1e3) == pytest.approx(high, rel=0.01)
    assert low == pytest.approx(1.6, rel=0.01)
    assert high == pytest.approx(14e3, rel=0.01)


def test_field_potential_corner_referenced_at_20_hz():
    gain = gain_db(band_pass(FREQ, 1.6, 280.0))
    _, high = exact_corners(1.6, 280.0, 20.0)

    assert highcut_hz(FREQ, gain, 20.0) == pytest.approx(high, rel=0.01)
    assert high == pytest.approx(280.0, rel=0.02)


def test_lowcut_bounds():
    below = gain_db(band_pass(FREQ, 1e-3, 14e3))
    above = gain_db(band_pass(FREQ, 500.0, 14e3))

    assert lowcut_hz(FREQ, below, value_at(FREQ, below, 1e3)) is Bound.BELOW
    assert lowcut_hz(FREQ, above, value_at(FREQ, above, 1e3)) is Bound.ABOVE


def test_lowcut_takes_the_last_rise_through_a_dip():
    freq = [0.01, 0.1, 1.0, 10.0, 100.0, 200.0]
    gain = [-20.0, 0.0, -6.0, 0.0, 0.0, 0.0]
    # level -3 dB: up through it on 0.01..0.1, down on 0.1..1, up again on 1..10

    assert lowcut_hz(freq, gain, 0.0) == pytest.approx(10 ** 0.5)


def test_lowcut_window_not_covered():
    gain = gain_db(band_pass(FREQ, 1.6, 14e3))
    with pytest.raises(MeasureError, match="window"):
        lowcut_hz(FREQ[FREQ > 0.1], gain[FREQ > 0.1], 0.0)


def test_highcut_never_falls():
    high_pass = gain_db(band_pass(FREQ, 1.6, 1e9))
    with pytest.raises(MeasureError, match="never falls"):
        highcut_hz(FREQ, high_pass, 1e3)


def test_highcut_reference_outside_data():
    gain = gain_db(band_pass(FREQ, 1.6, 14e3))
    with pytest.raises(MeasureError, match="outside the data"):
        highcut_hz(FREQ, gain, 1e7)


def test_value_at_outside_data():
    with pytest.raises(MeasureError):
        value_at(FREQ, np.zeros_like(FREQ), 1e-4)


# ----------------------------------------------------------------------------
# Peaking
# ----------------------------------------------------------------------------

def second_order_low_pass(freq, f0, q):
    x = freq / f0
    return 1 / (1 - x ** 2 + 1j * x / q)


@pytest.mark.parametrize("q", [1.0, 2.0])
@pytest.mark.parametrize("per_decade", [10, 20])
def test_peaking_of_known_q(q, per_decade):
    freq = np.logspace(-3, 6, 9 * per_decade + 1)
    gain = gain_db(second_order_low_pass(freq, 1e3, q))
    peak = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    ref = gain_db(second_order_low_pass(np.array(10.0), 1e3, q))

    assert peaking_db(freq, gain, 10.0) == pytest.approx(peak - ref, abs=0.1)


def test_no_peaking_below_q_of_0_707():
    gain = gain_db(second_order_low_pass(FREQ, 1e3, 0.5))
    assert peaking_db(FREQ, gain, 10.0) == 0.0


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# 10 points a decade, as ngspice .noise dec 10
NOISE_FREQ = np.logspace(-1, 5, 61)


@pytest.mark.parametrize("band", [(1.0, 1e4), (3.0, 7e3)])
def test_white_noise(band):
    f_lo, f_hi = band
    density = np.full_like(NOISE_FREQ, 10e-9)
    expected = 10e-9 * math.sqrt(f_hi - f_lo)

    assert integrate_noise(NOISE_FREQ, density, f_lo, f_hi) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("band", [(1.0, 1e4), (3.0, 7e3)])
def test_flicker_noise(band):
    f_lo, f_hi = band
    density = 1e-6 / np.sqrt(NOISE_FREQ)
    expected = 1e-6 * math.sqrt(math.log(f_hi / f_lo))

    assert integrate_noise(NOISE_FREQ, density, f_lo, f_hi) == pytest.approx(expected, rel=0.005)


def test_noise_falling_as_1_over_f_squared():
    # density 1 uV/sqrt(Hz) at 1 Hz falling as 1/f, as below a high-pass corner
    density = 1e-6 / NOISE_FREQ
    expected = 1e-6 * math.sqrt(1 / 0.5 - 1 / 2e3)

    assert integrate_noise(NOISE_FREQ, density, 0.5, 2e3) == pytest.approx(expected, rel=0.005)


def test_noise_band_not_covered():
    density = np.full_like(NOISE_FREQ, 10e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        integrate_noise(NOISE_FREQ, density, 0.01, 1e4)


@pytest.mark.parametrize("bad", [-1e-9, math.nan, math.inf])
def test_noise_bad_density(bad):
    density = np.full_like(NOISE_FREQ, 10e-9)
    density[30] = bad
    with pytest.raises(MeasureError):
        integrate_noise(NOISE_FREQ, density, 1.0, 1e4)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_read_one_vector(write_wrdata):
    values = band_pass(FREQ, 1.6, 14e3)
    freq, read = read_wrdata(write_wrdata("gain.txt", FREQ, values))

    assert read.shape == FREQ.shape
    assert np.allclose(freq, FREQ, rtol=1e-8, atol=0)
    assert np.allclose(read, values, rtol=1e-7, atol=1e-12)


def test_read_two_vectors(write_wrdata):
    spike, lfp = band_pass(FREQ, 1.6, 14e3), band_pass(FREQ, 1.6, 280.0)
    _, read = read_wrdata(write_wrdata("both.txt", FREQ, spike, lfp), vectors=2)

    assert read.shape == (2, FREQ.size)
    assert np.allclose(read[1], lfp, rtol=1e-7, atol=1e-12)


def test_read_real_vectors(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.0e+00  1.0e-03  0.0e+00 -2.0e-06\n"
                    " 1.0e-06  2.0e-03  1.0e-06 -1.0e-06\n")
    time, (out, source) = read_wrdata(path, vectors=2, complex_values=False)

    assert list(time) == [0.0, 1e-6]
    assert list(out) == [1e-3, 2e-3]
    assert list(source) == [-2e-6, -1e-6]


def test_read_complex_file_as_real_fails(write_wrdata):
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(write_wrdata("gain.txt", FREQ, np.ones_like(FREQ)), complex_values=False)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(path)


@pytest.mark.parametrize("row, message", [
    (" 1.0e+02  5.0e-01", "columns"),
    (" 1.0e+02  5.0e-01 -2.0e-01  1.0e+02", "columns"),
    (" 1.0e+02  5.0e-0x -2.0e-01", "unparsable"),
    (" 1.0e+02  nan -2.0e-01", "NaN"),
    (" 1.0e+02  5.0e-01 inf", "NaN or inf"),
])
def test_read_bad_row(tmp_path, row, message):
    path = tmp_path / "bad.txt"
    path.write_text(" 1.0e+01  1.0e+00  0.0e+00\n" + row + "\n")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_read_short_row_of_two_vectors(write_wrdata, tmp_path):
    path = write_wrdata("two.txt", FREQ[:3], np.ones(3), np.ones(3))
    path.write_text(path.read_text() + " 1.0e+01  1.0e+00  0.0e+00\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, vectors=2)


def test_read_frequencies_not_increasing(write_wrdata):
    with pytest.raises(MeasureError, match="increasing"):
        read_wrdata(write_wrdata("back.txt", [1.0, 10.0, 10.0], np.ones(3)))


def test_read_frequency_columns_disagree(tmp_path):
    path = tmp_path / "skew.txt"
    path.write_text(" 1.0e+00 1.0 0.0 1.0e+00 1.0 0.0\n"
                    " 1.0e+01 1.0 0.0 2.0e+01 1.0 0.0\n")
    with pytest.raises(MeasureError, match="differs"):
        read_wrdata(path, vectors=2)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def decay(start, tau, time):
    return start * np.exp(-time / tau)


def test_settle_time_of_a_known_decay():
    time = np.linspace(0, 5, 50001)
    # 100 mV with tau 0.5 s reaches 5 mV at 0.5 ln 20 = 1.4979 s
    deviations = [decay(0.1, 0.5, time), decay(-0.02, 0.1, time)]
    assert settle_time(time, deviations, 0.005) == pytest.approx(0.5 * np.log(20), abs=2e-4)


def test_settle_time_takes_the_slower_input_in_either_order():
    time = np.linspace(0, 5, 50001)
    slow, fast = decay(0.1, 0.5, time), decay(0.1, 0.1, time)
    for deviations in ([slow, fast], [fast, slow]):
        assert settle_time(time, deviations, 0.005) == pytest.approx(1.4979, abs=2e-4)


def test_settle_time_counts_from_the_event():
    time = np.linspace(0, 5, 50001)
    deviations = np.where(time < 1.0, 0.0, decay(-0.1, 0.5, time - 1.0))
    assert settle_time(time, [deviations], 0.005, event=1.0) == pytest.approx(1.4979, abs=2e-4)


def test_settle_time_zero_when_always_inside():
    time = np.linspace(0, 1, 11)
    assert settle_time(time, [np.full(11, 0.001)], 0.005) == 0.0


def test_unsettled_record_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="still"):
        settle_time(time, [decay(0.1, 10.0, time)], 0.005)


def test_settle_time_no_sooner_than_the_switch():
    # outputs inside the band from 0.3 s, but the trimmed code stands on the
    # pins only from 2 s: the channel counts as settled at the switch
    time = np.linspace(0, 4, 40001)
    deviations = [decay(0.1, 0.1, time), decay(-0.05, 0.1, time)]
    assert settle_time(time, deviations, 0.005) == pytest.approx(0.1 * np.log(20), abs=2e-4)
    assert settle_time(time, deviations, 0.005, earliest=2.0) == pytest.approx(2.0)


def test_settle_time_after_the_switch_counts_the_kick():
    # the switch at 2 s kicks OUT by 20 mV, which decays with 0.2 s: settled
    # 0.2 ln 4 after the switch, counted from the event at 0.5 s
    time = np.linspace(0, 5, 50001)
    kick = np.where(time < 2.0, 0.0, decay(0.02, 0.2, time - 2.0))
    settled = settle_time(time, [kick, np.zeros_like(time)], 0.005, event=0.5, earliest=2.0)
    assert settled == pytest.approx(1.5 + 0.2 * np.log(4), abs=2e-4)


def test_settle_time_earliest_before_the_event_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="before the event"):
        settle_time(time, [np.zeros(11)], 0.005, event=0.5, earliest=0.2)


def test_settle_time_record_ending_at_the_switch_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="not after"):
        settle_time(time, [np.zeros(11)], 0.005, earliest=1.0)


@pytest.mark.parametrize("time, deviations, message", [
    ([0.0, 1.0], [[0.0, float("nan")]], "NaN"),
    ([0.0, 0.0, 1.0], [[0.0, 0.0, 0.0]], "not increasing"),
    ([0.0, 1.0], [[0.0, 0.0, 0.0]], "do not match"),
])
def test_garbled_settling_record_fails(time, deviations, message):
    with pytest.raises(MeasureError, match=message):
        settle_time(time, deviations, 0.005)
