"""Shared parts of the monitor's command benches: the DUT, its delvto, the reference device and the decks."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

DUT_MODEL = "sky130_fd_pr__pfet_01v8"
DUT_GATE = "dut_gate"
KIT_PREFIX = "sky130_fd_pr__"
SHIFTS_MV = (0.0, 10.0, 25.0, 40.0, 50.0)
# the criterion of the reference |Vth|: |Id| = 100 nA x W/L, gate tied to drain, Vbs = 0
CRITERION_A = 100e-9
DELVTO_TOLERANCE_MV = 0.5
# the kit's pfet_01v8 at L = 0.15 um moves its |Vth| by about 0.8 mV per mV of delvto
REFERENCE_MOVE = (0.5, 1.5)
INSTANCE = "xmon"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    lines: tuple[str, ...]


@dataclass(frozen=True)
class Placed:
    """A kit device of the flattened netlist, with nets as ngspice names them."""

    path: tuple[str, ...]
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict[str, str] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return ".".join(self.path)

    @property
    def ngspice(self) -> str:
        """The model instance inside the kit's subcircuit, as @...[param] reaches it."""
        return f"m.{self.name}.m{self.model}"

    def size(self, key: str) -> float:
        try:
            return spice_number(self.params[key])
        except KeyError:
            raise BenchError(f"{self.name}: no {key}= on its line") from None

    @property
    def criterion_current(self) -> float:
        # the kit's w is the width of all fingers together
        return CRITERION_A * self.size("w") / self.size("l")

    def line(self, name: str, drain: str, gate: str, source: str, bulk: str) -> str:
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {drain} {gate} {source} {bulk} {self.model} {params}"


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text: str, source: str) -> dict[str, Subcircuit]:
    cells: dict[str, Subcircuit] = {}
    current: tuple[str, list[str], list[str]] | None = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{source}: .subckt {words[1]} inside .subckt {current[0]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{source}: .ends with no .subckt")
            name, ports, body = current
            if name in cells and cells[name] != Subcircuit(name, tuple(ports), tuple(body)):
                raise BenchError(f"{source}: two different subcircuits named {name}")
            cells[name] = Subcircuit(name, tuple(ports), tuple(body))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise BenchError(f"{source}: .subckt {current[0]} has no .ends")
    return cells


def flatten(cells: dict[str, Subcircuit], top: str, source: str, instance: str = INSTANCE) -> list[Placed]:
    """Every kit device under one instance of the top cell, whose ports keep their own names."""
    if top.lower() not in cells:
        raise BenchError(f"{source}: no subcircuit {top}")
    cell = cells[top.lower()]
    placed: list[Placed] = []
    _expand(cells, cell, (instance.lower(),), {port: port for port in cell.ports}, placed, source, [cell.name])
    return placed


def _expand(cells: dict[str, Subcircuit], cell: Subcircuit, path: tuple[str, ...], nets: dict[str, str],
            placed: list[Placed], source: str, stack: list[str]) -> None:
    def net(name: str) -> str:
        name = name.lower()
        return nets.get(name, ".".join([*path, name]))

    for line in cell.lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if not plain:
            raise BenchError(f"{source}: cannot read {line!r} in {cell.name}")
        target, terminals = plain[-1].lower(), plain[:-1]
        name = words[0].lower()
        if target.startswith(KIT_PREFIX):
            if len(terminals) != 4:
                raise BenchError(f"{source}: {name} in {cell.name} has {len(terminals)} terminals, not 4")
            drain, gate, src, bulk = (net(terminal) for terminal in terminals)
            placed.append(Placed((*path, name), target, drain, gate, src, bulk, params))
            continue
        if target not in cells:
            raise BenchError(f"{source}: {name} in {cell.name} calls {target}, which is not in the netlist")
        child = cells[target]
        if target in stack:
            raise BenchError(f"{source}: {target} calls itself")
        if len(terminals) != len(child.ports):
            raise BenchError(f"{source}: {name} gives {len(terminals)} nets to {target}, "
                             f"which has {len(child.ports)} ports")
        mapping = {port: net(terminal) for port, terminal in zip(child.ports, terminals)}
        _expand(cells, child, (*path, name), mapping, placed, source, [*stack, target])


def leaf(net: str) -> str:
    return re.split(r"[./]", net)[-1]


def piece_of(net: str) -> str:
    """The net that a piece of an extraction with resistance belongs to: signoff names the pieces of NET as
    NET__ and a suffix of Magic's."""
    return re.sub(r"__\w+$", "", leaf(net))


def find_dut(text: str, source: str, top: str, model: str = DUT_MODEL, gate_net: str = DUT_GATE) -> Placed:
    devices = flatten(parse(text, source), top, source)
    matches = [device for device in devices if device.model == model and piece_of(device.gate) == gate_net]
    if len(matches) != 1:
        found = ", ".join(device.name for device in matches) or "none"
        raise BenchError(f"{source}: needs exactly one {model} with its gate on {gate_net} under {top}, "
                         f"found {len(matches)} ({found})")
    return matches[0]


def top_ports(text: str, source: str, top: str) -> tuple[str, ...]:
    cells = parse(text, source)
    if top.lower() not in cells:
        raise BenchError(f"{source}: no subcircuit {top}")
    return cells[top.lower()].ports


def worst(values: dict, what: str = "figure") -> tuple:
    """The key and value of greatest magnitude."""
    if not values:
        raise BenchError(f"no {what} to take the worst of")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{what} at {key} is {value!r}, not a number")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


def check_applied(applied: dict[float, tuple[float, float]], own_v: float, source: str, device: str) -> None:
    """DUT and reference must both read back their own delvto minus each shift."""
    for shift, (dut_v, reference_v) in applied.items():
        target = own_v - shift / 1000
        for who, value in ((device, dut_v), ("the reference", reference_v)):
            if not math.isfinite(value) or abs(value - target) * 1000 > DELVTO_TOLERANCE_MV:
                raise BenchError(f"{source}: {who} reads delvto {value:.6g} V at a shift of {shift:g} mV, "
                                 f"not {target:.6g} V, so the shift was not applied")


def check_reference(reference_mv: dict[float, float], source: str, device: str) -> None:
    """The reference |Vth| must rise with each applied shift, by 0.5 to 1.5 times the shift."""
    if 0.0 not in reference_mv:
        raise BenchError(f"{source}: no reference |Vth| of {device} at zero shift")
    base = reference_mv[0.0]
    low, high = REFERENCE_MOVE
    for shift, value in reference_mv.items():
        moved = value - base
        if not math.isfinite(moved) or not (low * shift <= moved <= high * shift):
            raise BenchError(f"{source}: the reference of {device} moved {moved:.3f} mV for a shift of "
                             f"{shift:g} mV, so the shift did not reach it")


@dataclass(frozen=True)
class Setting:
    """Where a bench runs: the files that signoff hands over and the top cell."""

    header: Path
    netlist: Path
    folder: Path
    top: str

    @classmethod
    def from_environment(cls, top: str) -> "Setting":
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), top)

    def netlist_text(self) -> str:
        try:
            return self.netlist.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the netlist {self.netlist}: {error}") from None


@dataclass(frozen=True)
class Monitor:
    """The monitor under test, its DUT and the reference device of the same size."""

    setting: Setting
    dut: Placed
    ports: tuple[str, ...]

    @classmethod
    def load(cls, setting: Setting) -> "Monitor":
        text = setting.netlist_text()
        source = str(setting.netlist)
        return cls(setting, find_dut(text, source, setting.top), top_ports(text, source, setting.top))

    def devices(self) -> list[Placed]:
        text = self.setting.netlist_text()
        return flatten(parse(text, str(self.setting.netlist)), self.setting.top, str(self.setting.netlist))

    def deck(self, title: str, sources: list[str], control: list[str]) -> str:
        """A deck with the monitor as xmon, the reference as xref and the bench's own sources."""
        instance = f"{INSTANCE} {' '.join(self.ports)} {self.setting.top}"
        reference = self.dut.line("xref", "ref", "ref", "vdd_ref", "vdd_ref")
        return "\n".join([
            f"* {title}",
            f".include {self.setting.header}",
            f".include {self.setting.netlist}",
            *sources,
            instance,
            # the reference has its own supply, so that the monitor's current is read alone
            "vref vdd_ref 0 {vdd}",
            f"iref ref vss {self.dut.criterion_current:.6e}",
            reference,
            ".control",
            "set noaskquit",
            "set num_threads=1",
            *control,
            ".endc",
            ".end",
            "",
        ])

    def run(self, deck: str, name: str) -> str:
        """Runs a deck in the bench's folder; a failure names the netlist and the DUT."""
        try:
            output = run(deck, self.setting.folder, name)
            delvto = values(output, "dut_delvto")
            if len(delvto) != 1 or not math.isfinite(delvto[0]):
                raise BenchError(f"read no delvto of the DUT, only {delvto}")
        except BenchError as error:
            raise BenchError(f"{self.setting.netlist}: {self.dut.name}: {error}") from None
        return output

    def read_delvto(self) -> list[str]:
        """Control lines that read the DUT's delvto after the first operating point."""
        # a vector lives in one plot, so the value is carried on as a variable
        return [f"let dut_delvto = @{self.dut.ngspice}[delvto]",
                'set dut_delvto = "$&dut_delvto"',
                "echo dut_delvto $dut_delvto"]

    def shift(self, shift_mv: float) -> list[str]:
        """Control lines that set DUT and reference to the DUT's own delvto minus the shift (R1)."""
        target = f"$dut_delvto - {shift_mv / 1000:.6f}"
        reference = f"@m.xref.m{self.dut.model}[delvto]"
        return [f"let target = {target}",
                f"alter @{self.dut.ngspice}[delvto] = $&target",
                f"alter {reference} = $&target",
                f"let dut_now = @{self.dut.ngspice}[delvto]",
                f"let reference_now = {reference}",
                f"echo applied {shift_mv:g} $&dut_now $&reference_now"]

    def reference_vth(self) -> str:
        return "1000 * (v(vdd_ref) - v(ref))"


def inputs(ms: str = "{vdd}", en_b: str = "0", stress_b: str = "0", pulse: str | None = "0") -> list[str]:
    """The supplies, the three mode inputs and the pulse, measure mode with the line idle unless told otherwise.

    With pulse None the bench drives the pulse pin itself.
    """
    lines = ["vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vms ms 0 {ms}",
             f"ven en_b 0 {en_b}",
             f"vstress stress_b 0 {stress_b}"]
    return lines if pulse is None else [*lines, f"vpulse pulse 0 {pulse}"]


def run(deck: str, folder: Path, name: str = "run") -> str:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"^\s*(error|fatal)\b|\berror:|could not find|no such|not available|singular|aborted",
                           line, re.I)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{path}: ngspice failed: {detail}")
    return output


def values(output: str, key: str) -> list[float]:
    """Every number that the run echoed as 'key number'."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == key:
            try:
                found.append(float(words[1]))
            except ValueError:
                raise BenchError(f"cannot read {line!r}") from None
    return found


def one(output: str, key: str, source: str) -> float:
    found = values(output, key)
    if len(found) != 1 or not math.isfinite(found[0]):
        raise BenchError(f"{source}: expected one value of {key}, read {found}")
    return found[0]


def main(bench, argv: list[str] | None = None) -> int:
    """Runs a bench on the top cell named on the command line.

    The bench returns its figures as (name, value) pairs and its notes as lines. Nothing is
    printed as a figure unless the whole bench succeeded.
    """
    args = sys.argv[1:] if argv is None else argv
    try:
        if len(args) != 1:
            raise BenchError("usage: BENCH TOP_CELL")
        figures, notes = bench(Monitor.load(Setting.from_environment(args[0])))
        for name, value in figures:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{name} is {value!r}")
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
