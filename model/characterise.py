#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import false_wake  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
MODEL_SOURCES = ["tb/dlclkp_model.sv", "rtl/lesvane_qualifier.sv", "model/lesvane_chain.sv"]
SPREAD_COPIES = 30

BLOCK_FIGURES = [
    "vref_v", "out_offset_mv", "gfe", "gain_db", "f_hp_hz", "f_lp_hz", "out_noise_mv",
    "f_hp_fast_hz", "threshold_mv", "hysteresis_mv", "response_low_mv", "response_high_mv",
    "gate_low_mv", "gate_high_mv", "tau_det_ns", "comp_delay_ns",
]


class RunError(Exception):
    pass


# FIGURES

def parse_figures(text, required, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{source}: unreadable figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise RunError(f"{source}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise RunError(f"{source}: no figure {', '.join(missing)}")
    return figures


# BLOCK PARAMETERS

def fit_knee(gate_low, response_low, gate_high, response_high):
    """Kd and v_knee of vd = Kd v^2 / (1 + (v / v_knee)^2) through two levels."""
    if not (0.0 < gate_low < gate_high) or response_low <= 0.0 or response_high <= 0.0:
        raise RunError("detector levels must rise and give a positive response")
    ratio = (response_low / gate_low ** 2) / (response_high / gate_high ** 2)
    slope = (ratio - 1.0) / (gate_high ** 2 - ratio * gate_low ** 2)
    if slope <= 1e-6:
        return response_low / gate_low ** 2, 1e3
    return response_low / gate_low ** 2 * (1.0 + gate_low ** 2 * slope), 1.0 / math.sqrt(slope)


def band_gain_squared(frequency, gain, f_hp, f_lp):
    high = (frequency / f_hp) ** 2
    return gain ** 2 * high / (1.0 + high) / (1.0 + (frequency / f_lp) ** 2)


def fit_noise(spectrum, gain, f_hp, f_lp):
    """White (V^2/Hz) and flicker (V^2) density at the amplifier input.

    The output density is divided by the model's own band shape, and
    white + kf/f is fitted with every point weighted by its own size.
    """
    rows = []
    for frequency, density in spectrum:
        referred = density ** 2 / band_gain_squared(frequency, gain, f_hp, f_lp)
        rows.append((1.0 / referred, 1.0 / (frequency * referred), 1.0))
    # normal equations of the weighted fit (unknowns white, kf)
    a11 = sum(x * x for x, _, _ in rows)
    a12 = sum(x * y for x, y, _ in rows)
    a22 = sum(y * y for _, y, _ in rows)
    b1 = sum(x * t for x, _, t in rows)
    b2 = sum(y * t for _, y, t in rows)
    determinant = a11 * a22 - a12 * a12
    if len(rows) < 3 or determinant <= 0.0:
        raise RunError("noise spectrum too short to fit")
    white = (b1 * a22 - b2 * a12) / determinant
    kf = (a11 * b2 - a12 * b1) / determinant
    return max(white, 0.0), max(kf, 0.0)


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    spectrum = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            spectrum.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise RunError(f"{path}: unreadable line '{line}'") from None
    if len(spectrum) < 3:
        raise RunError(f"{path}: too few points")
    return spectrum


def model_parameters(figures, spectrum):
    kd, v_knee = fit_knee(
        figures["gate_low_mv"] * 1e-3, figures["response_low_mv"] * 1e-3,
        figures["gate_high_mv"] * 1e-3, figures["response_high_mv"] * 1e-3)
    gain = 10.0 ** (figures["gain_db"] / 20.0)
    white, kf = fit_noise(spectrum, gain, figures["f_hp_hz"], figures["f_lp_hz"])
    return {
        "gfe": figures["gfe"],
        "kd": kd,
        "v_knee": v_knee,
        "tau_det": figures["tau_det_ns"] * 1e-9,
        "gain": gain,
        "f_hp": figures["f_hp_hz"],
        "f_hp_fast": figures["f_hp_fast_hz"],
        "f_lp": figures["f_lp_hz"],
        "vref": figures["vref_v"],
        "out_offset": figures["out_offset_mv"] * 1e-3,
        "threshold": figures["threshold_mv"] * 1e-3,
        "hysteresis": figures["hysteresis_mv"] * 1e-3,
        "comp_delay": figures["comp_delay_ns"] * 1e-9,
        "noise_white": white,
        "noise_kf": kf,
    }


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


# SIMULATIONS

def signoff_environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set: run this as a signoff command bench")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def header_with_mismatch(header, folder, switch):
    """A copy of the corner's model header with MC_MM_SWITCH set to switch."""
    text = header.read_text()
    pattern = re.compile(r"^\.param MC_MM_SWITCH=\d+$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"{header}: no single '.param MC_MM_SWITCH=' line")
    path = folder / f"header_mismatch_{switch}.spice"
    path.write_text(pattern.sub(f".param MC_MM_SWITCH={switch}", text))
    return path


def write_deck(template, path, header, netlist, replacements=None):
    text = (ROOT / template).read_text()
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    text = text.replace("@ROOT@", str(ROOT))
    for key, value in (replacements or {}).items():
        text = text.replace(key, value)
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise RunError(f"{template}: placeholder {left.group(0)} left in the deck")
    path.write_text(text)
    return path


def run_ngspice(deck, required):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode} on {deck} (see {log})")
    for fatal in ("Timestep too small", "simulation(s) aborted", "no such vector"):
        if fatal in text:
            raise RunError(f"{deck}: '{fatal}' (see {log})")
    return parse_figures(text, required, str(log))


def block_runs(folder, header, netlist, tag):
    run_folder = folder / tag
    run_folder.mkdir(exist_ok=True)
    deck = write_deck("model/block_runs.spice", run_folder / "block_runs.spice", header, netlist)
    figures = run_ngspice(deck, BLOCK_FIGURES)
    spectrum = read_spectrum(run_folder / "noise_spectrum.txt")
    parameters = model_parameters(figures, spectrum)
    write_parameters(run_folder / "model.params", parameters)
    return figures, parameters, run_folder / "model.params"


def compile_model(folder, bench):
    image = folder / (Path(bench).stem + ".vvp")
    sources = [str(ROOT / source) for source in MODEL_SOURCES + [bench]]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed on {bench}:\n{result.stderr}")
    return image


def run_model(image, plusargs, required, log):
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise RunError(f"model run {image.name} failed (see {log})")
    return parse_figures(result.stdout, required, str(log))


def report(name, value):
    print(f"{name} = {value:.6g}")


# THRESHOLD

def threshold_command():
    folder, header, netlist = signoff_environment()
    image = compile_model(folder, "tb/threshold_search.sv")
    found = {}
    for tag, switch in (("sample", None), ("twin", 0)):
        run_header = header if switch is None else header_with_mismatch(header, folder, switch)
        figures, parameters, params_file = block_runs(folder, run_header, netlist, tag)
        result = run_model(image, [f"+lesvane_params={params_file}"], ["threshold_dbm"],
                           folder / tag / "threshold_search.log")
        found[tag] = (figures, parameters, result["threshold_dbm"])
    figures, parameters, threshold_dbm = found["sample"]
    report("detector_kd", parameters["kd"])
    report("amplifier_gain_db", figures["gain_db"])
    report("chain_threshold_mv", figures["threshold_mv"])
    report("threshold_dbm", threshold_dbm)
    report("twin_threshold_dbm", found["twin"][2])
    report("shift_db", threshold_dbm - found["twin"][2])


WAKE_DBM = -56.0


def wake_threshold_command():
    """Threshold of the mismatch-free die alone, for rows at corners without samples."""
    folder, header, netlist = signoff_environment()
    image = compile_model(folder, "tb/threshold_search.sv")
    twin_header = header_with_mismatch(header, folder, 0)
    figures, _, params_file = block_runs(folder, twin_header, netlist, "twin")
    result = run_model(image, [f"+lesvane_params={params_file}"], ["threshold_dbm"],
                       folder / "twin" / "threshold_search.log")
    report("chain_threshold_mv", figures["threshold_mv"])
    report("threshold_dbm", result["threshold_dbm"])
    report("margin_db", margin_db(result["threshold_dbm"]))


def margin_db(threshold_dbm):
    """Input margin of the WAKE_DBM burst over the wake threshold, in dB of input power."""
    if not math.isfinite(threshold_dbm):
        raise RunError("wake threshold is not finite")
    return WAKE_DBM - threshold_dbm


# AGREEMENT

BURST_DBM = -56.0
BURST_START_US = 150.0
MODEL_BURST_US = 35.0
READ_AFTER_US = 6.0
AVERAGE_US = 0.5
PEAK_MARGIN_US = 4.0
LEVEL_SPAN = 2e-6
LEVEL_SHARE = 0.01


def read_waveform(path):
    """Time (s) and value columns, as ngspice's wrdata and tb/baseband_probe.sv write them."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"waveform {path} is missing")
    times, values = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise RunError(f"{path}: unreadable line '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RunError(f"{path}: value not finite")
        if times and time <= times[-1]:
            raise RunError(f"{path}: time does not rise at {time:.6g} s")
        times.append(time)
        values.append(value)
    if len(times) < 100:
        raise RunError(f"{path}: {len(times)} points, too few")
    return times, values


def window_average(times, values, start, end):
    """Mean of the piecewise-linear waveform from start to end."""
    if not (times[0] <= start < end <= times[-1]):
        raise RunError(f"window {start:.6g} to {end:.6g} s lies outside the record")
    area = 0.0
    for k in range(len(times) - 1):
        left, right = max(times[k], start), min(times[k + 1], end)
        if right <= left:
            continue
        slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
        middle = 0.5 * (left + right)
        area += (values[k] + slope * (middle - times[k])) * (right - left)
    return area / (end - start)


def band_peak(times, swing, start, end, width):
    """Largest mean of swing over width, and its centre, for centres from start to end.

    The band-pass peak is flat, so a largest mean at the end of the span is
    taken only where the swing rose by less than LEVEL_SHARE over the last
    LEVEL_SPAN, which bounds what lies beyond the span.
    """
    step = width / 10.0
    count = math.floor((end - start - width) / step + 1e-6) + 1
    if count < 20:
        raise RunError(f"span {start:.6g} to {end:.6g} s too short for a peak")
    prefix = _running_area(times, swing)

    def mean_at(centre):
        return (_area_to(times, swing, prefix, centre + 0.5 * width)
                - _area_to(times, swing, prefix, centre - 0.5 * width)) / width

    best_value, best_centre = -math.inf, None
    for k in range(count):
        centre = start + 0.5 * width + k * step
        value = mean_at(centre)
        if value > best_value:
            best_value, best_centre = value, centre
    if best_value <= 0.0:
        raise RunError(f"swing never rises from rest (largest {best_value:.4g})")
    last = start + 0.5 * width + (count - 1) * step
    if best_centre > last - width and last - LEVEL_SPAN >= start + 0.5 * width:
        rise = best_value - mean_at(last - LEVEL_SPAN)
        if rise > LEVEL_SHARE * best_value:
            raise RunError(f"swing still rising by {100.0 * rise / best_value:.2f}% at {last:.6g} s, "
                           f"the end of the span")
    return best_value, best_centre


def _running_area(times, values):
    prefix = [0.0]
    for k in range(len(times) - 1):
        prefix.append(prefix[-1] + 0.5 * (values[k] + values[k + 1]) * (times[k + 1] - times[k]))
    return prefix


def _area_to(times, values, prefix, time):
    slack = 1e-6 * (times[1] - times[0])
    if not times[0] - slack <= time <= times[-1] + slack:
        raise RunError(f"{time:.6g} s lies outside the record")
    k = max(0, min(len(times) - 2, bisect.bisect_right(times, time) - 1))
    span = time - times[k]
    slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
    return prefix[k] + (values[k] + 0.5 * slope * span) * span


def peak_estimate(f_hp, f_lp):
    """Time of the peak of a first-order band-pass step response."""
    if not 0.0 < f_hp < f_lp:
        raise RunError(f"high-pass corner {f_hp:.4g} Hz must lie below the low-pass {f_lp:.4g} Hz")
    return math.log(f_lp / f_hp) / (2.0 * math.pi * (f_lp - f_hp))


def baseband_readings(times, out, burst_start, end):
    """Swing of OUT from rest (mV) at READ_AFTER_US and at its band-pass peak (mV, us after start)."""
    half = 0.5 * AVERAGE_US * 1e-6
    rest = window_average(times, out, burst_start - 1e-6, burst_start - 2.0 * half)
    swing = [rest - value for value in out]
    read_at = burst_start + READ_AFTER_US * 1e-6
    early = window_average(times, swing, read_at - half, read_at + half)
    peak, centre = band_peak(times, swing, burst_start, end, AVERAGE_US * 1e-6)
    return {"early_mv": early * 1e3, "peak_mv": peak * 1e3, "peak_us": (centre - burst_start) * 1e6}


def analysis_seconds(log):
    """ngspice's own analysis time from the 'rusage time' line of a log."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", Path(log).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{log}: no single 'Total analysis time' line")
    try:
        return float(found[0])
    except ValueError:
        raise RunError(f"{log}: unreadable analysis time '{found[0]}'") from None


def error_percent(model, transistor):
    if transistor <= 0.0:
        raise RunError(f"transistor swing {transistor:.4g} mV: OUT did not move with RF")
    return 100.0 * (model - transistor) / transistor


def worst_error(errors):
    """Largest error by size, as a positive percentage."""
    if not errors:
        raise RunError("no error to judge")
    return max(abs(error) for error in errors)


def agreement_command():
    folder, header, netlist = signoff_environment()
    figures, parameters, params_file = block_runs(folder, header, netlist, "blocks")
    burst_start = BURST_START_US * 1e-6

    # model, a whole burst
    image = compile_model(folder, "tb/baseband_probe.sv")
    model_record = folder / "model_out.txt"
    run_model(image, [f"+lesvane_params={params_file}", f"+burst_dbm={BURST_DBM}",
                      f"+burst_us={MODEL_BURST_US}", f"+record={model_record}"],
              [], folder / "baseband_probe.log")
    times, out = read_waveform(model_record)
    model = baseband_readings(times, out, burst_start, burst_start + MODEL_BURST_US * 1e-6)

    # transistors, until just past the peak that the amplifier's own corners give
    expected_us = peak_estimate(figures["f_hp_hz"], figures["f_lp_hz"]) * 1e6
    burst_us = min(expected_us + PEAK_MARGIN_US, MODEL_BURST_US)
    chain_folder = folder / "chain"
    chain_folder.mkdir(exist_ok=True)
    deck = write_deck("model/agreement_chain.spice", chain_folder / "agreement_chain.spice",
                      header, netlist, {"@PDBM@": f"{BURST_DBM}", "@START_US@": f"{BURST_START_US}",
                                        "@STOP_US@": f"{BURST_START_US + burst_us:.2f}"})
    run_ngspice(deck, [])
    cpu_s = analysis_seconds(deck.with_suffix(".log"))
    times, out = read_waveform(chain_folder / "out.txt")
    stop = burst_start + burst_us * 1e-6
    if times[-1] < stop - 0.1e-6:
        raise RunError(f"transistor record ends at {times[-1] * 1e6:.2f} us, before {stop * 1e6:.2f} us")
    chain = baseband_readings(times, out, burst_start, times[-1])

    early_pct = error_percent(model["early_mv"], chain["early_mv"])
    peak_pct = error_percent(model["peak_mv"], chain["peak_mv"])
    report("transistor_cpu_s", cpu_s)
    report("expected_peak_us", expected_us)
    report("model_peak_mv", model["peak_mv"])
    report("transistor_peak_mv", chain["peak_mv"])
    report("model_peak_us", model["peak_us"])
    report("transistor_peak_us", chain["peak_us"])
    report("model_6us_mv", model["early_mv"])
    report("transistor_6us_mv", chain["early_mv"])
    report("error_6us_pct", early_pct)
    report("error_peak_pct", peak_pct)
    report("error_pct", worst_error([early_pct, peak_pct]))


# FALSE WAKE

LOWERED_SIGMAS = (2.5, 3.0, 3.5)
RECORD_SECONDS = 0.25
COUNT_SECONDS = 0.5


def header_with_seed(header, folder, seed):
    """A mismatch header of the corner with its own seed, one die."""
    text = header_with_mismatch(header, folder, 1).read_text()
    pattern = re.compile(r"^(\.option seed=)\d+", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"{header}: no single '.option seed=' line")
    path = folder / f"header_seed_{seed}.spice"
    path.write_text(pattern.sub(rf"\g<1>{seed}", text))
    return path


def offset_spread(folder, header, netlist):
    """Sigma of the chain's threshold over SPREAD_COPIES mismatch draws at this corner."""
    run_folder = folder / "spread"
    run_folder.mkdir(exist_ok=True)
    values = []
    for seed in range(1, SPREAD_COPIES + 1):
        seed_header = header_with_seed(header, run_folder, seed)
        deck = write_deck("model/offset_spread.spice", run_folder / f"offset_spread_{seed}.spice",
                          seed_header, netlist)
        values.append(run_ngspice(deck, ["threshold_mv"])["threshold_mv"])
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean * 1e-3, sigma * 1e-3


def false_wake_command():
    folder, header, netlist = signoff_environment()
    figures, parameters, params_file = block_runs(folder, header, netlist, "blocks")
    _, offset_sigma = offset_spread(folder, header, netlist)
    sigma = figures["out_noise_mv"] * 1e-3
    levels = ",".join(f"{k * sigma:.6e}" for k in LOWERED_SIGMAS)
    image = compile_model(folder, "tb/noise_record.sv")
    run_model(image, [f"+lesvane_params={params_file}", f"+levels={levels}",
                      f"+record={folder / 'noise_record.txt'}", f"+counts={folder / 'noise_counts.txt'}",
                      f"+record_s={RECORD_SECONDS}", f"+count_s={COUNT_SECONDS}"],
              [], folder / "noise_record.log")
    try:
        step, values = false_wake.read_record(folder / "noise_record.txt")
        counts = false_wake.read_counts(folder / "noise_counts.txt")
        m0, zero_rate = false_wake.spectral_moments(step, values)
        share = false_wake.survival_share(counts)
    except false_wake.EstimateError as error:
        raise RunError(str(error)) from None
    nominal = parameters["threshold"]
    low = nominal - 3.0 * offset_sigma
    for level, crossings, wakes in counts:
        counted = crossings / COUNT_SECONDS
        print(f"# level {level * 1e3:.3f} mV: {crossings} crossings ({counted:.4g}/s, Rice "
              f"{false_wake.rice_rate(level, m0, zero_rate):.4g}/s), {wakes} wakes")
    report("noise_rms_mv", math.sqrt(m0) * 1e3)
    report("zero_rate_hz", zero_rate)
    report("survival_share", share)
    report("offset_sigma_mv", offset_sigma * 1e3)
    report("threshold_nominal_mv", nominal * 1e3)
    report("threshold_3sigma_mv", low * 1e3)
    report("per_day_nominal", false_wake.false_wakes_per_day(nominal, m0, zero_rate, share))
    report("per_day_3sigma", false_wake.false_wakes_per_day(low, m0, zero_rate, share))


COMMANDS = {"threshold": threshold_command, "wake_threshold": wake_threshold_command,
            "agreement": agreement_command, "false_wake": false_wake_command}


def main():
    parser = argparse.ArgumentParser(description="Block runs, model parameters and model figures of one corner or sample.")
    parser.add_argument("command", choices=sorted(COMMANDS))
    arguments = parser.parse_args()
    try:
        COMMANDS[arguments.command]()
    except RunError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
