# ============================================================================
# kit.py : process kit facts, layers and PCell library
# ============================================================================

import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from blocksizer import checks

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------ layers ---

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
    "TopMetal1": (126, 0),
    "NWell":     (31, 0),
    "pSD":       (14, 0),
}

PIN_DATATYPE  = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]


# ------------------------------------------------------------------- rules ---

@dataclass(frozen=True)
class Rules:
    """Drawing values in um that the generator keeps itself."""

    grid:           float = 0.005
    finger_grid:    float = 0.01    # finger widths, drawing choice
    via:            float = 0.19    # V1.a to V4.a
    via_pad:        float = 0.29    # via plus 0.05 on every side
    inner_pad:      tuple = (0.26, 0.56)    # M2.d to M4.d area 0.144 um2
    gate_pad:       float = 0.31    # M1.d area 0.09 um2
    metal_width:    float = 0.20    # M2.a to M5.a
    metal_space:    float = 0.21    # M2.b to M5.b
    metal1_space:   float = 0.18    # M1.b
    cont:           float = 0.16    # Cnt.a
    poly_cont_enc:  float = 0.07    # Cnt.d
    cont_to_activ:  float = 0.14    # Cnt.e
    activ_space:    float = 0.21    # Act.b
    column_pitch:   float = 0.51
    track_pitch:    float = 0.50
    ptap_width:     float = 0.78
    ntap_width:     float = 1.00    # ntap1 under 1 um breaks NBL.a
    nmos_gap:       float = 0.50    # device Activ to ptap ring Activ
    pmos_gap:       float = 0.80    # device pSD and the ring's nBuLay
    nwell_margin:   float = 0.31
    min_finger:     float = 0.30    # PCell draws no contacts below
    min_length:     float = 0.13
    thin_pad:       tuple = (0.20, 0.72)    # Via3 and Via4 on a 0.2 um line, M4.d area
    via_end:        float = 0.05    # V3.c1 and V4.c1 endcap
    wide_space:     float = 0.24    # M3.e to M5.e, lines wider than 0.39 um
    mim_enclosure:  float = 0.60    # MIM.c
    mim_width:      float = 1.14    # MIM.a
    mim_area:       tuple = (1.3, 5625.0)    # MIM.f and MIM.g, um2
    mim_to_top:     float = 0.60    # MIM.e
    top_width:      float = 1.64    # TM1.a
    top_space:      float = 1.64    # TM1.b

    # rows and tap rings
    gate_bar:       tuple = (0.17, 0.47)    # above the finger top, Cnt.d about the gate contact
    gate_contact:   float = 0.32    # above the finger top, the bar over the PCell's Gat.c end cap
    poly_end:       float = 0.15    # bar past the gate column centre, Cnt.d
    strip_half:     float = 0.08    # half a strip to the rail, M1.a
    channel_margin: float = 0.40    # ring or NWell to the first track level, drawing choice
    ring_inset:     float = 0.05    # ring Metal1 inside the tap Activ, drawing choice
    corner_gap:     float = 0.20    # side tap pieces short of the segments, drawing choice
    psd_enclosure:  float = 0.03    # pSD.c1, over the Activ of a ptap ring's corner
    port_reach:     float = 1.00    # least run of a port's track, drawing choice
    strap_x:        float = 0.25    # first supply strap from the cell edge, drawing choice
    strap_pitch:    float = 0.50    # via pad plus M2.b


RULES = Rules()


def on_grid(value: float, grid: float = RULES.grid, *, up: bool = False) -> float:
    """value on a grid of grid um: its nearest point, or with up the next point up."""
    steps = round(value / grid, 6)
    return round((math.ceil(steps) if up else round(steps)) * grid, 4)


# --------------------------------------------------------------------- kit ---

def kit_root() -> Path:
    """The kit folder, from PDK_ROOT and PDK; any other kit fails."""
    name = os.environ.get("PDK", KIT_NAME)
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported: blocksizer draws for {KIT_NAME} only (set PDK={KIT_NAME})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds " + KIT_NAME)
    path = Path(root) / name
    if not (path / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit folder {path} has no libs.tech/klayout: is {KIT_NAME} installed under PDK_ROOT?")
    return path


_LIBRARY = None


def pcell_library():
    """The kit's KLayout PCell library SG13_dev, loaded once."""
    global _LIBRARY
    if _LIBRARY is not None:
        return _LIBRARY
    python = kit_root() / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as db
    import pya  # noqa: F401  the kit's PCells import it by this name

    # Load the kit's library with a temp folder of this process's own. The kit
    # writes each preprocessed PCell module under a fixed name in the temp
    # folder and deletes it, so two builds at once (faults) race on the file.
    private = tempfile.mkdtemp(prefix="sg13g2_pycell_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    _LIBRARY = db.Library.library_by_name("SG13_dev")
    if _LIBRARY is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    return _LIBRARY


def model_folder() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"


# --------------------------------------------------------------------- MIM ---

MIM_CORNERS   = ("typ", "bcs", "wcs")
MIM_LIBRARIES = ("capacitors_mod_mismatch.lib", "cornerCAP.lib", "capacitors_mod.lib")

# plausible ranges, to catch a figure read in the wrong unit
MIM_RANGES = {
    "mismatch":   (1e-4, 0.1),        # relative sigma of 1 um^2
    "density":    (1e-16, 1e-14),     # F/um^2
    "perimeter":  (1e-19, 1e-15),     # F/um
}


def unit_sigma(area_um2, mismatch):
    """Relative sigma of a MIM unit of area_um2 with the kit's 1 um^2 mismatch."""
    area_um2 = checks.values("area_um2", area_um2)
    mismatch = checks.values("mismatch", mismatch)
    return mismatch / np.sqrt(area_um2)


def unit_capacitance(width_um, length_um, density, perimeter):
    """Capacitance in F of a MIM unit, density in F/um^2 and perimeter term in F/um."""
    width_um = checks.values("width_um", width_um)
    length_um = checks.values("length_um", length_um)
    density = checks.values("density", density)
    perimeter = checks.values("perimeter", perimeter, inclusive=True)
    return density * width_um * length_um + perimeter * 2 * (width_um + length_um)


@dataclass(frozen=True)
class Mim:
    """cap_cmim facts read from the kit's model libraries."""

    mismatch:   float     # relative sigma of a 1 um^2 unit
    density:    float     # F/um^2 at the typical corner
    perimeter:  float     # F/um
    corners:    tuple = ()    # (corner, F/um^2) of every capacitor corner

    def __post_init__(self):
        for name, (low, high) in MIM_RANGES.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise ValueError(f"MIM {name} {value!r} lies outside {low:g} to {high:g}")
        for corner, density in self.corners:
            low, high = MIM_RANGES["density"]
            if not low <= density <= high:
                raise ValueError(f"MIM density {density!r} of corner {corner} lies outside {low:g} to {high:g}")
        if dict(self.corners).get("typ", self.density) != self.density:
            raise ValueError(f"MIM density {self.density!r} differs from that of corner typ")

    def sigma(self, area_um2: float) -> float:
        """Relative sigma of one unit of area_um2."""
        return unit_sigma(area_um2, self.mismatch)

    def capacitance(self, width_um: float, length_um: float, corner: str = "typ") -> float:
        """Capacitance in F of one unit, area and perimeter, at a capacitor corner."""
        densities = dict(self.corners) or {"typ": self.density}
        if corner not in densities:
            raise ValueError(f"MIM corner {corner!r} is not one of {', '.join(densities)}")
        return unit_capacitance(width_um, length_um, densities[corner], self.perimeter)


NUMBER       = r"[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?"
MIM_SUBCKT   = re.compile(r"^\.subckt\s+cap_cmim\s.*?^\.ends\s+cap_cmim", re.MULTILINE | re.DOTALL)
MIM_MISMATCH = re.compile(r"^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*(" + NUMBER + r")\s*,"
                          r"\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\s*\)'\s*$", re.MULTILINE)
MIM_AGAUSS   = re.compile(r"agauss", re.IGNORECASE)
MIM_SCALE    = re.compile(r"scale\s*=\s*'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'")
MIM_CORE     = re.compile(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)\s*$", re.IGNORECASE | re.MULTILINE)


def _uncommented(text: str) -> str:
    """text without SPICE comment lines and without $ or ; comment tails."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        lines.append(re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip())
    return "\n".join(lines)


def _number(text: str, what: str, path: Path, *, product: bool = False) -> float:
    """A number, or where product is set a product of numbers such as 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*") if product else [text]:
        if not re.fullmatch(NUMBER, factor.strip()):
            raise KitError(f"{path}: cannot read {what} from {text!r}")
        value *= float(factor)
    if not value > 0:
        raise KitError(f"{path}: {what} must be positive, not {text!r}")
    return value


def _read(path: Path) -> str:
    if not path.is_file():
        raise KitError(f"the kit's model library {path} is missing")
    return _uncommented(path.read_text())


def mim(folder: Path | None = None) -> Mim:
    """cap_cmim mismatch, densities and perimeter term from the kit's model libraries."""
    folder = Path(folder) if folder else model_folder()

    # mismatch, one sigma of agauss over the square root of the area in um^2
    mismatch_library, corner_library, model_library = MIM_LIBRARIES
    path = folder / mismatch_library
    body = MIM_SUBCKT.findall(_read(path))
    if len(body) != 1:
        raise KitError(f"{path}: expected one cap_cmim subcircuit, found {len(body)}")
    text = body[0]
    found = MIM_MISMATCH.findall(text)
    if len(found) != 1 or len(MIM_AGAUSS.findall(text)) != 1:
        raise KitError(f"{path}: expected one line cap_carea_mm = agauss(1, sigma, 1) in cap_cmim, "
                       f"found {len(found)} of {len(MIM_AGAUSS.findall(text))} agauss")
    if len(MIM_SCALE.findall(text)) != 2:
        raise KitError(f"{path}: cap_cmim does not scale its mismatch by 1/sqrt(l*w*1e12) on both branches")
    mismatch = _number(found[0], "the cap_cmim mismatch", path)

    # area density of each capacitor corner
    path = folder / corner_library
    text = _read(path)
    corners = []
    for corner in MIM_CORNERS:
        pattern = re.compile(r"^\.LIB\s+cap_" + corner + r"\s*\n\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$",
                             re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise KitError(f"{path}: expected one cap_carea in .LIB cap_{corner}, found {len(found)}")
        corners.append((corner, _number(found[0], f"cap_carea of cap_{corner}", path, product=True)))

    # perimeter term of the MIM core model, which sees l and w in um
    path = folder / model_library
    found = MIM_CORE.findall(_read(path))
    if len(found) != 1:
        raise KitError(f"{path}: expected one cmim_core model, found {len(found)}")
    terms = dict(term.split("=", 1) for term in found[0].split() if "=" in term)
    if "CJSW" not in terms:
        raise KitError(f"{path}: cmim_core has no CJSW")
    perimeter = _number(terms["CJSW"], "CJSW", path)
    try:
        return Mim(mismatch, dict(corners)["typ"], perimeter, tuple(corners))
    except ValueError as error:
        raise KitError(f"{folder}: {error}") from None
