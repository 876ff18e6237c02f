"""Batch ngspice runs of the project's own decks."""

import os
import re
import subprocess
from pathlib import Path

# ngspice can end a batch run with status 0 after a failed analysis, so its log is read too.
FAILURE = re.compile(r"error|abort|fatal|interrupted|too small|doanalyses|no such vector", re.IGNORECASE)


class SimulationError(Exception):
    pass


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def run(folder, deck, log_name="run.log", environment=None, minutes=None):
    """ngspice -b DECK in FOLDER, its output in LOG_NAME there, which is returned."""
    folder = Path(folder)
    log = folder / log_name
    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                env={**os.environ, **(environment or {})}, timeout=None if minutes is None else minutes * 60,
            )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {minutes} minutes on {deck}") from None

    found = failures(log.read_text(errors="replace"))
    if result.returncode != 0 or found:
        reason = found[0] if found else f"exit status {result.returncode}"
        raise SimulationError(f"{folder}: ngspice failed on {deck} ({reason}), see {log}")
    return log
