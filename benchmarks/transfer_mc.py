#!/usr/bin/env python3
# ============================================================================
# transfer_mc.py : time the 1000-instance transfer Monte Carlo
# ============================================================================

import os

# one core: numpy's BLAS would otherwise start a thread a core
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse
import statistics
import sys
import time

from blocksizer.montecarlo import transfer_monte_carlo

SIGMA_U = 0.01 / 3.0    # 9 um^2 cap_cmim unit
SEED    = 1024


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Time the whole 10-bit transfer Monte Carlo.")
    parser.add_argument("--instances", type=int, default=1000)
    parser.add_argument("--repeats", type=int, default=7)
    arguments = parser.parse_args(argv)

    # one run to load numpy's code paths, then the timed repeats
    transfer_monte_carlo(arguments.instances, SIGMA_U, SEED)
    wall, cpu = [], []
    for _ in range(arguments.repeats):
        start_wall, start_cpu = time.perf_counter(), time.process_time()
        transfer = transfer_monte_carlo(arguments.instances, SIGMA_U, SEED)
        wall.append(time.perf_counter() - start_wall)
        cpu.append(time.process_time() - start_cpu)

    print(f"instances       {arguments.instances}")
    print(f"repeats         {arguments.repeats}")
    print(f"affinity        {sorted(os.sched_getaffinity(0))}")
    print(f"wall median     {statistics.median(wall):.3f} s")
    print(f"wall largest    {max(wall):.3f} s")
    print(f"cpu median      {statistics.median(cpu):.3f} s")
    print(f"mean worst DNL  {transfer.worst_dnl.mean():.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
