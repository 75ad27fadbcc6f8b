# ============================================================================
# kit.py : process kit facts, layers and PCell library
# ============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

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


RULES = Rules()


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
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    _LIBRARY = db.Library.library_by_name("SG13_dev")
    if _LIBRARY is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    return _LIBRARY


def model_folder() -> Path:
    return kit_root() / "libs.tech" / "ngspice" / "models"
