"""SKY130 rules used by the drawers"""

from __future__ import annotations

from dataclasses import dataclass

# All lengths are in nm. Layer names are Magic's sky130A types.

# front end
DIFF_WIDTH = 150
DIFF_SPACE = 270
POLY_WIDTH = 150
POLY_SPACE = 210
POLY_ENDCAP = 130          # poly.8
DIFF_PAST_POLY = 250       # poly.7
TAP_TO_DIFF = 130          # difftap.9

# local interconnect contacts
LICON = 170
LICON_SPACE = 170
LICON_TO_GATE = 55         # licon.11
DIFF_ENCLOSE_LICON = 40    # licon.5a
DIFF_ENCLOSE_LICON_END = 60  # licon.5c, one direction
POLY_ENCLOSE_LICON = 50    # licon.8
POLY_ENCLOSE_LICON_END = 80  # licon.8a, one direction
TAP_ENCLOSE_LICON = 120    # licon.7, one direction

# local interconnect and metal
LI_WIDTH = 170
LI_SPACE = 170
LI_ENCLOSE_LICON_END = 80  # li.5, one direction
MCON = 170
M1_WIDTH = 140
M1_SPACE = 140
M1_ENCLOSE_MCON = 30
M1_ENCLOSE_MCON_END = 60
VIA1 = 150
M1_ENCLOSE_VIA1 = 55
M1_ENCLOSE_VIA1_END = 85
M2_WIDTH = 140
M2_SPACE = 140
M2_ENCLOSE_VIA1 = 55
M2_ENCLOSE_VIA1_END = 85
VIA2 = 200
M2_ENCLOSE_VIA2 = 40
M2_ENCLOSE_VIA2_END = 85
M3_WIDTH = 300
M3_SPACE = 300
M3_ENCLOSE_VIA2 = 65
M3_ENCLOSE_VIA3 = 60
M3_ENCLOSE_VIA3_END = 90
VIA3 = 200
M4_WIDTH = 300
M4_SPACE = 300
M4_ENCLOSE_VIA3 = 65

# MIM capacitor
CAPM_WIDTH = 1000          # capm.1
CAPM_SPACE = 840           # capm.2a
M3_ENCLOSE_CAPM = 140      # capm.3
CAPM_ENCLOSE_VIA3 = 80     # Magic's mimcc rule
MIMCC_WIDTH = 320
VIA2_TO_CAPM = 100
M3_TO_CAPM = 1340          # Magic's spacing of unrelated metal3 to a plate
M3_TO_BOTTOM_PLATE = 1200  # capm.2b, metal3 to the metal3 of a MIM's bottom plate
M3_WIDE = 3000             # met3.3d, metal3 this wide on both sides is wide metal
M3_WIDE_SPACE = 400        # met3.3d, spacing to wide metal3


@dataclass(frozen=True)
class DeviceLimits:
    """Sizes over which the kit's continuous models are binned, in um."""
    model: str
    w_min: float
    w_max: float
    l_min: float
    l_max: float


# Read from the bins of the kit's combined continuous models.
DEVICES = {
    "nfet_01v8": DeviceLimits("sky130_fd_pr__nfet_01v8", 0.42, 100.0, 0.15, 20.0),
    "pfet_01v8": DeviceLimits("sky130_fd_pr__pfet_01v8", 0.42, 100.0, 0.15, 20.0),
}

# The kit's cap_mim_m3_1 model adds this to both W and L of the drawn plate.
MIM_DW_UM = 0.15
MIM_FF_PER_UM2 = 2.0
MIM_MAX_UM = 30.0
