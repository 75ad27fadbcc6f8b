# ============================================================================
# offset_calibration.py : held-out comparator offset samples for the study
# ============================================================================

import argparse
import csv
import json
import re
import shlex
import subprocess
import sys
from datetime import date
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT))

from blocksizer import design as designs                                  # noqa: E402
from blocksizer.bench import BenchError                                   # noqa: E402
from blocksizer.bench.offset import SAMPLE_ROW, sample_values, summary    # noqa: E402
from blocksizer.devices import MODELS                                     # noqa: E402
from blocksizer.extracted import SUFFIX, VALUE, net_of, wiring            # noqa: E402
from blocksizer.strongarm import (CORNERS, GATE_SEEDS, HELDOUT, HELDOUT_LEAST, SEED_STRIDE,  # noqa: E402
                                  SEED_WRAP, SIZED, WIRED, ModelError, check_extracted)

RUN     = PROJECT / "build" / "signoff" / "adc.sim.comparator_offset"
COMMAND = ["signoff", "sim", "signoff/adc.toml", "comparator_offset"]
OPTIONS = ("--corner", "--samples", "--seed", "-j")


# ------------------------------------------------------------------ samples ---

def sample_seeds(values: Path) -> dict:
    """{corner: [seed of each sample]} of the row comparator_offset_samples, in order."""
    found = {}
    with open(values, newline="") as stream:
        for line in csv.DictReader(stream):
            if line.get("row") != SAMPLE_ROW:
                continue
            words = (line.get("where") or "").split()
            if len(words) != 3 or words[1] != "sample" or not words[2].isdigit():
                raise SystemExit(f"{values}: {line.get('where')!r} of row {SAMPLE_ROW} is not 'CORNER sample N'")
            found.setdefault(words[0], []).append(int(words[2]))
    return {corner: sorted(seeds) for corner, seeds in found.items()}


def first_seed(seeds: dict, values: Path) -> int:
    """The first seed of the consecutive seeds drawn at every corner, none of them a gate seed."""
    drawn = {tuple(seeds.get(corner, ())) for corner in CORNERS}
    if len(drawn) != 1:
        raise SystemExit(f"{values}: the corners were not drawn with the same seeds")
    numbers = drawn.pop()
    if not numbers:
        raise SystemExit(f"{values}: row {SAMPLE_ROW} has no sample")
    first = numbers[0]
    if list(numbers) != list(range(first, first + len(numbers))) or (first - 1) % SEED_STRIDE:
        raise SystemExit(f"{values}: the seeds {first} to {numbers[-1]} are not those of one --seed")
    if first < GATE_SEEDS.stop and numbers[-1] >= GATE_SEEDS.start:
        raise SystemExit(f"{values}: seeds {first} to {numbers[-1]} are drawn by --seed 0, whose first 40 "
                         f"gate comparator_offset, so the samples are not held out")
    return first


def command_options(command: str) -> dict:
    """{option: value} of the signoff command that made the run."""
    words = shlex.split(command)
    if words[:len(COMMAND)] != COMMAND:
        raise SystemExit(f"the command must begin '{' '.join(COMMAND)}', not {command!r}")
    rest, options = words[len(COMMAND):], {}
    if len(rest) % 2:
        raise SystemExit(f"the command's options must each take a value: {command!r}")
    for option, value in zip(rest[::2], rest[1::2]):
        if option not in OPTIONS or option in options:
            raise SystemExit(f"the command takes {', '.join(OPTIONS)} once each, not {option}")
        options[option] = value
    for option in ("--corner", "--samples", "--seed"):
        if option not in options:
            raise SystemExit(f"the command must give {option}: {command!r}")
    return options


# ------------------------------------------------------------------ devices ---

def microns(text, where: str) -> float:
    match = VALUE.fullmatch(text or "")
    if not match:
        raise SystemExit(f"{where}: cannot read the size {text!r}")
    return round(float(match.group(1)) * SUFFIX[match.group(2).lower()] * 1e6, 6)


def extracted_devices(netlist: Path) -> list:
    """((model, gate, channel nets, bulk), [width, length]) of every transistor of an extracted netlist."""
    if not netlist.is_file():
        raise SystemExit(f"no extracted netlist at {netlist}")
    found = []
    for number, line in enumerate(netlist.read_text().splitlines(), 1):
        words, where = line.split(), f"{netlist}:{number}"
        if words and words[0].startswith("+"):
            raise SystemExit(f"{where}: a continued line is not read")
        if not words or words[0][0] not in "xX":
            continue
        if len(words) < 6 or words[5] not in MODELS.values():
            raise SystemExit(f"{where}: not a transistor of {', '.join(MODELS.values())}: {line.strip()!r}")
        drain, gate, source, bulk = (net_of(word) for word in words[1:5])
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        size = [microns(parameters.get(key), where) for key in ("w", "l")]
        found.append(((words[5], gate, frozenset((drain, source)), bulk), size))
    return found


def matched(comparator, netlist: Path) -> dict:
    """{device name: [width, length]} of the extracted devices, paired with the comparator's by their nets."""
    extracted, schematic = {}, {}
    for key, size in extracted_devices(netlist):
        extracted.setdefault(key, []).append(size)
    for device in comparator.devices():
        key = (device.model, device.gate, frozenset((device.drain, device.source)), device.bulk)
        schematic.setdefault(key, []).append(device)
    unlike = [key for key in set(schematic) | set(extracted)
              if len(schematic.get(key, ())) != len(extracted.get(key, ()))]
    if unlike:
        key = sorted(unlike, key=str)[0]
        model, gate, channel, bulk = key
        raise SystemExit(f"{netlist}: {len(extracted.get(key, ()))} extracted {model} with gate {gate}, "
                         f"channel {' and '.join(sorted(channel))} and bulk {bulk}, where the comparator has "
                         f"{len(schematic.get(key, ()))}")
    table = {}
    for key, devices in schematic.items():
        ordered = sorted(devices, key=lambda device: (device.width, device.length, device.name))
        for device, size in zip(ordered, sorted(extracted[key])):
            table[device.name] = size
    return table


def deck_vcm(run: Path) -> float:
    """VCM of every sample deck of the run, which must agree."""
    decks = sorted((run / "spec" / "comparator_offset").glob("*/run.sp"))
    if not decks:
        raise SystemExit(f"no sample deck under {run / 'spec' / 'comparator_offset'}")
    found = set()
    for deck in decks:
        match = re.search(r"^\.param\s+vcm\s*=\s*(\S+)", deck.read_text(), re.MULTILINE)
        if not match:
            raise SystemExit(f"{deck}: no .param vcm")
        found.add(float(match.group(1)))
    if len(found) != 1:
        raise SystemExit(f"the sample decks of {run} hold VCM {sorted(found)}")
    return found.pop()


# ------------------------------------------------------------------- output ---

def heldout_lines(held: dict) -> list:
    """The TOML lines of the held-out data."""
    lines = [
        "# " + "=" * 76,
        "# comparator_heldout.toml : held-out offset samples of the comparator",
        "# " + "=" * 76,
        "# Generated by tools/offset_calibration.py; do not edit by hand. It holds",
        "# the offset of mismatch samples whose seeds differ from the 40 that gate",
        "# the row comparator_offset, from the values of `signoff sim` below, with",
        "# the sizes, extracted devices and extracted wiring of that run.",
        "",
        f"commit  = {json.dumps(held['commit'])}",
        f"command = {json.dumps(held['command'])}",
        f"tool    = {json.dumps(held['tool'])}",
        f"date    = {json.dumps(held['date'])}",
        f"seed    = {held['seed']}",
        f"seeds   = [{held['seeds'][0]}, {held['seeds'][1]}]",
        "", "# sizes of that run, um", "[design]"]
    for name in SIZED:
        width, length, fingers = held["design"][name]
        lines.append(f"{name:<10} = [{width!r}, {length!r}, {fingers}]")
    lines += [f"vcm        = {held['design']['vcm']!r}", "",
              "# devices of the run's extracted netlist, width and length, um", "[extracted]"]
    lines += [f"{name:<6} = [{width!r}, {length!r}]" for name, (width, length) in held["extracted"].items()]
    lines += ["", "# extracted wiring of each net, fF", "[wiring]"]
    lines += [f"{net:<5} = {held['wiring'][net]:.2f}" for net in WIRED]
    for corner in CORNERS:
        lines += ["", "# offset VINP - VINN at the pins, mV", f"[{corner}]"]
        lines += [f"{name:<11} = {value!r}" for name, value in held[corner].items()]
    return lines + [""]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="writes the held-out comparator offset of one signoff sim run")
    parser.add_argument("--run", type=Path, default=RUN,
                        help="folder of `signoff sim signoff/adc.toml comparator_offset` with a --seed other than 0")
    parser.add_argument("--design", type=Path, default=designs.DESIGN, help="design file of that run")
    parser.add_argument("--commit", required=True, help="commit at which that run was made")
    parser.add_argument("--command", required=True, help="the signoff command of that run, as typed")
    parser.add_argument("--out", type=Path, default=HELDOUT)
    arguments = parser.parse_args(argv)

    # samples and their seeds
    values = arguments.run / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"no values file at {values}")
    first = first_seed(sample_seeds(values), values)
    try:
        lines = summary(values, CORNERS, HELDOUT_LEAST)
        numbers = sample_values(values)
    except BenchError as error:
        raise SystemExit(str(error)) from None
    counts = {count for _, count, _, _ in lines}

    # the command must be that of these samples
    options = command_options(arguments.command)
    try:
        seed, samples = int(options["--seed"]), int(options["--samples"])
    except ValueError:
        raise SystemExit(f"--seed and --samples of the command must be whole numbers: {arguments.command!r}") from None
    if abs(seed) % SEED_WRAP * SEED_STRIDE + 1 != first:
        raise SystemExit(f"the command's --seed {seed} draws from seed {abs(seed) % SEED_WRAP * SEED_STRIDE + 1}, "
                         f"but the samples begin at seed {first}")
    if counts != {samples}:
        raise SystemExit(f"the command's --samples {samples} is not the {sorted(counts)} samples of {values}")
    if set(options["--corner"].split(",")) != set(CORNERS):
        raise SystemExit(f"the command's --corner {options['--corner']} is not {','.join(CORNERS)}")

    # the design must be the extracted comparator of the run
    design = designs.load(arguments.design)
    netlist = arguments.run / "netlists" / "adc_comparator.spice"
    extracted = matched(design.comparator, netlist)
    try:
        check_extracted(design.comparator, extracted, str(netlist))
    except ModelError as error:
        raise SystemExit(str(error)) from None
    vcm = deck_vcm(arguments.run)
    if abs(vcm - design.vcm) > 1e-9:
        raise SystemExit(f"the run's decks hold VCM {vcm} V, not the {design.vcm} V of {arguments.design}")
    try:
        wires = wiring(netlist, list(WIRED))
    except ValueError as error:
        raise SystemExit(str(error)) from None

    commit = subprocess.run(["git", "rev-parse", "--short=12", arguments.commit], cwd=PROJECT,
                            capture_output=True, text=True, check=True).stdout.strip()
    held = {"commit": commit, "command": arguments.command, "date": date.today().isoformat(),
            "tool": f"python3 tools/offset_calibration.py --commit {arguments.commit} --command '{arguments.command}'",
            "seed": seed, "seeds": [first, first + samples - 1],
            "design": {name: list(vars(getattr(design.comparator, name)).values()) for name in SIZED}
            | {"vcm": design.vcm},
            "extracted": extracted, "wiring": {net: wires[net] * 1e15 for net in WIRED}}
    for corner, count, sigma, mean in lines:
        held[corner] = {"samples": count, "sigma_mv": sigma, "mean_mv": mean,
                        "least_mv": min(numbers[corner]), "greatest_mv": max(numbers[corner])}
    arguments.out.write_text("\n".join(heldout_lines(held)))
    print(f"wrote {arguments.out}: seeds {first} to {first + samples - 1}, "
          + ", ".join(f"{corner} sigma {sigma:.4f} mV mean {mean:+.4f} mV" for corner, _, sigma, mean in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
