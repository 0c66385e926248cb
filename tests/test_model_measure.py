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
