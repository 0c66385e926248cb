import copy
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import netlist_to_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = (CASES / "kit_cells.spice").read_text()


def design():
    return json.loads((CASES / "two_inverters.json").read_text())


def test_known_netlist():
    text = netlist_to_spice.convert(design(), netlist_to_spice.kit_ports(KIT), "pair", ["VDD", "VSS", "a", "y"])
    lines = text.splitlines()
    assert lines[1] == ".subckt pair VDD VSS a y"
    assert lines[2] == "X0 a VSS VSS VDD VDD middle sky130_fd_sc_hd__inv_1"
    assert lines[3] == "X1 middle VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1"
    assert lines[-1] == ".ends"


def test_port_order_follows_request():
    text = netlist_to_spice.convert(design(), netlist_to_spice.kit_ports(KIT), "pair", ["y", "a", "VSS", "VDD"])
    assert ".subckt pair y a VSS VDD" in text


@pytest.mark.parametrize("change, message", [
    (lambda d: d["modules"]["pair"]["cells"]["first"].update(type="sky130_fd_sc_hd__nope_1"), "does not define"),
    (lambda d: d["modules"]["pair"]["cells"]["first"]["connections"].update(A=["0"]), "constant"),
    (lambda d: d["modules"]["pair"]["cells"]["first"]["connections"].pop("Y"), "not connected"),
    (lambda d: d["modules"].pop("pair"), "no module"),
])
def test_bad_netlists_fail(change, message):
    broken = copy.deepcopy(design())
    change(broken)
    with pytest.raises(netlist_to_spice.NetlistError, match=message):
        netlist_to_spice.convert(broken, netlist_to_spice.kit_ports(KIT), "pair", ["VDD", "VSS", "a", "y"])


def test_missing_port_fails():
    with pytest.raises(netlist_to_spice.NetlistError, match="missing"):
        netlist_to_spice.convert(design(), netlist_to_spice.kit_ports(KIT), "pair", ["VDD", "VSS", "a", "y", "z"])


def run(tmp_path, json_text):
    source = tmp_path / "in.json"
    source.write_text(json_text)
    output = tmp_path / "out.spice"
    output.write_text("kept")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_to_spice.py"), str(source), str(CASES / "kit_cells.spice"),
                             str(output), "--top", "pair", "--ports", "VDD VSS a y"], capture_output=True, text=True)
    return result, output


def test_garbled_json_fails_and_keeps_output(tmp_path):
    result, output = run(tmp_path, '{"modules": {"pair": ')
    assert result.returncode == 1
    assert "netlist_to_spice:" in result.stderr
    assert output.read_text() == "kept"


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "netlist_to_spice.py"), str(tmp_path / "absent.json"),
                             str(CASES / "kit_cells.spice"), str(tmp_path / "out.spice"), "--top", "pair", "--ports", "VDD VSS a y"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
