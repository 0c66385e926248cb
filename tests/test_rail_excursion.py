import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = [ROOT / "bench" / "wake_en.spice", ROOT / "bench" / "block" / "en_edge.spice"]
NODES = ["VS_SIG", "VS_REF", "XOTA.INN", "XOTA.INP", "OUT", "VREF"]



def measurement(deck):
    """The rail excursion block of a deck, from its label to its echo."""
    text = deck.read_text()
    start = text.index("* RAIL EXCURSION")
    end = text.index('echo "rail_excursion_v', start)
    return text[start:text.index("\n", end) + 1]


def run(tmp_path, deck, waves, supply="pwl(0 0 1u 1.8)"):
    """Synthetic nodes named as in the chain, each a PWL source, measured by the deck's own block."""
    lines = ["rail excursion test", f"VSUPPLY VDD 0 {supply}"]
    for number, node in enumerate(NODES):
        lines.append(f"V{number} XMACRO.{node} 0 {waves.get(node, 'pwl(0 0 1u 0.9)')}")
    lines += [".control", "set num_threads=1", "tran 10n 4u", measurement(deck), ".endc", ".end"]
    path = tmp_path / "deck.spice"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    found = re.search(r"^rail_excursion_v = (\S+)$", result.stdout, re.M)
    return float(found.group(1)) if found else None


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_inside_the_rails_reads_zero(tmp_path, deck):
    assert run(tmp_path, deck, {}) == 0


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_above_the_supply_against_its_own_ramp(tmp_path, deck):
    # 2.3 V at 2 us over a 1.8 V supply is 0.5 V above; the same level during the ramp is not the worst.
    value = run(tmp_path, deck, {"XOTA.INN": "pwl(0 0 1.9u 1.8 2u 2.3 2.1u 1.8)"})
    assert value == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_below_ground(tmp_path, deck):
    value = run(tmp_path, deck, {"VS_REF": "pwl(0 0 2u -0.35 2.2u 0)"})
    assert value == pytest.approx(0.35, abs=0.01)


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
@pytest.mark.parametrize("first, second", [("VS_SIG", "VREF"), ("VREF", "VS_SIG")])
def test_worst_of_two_in_either_order(tmp_path, deck, first, second):
    waves = {first: "pwl(0 0 2u 2.0 2.2u 1.0)", second: "pwl(0 0 2u -0.4 2.2u 0)"}
    assert run(tmp_path, deck, waves) == pytest.approx(0.4, abs=0.01)
    waves = {first: "pwl(0 0 2u 2.4 2.2u 1.0)", second: "pwl(0 0 2u -0.1 2.2u 0)"}
    assert run(tmp_path, deck, waves) == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_a_missing_node_is_an_error(tmp_path, deck):
    text = measurement(deck).replace("XMACRO.XOTA.INP", "XMACRO.XOTA.MISSING")
    lines = ["rail excursion test", "VSUPPLY VDD 0 1.8"]
    lines += [f"V{number} XMACRO.{node} 0 0.9" for number, node in enumerate(NODES)]
    lines += [".control", "tran 10n 1u", text, ".endc", ".end"]
    path = tmp_path / "deck.spice"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    # signoff fails a run whose log holds an ngspice error.
    assert "Error" in result.stdout + result.stderr
