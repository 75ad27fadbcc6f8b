# ============================================================================
# bench/offset.py : trip point of the comparator offset search
# ============================================================================

import csv
import re
import statistics
import sys
from pathlib import Path

from blocksizer.bench import PIN_LSB_V, BenchError, main, number, records

BRACKET_V     = 25 * PIN_LSB_V       # both ends of the search, at the pins
RESOLUTION_V  = 0.8 * PIN_LSB_V      # widest final interval, at the pins
READ_V        = 1e-6                 # echo prints six digits, 18 nV at the bracket
SAMPLES       = 40
ROW           = "comparator_offset"
SAMPLE_ROW    = "comparator_offset_samples"
CORNERS       = ("tt", "ss_hot", "ff_cold")
SIGMA_WHERE   = re.compile(r"(\S+), sigma of (\d+) samples")


# ------------------------------------------------------------------ search ---

def decisions(text: str) -> list:
    """(index, x, high) of every decision, in index order, checked against the edge records."""
    found = sorted(records(text, "decision", 3))
    edges = {int(index): x for index, x in records(text, "edge", 2)}
    indices = [index for index, _, _ in found]
    if indices != list(range(1, len(found) + 1)):
        raise BenchError(f"the decisions are numbered {indices}, not 1 to {len(found)}")
    if len(found) < 3:
        raise BenchError(f"the log has {len(found)} decisions, fewer than the discarded one and the two ends")
    if sorted(edges) != indices:
        raise BenchError(f"the edge records number {sorted(edges)}, not the decisions {indices}")

    rows = []
    for index, x, high in found:
        if high not in (0, 1):
            raise BenchError(f"decision {index:g} is {high:g}, neither 0 nor 1")
        if abs(edges[int(index)] - x) > READ_V:
            raise BenchError(f"INP moved during decision {index:g}, from {edges[int(index)] * 1e3:.4f} mV "
                             f"at the CLK rise to {x * 1e3:.4f} mV at the read")
        rows.append((int(index), x, int(high)))
    return rows


def trip_point(rows: list) -> tuple:
    """(trip point in V, final interval in V) of decisions (index, x, high), the first discarded."""
    used = [row for row in rows if row[0] >= 2]
    ends = {index: (x, high) for index, x, high in used if index in (2, 3)}
    if sorted(ends) != [2, 3]:
        raise BenchError("the log lacks decision 2 or 3, the ends of the bracket")

    # bracket ends
    for index, end, wanted, word in ((2, BRACKET_V, 1, "high"), (3, -BRACKET_V, 0, "low")):
        x, high = ends[index]
        if abs(x - end) > READ_V:
            raise BenchError(f"decision {index} was taken at {x * 1e3:.4f} mV, not at the bracket end {end * 1e3:+.4f} mV")
        if high != wanted:
            raise BenchError(f"the trip point is not bracketed: decision {index} at {x * 1e3:+.4f} mV "
                             f"was not {word}, so it lies beyond +/-{BRACKET_V * 1e3:.4f} mV")

    # interval between the greatest low and the least high
    greatest_low = max(x for _, x, high in used if not high)
    least_high   = min(x for _, x, high in used if high)
    if greatest_low >= least_high:
        raise BenchError(f"the decisions disagree: low at {greatest_low * 1e3:.4f} mV, "
                         f"high at {least_high * 1e3:.4f} mV")
    width = least_high - greatest_low
    if width > RESOLUTION_V + READ_V:
        raise BenchError(f"the search ended {width * 1e3:.4f} mV wide, wider than 0.8 LSB "
                         f"({RESOLUTION_V * 1e3:.4f} mV at the pins)")
    return (greatest_low + least_high) / 2, width


def compute(text: str) -> dict:
    rows = decisions(text)
    trip, _ = trip_point(rows)
    return {"offset_mv":  trip * 1e3,
            "offset_lsb": trip / PIN_LSB_V,
            "decisions":  len(rows) - 1}


# ----------------------------------------------------------------- summary ---

def sample_values(path, row: str = SAMPLE_ROW) -> dict:
    """{corner: [value of each sample]} of a row that signoff wrote one line a sample."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no values file at {path}")
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise BenchError(f"{path}: the header is not that of a values.csv (row, where, value)")
        for line in table:
            if line["row"] != row:
                continue
            words = (line["where"] or "").split()
            if len(words) != 3 or words[1] != "sample" or not words[2].isdigit():
                raise BenchError(f"{path}: {line['where']!r} of row {row} is not 'CORNER sample N'")
            samples = found.setdefault(words[0], {})
            if int(words[2]) in samples:
                raise BenchError(f"{path}: row {row} has sample {words[2]} at {words[0]} twice")
            samples[int(words[2])] = number(line["value"] or "", f"{path}, row {row}, {line['where']}")
    return {corner: [samples[key] for key in sorted(samples)] for corner, samples in found.items()}


def signoff_sigmas(path, row: str = ROW) -> dict:
    """{corner: (sample count, sigma)} of the lines 'CORNER, sigma of N samples' of the sigma row."""
    found = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            match = SIGMA_WHERE.fullmatch(line.get("where") or "")
            if line.get("row") == row and match:
                found[match[1]] = (int(match[2]), number(line["value"] or "", f"{path}, row {row}"))
    return found


def summary(path, corners=CORNERS, samples: int = SAMPLES) -> list:
    """(corner, sample count, sigma, mean) in mV at each corner, failing where one falls short."""
    values = sample_values(path)
    sigmas = signoff_sigmas(path)
    lines = []
    for corner in corners:
        numbers = values.get(corner, [])
        if not numbers:
            raise BenchError(f"{path}: row {SAMPLE_ROW} has no sample at corner {corner}")
        if len(numbers) < samples:
            raise BenchError(f"{path}: row {SAMPLE_ROW} has {len(numbers)} samples at corner {corner}, "
                             f"fewer than {samples}")
        sigma, mean = statistics.stdev(numbers), statistics.fmean(numbers)

        # The sigma row must have judged the same samples.
        if corner in sigmas:
            count, judged = sigmas[corner]
            if count != len(numbers) or abs(judged - sigma) > 1e-9 * max(1.0, abs(sigma)):
                raise BenchError(f"{path}: row {ROW} gives sigma {judged:.6g} of {count} samples at {corner}, "
                                 f"but the {len(numbers)} samples of {SAMPLE_ROW} give {sigma:.6g}")
        lines.append((corner, len(numbers), sigma, mean))
    return lines


def print_summary(path) -> int:
    try:
        lines = summary(path)
    except BenchError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<10}{'samples':>8}{'sigma_mv':>10}{'mean_mv':>10}{'sigma_lsb':>11}{'mean_lsb':>10}")
    for corner, count, sigma, mean in lines:
        scale = 1e-3 / PIN_LSB_V
        print(f"{corner:<10}{count:>8}{sigma:>10.4f}{mean:>10.4f}{sigma * scale:>11.3f}{mean * scale:>10.3f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--summary"]:
        if len(sys.argv) != 3:
            print("usage: python3 -m blocksizer.bench.offset --summary PATH", file=sys.stderr)
            sys.exit(2)
        sys.exit(print_summary(sys.argv[2]))
    sys.exit(main(compute))
