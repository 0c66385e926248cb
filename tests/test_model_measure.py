import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import false_wake  # noqa: E402



# FIGURES

def test_figures_are_read():
    figures = characterise.parse_figures("gain_db = 40.06\nnoise\nf_hp_hz = 979.1\n", ["gain_db"], "log")
    assert figures == {"gain_db": 40.06, "f_hp_hz": 979.1}


@pytest.mark.parametrize("text", ["gain_db = forty\n", "gain_db = nan\n", "f_hp_hz = 1\n", ""])
def test_garbled_or_missing_figure_fails(text):
    with pytest.raises(characterise.RunError):
        characterise.parse_figures(text, ["gain_db"], "log")


# DETECTOR

def test_knee_fit_recovers_a_known_detector():
    kd, knee = 1.5, 0.3
    response = [kd * v ** 2 / (1.0 + (v / knee) ** 2) for v in (0.02, 0.1)]
    fitted_kd, fitted_knee = characterise.fit_knee(0.02, response[0], 0.1, response[1])
    assert fitted_kd == pytest.approx(kd, rel=1e-6)
    assert fitted_knee == pytest.approx(knee, rel=1e-6)


def test_pure_square_law_has_no_knee():
    kd, knee = characterise.fit_knee(0.02, 1.5 * 0.02 ** 2, 0.1, 1.5 * 0.1 ** 2)
    assert kd == pytest.approx(1.5)
    assert knee >= 1e3


@pytest.mark.parametrize("levels", [(0.1, 1e-3, 0.02, 5e-4), (0.02, -1e-4, 0.1, 1e-2)])
def test_falling_levels_or_negative_response_fail(levels):
    with pytest.raises(characterise.RunError):
        characterise.fit_knee(*levels)


# NOISE

def test_noise_fit_recovers_white_and_flicker():
    white, kf, gain, f_hp, f_lp = 2e-16, 3e-13, 100.0, 1e3, 2e4
    spectrum = []
    for k in range(31):
        frequency = 100.0 * 10 ** (k / 10)
        density = math.sqrt(characterise.band_gain_squared(frequency, gain, f_hp, f_lp) * (white + kf / frequency))
        spectrum.append((frequency, density))
    fitted_white, fitted_kf = characterise.fit_noise(spectrum, gain, f_hp, f_lp)
    assert fitted_white == pytest.approx(white, rel=1e-3)
    assert fitted_kf == pytest.approx(kf, rel=1e-3)


def test_band_shape_has_its_corners():
    assert characterise.band_gain_squared(1e3, 100.0, 1e3, 2e4) == pytest.approx(1e4 * 0.5 / 1.0025)
    assert characterise.band_gain_squared(2e4, 100.0, 1e3, 2e4) == pytest.approx(1e4 * 400.0 / 401.0 * 0.5)
    assert characterise.band_gain_squared(10.0, 100.0, 1e3, 2e4) == pytest.approx(1.0, rel=1e-3)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" 1.0e2 3.0e-6\n 1.2e2 garbled\n")
    with pytest.raises(characterise.RunError):
        characterise.read_spectrum(path)
    with pytest.raises(characterise.RunError):
        characterise.read_spectrum(tmp_path / "absent.txt")


# MISMATCH TWIN

def test_twin_header_switches_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    twin = characterise.header_with_mismatch(header, tmp_path, 0)
    assert ".param MC_MM_SWITCH=0\n" in twin.read_text()
    assert "MC_MM_SWITCH=1" not in twin.read_text()


def test_header_without_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.lib nokit.lib tt\n")
    with pytest.raises(characterise.RunError):
        characterise.header_with_mismatch(header, tmp_path, 0)


# FALSE WAKE ESTIMATE

def band_noise(low, high, step, count, seed):
    """Gaussian noise with a flat one-sided density between low and high."""
    generator = numpy.random.default_rng(seed)
    frequency = numpy.fft.rfftfreq(count, step)
    spectrum = generator.normal(size=frequency.size) + 1j * generator.normal(size=frequency.size)
    spectrum[(frequency < low) | (frequency > high)] = 0.0
    values = numpy.fft.irfft(spectrum, count)
    return values / values.std()


def test_zero_rate_of_flat_band_noise():
    low, high, step = 1e3, 2e4, 1e-6
    values = band_noise(low, high, step, 2 ** 20, 1)
    m0, zero_rate = false_wake.spectral_moments(step, list(values))
    expected = math.sqrt((high ** 3 - low ** 3) / (3.0 * (high - low)))
    assert m0 == pytest.approx(1.0, rel=1e-6)
    assert zero_rate == pytest.approx(expected, rel=0.03)


def test_rice_rate_matches_counted_crossings():
    step = 1e-6
    values = band_noise(1e3, 2e4, step, 2 ** 21, 2)
    m0, zero_rate = false_wake.spectral_moments(step, list(values))
    seconds = values.size * step
    for level in (1.0, 2.0):
        counted = numpy.count_nonzero((values[:-1] < level) & (values[1:] >= level)) / seconds
        assert false_wake.rice_rate(level, m0, zero_rate) == pytest.approx(counted, rel=0.1)
    ratio = false_wake.rice_rate(2.0, m0, zero_rate) / false_wake.rice_rate(1.0, m0, zero_rate)
    assert ratio == pytest.approx(math.exp(-1.5), rel=1e-9)


def test_rate_a_day_known_answer():
    rate = false_wake.false_wakes_per_day(3e-3, 1e-6, 8000.0, 0.5)
    assert rate == pytest.approx(8000.0 * math.exp(-4.5) * 0.5 * 86400.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_survival_share_takes_the_largest_in_either_order(order):
    counts = [(2.5e-3, 400, 100), (3.0e-3, 80, 40), (3.5e-3, 10, 2)][::order]
    assert false_wake.survival_share(counts) == pytest.approx(0.5)


def test_no_crossing_gives_no_share():
    with pytest.raises(false_wake.EstimateError):
        false_wake.survival_share([(3.5e-3, 0, 0)])


def test_record_and_counts_are_read(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("step 1e-06\n" + "".join(f"{math.sin(k / 7.0):.6e}\n" for k in range(2000)))
    step, values = false_wake.read_record(record)
    assert step == 1e-6 and len(values) == 2000
    counts = tmp_path / "counts.txt"
    counts.write_text("2.5e-03 120 30\n3.0e-03 40 12\n")
    assert false_wake.read_counts(counts) == [(2.5e-3, 120, 30), (3.0e-3, 40, 12)]


@pytest.mark.parametrize("text", ["1e-06\n0.1\n", "step 1e-06\n" + "0.1\n" * 1500 + "x\n", "step 1e-06\n0.1\n"])
def test_garbled_record_fails(tmp_path, text):
    record = tmp_path / "record.txt"
    record.write_text(text)
    with pytest.raises(false_wake.EstimateError):
        false_wake.read_record(record)


@pytest.mark.parametrize("text", ["2.5e-03 10 12\n", "2.5e-03 ten 1\n", "2.5e-03 10\n", ""])
def test_impossible_counts_fail(tmp_path, text):
    counts = tmp_path / "counts.txt"
    counts.write_text(text)
    with pytest.raises(false_wake.EstimateError):
        false_wake.read_counts(counts)


def test_missing_files_fail(tmp_path):
    with pytest.raises(false_wake.EstimateError):
        false_wake.read_record(tmp_path / "absent.txt")
    with pytest.raises(false_wake.EstimateError):
        false_wake.read_counts(tmp_path / "absent.txt")


# AGREEMENT

def band_pass_step(amplitude, f_hp, f_lp, times, start):
    """OUT of a first-order band-pass falling from 0.75 V after a step at start."""
    high, low = 2.0 * math.pi * f_hp, 2.0 * math.pi * f_lp
    out = []
    for time in times:
        t = max(time - start, 0.0)
        out.append(0.75 - amplitude * low / (low - high) * (math.exp(-high * t) - math.exp(-low * t)))
    return out


def grid(start, end, step=20e-9):
    return [start + k * step for k in range(round((end - start) / step) + 1)]


def test_band_peak_of_a_known_step_response():
    times = grid(148e-6, 185e-6)
    out = band_pass_step(40e-3, 1e3, 20e3, times, 150e-6)
    readings = characterise.baseband_readings(times, out, 150e-6, times[-1])
    high, low = 2.0 * math.pi * 1e3, 2.0 * math.pi * 20e3
    peak_time = math.log(low / high) / (low - high)
    peak = 40.0 * (high / low) ** (high / (low - high))
    early = 40.0 * low / (low - high) * (math.exp(-high * 6e-6) - math.exp(-low * 6e-6))
    assert readings["peak_mv"] == pytest.approx(peak, rel=2e-3)
    assert readings["peak_us"] == pytest.approx(peak_time * 1e6, abs=0.5)
    assert readings["early_mv"] == pytest.approx(early, rel=5e-3)
    assert characterise.peak_estimate(1e3, 20e3) == pytest.approx(peak_time, rel=1e-9)


def bump(times, centre, height):
    return [height * math.exp(-((time - centre) / 1.5e-6) ** 2) for time in times]


@pytest.mark.parametrize("first, second", [(20e-3, 30e-3), (30e-3, 20e-3)])
def test_band_peak_takes_the_larger_in_either_order(first, second):
    times = grid(0.0, 30e-6)
    swing = [a + b for a, b in zip(bump(times, 8e-6, first), bump(times, 18e-6, second))]
    value, centre = characterise.band_peak(times, swing, 0.0, 30e-6, 0.5e-6)
    assert value == pytest.approx(max(first, second), rel=0.02)
    assert centre == pytest.approx(8e-6 if first > second else 18e-6, abs=0.1e-6)


def test_flat_peak_at_the_end_of_a_short_span_is_taken():
    times = grid(148e-6, 177e-6)
    out = band_pass_step(40e-3, 1e3, 20e3, times, 150e-6)
    readings = characterise.baseband_readings(times, out, 150e-6, times[-1])
    high, low = 2.0 * math.pi * 1e3, 2.0 * math.pi * 20e3
    assert readings["peak_mv"] == pytest.approx(40.0 * (high / low) ** (high / (low - high)), rel=3e-3)
    with pytest.raises(characterise.RunError):
        characterise.baseband_readings(times, out, 150e-6, 168e-6)


def test_swing_still_rising_or_of_the_wrong_sign_fails():
    times = grid(148e-6, 160e-6)
    rising = band_pass_step(40e-3, 1e3, 20e3, times, 150e-6)
    with pytest.raises(characterise.RunError):
        characterise.baseband_readings(times, rising, 150e-6, times[-1])
    times = grid(148e-6, 185e-6)
    upward = [1.5 - value for value in band_pass_step(40e-3, 1e3, 20e3, times, 150e-6)]
    with pytest.raises(characterise.RunError):
        characterise.baseband_readings(times, upward, 150e-6, times[-1])


def test_window_average_of_a_ramp():
    times = grid(0.0, 10e-6, 1e-6)
    assert characterise.window_average(times, [2.0 * t for t in times], 2.5e-6, 3.5e-6) == pytest.approx(6e-6)
    with pytest.raises(characterise.RunError):
        characterise.window_average(times, times, 9.5e-6, 10.5e-6)


def test_corners_out_of_order_fail():
    with pytest.raises(characterise.RunError):
        characterise.peak_estimate(20e3, 1e3)


def test_error_percent_keeps_its_sign():
    assert characterise.error_percent(46.0, 40.0) == pytest.approx(15.0)
    assert characterise.error_percent(34.0, 40.0) == pytest.approx(-15.0)
    with pytest.raises(characterise.RunError):
        characterise.error_percent(30.0, -1.0)


@pytest.mark.parametrize("errors, worst", [
    ([8.1, -4.6], 8.1), ([-4.6, 8.1], 8.1), ([-12.9, -46.2], 46.2), ([-46.2, -12.9], 46.2)])
def test_worst_error_is_the_larger_by_size_in_either_order(errors, worst):
    assert characterise.worst_error(errors) == pytest.approx(worst)
    with pytest.raises(characterise.RunError):
        characterise.worst_error([])


def test_waveform_is_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("".join(f" {k * 2e-8:.9e}  {0.75 - k * 1e-6:.9e}\n" for k in range(200)))
    times, values = characterise.read_waveform(path)
    assert len(times) == 200 and times[1] == pytest.approx(2e-8) and values[-1] == pytest.approx(0.750 - 199e-6)


@pytest.mark.parametrize("text", [
    "".join(f"{k * 2e-8:.9e} 0.75\n" for k in range(200)) + "4.1e-06 garbled\n",
    "".join(f"{k * 2e-8:.9e} 0.75\n" for k in range(200)) + "1e-06 0.75\n",
    "".join(f"{k * 2e-8:.9e}\n" for k in range(200)),
    "".join(f"{k * 2e-8:.9e} 0.75\n" for k in range(50)),
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(characterise.RunError):
        characterise.read_waveform(path)
    with pytest.raises(characterise.RunError):
        characterise.read_waveform(tmp_path / "absent.txt")


def test_analysis_time_is_read(tmp_path):
    log = tmp_path / "chain.log"
    log.write_text("Doing analysis at TEMP = 25\nTotal analysis time (seconds) = 512.3\n")
    assert characterise.analysis_seconds(log) == pytest.approx(512.3)
    log.write_text("Doing analysis at TEMP = 25\n")
    with pytest.raises(characterise.RunError):
        characterise.analysis_seconds(log)
    log.write_text("Total analysis time (seconds) = many\n")
    with pytest.raises(characterise.RunError):
        characterise.analysis_seconds(log)


# WAKE THRESHOLD

def test_margin_is_in_db_of_input_power():
    assert characterise.margin_db(-58.4) == pytest.approx(2.4)
    assert characterise.margin_db(-55.0) == pytest.approx(-1.0)
    with pytest.raises(characterise.RunError):
        characterise.margin_db(float("nan"))
