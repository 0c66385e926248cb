import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "comparator_lines.spice"
FIGURES = ["extra_transitions", "kick_mv", "threshold_mv", "hysteresis_mv"]


def measurement():
    """The deck's own measurement, from its transition count to its last echo."""
    text = DECK.read_text()
    start = text.index("* TRANSITIONS")
    end = text.index('echo "hysteresis_mv', start)
    return text[start:text.index("\n", end) + 1]


def run(tmp_path, comp, out, lines=None):
    """Synthetic COMP, OUT and bias lines as PWL sources, read by the deck's measurement."""
    lines = lines or {}
    deck = [
        "comparator lines test",
        "VHALF HALF 0 0.9",
        "VREFERENCE VREF 0 0.75",
        f"VOUT OUT 0 {out}",
        f"VCOMP COMP 0 {comp}",
        f"VBNLINE VBN 0 {lines.get('VBN', '0.6')}",
        f"VBPLINE VBP 0 {lines.get('VBP', '0.7')}",
        ".control",
        "set num_threads=1",
        "tran 100n 2m 0 1u",
        measurement(),
        ".endc",
        ".end",
    ]
    path = tmp_path / "deck.spice"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)$", result.stdout, re.M)
        figures[name] = float(found.group(1)) if found else None
    return figures


# OUT falls from VREF - 10 mV to VREF - 30 mV over 1 ms and comes back by 2 ms, 20 mV/ms.
OUT = "pwl(0 0.74 100u 0.74 1.1m 0.72 1.2m 0.72 1.9m 0.74)"


def out_at(time):
    """OUT of the PWL above at a time in seconds."""
    if time <= 1.1e-3:
        return 0.74 - 0.02*(time - 100e-6)/1e-3
    return 0.72 + 0.02*(time - 1.2e-3)/0.7e-3


def test_one_rise_and_one_fall_read_both_thresholds(tmp_path):
    # COMP rises at 0.6 ms, where OUT is 20 mV below VREF.
    figures = run(tmp_path, "pwl(0 0 600u 0 601u 1.8 1.6m 1.8 1.601m 0)", OUT)
    assert figures["extra_transitions"] == 0
    assert figures["threshold_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["kick_mv"] == pytest.approx(0.0, abs=1e-6)


def test_hysteresis_sign(tmp_path):
    # Rise at 0.7 ms (22 mV below VREF), fall at 1.6 ms on the way back (18.6 mV below).
    figures = run(tmp_path, "pwl(0 0 700u 0 701u 1.8 1.6m 1.8 1.601m 0)", OUT)
    rising = 1000*(0.75 - out_at(700.5e-6))
    falling = 1000*(0.75 - out_at(1.6005e-3))
    assert figures["threshold_mv"] == pytest.approx(rising, abs=0.05)
    assert figures["hysteresis_mv"] == pytest.approx(rising - falling, abs=0.05)
    assert figures["hysteresis_mv"] > 3


def test_chatter_counts_each_extra_edge(tmp_path):
    comp = "pwl(0 0 600u 0 601u 1.8 650u 1.8 651u 0 700u 0 701u 1.8 1.6m 1.8 1.601m 0)"
    figures = run(tmp_path, comp, OUT)
    assert figures["extra_transitions"] == 2


def test_no_decision_prints_failing_values(tmp_path):
    figures = run(tmp_path, "pwl(0 0 2m 0)", OUT)
    assert figures["extra_transitions"] == 100
    assert figures["threshold_mv"] == 100
    assert figures["hysteresis_mv"] == -100
    assert figures["kick_mv"] == 100


@pytest.mark.parametrize("first, second", [("VBN", "VBP"), ("VBP", "VBN")])
def test_worst_line_in_either_order(tmp_path, first, second):
    comp = "pwl(0 0 600u 0 601u 1.8 1.6m 1.8 1.601m 0)"
    lines = {first: "pwl(0 0.6 605u 0.6 606u 0.603 620u 0.6)", second: "pwl(0 0.7 1.605m 0.7 1.606m 0.6995 1.62m 0.7)"}
    figures = run(tmp_path, comp, OUT, lines)
    assert figures["kick_mv"] == pytest.approx(3.0, abs=0.05)
    lines = {first: "pwl(0 0.6 605u 0.6 606u 0.6005 620u 0.6)", second: "pwl(0 0.7 1.605m 0.7 1.606m 0.695 1.62m 0.7)"}
    figures = run(tmp_path, comp, OUT, lines)
    assert figures["kick_mv"] == pytest.approx(5.0, abs=0.05)


def test_a_missing_line_is_an_error(tmp_path):
    text = measurement().replace("foreach line VREF VBN VBP", "foreach line VREF VBN MISSING")
    deck = ["comparator lines test", "VHALF HALF 0 0.9", "VREFERENCE VREF 0 0.75", f"VOUT OUT 0 {OUT}",
            "VCOMP COMP 0 pwl(0 0 600u 0 601u 1.8 1.6m 1.8 1.601m 0)", "VBNLINE VBN 0 0.6", "VBPLINE VBP 0 0.7",
            ".control", "tran 100n 2m 0 1u", text, ".endc", ".end"]
    path = tmp_path / "deck.spice"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    # signoff fails a run whose log holds an ngspice error.
    assert "rror" in result.stdout + result.stderr
