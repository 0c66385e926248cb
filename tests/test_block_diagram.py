import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "doc" / "block_diagram.py"


def test_writes_small_png(tmp_path):
    target = tmp_path / "block_diagram.png"
    subprocess.run([sys.executable, str(SCRIPT), str(target)], check=True)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and target.stat().st_size < 60_000
