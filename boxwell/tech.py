from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    """A request that the kit cannot serve: an unknown model, an unmodelled size or a missing file."""


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int


# drawing layers
NWELL = Layer("nwell", 64, 20)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20)
LICON = Layer("licon1", 66, 44)
LI = Layer("li1", 67, 20)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
VIA1 = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
LVTN = Layer("lvtn", 125, 44)
HVI = Layer("hvi", 75, 20)
NPC = Layer("npc", 95, 20)
LVID = Layer("lvid", 81, 60)
BOUNDARY = Layer("prBoundary", 235, 4)

# labels and pins
NWELL_LABEL = Layer("nwell.label", 64, 5)
LI_LABEL = Layer("li1.label", 67, 5)
MET1_LABEL = Layer("met1.label", 68, 5)
MET1_PIN = Layer("met1.pin", 68, 16)
MET2_LABEL = Layer("met2.label", 69, 5)
MET2_PIN = Layer("met2.pin", 69, 16)
MET3_LABEL = Layer("met3.label", 70, 5)
MET3_PIN = Layer("met3.pin", 70, 16)

LABELS = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN), MET3: (MET3_LABEL, MET3_PIN)}
LEF_NAMES = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3"}

GRID = 0.005


@dataclass(frozen=True)
class Rules:
    """Drawing rules in um, from the periphery rules of sky130A."""

    diff_width: float = 0.15
    diff_space: float = 0.27
    poly_width: float = 0.15
    poly_space: float = 0.21
    poly_endcap: float = 0.13            # poly.8
    poly_diff_space: float = 0.075       # poly.4
    sd_extension: float = 0.29           # poly.7 is 0.25, and a contact column needs 0.285
    licon: float = 0.17
    licon_space: float = 0.17
    licon_gate_space: float = 0.06      # licon.11 is 0.055
    diff_licon_enclosure: float = 0.06   # licon.5a and licon.5c
    tap_licon_end_enclosure: float = 0.12  # licon.7, in one direction
    poly_licon_enclosure: float = 0.08   # licon.8a
    poly_licon_diff_space: float = 0.25  # licon.9 plus psdm.5a is 0.235
    npc_licon_enclosure: float = 0.10
    li_width: float = 0.17
    li_space: float = 0.17
    li_licon_enclosure: float = 0.08     # li.5
    mcon: float = 0.17
    mcon_space: float = 0.19
    met1_mcon_enclosure: float = 0.06    # met1.5, and met1.4 is 0.03
    met1_width: float = 0.14
    met1_space: float = 0.14
    via: float = 0.15
    via_space: float = 0.17
    met_via_enclosure: float = 0.085     # via.5a and m2.5 on every side
    met2_width: float = 0.14
    met2_space: float = 0.14
    via2: float = 0.20                   # via2.1a
    via2_space: float = 0.20             # via2.2
    met2_via2_enclosure: float = 0.085   # via2.4 and via2.5, taken on every side
    met3_via2_enclosure: float = 0.065   # m3.4
    met3_width: float = 0.30             # m3.1
    met3_space: float = 0.30             # m3.2, below 3 um of width
    met3_area: float = 0.24              # m3.6
    implant_enclosure: float = 0.125     # nsd.5a, psd.5a
    implant_width: float = 0.38
    implant_space: float = 0.38          # nsd.1, psd.1
    lvtn_space: float = 0.38             # lvtn.2
    lvtn_gate_enclosure: float = 0.18    # lvtn.4b
    nwell_pdiff_enclosure: float = 0.18  # diff/tap.8
    nwell_tap_enclosure: float = 0.18    # diff/tap.10
    nwell_width: float = 0.84
    nwell_space: float = 1.27            # nwell.2a
    nwell_ptap_space: float = 0.13       # diff/tap.11
    ndiff_nwell_space: float = 0.34      # diff/tap.9
    hvi_enclosure: float = 0.33          # drawn with margin past the thick-oxide rules
    hvi_space: float = 0.70              # hvi.2a, and hvi.5 to a low-voltage N-well
    thick_diff_space: float = 0.30       # diff/tap.15a
    thick_diff_nwell_space: float = 0.825  # hvi.5 plus nsd/psd.5, to a low-voltage N-well
    ring_width: float = 0.34             # wide enough for a via1 landing pad


RULES = Rules()


def snap(value: float) -> float:
    """Rounds a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def snap_down(value: float) -> float:
    return round(int(value / GRID + 1e-6) * GRID, 4)


# devices

@dataclass(frozen=True)
class DeviceKind:
    model: str
    polarity: str        # "n" or "p"
    lvt: bool = False
    thick_oxide: bool = False
    native: bool = False
    min_length: float = 0.15
    max_length: float = 100.0
    mismatch_mv_um: float = 0.0

    @property
    def flavour(self) -> str:
        return "native" if self.native else "lvt" if self.lvt else "standard"


DEVICE_KINDS = {
    kind.model: kind
    for kind in (
        DeviceKind("sky130_fd_pr__pfet_01v8", "p", mismatch_mv_um=5.86),
        DeviceKind("sky130_fd_pr__pfet_01v8_lvt", "p", lvt=True, min_length=0.35, mismatch_mv_um=10.89),
        DeviceKind("sky130_fd_pr__nfet_01v8_lvt", "n", lvt=True, min_length=0.35, mismatch_mv_um=5.46),
        # the kit models the native device only from 0.5 um to 0.908 um (design review R6)
        DeviceKind("sky130_fd_pr__nfet_03v3_nvt", "n", thick_oxide=True, native=True,
                   min_length=0.5, max_length=0.9, mismatch_mv_um=6.0),
    )
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the sky130A kit cannot be found")
    return Path(root) / os.environ.get("PDK", "sky130A")


def model_file() -> Path:
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise KitError(f"the kit's MOSFET model file is missing: {path}")
    return path


@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, width: float, length: float) -> bool:
        # bin limits are in metres, sizes in um; the kit's bins share their edges
        w, l = width * 1e-6, length * 1e-6
        tolerance = 1e-12
        return (self.lmin - tolerance <= l <= self.lmax + tolerance
                and self.wmin - tolerance <= w <= self.wmax + tolerance)


def joined_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_bins(text: str) -> dict[str, tuple[Bin, ...]]:
    """Maps each kit subcircuit to the size bins of the model that it instantiates."""
    lines = joined_lines(text)
    inner: dict[str, str] = {}
    subcircuit = None
    for line in lines:
        start = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            subcircuit = start.group(1)
            continue
        if re.match(r"\.ends", line, re.IGNORECASE):
            subcircuit = None
            continue
        device = re.match(r"M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", line)
        if device and subcircuit and subcircuit not in inner:
            inner[subcircuit] = device.group(1)

    bins: dict[str, list[Bin]] = {}
    for line in lines:
        model = re.match(r"\.model\s+(\S+)\.\d+\s", line, re.IGNORECASE)
        if not model:
            continue
        values = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", line))
        if len(values) != 4:
            # an unbinned model has no size limits; none of the devices drawn here uses one
            continue
        bins.setdefault(model.group(1), []).append(Bin(*(float(values[k]) for k in ("lmin", "lmax", "wmin", "wmax"))))

    return {name: tuple(bins.get(base, ())) for name, base in inner.items()}


@functools.lru_cache(maxsize=None)
def model_bins() -> dict[str, tuple[Bin, ...]]:
    return parse_bins(model_file().read_text())
