"""Batch ngspice runs, each in its own folder and on one thread."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from mictra import KIT

# Any of these words in a log stops the caller. Warnings alone pass, because a run that goes
# wrong also prints one of these or comes back short.
ERROR_LINE = re.compile(
    r"\b(error|fatal|abort(ed)?|singular|too small|not found|can't|cannot|unknown|no such)\b",
    re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def first_error(text):
    """(line number, line) of the first error line in a log, or None."""
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.search(line):
            return number, line.strip()
    return None


def run(run_dir, text, deck="deck.cir", log="ngspice.log", kit=False):
    """Write the deck into run_dir and run it in batch mode; return the log's path.

    With kit=True the kit's .spiceinit is copied beside the deck and PDK names the kit for this
    process only, because the machine's PDK may name another kit.
    """
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if kit:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SpiceError("PDK_ROOT is not set")
        spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SpiceError(f"kit file {spiceinit} is missing")
        shutil.copyfile(spiceinit, run_dir / ".spiceinit")
        environment["PDK"] = KIT
    (run_dir / deck).write_text(text)

    path = run_dir / log
    with path.open("w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {path}")
    return path
