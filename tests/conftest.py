import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def _run_deck(deck, directory, ascii_raw=False, params=None):
    """Run tests/cases/DECK.sp into DIRECTORY/DECK.raw; params replace the deck's .param values."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    source = CASES / (deck + ".sp")
    if params:
        text = source.read_text()
        for name, value in params.items():
            lines = [line for line in text.splitlines() if line.startswith(f".param {name}=")]
            if len(lines) != 1:
                pytest.fail(f"{deck} has no single .param {name}")
            text = text.replace(lines[0], f".param {name}={value}")
        source = directory / (deck + ".sp")
        source.write_text(text)

    environment = dict(os.environ)
    environment.pop("SPICE_ASCIIRAWFILE", None)
    if ascii_raw:
        environment["SPICE_ASCIIRAWFILE"] = "1"

    raw = directory / (deck + ".raw")
    result = subprocess.run(
        [ngspice, "-b", "-r", str(raw), str(source)],
        cwd=directory, env=environment, capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors or not raw.is_file():
        pytest.fail(f"ngspice failed on {deck}: exit {result.returncode}\n" + "\n".join(errors or log.splitlines()[-20:]))
    return raw


@pytest.fixture(scope="session")
def run_deck():
    return _run_deck
