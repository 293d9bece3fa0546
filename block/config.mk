# ----------------------------------------------------------------------------
# config.mk : OpenROAD-flow-scripts set-up of the adder block
# ----------------------------------------------------------------------------

BLOCK_DIR  := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
BLOCK_ROOT := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export DESIGN_NAME = adder16
export PLATFORM    = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/adder16.v
export SDC_FILE      = $(BLOCK_DIR)/adder16.sdc

# ---------------------------------------------------------------------------
# Row cells
# ---------------------------------------------------------------------------

export BLOCK_ROW_CELLS := $(shell cd $(BLOCK_ROOT) && tclsh tcl/sizes.tcl drawn)

$(if $(filter opshift_hd__nornand2_1,$(BLOCK_ROW_CELLS)),,$(error no row cells from tcl/sizes.tcl))

export ADDITIONAL_LEFS = $(BLOCK_ROW_CELLS:%=$(BLOCK_ROOT)/build/views/lef/%.lef)
export ADDITIONAL_GDS  = $(BLOCK_ROW_CELLS:%=$(BLOCK_ROOT)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(BLOCK_ROOT)/build/views/lib/opshift_hd__tt_025C_1v80.lib

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# Kit logic other than flip-flops, inverters, buffers, taps, fill and ties is
# dont_use, and so are nornand2 and the latch on top of their own Liberty
# flag.
KIT_LOGIC := $(shell tclsh $(BLOCK_DIR)/dont_use.tcl $(KIT_LIB))
$(if $(KIT_LOGIC),,$(error no kit logic cells read from $(KIT_LIB)))
export DONT_USE_CELLS += $(KIT_LOGIC) opshift_hd__nornand2_1 opshift_hd__nornand2_2 opshift_hd__sdlxtn_1

# An empty adder map keeps full adders off the kit fa and ha cells.
export ADDER_MAP_FILE :=

# ORFS would take the SDC period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '/^set clk_period/ {print $$3 * 1000}' $(SDC_FILE))

$(if $(ABC_CLOCK_PERIOD_IN_PS),,$(error no clk_period in $(SDC_FILE)))

export POST_SYNTH_TCL = $(BLOCK_DIR)/spares.tcl

# ---------------------------------------------------------------------------
# Floorplan, placement and routing
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

export PRE_TAPCELL_TCL = $(BLOCK_DIR)/place_latch.tcl
export PRE_PDN_TCL  = $(BLOCK_DIR)/lift_spares.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/fix_spares.tcl

# Left to itself, buffer_ports picks the delay cell clkdlybuf4s50_1.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export OR_SEED = 17
export TNS_END_PERCENT = 100
