"""Kit model header for the tests that run ngspice, read from $PDK_ROOT."""

import os
from pathlib import Path

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root)


def model_header():
    """Typical-corner model lines as the sign-off writes them, without temperature or options."""
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in MODEL_FILES if not (combined / name).is_file()]
    if missing:
        raise KitError(f"kit model files not found under {combined}: {missing}")
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    return lines + [f".include {combined / name}" for name in MODEL_FILES]


def cell_library():
    path = pdk_root() / CELL_LIBRARY
    if not path.is_file():
        raise KitError(f"missing file {path}")
    return path
