# ==============================================================================
# config.mk  Flow configuration of the core block
# ==============================================================================

DIE  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(DIE)..)

export DESIGN_NAME     = core
export DESIGN_NICKNAME = muster_core
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DIE)rtl/core.v
export SDC_FILE      = $(DIE)constraint.sdc

# ------------------------------------------------------------------------------
# Library over the kit's platform
# ------------------------------------------------------------------------------

ROW_CELLS := INV_1 TAP FILL1 ELFF_NAND2 DDFF_ELM_NAND2 ELFF_MUX2

export SC_LEF          = $(ROOT)/build/lef/site.lef
export ADDITIONAL_LEFS = $(ROW_CELLS:%=$(ROOT)/build/lef/%.lef)
export GDS_FILES       = $(ROW_CELLS:%=$(ROOT)/build/gds/%.gds)
export TYP_LIB_FILES   = $(ROOT)/lib/muster_typ_1p20V_25C.lib
export SLOW_LIB_FILES  = $(ROOT)/lib/muster_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(TYP_LIB_FILES)
export LIB_FILES       = $(TYP_LIB_FILES)

# The platform names its own cells with plain assignments, so these override.
override export PLACE_SITE     = MusterSite
override export DONT_USE_CELLS =
override export FILL_CELLS     = FILL1
override export TAP_CELL_NAME  = TAP

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# A core of 200 sites by 10 rows. The floorplan rounds the core origin up to a
# whole row and site, so it is given on both, and the tracks of tracks.tcl then
# meet the pins of every row.
export DIE_AREA  = 0 0 105.60 40.32
export CORE_AREA = 4.80 3.36 100.80 36.96

# Signal routing starts on Metal3, because the cells use Metal2 inside and
# offer each pin as a Metal2 stub or riser for a Via2.
export MIN_ROUTING_LAYER = Metal3
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_H       = Metal3
export IO_PLACER_V       = Metal4

export MAKE_TRACKS   = $(DIE)tracks.tcl
export TAPCELL_TCL   = $(DIE)tapcell.tcl
export PDN_TCL       = $(DIE)pdn.tcl
export PLACE_DENSITY = 0.65

# ------------------------------------------------------------------------------
# Steps that wait for BUF_2 and TIEHL
# ------------------------------------------------------------------------------

# The library has no buffer and no tie cell yet. Synthesis inserts no buffer,
# the floorplan repairs no tie fanout, ports are not buffered, and no step
# after placement repairs timing. The clock step is clock.tcl, run in place of
# the flow's own, because clock tree synthesis needs a buffer. The clock port
# drives the 24 register clock pins, and rn drives 20 clear pins.
export SYNTH_INSBUF           = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS     = 1
export DONT_BUFFER_PORTS      = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export GPL_TIMING_DRIVEN      = 0

# The library has no antenna diode, so the router cannot repair antennas.
export SKIP_ANTENNA_REPAIR = 1

export OR_SEED = 20261223
