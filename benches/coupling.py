"""The delay bench's deck run again with the extracted capacitors of one group of nets taken out at a time."""

from __future__ import annotations

import argparse
import csv
import hashlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from fnmatch import fnmatchcase
from pathlib import Path

import delay
from monitor_bench import INSTANCE, BenchError, run

# a group takes out every capacitor between a net matching one pattern and a net matching the other; the
# line's own nets carry the prefix that the extracted top gives them
LINE = "xline_"
STAGES = 8
LOGIC = ("xline_armed_b", "xline_shifted", "delayed", "xline_xarm_mid", "xline_xout_nor_mid")
GROUPS: dict[str, tuple[tuple[str, str], ...]] = {
    "none": (),
    "every": (("*", "*"),),
    "pulse": (("pulse", "*"),),
    "pulse-line": (("pulse", LINE + "*"), ("pulse", "rail"), ("pulse", "nbias")),
    "pulse-vbp": (("pulse", LINE + "vbp"),),
    "pulse-rail": (("pulse", "rail"),),
    "pulse-nbias": (("pulse", "nbias"),),
    "vbp": ((LINE + "vbp", "*"),),
    "nbias": (("nbias", "*"),),
    "nbias-line": (("nbias", LINE + "*"),),
    "rail": (("rail", "*"),),
    "rail-vss": (("rail", "vss"),),
    "ramps": ((LINE + "ramp*", "*"),),
    "ramps-vss": ((LINE + "ramp*", "vss"),),
    "ramp-tap": ((LINE + "ramp*", LINE + "tap*"),),
    "taps": ((LINE + "tap*", "*"),),
    "taps1-7": ((LINE + "tap[1-7]", "*"),),
    "tap8": ((LINE + "tap8", "*"),),
    "taps-vss": ((LINE + "tap*", "vss"),),
    "stage-inner": ((LINE + "xstage*", "*"),),
    "shifted": ((LINE + "shifted", "*"),),
    "armed_b": ((LINE + "armed_b", "*"),),
    "delayed": (("delayed", "*"),),
    "logic": tuple((net, "*") for net in LOGIC),
    "meas": (("meas", "*"), ("meas_b", "*")),
    "vdd": (("vdd", "*"),),
}
# the study's default runs: each group alone, then what-ifs that scale groups to what a layout might reach;
# delayed@0.16 leaves the 1.5 fF of 9.4 fF that the line's own extraction gives delayed, so it stands for a
# monitor without the top's route of delayed
REACHABLE = "taps@0.7+shifted@0.5+armed_b@0.5+pulse-nbias"
RUNS = (*GROUPS, "taps@0.5", "delayed@0.6", "delayed@0.16", "taps@0.5+delayed@0.16", "taps+delayed", REACHABLE,
        REACHABLE + "+delayed@0.6")

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text)
    if not match:
        raise BenchError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def matches(pairs: tuple[tuple[str, str], ...], first: str, second: str) -> bool:
    return any(fnmatchcase(first, a) and fnmatchcase(second, b) or fnmatchcase(second, a) and fnmatchcase(first, b)
               for a, b in pairs)


def parts(name: str) -> list[tuple[tuple[tuple[str, str], ...], float]]:
    """The groups of a run's name and the factor left on each: "a+b" takes out two groups, and "a@0.5"
    halves the capacitors of a instead of taking them out."""
    found = []
    for part in name.split("+"):
        group, _, factor = part.partition("@")
        if group not in GROUPS:
            raise BenchError(f"no group named {group!r}; known: {', '.join(GROUPS)}")
        try:
            scale = float(factor) if factor else 0.0
        except ValueError:
            raise BenchError(f"{part}: the factor after @ is not a number") from None
        if not 0.0 <= scale < 1.0:
            raise BenchError(f"{part}: the factor must lie from 0 up to 1")
        found.append((GROUPS[group], scale))
    return found


def without(netlist: str, name: str) -> tuple[str, int, float]:
    """The netlist with the capacitors of the named groups taken out or scaled, with their count and the
    farads taken out. A capacitor in two groups takes the smaller factor."""
    groups = parts(name)
    kept, count, total = [], 0, 0.0
    for line in netlist.splitlines():
        found = CAPACITOR.match(line)
        scales = [scale for pairs, scale in groups if found and matches(pairs, found.group(1), found.group(2))]
        if not scales:
            kept.append(line)
            continue
        value = farads(found.group(3))
        count += 1
        total += value * (1.0 - min(scales))
        if min(scales) > 0.0:
            kept.append(f"{line.split()[0]} {found.group(1)} {found.group(2)} {value * min(scales):.6g}")
    return "\n".join(kept) + "\n", count, total


def includes(deck: str) -> list[str]:
    return re.findall(r"^\.include\s+(\S+)", deck, re.M)


def corner_of(header: str) -> str:
    first = header.splitlines()[0] if header else ""
    if not first.startswith("*") or not first[1:].strip():
        raise BenchError("the deck's header does not name its corner on its first line")
    return first[1:].strip()


def spiceinit(folder: Path) -> Path:
    for parent in folder.resolve().parents:
        found = parent / "spice" / ".spiceinit"
        if found.is_file():
            return found
    raise BenchError(f"{folder}: no spice/.spiceinit above the run folder")


def segment_control() -> list[str]:
    """At zero shift and each supply: the time at which each tap rises through half the rail, and shifted
    falls and delayed rises through half the supply."""
    line = f"{INSTANCE}.{LINE}"
    control = [".control", "set noaskquit"]
    for supply in delay.SUPPLIES_V:
        control += [f"alter vdd dc = {supply}", "op", f"tran {delay.STEP_S:g} {delay.WINDOW_S:g}",
                    f"let rail_half = v({INSTANCE}.rail)[0] / 2", "let half = v(vdd)[0] / 2",
                    "meas tran at_pulse when v(pulse)=$&half rise=1", f"echo crossing {supply:g} pulse $&at_pulse"]
        for k in range(1, STAGES + 1):
            control += [f"meas tran at_tap when v({line}tap{k})=$&rail_half rise=1",
                        f"echo crossing {supply:g} tap{k} $&at_tap"]
        control += [f"meas tran at_shifted when v({line}shifted)=$&half fall=1",
                    f"echo crossing {supply:g} shifted $&at_shifted",
                    "meas tran at_delayed when v(delayed)=$&half rise=1",
                    f"echo crossing {supply:g} delayed $&at_delayed"]
    return [*control, ".endc", ".end"]


def segments(output: str, source: str) -> list[dict]:
    """Each segment of the path from pulse to delayed, at both supplies and its change between them."""
    names = ["pulse", *(f"tap{k}" for k in range(1, STAGES + 1)), "shifted", "delayed"]
    times: dict[tuple[float, str], float] = {}
    for words in (line.split() for line in output.splitlines()):
        if words[:1] == ["crossing"] and len(words) == 4:
            try:
                times[(float(words[1]), words[2])] = float(words[3])
            except ValueError:
                raise BenchError(f"{source}: cannot read {' '.join(words)!r}") from None
    wanted = [(supply, name) for supply in delay.SUPPLIES_V for name in names]
    missing = [f"{name} at {supply:g} V" for supply, name in wanted if (supply, name) not in times]
    if missing:
        raise BenchError(f"{source}: no crossing of {', '.join(missing)}")
    low, high = min(delay.SUPPLIES_V), max(delay.SUPPLIES_V)
    rows = []
    for start, end in zip(names, names[1:]):
        spans = {supply: 1e9 * (times[(supply, end)] - times[(supply, start)]) for supply in (low, high)}
        rows.append({"segment": f"{start}-{end}", f"at_{low:g}v_ns": round(spans[low], 3),
                     f"at_{high:g}v_ns": round(spans[high], 3), "change_ns": round(spans[high] - spans[low], 3)})
    return rows


def one_group(deck: str, netlist_path: str, netlist: str, name: str, scratch: Path, init: str,
              split: bool = False) -> list[dict]:
    text, count, total = without(netlist, name)
    folder = scratch / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "cells.spice").write_text(text)
    changed = deck.replace(f".include {netlist_path}\n", f".include {(folder / 'cells.spice').resolve()}\n")
    if split:
        changed = changed[:changed.index(".control")] + "\n".join(segment_control()) + "\n"
        output = run(changed, folder, "segments")
        return [{"group": name, **row} for row in segments(output, str(folder / "segments.sp"))]
    output = run(changed, folder, "delay")
    delay_ns, vth_mv, supply_ns, _ = delay.readings(output, str(folder / "delay.sp"), name)
    figures = dict(delay.figures(delay_ns, vth_mv, supply_ns))
    per_shift, _ = delay.least_squares(sorted(delay_ns), [delay_ns[s] for s in sorted(delay_ns)])
    low, high = min(delay.SUPPLIES_V), max(delay.SUPPLIES_V)
    return [{"group": name, "removed": count, "removed_ff": round(total * 1e15, 3),
             "delay_ns": round(delay_ns[0.0], 3), f"delay_{low:g}v_ns": round(supply_ns[low], 3),
             f"delay_{high:g}v_ns": round(supply_ns[high], 3), "ns_per_mv_shift": round(per_shift, 5),
             "line_mv_per_mv": round(figures["line_mv_per_mv"], 4)}]


def study(run_folder: Path, names: list[str], scratch: Path, jobs: int,
          split: bool = False) -> tuple[list[dict], str, str]:
    """The rows of each group, the path of the netlist as the deck names it, and the corner: one row of the
    bench's figures, or with split one row for each segment of the path."""
    for name in names:
        parts(name)
    deck_path = run_folder / "delay.sp"
    if not deck_path.is_file():
        raise BenchError(f"{run_folder}: no delay.sp, so not a run folder of the vcdl bench")
    deck = deck_path.read_text()
    paths = includes(deck)
    if len(paths) != 2:
        raise BenchError(f"{deck_path}: expected the header and the netlist among the includes, found {paths}")
    # the deck names the files in the folder that signoff ran it in; a copy of that folder reads its own
    header_path, netlist_path = (str(local) if (local := run_folder / Path(path).name).is_file() else path
                                 for path in paths)
    deck = deck.replace(f".include {paths[0]}\n", f".include {Path(header_path).resolve()}\n")
    deck = deck.replace(f".include {paths[1]}\n", f".include {netlist_path}\n")
    corner = corner_of(Path(header_path).read_text())
    netlist = Path(netlist_path).read_text()
    init = spiceinit(run_folder).read_text()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one_group, deck, netlist_path, netlist, name, scratch, init, split)
                   for name in names]
        rows = [row for future in futures for row in future.result()]
    named = Path(paths[1])
    if named.is_absolute() and named.is_relative_to(Path.cwd()):
        named = named.relative_to(Path.cwd())
    return rows, str(named), corner


def write(path: Path, rows: list[dict], netlist_path: str, netlist: str, corner: str) -> None:
    digest = hashlib.sha256(netlist.encode()).hexdigest()[:12]
    title = next((line[1:].strip() for line in netlist.splitlines()[1:3] if line.startswith("*")), "")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# netlist {netlist_path} (sha256 {digest}){': ' + title if title else ''}\n"
                     f"# corner {corner}\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a run folder of the vcdl bench, spec/vcdl/CORNER")
    parser.add_argument("csv", type=Path)
    parser.add_argument("--groups", default=",".join(RUNS), help="runs, each a group or groups joined by +, "
                        "a group with @F scaled by F instead of taken out")
    parser.add_argument("--scratch", type=Path, default=Path("build/coupling"))
    parser.add_argument("--segments", action="store_true",
                        help="the time from pulse to each tap, shifted and delayed at zero shift instead")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    names = [name for name in arguments.groups.split(",") if name]
    try:
        rows, netlist_path, corner = study(arguments.run, names, arguments.scratch, arguments.jobs,
                                           arguments.segments)
    except BenchError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    local = arguments.run / Path(netlist_path).name
    write(arguments.csv, rows, netlist_path, (local if local.is_file() else Path(netlist_path)).read_text(),
          corner)
    for row in rows:
        print(", ".join(f"{key} {value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
