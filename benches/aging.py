"""dVout/d|Vth| on each step of the DUT shift sweep."""

from __future__ import annotations

import sys

from extract import shift_sweep
from monitor_bench import Monitor, main


def bench(monitor: Monitor):
    vout, reference, notes, _ = shift_sweep(monitor, "aging")
    gains = []
    shifts = sorted(vout)
    for low, high in zip(shifts, shifts[1:]):
        gain = (vout[high] - vout[low]) / (reference[high] - reference[low])
        notes.append(f"step {low:g} to {high:g} mV: gain {gain:.4f}")
        gains.append(("gain", gain))
    return gains, notes


if __name__ == "__main__":
    sys.exit(main(bench))
