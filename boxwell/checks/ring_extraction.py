from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from ..tech import KitError, pdk_root


# signoff's lvs refuses a schematic with no device, so a lone guard ring is extracted here with Magic
# and passes when its netlist has its supply as the only port, no device and no other net


def extract(gds: Path, cell: str) -> str:
    if not gds.is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    magicrc = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        raise KitError(f"the kit's Magic start-up file is missing: {magicrc}")
    with tempfile.TemporaryDirectory(prefix="ring-") as folder:
        work = Path(folder)
        (work / "extract.tcl").write_text("\n".join([
            f'gds read "{gds.resolve()}"',
            f"load {cell}",
            "select top cell",
            "extract do local",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            f"ext2spice -o {cell}.spice",
            "quit -noprompt",
            "",
        ]))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"],
                                cwd=work, capture_output=True, text=True, timeout=300)
        netlist = work / f"{cell}.spice"
        if result.returncode != 0 or not netlist.is_file():
            raise RuntimeError(f"Magic did not extract {cell}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
        return netlist.read_text()


def problems(netlist: str, cell: str, supply: str) -> list[str]:
    found = []
    lines = [line for line in netlist.splitlines() if line.strip() and not line.startswith("*")]
    header = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        return [f"{len(header)} subcircuits in the extracted netlist, not 1"]
    name, *ports = header[0][1:]
    if name != cell:
        found.append(f"the extracted cell is {name}, not {cell}")
    if ports != [supply]:
        found.append(f"the extracted ports are {ports}, not [{supply!r}]")

    nets = set()
    for line in lines:
        words = line.split()
        head = words[0].upper()
        if head.startswith((".SUBCKT", ".ENDS", ".END")):
            continue
        if head.startswith("C"):
            nets.update(words[1:3])
        elif head.startswith(("X", "M", "R", "D", "Q")):
            found.append(f"a device in the ring: {line}")
        else:
            found.append(f"an unread line: {line}")
    nets.discard("VSUBS")
    others = sorted(nets - {supply})
    if others:
        found.append(f"the ring falls into more than one net: {others}")
    if re.search(r"^\s*\.ends", netlist, re.MULTILINE | re.IGNORECASE) is None:
        found.append("the extracted netlist has no .ends")
    return found
