# ============================================================================
# switch_ron.py : DAC switch on-resistance at levels and references
# ============================================================================

import argparse
import datetime
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT))

from blocksizer.kit import model_folder  # noqa: E402
from mos_table import (CONDITIONS, KINDS, ToolError, figure, kit_version, ngspice_version,  # noqa: E402
                       number, project_commit, run_deck)

OUT     = PROJECT / "blocksizer" / "data" / "switch_ron.csv"
COLUMNS = ("kind", "condition", "sweep", "length_um", "source_v", "plate_v", "ron_ohm_um")

LENGTHS    = (0.13, 0.5)                                          # um
WIDTH      = 1.0                                                  # um
LEVELS     = tuple(round(0.05 * k, 4) for k in range(21))         # V, 0 to 1.0
PLATES     = tuple(round(0.10 + 0.05 * k, 4) for k in range(17))  # V, 0.1 to 0.9
STEP       = 0.01                                                 # V, small-signal |Vds|
REFERENCES = {"nmos": 0.10, "pmos": 0.90}                         # V, VREFN and VREFP
WORKERS    = 2


# ------------------------------------------------------------------ points ---

def plate_of_level(kind: str, level: float) -> float:
    return round(level + STEP if kind == "nmos" else level - STEP, 4)


def points(kind: str) -> list:
    """(sweep, source, plate) of every point of one kind and length."""
    found = [("level", level, plate_of_level(kind, level)) for level in LEVELS]
    reference = REFERENCES[kind]
    for plate in PLATES:
        # Move the plate 10 mV off the source where the sweep meets it, because the chord there is 0/0.
        if abs(plate - reference) < 1e-9:
            plate = plate_of_level(kind, reference)
        found.append(("reference", reference, plate))
    return found


def expected(condition: str) -> set:
    """(kind, condition, sweep, length, source, plate) keys that the condition's run must print."""
    return {(kind, condition, sweep, f"{length:g}", f"{source:g}", f"{plate:g}")
            for kind in KINDS for length in LENGTHS for sweep, source, plate in points(kind)}


# -------------------------------------------------------------------- deck ---

def node(voltage: float) -> str:
    millivolts = round(voltage * 1000)
    return f"n{millivolts}" if millivolts >= 0 else f"m{-millivolts}"


def deck(condition: str) -> str:
    """One deck per condition: every switch at its own source and plate."""
    section, vdd, temperature = CONDITIONS[condition]
    lines = [f"switch_ron {condition}",
             f".lib {model_folder() / 'cornerMOSlv.lib'} {section}",
             f".temp {temperature}",
             "",
             "* gate and bulk rails",
             f"VON von 0 {vdd:g}"]

    instances, probes, voltages = [], [], set()
    for kind in KINDS:
        for i, length in enumerate(LENGTHS):
            for j, (sweep, source, plate) in enumerate(points(kind)):
                name = f"X{kind[0].upper()}{i}_{j}"
                voltages.update((source, plate))
                # plate terminal as the drain
                if kind == "nmos":
                    instances.append(f"{name} {node(plate)} von {node(source)} 0 sg13_lv_nmos "
                                     f"w={WIDTH:g}u l={length:g}u ng=1")
                else:
                    instances.append(f"{name} {node(plate)} 0 {node(source)} von sg13_lv_pmos "
                                     f"w={WIDTH:g}u l={length:g}u ng=1")
                device = f"@n.{name.lower()}.nsg13_lv_{kind}"
                probes.append(f"echo ron {kind} {sweep} {length:g} {source:g} {plate:g} "
                              f"$&{device}[ids] $&{device}[tk]")

    lines += ["", "* source and plate levels"]
    lines += [f"V{node(voltage)} {node(voltage)} 0 {voltage:g}" for voltage in sorted(voltages)]
    lines += ["", "* switches, W = 1 um, one finger", *instances]
    lines += ["", ".control", "set num_threads = 1", "op", *probes, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(condition: str) -> str:
    """ngspice's output of the condition's deck."""
    return run_deck(deck(condition), condition)


# ------------------------------------------------------------------- table ---

def rows(condition: str, output: str) -> list:
    """Rows of the condition, every expected point present once."""
    _, _, temperature = CONDITIONS[condition]
    found = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "ron":
            continue
        what = f"{condition} {line.strip()}"
        if len(words) != 8:
            raise ToolError(f"cannot read {what}")
        _, kind, sweep, length, source, plate, ids, tk = words
        current = abs(number(ids, what))
        if not current > 0:
            raise ToolError(f"no on-current in {what}")
        if abs(number(tk, what) - 273.15 - temperature) > 0.01:
            raise ToolError(f"device temperature {tk} K is not {temperature} C in {what}")
        key = (kind, condition, sweep, length, source, plate)
        if key in found:
            raise ToolError(f"ngspice printed {what} twice")
        drop = abs(number(source, what) - number(plate, what))
        found[key] = figure(drop / current * WIDTH)

    missing = sorted(expected(condition) - set(found))
    extra   = sorted(set(found) - expected(condition))
    if missing or extra:
        raise ToolError(f"{condition}: ngspice printed {len(found)} points, {len(missing)} expected points "
                        f"missing {missing[:3]} and {len(extra)} unexpected {extra[:3]}")
    return [(*key, found[key]) for key in sorted(found, key=order)]


def order(key: tuple) -> tuple:
    """Table order: kind, sweep, length, then source and plate rising."""
    kind, _, sweep, length, source, plate = key
    return KINDS.index(kind), sweep != "level", float(length), float(source), float(plate)


# --------------------------------------------------------------------- run ---

def main() -> int:
    parser = argparse.ArgumentParser(
        description="runs sg13_lv_nmos and sg13_lv_pmos switches in ngspice and writes the on-resistance "
                    "table that blocksizer.devicedata.level_ron and reference_ron read",
        epilog="Set PDK=ihp-sg13g2 and PDK_ROOT. Two ngspice runs go at once, one thread each.")
    parser.add_argument("--out", type=Path, default=OUT, help="the table to write")
    args = parser.parse_args()

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outputs = dict(zip(CONDITIONS, pool.map(simulate, CONDITIONS)))
    table = []
    for condition, output in outputs.items():
        table += rows(condition, output)
    elapsed = time.monotonic() - start

    levels = f"{LEVELS[0]:g} to {LEVELS[-1]:g} V in {(LEVELS[1] - LEVELS[0]) * 1e3:g} mV steps"
    plates = f"{PLATES[0]:g} to {PLATES[-1]:g} V in {(PLATES[1] - PLATES[0]) * 1e3:g} mV steps"
    step   = f"{STEP * 1e3:g} mV"
    lines = [f"# {args.out.name} : sg13_lv_nmos and sg13_lv_pmos switch on-resistance at levels and "
             f"from the references",
             "# Generated by tools/switch_ron.py. Do not edit by hand, run the tool again.",
             f"# command: {shlex.join(['python3', *sys.argv])}",
             f"# project: blocksizer {project_commit()}",
             f"# ngspice: {ngspice_version()}",
             f"# kit: {kit_version()}",
             f"# date: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, "
             f"{elapsed:.1f} s of simulation",
             "# conditions: " + ", ".join(f"{name} = {section} {vdd:g} V {temperature:g} C"
                                         for name, (section, vdd, temperature) in CONDITIONS.items()),
             f"# bias: nmos gate at VDD and bulk at ground, pmos gate at ground and bulk at VDD, "
             f"W = {WIDTH:g} um, one finger, the plate terminal as the drain",
             "# kind: nmos is sg13_lv_nmos, pmos is sg13_lv_pmos",
             "# condition: one of the conditions above, the gate drive being its VDD",
             "# length_um: drawn gate length",
             "# sweep: level or reference, the row's sweep (the level row at a reference source and the "
             "reference row beside it share their bias)",
             f"# level rows: source_v from {levels} for both kinds, plate_v {step} above it (nmos) or "
             f"below it (pmos), so the pmos at 0 V has its plate at -{step}",
             f"# reference rows: source_v {REFERENCES['nmos']:g} V (nmos, VREFN) or {REFERENCES['pmos']:g} V "
             f"(pmos, VREFP), plate_v from {plates}, the plate at the source taken {step} from it instead",
             "# source_v: voltage of the source terminal; plate_v: voltage of the plate terminal",
             "# ron_ohm_um: |source_v - plate_v| over PSP op-point |ids|, times W",
             ",".join(COLUMNS),
             *(",".join(row) for row in table)]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")
    print(f"{len(table)} rows in {args.out}, {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ToolError as error:
        sys.exit(f"switch_ron: {error}")
