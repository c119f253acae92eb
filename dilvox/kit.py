"""The kit's model files and standard cells, for scripts that run ngspice outside signoff."""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
STANDARD_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

MODELS = """.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {combined}/continuous/parameters_fet_{fet}.spice
.include {combined}/continuous/parameters_res_{res}.spice
.include {combined}/continuous/parameters_cap_{cap}.spice
.include {combined}/continuous/models_global.spice
.include {combined}/continuous/models_fet.spice
.include {combined}/continuous/models_bjt.spice
.include {combined}/continuous/models_diodes.spice
.include {combined}/continuous/models_resistors.spice
.include {combined}/continuous/models_capacitors.spice
.include {combined}/corners/{fet}.spice
.include {combined}/corners/{fet}/specialized_cells.spice
.include {combined}/rescap/{rescap}.spice
.include {combined}/rescap/{rescap}__lin.spice"""


def corner_files(corner):
    """Model includes for one [[corner]] of the limits file (process, res, cap)."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    return MODELS.format(combined=COMBINED, fet=corner["process"], res=res, cap=cap, rescap=rescap)
