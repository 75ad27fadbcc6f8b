# ============================================================================
# mos_table.py : sg13_lv_nmos and sg13_lv_pmos device tables
# ============================================================================

import argparse
import datetime
import hashlib
import os
import re
import shlex
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT))

from blocksizer.kit import kit_root, model_folder  # noqa: E402

BOLTZMANN = 1.380649e-23    # J/K

# name: (library section, VDD in V, temperature in C)
CONDITIONS = {
    "tt":      ("mos_tt", 1.20,  27),
    "ss_hot":  ("mos_ss", 1.08, 125),
    "ff_cold": ("mos_ff", 1.32, -40),
    "ss_cold": ("mos_ss", 1.08, -40),
}
KINDS = ("nmos", "pmos")

LENGTHS     = (0.13, 0.3, 0.5, 0.6, 1.0, 1.3, 2.0)    # um
RON_LENGTHS = (0.13, 0.5)                             # um
WIDTH       = 1.0                                     # um
FIRST_VGS   = 0.2                                     # V
VGS_STEP    = 0.03                                    # V
RON_VDS     = 0.01                                    # V
BOOT_LEVELS = (0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0)  # V, bootstrapped nmos sources
WORKERS     = 2

TABLE_COLUMNS = ("kind", "condition", "length_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "vth_v",
                 "cgg_per_um2_f", "gamma")
RON_COLUMNS   = ("kind", "condition", "length_um", "vs_v", "ron_ohm_um")


class ToolError(RuntimeError):
    pass


# -------------------------------------------------------------------- bias ---

def gate_levels(vdd: float) -> list:
    """|Vgs| from FIRST_VGS to VDD in VGS_STEP, VDD itself last."""
    count  = int((vdd - FIRST_VGS) / VGS_STEP + 1e-9)
    levels = [round(FIRST_VGS + k * VGS_STEP, 4) for k in range(count + 1)]
    if vdd - levels[-1] > 1e-9:
        levels.append(round(vdd, 4))
    return levels


def source_levels(kind: str, vdd: float) -> list:
    """Source voltages of the on-resistance points."""
    if kind == "nmos":
        return [0.0, 0.3, 0.5, 0.6]
    return [round(vdd, 4), round(vdd - 0.3, 4), 0.6]


# -------------------------------------------------------------------- deck ---

def instance(kind: str, name: str) -> str:
    return f"@n.{name.lower()}.nsg13_lv_{kind}"


def deck(condition: str) -> str:
    """One deck per condition: the gate sweep and the on-resistance points."""
    section, vdd, temperature = CONDITIONS[condition]
    half = vdd / 2
    lines = [f"mos_table {condition}",
             f".lib {model_folder() / 'cornerMOSlv.lib'} {section}",
             f".temp {temperature}",
             "",
             "* gate sweep, pmos mirrored through EGP",
             "VG  g  0 0",
             "EGP gp 0 g 0 -1",
             f"VD  d  0 {half:g}",
             f"VDP dp 0 {-half:g}"]
    for i, length in enumerate(LENGTHS):
        lines.append(f"XN{i} d  g  0 0 sg13_lv_nmos w={WIDTH:g}u l={length:g}u ng=1")
        lines.append(f"XP{i} dp gp 0 0 sg13_lv_pmos w={WIDTH:g}u l={length:g}u ng=1")

    lines += ["", "* on-resistance, gate and bulk at the rails",
              f"VON von 0 {vdd:g}"]
    probes = []
    for kind in KINDS:
        for i, length in enumerate(RON_LENGTHS):
            for j, source in enumerate(source_levels(kind, vdd)):
                name  = f"XR{kind[0].upper()}{i}{j}"
                drain = source + RON_VDS if kind == "nmos" else source - RON_VDS
                lines.append(f"VS{name[1:]} s{name} 0 {source:g}")
                lines.append(f"VD{name[1:]} d{name} 0 {drain:g}")
                if kind == "nmos":
                    lines.append(f"{name} d{name} von s{name} 0 sg13_lv_nmos w={WIDTH:g}u l={length:g}u ng=1")
                else:
                    lines.append(f"{name} d{name} 0 s{name} von sg13_lv_pmos w={WIDTH:g}u l={length:g}u ng=1")
                probes.append(f"echo ron {kind} {length:g} {source:g} $&{instance(kind, name)}[ids]")

    lines += ["", "* bootstrapped nmos, gate at the source plus VDD, bulk at ground"]
    for i, length in enumerate(RON_LENGTHS):
        for j, source in enumerate(BOOT_LEVELS):
            name = f"XB{i}{j}"
            lines.append(f"VS{name[1:]} s{name} 0 {source:g}")
            lines.append(f"VD{name[1:]} d{name} 0 {source + RON_VDS:g}")
            lines.append(f"VG{name[1:]} g{name} 0 {source + vdd:g}")
            lines.append(f"{name} d{name} g{name} s{name} 0 sg13_lv_nmos w={WIDTH:g}u l={length:g}u ng=1")
            probes.append(f"echo boot nmos {length:g} {source:g} $&{instance('nmos', name)}[ids]")

    keys = ("ids", "gm", "vth", "cgg", "cgsol", "cgdol", "sid", "tk")
    sweep = []
    for kind in KINDS:
        for i, length in enumerate(LENGTHS):
            device = instance(kind, f"X{kind[0].upper()}{i}")
            values = " ".join(f"$&{device}[{key}]" for key in keys)
            sweep.append(f"  echo sweep {kind} {length:g} $vgs {values}")

    levels = " ".join(f"{level:g}" for level in gate_levels(vdd))
    lines += ["", ".control", "set num_threads = 1", "op", *probes,
              f"foreach vgs {levels}", "  alter vg dc = $vgs", "  op", *sweep, "end", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(text: str, condition: str) -> str:
    """ngspice's output of a deck, run in a folder holding the kit's .spiceinit."""
    with tempfile.TemporaryDirectory(prefix="mos_table_") as place:
        folder = Path(place)
        (folder / ".spiceinit").write_text((kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
        (folder / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise ToolError(f"ngspice failed at {condition}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def simulate(condition: str) -> str:
    """ngspice's output of the condition's deck."""
    return run_deck(deck(condition), condition)


# ------------------------------------------------------------------ tables ---

def figure(value: float) -> str:
    """value rounded to four significant digits."""
    return f"{float(f'{value:.4g}'):g}" if value != 0 else "0"


def number(text: str, what: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise ToolError(f"ngspice printed {text!r} for {what}") from None


def rows(condition: str, output: str) -> tuple:
    """(sweep rows, on-resistance rows) of the condition, checked for completeness."""
    _, vdd, temperature = CONDITIONS[condition]
    sweep, ron, boot = [], [], []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] not in ("sweep", "ron", "boot"):
            continue
        what = f"{condition} {line.strip()}"
        if words[0] in ("ron", "boot"):
            if len(words) != 5:
                raise ToolError(f"cannot read {what}")
            _, kind, length, source, ids = words
            current = abs(number(ids, what))
            if not current > 0:
                raise ToolError(f"no on-current in {what}")
            (ron if words[0] == "ron" else boot).append(
                (kind, condition, length, source, figure(RON_VDS / current * WIDTH)))
            continue

        if len(words) != 12:
            raise ToolError(f"cannot read {what}")
        kind, length, vgs = words[1:4]
        ids, gm, vth, cgg, cgsol, cgdol, sid, tk = (abs(number(word, what)) for word in words[4:])
        if abs(tk - 273.15 - temperature) > 0.01:
            raise ToolError(f"device temperature {tk} K is not {temperature} C in {what}")
        if not ids > 0 or not gm > 0:
            raise ToolError(f"no drain current or gm in {what}")
        area = WIDTH * float(length)
        sweep.append((kind, condition, length, vgs, figure(ids / WIDTH), figure(gm / ids), figure(vth),
                      figure((cgg + cgsol + cgdol) / area), figure(sid / (4 * BOLTZMANN * tk * gm))))

    expected = len(KINDS) * len(LENGTHS) * len(gate_levels(vdd))
    expected_ron = sum(len(RON_LENGTHS) * len(source_levels(kind, vdd)) for kind in KINDS)
    expected_boot = len(RON_LENGTHS) * len(BOOT_LEVELS)
    if len(sweep) != expected or len(ron) != expected_ron or len(boot) != expected_boot:
        raise ToolError(f"{condition}: ngspice printed {len(sweep)} of {expected} sweep points, "
                        f"{len(ron)} of {expected_ron} on-resistance points and {len(boot)} of "
                        f"{expected_boot} bootstrapped points")
    return sweep, ron, boot


# --------------------------------------------------------------------- run ---

def ngspice_version() -> str:
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    match = re.search(r"(ngspice-\S+)", text)
    if not match:
        raise ToolError(f"ngspice -v printed no version:\n{text}")
    return match[1]


def kit_version() -> str:
    """The kit's first CHANGELOG heading, model revision and model file digest."""
    root   = kit_root()
    models = model_folder() / "sg13g2_moslv_mod.lib"
    change = re.search(r"^## (.+)$", (root / "CHANGELOG.md").read_text(), re.MULTILINE)
    header = (model_folder() / "cornerMOSlv.lib").read_text()
    model  = re.search(r"Model:\s+(.+?)\s*\*", header)
    revision = re.search(r"Revision:\s+(\S+)", header)
    if not (change and model and revision):
        raise ToolError(f"cannot read the kit version from {root}")
    digest = hashlib.sha256(models.read_bytes()).hexdigest()[:16]
    return (f"{root.name} CHANGELOG '{change[1]}', {model[1]} revision {revision[1]}, "
            f"{models.name} sha256 {digest}")


def project_commit() -> str:
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=PROJECT, capture_output=True, text=True,
                              timeout=60).stdout.strip()
    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    return commit + (" with local changes" if git("status", "--porcelain") else "")


def write(path: Path, title: str, notes: list, run: list, columns: tuple, table: list):
    lines = [f"# {path.name} : {title}",
             "# Generated by tools/mos_table.py. Do not edit by hand, run the tool again.",
             *(f"# {line}" for line in run),
             *(f"# {line}" for line in notes),
             ",".join(columns),
             *(",".join(row) for row in table)]
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    parser = argparse.ArgumentParser(
        description="sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice and writes the tables that "
                    "blocksizer.devicedata reads",
        epilog="Set PDK=ihp-sg13g2 and PDK_ROOT. Two ngspice runs go at once, one thread each.")
    parser.add_argument("--out", type=Path, default=PROJECT / "blocksizer" / "data",
                        help="folder of mos_table.csv, mos_ron.csv and mos_boot.csv")
    args = parser.parse_args()

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outputs = dict(zip(CONDITIONS, pool.map(simulate, CONDITIONS)))
    sweep, ron, boot = [], [], []
    for condition, output in outputs.items():
        condition_sweep, condition_ron, condition_boot = rows(condition, output)
        sweep += condition_sweep
        ron   += condition_ron
        boot  += condition_boot
    elapsed = time.monotonic() - start

    run = [f"command: {shlex.join(['python3', *sys.argv])}",
           f"project: blocksizer {project_commit()}",
           f"ngspice: {ngspice_version()}",
           f"kit: {kit_version()}",
           f"date: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, "
           f"{elapsed:.1f} s of simulation"]
    conditions = ["conditions: " + ", ".join(f"{name} = {section} {vdd:g} V {temperature:g} C"
                                             for name, (section, vdd, temperature) in CONDITIONS.items())]
    args.out.mkdir(parents=True, exist_ok=True)
    write(args.out / "mos_table.csv", "sg13_lv_nmos and sg13_lv_pmos against |Vgs|", conditions + [
        f"bias: |Vds| = VDD/2, source and bulk at ground (pmos mirrored), W = {WIDTH:g} um, one finger",
        "id_per_um_a: |Id| over W; gm_id_per_v: PSP op-point gm over |Id|; vth_v: PSP op-point |vth|",
        "cgg_per_um2_f: PSP op-point cgg + cgsol + cgdol over W x L",
        "gamma: PSP op-point sid / (4 k T gm)"], run, TABLE_COLUMNS, sweep)
    write(args.out / "mos_ron.csv", "sg13_lv_nmos and sg13_lv_pmos on-resistance", conditions + [
        f"bias: |Vds| = {RON_VDS * 1e3:g} mV, nmos gate at VDD and bulk at ground, "
        f"pmos gate at ground and bulk at VDD, W = {WIDTH:g} um, one finger",
        "ron_ohm_um: |Vds| over PSP op-point |ids|, times W"], run, RON_COLUMNS, ron)
    write(args.out / "mos_boot.csv", "bootstrapped sg13_lv_nmos on-resistance", conditions + [
        f"bias: |Vds| = {RON_VDS * 1e3:g} mV, gate at the source plus VDD, bulk at ground, "
        f"W = {WIDTH:g} um, one finger",
        "ron_ohm_um: |Vds| over PSP op-point |ids|, times W"], run, RON_COLUMNS, boot)
    print(f"{len(sweep)} sweep rows, {len(ron)} on-resistance rows and {len(boot)} bootstrapped rows in "
          f"{args.out}, {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ToolError as error:
        sys.exit(f"mos_table: {error}")
