from __future__ import annotations

from collections.abc import Iterable, Sequence


def subcircuit(name: str, ports: Sequence[str], lines: Iterable[str]) -> str:
    body = list(lines)
    for line in body:
        # ngspice can drop a multiplier on a subcircuit call without a word, so devices are repeated instead
        if any(word.lower().startswith("m=") for word in line.split()):
            raise ValueError(f"{name}: a device line carries a multiplier: {line}")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""])


def library(title: str, subcircuits: Iterable[str]) -> str:
    return "\n".join([f"* {title}", "* written by boxwell.build, do not edit", "", *subcircuits])
