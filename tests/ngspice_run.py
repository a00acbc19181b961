# ----------------------------------------------------------------------------
# ngspice_run.py   run a test deck with ngspice in batch mode
# ----------------------------------------------------------------------------
"""Run a deck of tests/cases with `ngspice -b`. The deck's write commands
put their raw files in the working folder given; an exit code other
than 0 or any error that ngspice prints fails the run."""

import re
import subprocess
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def run_deck(name: str, workdir: Path) -> None:
    deck = CASES / name
    if not deck.is_file():
        raise FileNotFoundError(f"no deck {deck}")
    if "set num_threads=1" not in deck.read_text():
        raise RuntimeError(f"{deck} does not set num_threads=1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                          capture_output=True, text=True, timeout=60,
                          stdin=subprocess.DEVNULL)
    said = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"\berror\b", said, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {deck} (exit "
                           f"{done.returncode}):\n{said}")
