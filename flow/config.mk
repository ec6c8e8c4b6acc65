# ---------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for nowtune_bandsel
# ---------------------------------------------------------------------------
export DESIGN_NAME     = nowtune_bandsel
export DESIGN_NICKNAME = nowtune_bandsel
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(NOWTUNE_ROOT)/rtl/nowtune_bandsel.sv
export SDC_FILE           = $(NOWTUNE_ROOT)/flow/nowtune_bandsel.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping, because only the counter runs at fdiv and repair_timing
# sizes it afterwards.
export ABC_AREA = 1

# ---- corners ----------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ---- floorplan ----------------------------------------------------------------
# The platform's power ring needs a core of at least 100 um, 20 um inside
# the die. This core holds the logic at about half utilisation.
export DIE_AREA      = 0 0 180 180
export CORE_AREA     = 20 20 160 160
export PLACE_DENSITY = 0.60

# ---- clock tree, routing and fill ---------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS   = $(NOWTUNE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NOWTUNE_ROOT)/flow/fastroute.tcl

# Decap cells break the kit's Metal1 spacing rule, so fill is fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 1
