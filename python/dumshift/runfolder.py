"""The run folder of a bench and the small list files its deck writes."""

import os
import re
import sys
from pathlib import Path

from . import MeasurementError


def fail(script, message):
    """End a post script: the message on stderr, no figure, exit 1."""
    print(f"{script}: error: {message}", file=sys.stderr)
    sys.exit(1)


def run_folder(script):
    """The run folder named by $SIGNOFF_DIR; ends the script if it is not there."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail(script, "SIGNOFF_DIR is not set")
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        fail(script, f"run folder {run_dir} does not exist")
    return run_dir


def read_list(path, n_fields):
    """Rows of a list file the deck wrote: [(line number, line, fields)].

    Fields are split on white space, commas or semicolons; blank lines and
    lines starting with '#' are skipped; every other line must hold exactly
    n_fields fields.
    """
    if not path.is_file():
        raise FileNotFoundError(f"list missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = re.split(r"[\s,;]+", line.strip())
        if not fields[0] or fields[0].startswith("#"):
            continue
        if len(fields) != n_fields:
            raise MeasurementError(f"{path}, line {number}: {line.strip()!r}: {n_fields} fields expected")
        rows.append((number, line.strip(), fields))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows
