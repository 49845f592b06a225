# ----------------------------------------------------------------------------
# config.mk -- stock OpenROAD flow settings for gc_seq
# ----------------------------------------------------------------------------

export DESIGN_NAME     = gc_seq
export DESIGN_NICKNAME = gc_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/gc_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/seq/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan wide enough for the stock power grid straps
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.5

# Both corners repaired, with margin for the sign-off derate
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree fanout limit of the kit's Liberty
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
