# ============================================================================
# meta_waveform.py : hand reading of a comparator_meta waveform
# ============================================================================
"""Reads meta_plus.txt or meta_minus.txt, which comparator_meta writes into its
run folder, and gives tau, the decision time, Tamp and P without the bench's
post script: tau by a least-squares fit of ln|x1 - x2| over every sample from
64 mV to 256 mV, the edges by linear interpolation of the samples.

    python3 tools/meta_waveform.py RUN_FOLDER/meta_plus.txt
"""

import math
import sys

import numpy as np

LSB_AT_PINS = 0.8 / 1024 * 0.9
HALF_CLOCK  = 15.625e-9


def rising(time, values, level, start):
    """First time after start at which values rise through level."""
    for i in range(1, len(time)):
        if time[i] > start and values[i - 1] < level <= values[i]:
            return time[i - 1] + (level - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1])
    raise SystemExit(f"no rise through {level:g}")


def main(path: str) -> None:
    data = np.loadtxt(path, skiprows=1)
    time, clk, x1, x2, outp, outn = data.T
    supply = clk.max()
    sense = 1 if path.endswith("plus.txt") else -1

    # Second CLK edge and resolution
    first_edge = rising(time, clk, supply / 2, 0)
    edge = rising(time, clk, supply / 2, first_edge + 1e-9)
    resolved = rising(time, sense * (outp - outn), supply / 2, edge)

    # Least-squares growth from 64 mV to 256 mV
    gap = np.abs(x1 - x2)
    window = (time > edge) & (time < resolved) & (gap >= 64e-3) & (gap <= 256e-3)
    slope, _ = np.polyfit(time[window], np.log(gap[window]), 1)
    tau = 1 / slope

    t_decide = resolved - edge
    tamp = t_decide - tau * math.log(supply / (LSB_AT_PINS / 4))
    log10_p = math.log10(supply / LSB_AT_PINS) - (HALF_CLOCK - tamp) / (tau * math.log(10))
    print(f"samples in the fit   {window.sum()}")
    print(f"CLK edge             {edge * 1e9:.4f} ns")
    print(f"t_decide             {t_decide * 1e9:.4f} ns")
    print(f"tau                  {tau * 1e12:.1f} ps")
    print(f"Tamp                 {tamp * 1e9:.4f} ns")
    print(f"log10 P              {log10_p:.2f}")


if __name__ == "__main__":
    main(sys.argv[1])
