"""Runs bench/static.sp and measures it (bench/static.py).

A command bench rather than a deck, so that a mismatch sample reads the kit's models whole (bench/runs.py,
unpruned) and keeps the draws of its seed, while the run without mismatch reads them pruned."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import runs
import static


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    runs.write_deck(folder, ROOT / "bench" / "static.sp", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    runs.simulate([folder])
    static.main()


if __name__ == "__main__":
    main()
