import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "active_netlist.py"
CASE = ROOT / "tests" / "cases" / "extracted_cell.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def test_dummies_left_out_and_the_rest_kept(tmp_path):
    target = tmp_path / "active.spice"
    assert run(CASE, target).returncode == 0
    text = target.read_text()
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert devices == ["X1", "X3"]
    assert "Cw0 AVDD OUTN" in text
    assert "2 dummies left out" in text.splitlines()[0]


def test_netlist_without_dummies_fails(tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text("\n".join(line for line in CASE.read_text().splitlines()
                                if not line.startswith(("X0", "X2"))) + "\n")
    assert run(source, tmp_path / "active.spice").returncode != 0


def test_missing_or_foreign_netlist_fails(tmp_path):
    assert run(tmp_path / "absent.spice", tmp_path / "active.spice").returncode != 0
    source = tmp_path / "other.spice"
    source.write_text(CASE.read_text().replace(".subckt msb_cell", ".subckt lsb_cell"))
    assert run(source, tmp_path / "active.spice").returncode != 0
