# -----------------------------------------------------------------------------
# kit.py   SKY130 layers, device ranges and rule values
# -----------------------------------------------------------------------------

import os
from pathlib import Path

# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def pdk_name():
    return os.environ.get("PDK", "sky130A")


def magicrc():
    return pdk_root() / pdk_name() / "libs.tech" / "magic" / f"{pdk_name()}.magicrc"


def combined_models():
    return pdk_root() / pdk_name() / "libs.tech" / "combined" / "sky130.lib.spice"


# -----------------------------------------------------------------------------
# GDS layers (layer, datatype)
# -----------------------------------------------------------------------------

DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
HVI    = (75, 20)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
VIA4   = (71, 44)
MET5   = (72, 20)
CAPM   = (89, 44)
POLY_RES = (66, 13)    # poly resistor marker

# label and pin purposes of each routing layer
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
PIN   = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}

# -----------------------------------------------------------------------------
# Loop device
# -----------------------------------------------------------------------------

NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"

# Magic's generator floors (lmin, wmin), and the last L bin of the
# combined models (20.2 um, rounded down) as the top of the length range.
# Finger widths above 100 um lie in one model bin, but the generator
# then draws a single strip longer than the block is tall.
NFET_5V_RANGE = {
    "w":       (0.42, 100.0),
    "l":       (0.50, 20.0),
    "fingers": (1, 64),
}

# outline of Magic's generated device around its diffusion, read off the
# generator's output
NFET_5V_SD   = 0.29     # source or drain strip, along L
NFET_5V_EDGE = 0.185    # outline beyond the diffusion, sides and bottom
NFET_5V_TOP  = 0.46     # outline above the diffusion, gate contacts

# Below this finger width the generator's high-voltage marker keeps its
# height, so the outline grows at the bottom by half the shortfall.
NFET_5V_OUTLINE_W = 0.47

# -----------------------------------------------------------------------------
# Mirror and DAC device
# -----------------------------------------------------------------------------

PFET_5V = "sky130_fd_pr__pfet_g5v0d10v5"

PFET_5V_RANGE = NFET_5V_RANGE

# The generator draws an n-well around the pfet, which sets its outline; a
# gate contact wider than the diffusion (L under 0.6 um) widens it further.
PFET_5V_SD     = 0.29
PFET_5V_EDGE   = 0.185   # sides
PFET_5V_BOTTOM = 0.31
PFET_5V_TOP    = 0.505
PFET_5V_SHORT  = 0.6     # shortest L of that outline

# Below this finger width the generator's n-well reaches 0.605 um past the
# diffusion at both sides, so the outline is 0.84 um wider.
PFET_5V_OUTLINE_W   = 0.48
PFET_5V_NARROW_EDGE = 0.605

# threshold mismatch of the 5 V devices
A_VT = {"nfet": 8.2e-3, "pfet": 12e-3}     # V um

# -----------------------------------------------------------------------------
# Rule values used by the drawing code (um)
# -----------------------------------------------------------------------------

GRID = 0.005

DNWELL_SPACE       = 6.3    # dnwell.2
NWELL_OVER_DNWELL  = 0.4    # nwell.5a, outside the deep n-well edge
NWELL_INTO_DNWELL  = 1.03   # nwell.6, inside the deep n-well edge
IMPLANT_OVER_TAP   = 0.125
HVI_OVER_TAP       = 0.18   # diff/tap.22, HVI beyond a 5 V diffusion or tap
NWELL_OVER_HV_TAP  = 0.33   # n-well beyond a 5 V n+ tap

# LU.2.1 asks for less than 15 um from n-diffusion in deep n-well to a p+ tap.
# Magic's deck grows the tap contacts by 14.915 um, so the reach is kept below.
LATCHUP_REACH = 14.9

TAP_WIDTH = 0.41     # every tap ring
CONTACT   = 0.17     # licon and mcon
CUT_PITCH = 0.40     # contacts along a tap ring
VIA1_SIZE = 0.15
VIA2_SIZE = 0.20
