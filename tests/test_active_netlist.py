import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "active_netlist.py"
CASE = ROOT / "tests" / "cases" / "extracted_cell.spice"


def run(source, target, cell="msb_cell"):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), "--cell", cell],
                          capture_output=True, text=True)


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
    source.write_text(CASE.read_text().replace(".subckt msb_cell", ".subckt lsb_cells"))
    assert run(source, tmp_path / "active.spice").returncode != 0
    # the cell named is the one looked for
    assert run(source, tmp_path / "active.spice", cell="lsb_cells").returncode == 0
    assert run(CASE, tmp_path / "active.spice", cell="msb_cel").returncode != 0


PARALLEL = ROOT / "tests" / "cases" / "extracted_parallel.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_devices_become_one_multiplied_instance(tmp_path):
    target = tmp_path / "active.spice"
    assert run(PARALLEL, target).returncode == 0
    text = target.read_text()
    found = devices(text)
    assert sorted(found) == ["X1", "X4"]
    assert "Cw0 AVDD OUTN" in text
    assert "1 dummies left out, 2 parallel devices merged" in text.splitlines()[0]
    unit = found["X1"]
    assert unit[1:6] == ["AVDD", "VBP", "cascode_source", "AVDD", "sky130_fd_pr__pfet_01v8"]
    values = dict(field.split("=") for field in unit[6:])
    assert values["m"] == "3" and values["mult"] == "3"
    assert values["w"] == "5" and values["l"] == "2"
    # AVDD carries 0, 3 and 0 um2 of the three, cascode_source 1.45 each: the averages net by net
    assert float(values["ad"]) == 1.0 and float(values["pd"]) == 4.0
    assert float(values["as"]) == 1.45 and float(values["ps"]) == 10.58
    assert "m=" not in " ".join(found["X4"])


def test_multiplied_or_continued_device_fails(tmp_path):
    source = tmp_path / "multiplied.spice"
    source.write_text(PARALLEL.read_text().replace("w=5 l=2\nX4", "w=5 l=2 m=2\nX4"))
    assert "m=2" in source.read_text()
    assert run(source, tmp_path / "active.spice").returncode != 0
    source.write_text(PARALLEL.read_text().replace("ps=0 w=5 l=2\nX4", "ps=0\n+ w=5 l=2\nX4"))
    assert "\n+ w=5" in source.read_text()
    assert run(source, tmp_path / "active.spice").returncode != 0
