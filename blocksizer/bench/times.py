# ============================================================================
# bench/times.py : run time of each bench from its run folders
# ============================================================================
"""Sum of each bench's run times in a signoff spec folder."""

import sys
from pathlib import Path

from blocksizer.bench import BenchError


def run_seconds(folder: Path) -> float:
    """Time of one run in s.

    A run's time is the span from its deck (run.sp, written before ngspice
    starts) to its log (run.log, last written when ngspice ends). Every run
    is one ngspice process of one thread, so where no more runs share the
    machine than it has cores, the span is the run's CPU time.
    """
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise BenchError(f"{folder}: no {path.name}")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise BenchError(f"{folder}: the log is older than the deck")
    return seconds


def bench_times(spec) -> dict:
    """{bench: (runs, seconds)} of every bench folder under spec."""
    spec = Path(spec)
    if not spec.is_dir():
        raise BenchError(f"no spec folder at {spec}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise BenchError(f"{bench}: no run folder")
        times[bench.name] = (len(runs), sum(runs))
    if not times:
        raise BenchError(f"{spec}: no bench folder")
    return times


def main(argv: list) -> int:
    if len(argv) != 1:
        print("usage: python3 -m blocksizer.bench.times SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        times = bench_times(argv[0])
    except BenchError as error:
        print(f"times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<24} {'runs':>5} {'seconds':>9}")
    for bench, (runs, seconds) in times.items():
        print(f"{bench:<24} {runs:>5} {seconds:>9.1f}")
    total = sum(seconds for _, seconds in times.values())
    print(f"{'total':<24} {sum(runs for runs, _ in times.values()):>5} {total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
