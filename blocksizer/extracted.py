# ============================================================================
# extracted.py : wiring capacitance of nets in an extracted netlist
# ============================================================================

import re
from pathlib import Path

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE  = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)(?:F)?", re.IGNORECASE)


def net_of(node: str) -> str:
    """The net of an extracted node: signoff names the pieces of net N as N__*."""
    return node.split("__", 1)[0]


def farads(text: str, where: str) -> float:
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: cannot read the capacitance {text!r}")
    value = float(match.group(1)) * SUFFIX[match.group(2).lower()]
    if value < 0:
        raise ValueError(f"{where}: negative capacitance {text!r}")
    return value


def wiring(path, nets: list) -> dict:
    """{net: farads} of every capacitor with one end on the net and the other off it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no extracted netlist at {path}")
    totals, seen, previous = {net: 0.0 for net in nets}, set(), ""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if words and words[0].startswith("+") and previous.lower().startswith("c"):
            raise ValueError(f"{where}: a continued capacitor line is not read")
        previous = line.strip() or previous
        if not words or not words[0][0] in "cC":
            continue
        if len(words) != 4:
            raise ValueError(f"{where}: a capacitor line must be 'name node node value', not {line.strip()!r}")
        first, second = net_of(words[1]), net_of(words[2])
        value = farads(words[3], where)
        seen.update((first, second))
        if first == second:
            continue
        for net in (first, second):
            if net in totals:
                totals[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"{path}: no capacitor touches {', '.join(missing)}")
    return totals
