"""Share of each device in the mismatch of Vout, from a one-sigma delvto step on each device alone."""

from __future__ import annotations

import math
import sys
from pathlib import Path

from monitor_bench import BenchError, Monitor, inputs, main

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from boxwell.tech import DEVICE_KINDS  # noqa: E402


def sigma_mv(model: str, width: float, length: float) -> float:
    kind = DEVICE_KINDS.get(model)
    if kind is None or kind.mismatch_mv_um is None:
        raise BenchError(f"no mismatch coefficient for {model}")
    return kind.mismatch_mv_um / math.sqrt(width * length)


def bench(monitor: Monitor):
    devices = [device for device in monitor.devices() if device.name != monitor.dut.name]
    if not devices:
        raise BenchError(f"{monitor.setting.netlist}: no device under {monitor.setting.top} besides the DUT")
    control = ["op", *monitor.read_delvto(), "let base_mv = 1000 * v(vout)", 'set base_mv = "$&base_mv"']
    steps = []
    for index, device in enumerate(devices):
        step = sigma_mv(device.model, device.size("w"), device.size("l"))
        steps.append(step)
        reach = f"@{device.ngspice}[delvto]"
        control += [f"let own = {reach}", 'set own = "$&own"', f"let moved = $own + {step / 1000:.6f}",
                    f"alter {reach} = $&moved", "op", "let delta = 1000 * v(vout) - $base_mv",
                    f"echo share {index} $&delta", f"alter {reach} = $own"]
    deck = monitor.deck("shares bench: Vout moved by a one-sigma delvto on each device", inputs(), control)
    output = monitor.run(deck, "shares")
    found = {int(words[1]): float(words[2])
             for words in (line.split() for line in output.splitlines() if line.startswith("share "))}
    if sorted(found) != list(range(len(devices))):
        raise BenchError(f"{monitor.setting.netlist}: read {len(found)} shares, not {len(devices)}")
    notes = [f"{device.name} {device.model.removeprefix('sky130_fd_pr__')} w={device.size('w'):g} "
             f"l={device.size('l'):g}: sigma {step:.3f} mV moves vout {found[index]:+.3f} mV"
             for index, (device, step) in enumerate(zip(devices, steps))]
    total = math.sqrt(sum(value ** 2 for value in found.values()))
    notes.append(f"root sum of squares: {total:.3f} mV")
    return [("sigma_mv", total)], notes


if __name__ == "__main__":
    sys.exit(main(bench))
