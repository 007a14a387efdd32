"""Running ngspice decks from command benches."""

import re
import subprocess
from pathlib import Path

from . import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(text, folder, name, expected):
    """Write and run one deck in folder; return the expected figures that it printed."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|\berror\b", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"{name}: ngspice failed, see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise MeasurementError(f"{name}: no value for {', '.join(missing)}, see {log}")
    return {figure: figures[figure] for figure in expected}
