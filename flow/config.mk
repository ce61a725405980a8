# Paths count from this file's folder, so the flow can run from any work folder.
LOMTRIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = lomtrim_ctrl

export VERILOG_FILES = $(LOMTRIM_FLOW)/../rtl/lomtrim_ctrl.sv
export SDC_FILE = $(LOMTRIM_FLOW)/lomtrim_ctrl.sdc

# The SDC again after the clock tree, when SDC_FILE is no longer set.
export LOMTRIM_SDC = $(SDC_FILE)

# FLOORPLAN
# About 4,500 um2 of cells after synthesis in a core of about 110 um square, wider than the
# 100 um that the platform's core ring wants and than its TopMetal stripes' pitch of 75.6 um.
export CORE_UTILIZATION = 35

# The platform's tracks miss the cells' grid (sites 0.48 um wide, rows 3.78 um high).
export MAKE_TRACKS = $(LOMTRIM_FLOW)/make_tracks.tcl

# TIMING CORNERS
# Both corners are repaired together; the platform's lists name the slow and fast Liberty.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the mean clock arrival, so the SDC is read again once the tree is
# built, and setup and hold are repaired against it there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOMTRIM_FLOW)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(LOMTRIM_FLOW)/fastroute.tcl

# Fill cells alone: the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
