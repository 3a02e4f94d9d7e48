# ==============================================================================
# corners.py  Characterisation corners, table grids and model headers
# ==============================================================================

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str      # tt, ss, ff
    vdd:     float    # V
    temp:    float    # C


CORNERS = {
    "typ_1p20V_25C":   Corner("typ_1p20V_25C",   "tt", 1.20,  25),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "ss", 1.08, 125),
}

# ------------------------------------------------------------------------------
# Table grid for drives _1 and _2
# ------------------------------------------------------------------------------

# input slew, 20% to 80% (ns), and output load (pF)
SLEWS    = (0.0186, 0.1, 0.35, 1.0, 2.5)
LOADS    = (0.001, 0.01, 0.04, 0.12, 0.3)
SLEW_MAX = 2.5
LOAD_MAX = 0.3

# slew thresholds of the library, as fractions of the swing
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_AT = 0.5

# Constraints of sequential cells over the data (or RN) slew, which reaches
# the pin's max_transition because OpenSTA extrapolates past the last point,
# by the CLK slew (ns).
CONSTRAINT_DATA_SLEWS  = (0.0186, 0.1, 0.35, 1.0, 2.5)
CONSTRAINT_CLOCK_SLEWS = (0.0186, 0.35)
CLOCK_MAX              = 0.35

# Energy of the input pins with the output steady, over the pin's slew
POWER_SLEWS      = {"clock": (0.0186, 0.1, CLOCK_MAX), "input": (0.0186, 0.35, SLEW_MAX)}

# Pulse widths from the sharpest edge to the pin's max_transition
PULSE_SLEWS      = {"clock": (0.0186, CLOCK_MAX), "clear": (0.0186, SLEW_MAX)}

# CLK-to-output tables end at the CLK max_transition, because at the typical
# corner a 2.5 ns CLK edge closes the window before X1 can fall.
CLOCK_SLEWS      = (0.0186, 0.05, 0.1, 0.2, 0.35)

# pin capacitance and the datasheet are read at one stated point
CAP_SLEW_INDEX   = 1
CAP_LOAD_INDEX   = 1
CONSTRAINT_INDEX = 0


def full_ramp(slew_ns):
    """0 to 100% time of a straight ramp with the given 20-80% slew."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"no corner {name}")
    return CORNERS[name]


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

KIT = "ihp-sg13g2"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise RuntimeError(f"no {KIT} kit under {root}")
    return kit


def kit_environment():
    """The caller's environment with PDK naming the kit and ngspice on one thread."""
    # The kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK, so a
    # shell whose PDK is unset or names another kit would break every run.
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")


def model_lines(c):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{c.process}"]


def spiceinit_text():
    """The kit's .spiceinit with ngspice held to one thread."""
    text = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return text + "\nset num_threads=1\n"
