#!/usr/bin/env python3
import argparse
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


# AGREEMENT

BURST_DBM = -56.0
READ_AFTER_US = 6.0


def agreement_command():
    folder, header, netlist = signoff_environment()
    figures, parameters, params_file = block_runs(folder, header, netlist, "blocks")
    image = compile_model(folder, "tb/baseband_probe.sv")
    model = run_model(image, [f"+lesvane_params={params_file}", f"+burst_dbm={BURST_DBM}",
                              f"+read_after_us={READ_AFTER_US}"],
                      ["baseband_mv"], folder / "baseband_probe.log")
    chain_folder = folder / "chain"
    chain_folder.mkdir(exist_ok=True)
    deck = write_deck("model/agreement_chain.spice", chain_folder / "agreement_chain.spice",
                      header, netlist, {"@PDBM@": f"{BURST_DBM}", "@FROM_US@": f"{150.0 + READ_AFTER_US - 0.25}",
                       "@STOP_US@": f"{150.0 + READ_AFTER_US + 0.25}"})
    chain = run_ngspice(deck, ["baseband_mv"])
    if chain["baseband_mv"] <= 0.0:
        raise RunError(f"transistor baseband {chain['baseband_mv']} mV: OUT did not move with RF")
    report("model_baseband_mv", model["baseband_mv"])
    report("transistor_baseband_mv", chain["baseband_mv"])
    report("error_pct", 100.0 * abs(model["baseband_mv"] - chain["baseband_mv"]) / chain["baseband_mv"])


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


COMMANDS = {"threshold": threshold_command, "agreement": agreement_command, "false_wake": false_wake_command}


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
