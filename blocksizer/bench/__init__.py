# ============================================================================
# bench/__init__.py : reading bench logs and printing figures
# ============================================================================
"""Post scripts of the benches in benches/."""

import math
import os
import re
import sys
from pathlib import Path

from blocksizer.equations import Port, lsb

COMPLETE = "bench complete"
NUMBER   = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# 10-bit LSB at VIN, and at the pins after the least top-plate attenuation
LSB_V        = lsb(Port.full_scale, Port.bits)
PIN_LSB_V    = LSB_V * Port.attenuation


class BenchError(Exception):
    """A bench log that cannot give its figures."""


# ----------------------------------------------------------------- reading ---

def read_log(folder=None, name: str = "run.log") -> str:
    """The text of a run's log, which must hold the completion line.

    A deck prints the line 'bench complete' as its last. The log is run.log
    in $SIGNOFF_DIR unless folder is given, and a missing log or one without
    that line fails with BenchError.
    """
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
    path = Path(folder) / name
    if not path.is_file():
        raise BenchError(f"no log at {path}")
    text = path.read_text(errors="replace")
    if not any(line.strip() == COMPLETE for line in text.splitlines()):
        raise BenchError(f"{path}: the log has no line '{COMPLETE}', so the run did not finish")
    return text


def number(text: str, where: str) -> float:
    if not NUMBER.fullmatch(text):
        raise BenchError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not finite")
    return value


def records(text: str, tag: str, width: int) -> list:
    """Every 'record TAG v1 .. vN' line as a list of N floats, in order.

    A deck prints its raw readings as tagged records, one a line:

        record TAG VALUE VALUE ...

    A record of another width or a value that is not a finite number fails
    with BenchError. Before a measurement, a deck sets its vector to a value
    that the post script rejects, because a failed measurement keeps the
    value set before it.
    """
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[0] != "record" or words[1] != tag:
            continue
        where = f"log line {line_number}"
        if len(words) != width + 2:
            raise BenchError(f"{where}: record {tag} has {len(words) - 2} values, not {width}")
        rows.append([number(word, where) for word in words[2:]])
    return rows


def record(text: str, tag: str, width: int) -> list:
    """The one 'record TAG ...' line of a log."""
    rows = records(text, tag, width)
    if len(rows) != 1:
        raise BenchError(f"the log has {len(rows)} records {tag}, not one")
    return rows[0]


# ---------------------------------------------------------------- printing ---

def main(compute) -> int:
    """Run compute(log text) -> {name: value} on $SIGNOFF_DIR/run.log and print
    each figure as name = value."""
    try:
        figures = compute(read_log())
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
