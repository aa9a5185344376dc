# Pilnoa's gain decoder (rtl/gain_decoder.sv) through the kit's stock OpenROAD flow, ihp-sg13g2.
# Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; flow/run.sh sets WORK_HOME, so every result lands
# under the run folder, never in $FLOW_HOME or the sources.
FLOW_SRC := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = gain_decoder
export DESIGN_NICKNAME = gain_decoder
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_SRC)/../rtl/gain_decoder.sv
export SDC_FILE        = $(FLOW_SRC)/constraint.sdc

# Floorplan: six gates need a few um2, but the platform's power ring (TopMetal1/2, 5 um wide,
# 4.5 um off the core) wants a core of 100 um or more and 20 um between core and die edge;
# 110 um keeps it over 100 um after the rows snap it (3.78 um rows).
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130

# Both corners in one session, so that repair sees slow setup and fast hold (signoff help closing);
# the Liberty files are the kit's (the platform's copies are the same files).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair aims 0.1 ns past zero: the flow's last slack was within 25 ps of sign-off's (closing).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Filler only: decap cells placed this way were not clean (signoff help closing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a global-routing
# layer adjustment of 0.3: routing took a third of the time (signoff help closing).
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# No clock net, so the tree builder finds no sink (CTS-0082); the settings of signoff help closing
# stand should one come: leaves of 8 at most (the Liberty's fanout limit), a root buffer per 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Thirteen cells in a 110 um core: a low target density keeps them in one loose cluster.
export PLACE_DENSITY = 0.30
