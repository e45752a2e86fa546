import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import runs
from dacmeas import MeasurementError

# the whole-circuit decks without mismatch; static's samples read the kit whole (bench/static_run.py)
RESET_DECKS = ["convert", "step", "tone"]
SIGNOFF_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\nset ngbehavior=spe\nset xtrtol=7\n"


def commands(text):
    """The lines of a deck's .control section, without comments and blank lines."""
    found = re.search(r"(?ms)^\.control\n(.*?)^\.endc$", text)
    if not found:
        raise ValueError("no .control section")
    return [line.strip() for line in found[1].splitlines() if line.strip() and not line.startswith("*")]


def reads_again_first(text):
    return commands(text)[0] == "reset"


def test_the_core_decks_without_mismatch_read_the_circuit_again_first():
    # clock_delay is a design-time run of bench/design.toml
    found = sorted(path.stem for path in (ROOT / "bench").glob("*.sp")
                   if "$ROOT/spice/bhadac_core.sp" in path.read_text() and path.stem not in ("clock_delay", "static"))
    assert found == RESET_DECKS
    for name in found:
        assert reads_again_first((ROOT / "bench" / f"{name}.sp").read_text()), name
    # a reset would read static's samples a second time, whole
    assert "reset" not in commands((ROOT / "bench" / "static.sp").read_text())


def test_a_reset_after_the_saves_or_none_is_found():
    assert reads_again_first("t\n.control\n* why\nreset\nsave v(a)\ntran 1n 10n\n.endc\n.end\n")
    assert not reads_again_first("t\n.control\nsave v(a)\nreset\ntran 1n 10n\n.endc\n.end\n")
    assert not reads_again_first("t\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(ValueError):
        reads_again_first("t\nr1 a 0 1k\n.end\n")


def test_kit_devices_carry_literal_sizes():
    # ngspice's spe mode keeps only the matching bin of a kit device whose w and l are numbers
    devices = [line for path in (ROOT / "spice").glob("*.sp") for line in path.read_text().splitlines()
               if re.match(r"(?i)x\S*(\s+\S+){4}\s+sky130_fd_pr__[np]fet", line)]
    assert len(devices) > 50
    for line in devices:
        assert re.search(r"\sw=[0-9.]+(\s|$)", line) and re.search(r"\sl=[0-9.]+(\s|$)", line), line


def test_mismatch_is_read_from_the_header():
    assert runs.has_mismatch("* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not runs.has_mismatch("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    for garbled in ["* tt\n.param MC_PR_SWITCH=0\n", ".param MC_MM_SWITCH=2\n",
                    ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n"]:
        with pytest.raises(MeasurementError):
            runs.has_mismatch(garbled)


def test_unpruned_init_turns_every_compatibility_mode_off():
    init = runs.unpruned(SIGNOFF_INIT)
    assert init.splitlines() == ["set num_threads=1", "set ng_nomodcheck", "set num_threads=1", "set xtrtol=7",
                                 "unset ngbehavior"]
    with pytest.raises(MeasurementError):
        runs.unpruned("set ngbehavior=spe\n")


def test_a_mismatch_deck_gets_the_unpruned_init(tmp_path, monkeypatch):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text(SIGNOFF_INIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = "t\nr1 a 0 1k\n.end\n"
    for switch, expected in (("1", True), ("0", False)):
        header = tmp_path / f"header{switch}.spice"
        header.write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n")
        runs.write_deck(tmp_path / "run", deck, header, netlist)
        assert (tmp_path / "run" / "init" / ".spiceinit").is_file() == expected
