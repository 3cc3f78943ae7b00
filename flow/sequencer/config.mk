# korlin_sequencer on sky130hd
export DESIGN_NAME     = korlin_sequencer
export DESIGN_NICKNAME = korlin_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/korlin_sequencer.sv
export SDC_FILE      = $(SEQUENCER_ROOT)/flow/sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, repaired together
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Logic cells with a pfet_01v8_hvt longer than 0.15 um. The 0.42/0.5 bin has a
# negative Pclm and Dsub at the kit's ss corner, and held off it conducts 0.5
# to 1.7 uA: one hold buffer raised the ss_cold shutdown current 100-fold.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__clkinvlp_2 sky130_fd_sc_hd__clkinvlp_4
export SETUP_SLACK_MARGIN = 0.2

# One met5 strap needs a core wider than 27.2 um.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# per-corner worst slack for the report parser
export POST_FINAL_REPORT_TCL = $(SEQUENCER_ROOT)/flow/sequencer/corner_slack.tcl

# Sixteen flops at 20 MHz need no strong clock buffers: the smallest keep the
# clock tree's switched capacitance, and the supply current, low.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# The ports meet kit cells of the macro a few um away, so the flow adds no
# buffer on them.
export DONT_BUFFER_PORTS = 1
