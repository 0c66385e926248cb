import json
import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import gate_centroids  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "lesvane_detector.py"
TOLERANCE_UM = 0.005


@pytest.fixture(scope="module")
def detector_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "lesvane_detector.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(path)], check=True)
    return path


def write_two_gates(path):
    case = json.loads((CASES / "two_gates.json").read_text())
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("two_gates")

    def draw(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    size = case["contact"]
    for gate in case["gates"]:
        draw((65, 20), gate["diff"])
        draw((66, 20), gate["poly"])
        x = (gate["poly"][0] + gate["poly"][2]) / 2
        y = gate["poly"][3] - size
        cut = [x - size / 2, y - size / 2, x + size / 2, y + size / 2]
        for layer in ((66, 44), (67, 20), (67, 44), (68, 20)):
            draw(layer, cut)
        cell.shapes(layout.layer(68, 5)).insert(db.DText(gate["net"], x, y))
    layout.write(str(path))
    return case


# DRAWN CORE

def test_sense_and_dummy_share_centroid(detector_gds):
    centroids = gate_centroids.pair_centroids(detector_gds)
    (sense_area, xs, ys), (dummy_area, xd, yd) = centroids["sense"], centroids["dummy"]
    assert sense_area == pytest.approx(6 * 5.0 * 0.25)
    assert dummy_area == pytest.approx(sense_area)
    assert math.hypot(xs - xd, ys - yd) < TOLERANCE_UM


def test_every_finger_on_its_net(detector_gds):
    counts = {net: len(polygons) for net, polygons in gate_centroids.gate_polygons(detector_gds).items()}
    assert counts["RFP"] == 3 and counts["RFN"] == 3 and counts["VG"] == 6
    assert counts["VBN_DET"] == 12
    assert "unnamed" not in counts


def test_bad_output_name_is_refused(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "core.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "must end in .gds" in run.stderr


# CENTROID

def test_centroid_known_answer():
    case = json.loads((CASES / "centroid_shapes.json").read_text())
    area, x, y = gate_centroids.area_centroid(case["polygons"])
    assert area == pytest.approx(case["area"], abs=1e-9)
    assert x == pytest.approx(case["x"], abs=1e-9)
    assert y == pytest.approx(case["y"], abs=1e-9)


def test_centroid_ignores_vertex_order():
    case = json.loads((CASES / "centroid_shapes.json").read_text())
    square, other = case["polygons"]
    mixed = [square, list(reversed(other))]
    assert gate_centroids.area_centroid(mixed) == pytest.approx((case["area"], case["x"], case["y"]))


@pytest.mark.parametrize("index", range(5))
def test_centroid_refuses_garbled_input(index):
    polygons = json.loads((CASES / "centroid_garbled.json").read_text())["cases"][index]
    with pytest.raises(ValueError):
        gate_centroids.area_centroid(polygons)


def test_gates_attributed_by_net(tmp_path):
    case = write_two_gates(tmp_path / "two_gates.gds")
    centroids = gate_centroids.pair_centroids(tmp_path / "two_gates.gds")
    for pair in ("sense", "dummy"):
        area, x, y = centroids[pair]
        assert area == pytest.approx(case[pair]["area"], abs=1e-6)
        assert (x, y) == pytest.approx((case[pair]["x"], case[pair]["y"]), abs=1e-6)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream")
    with pytest.raises((RuntimeError, ValueError)):
        gate_centroids.pair_centroids(path)


def test_missing_pair_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no gates"):
        gate_centroids.pair_centroids(tmp_path / "empty.gds")
