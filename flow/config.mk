# sultrio_seq on sky130hd
# flow/run.sh and make seq-netlist set SULTRIO_ROOT.
export DESIGN_NAME = sultrio_seq
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang

export VERILOG_FILES = $(SULTRIO_ROOT)/rtl/sultrio_seq.sv
export SDC_FILE = $(SULTRIO_ROOT)/flow/sultrio_seq.sdc

# A few dozen cells. The core spans two straps of the platform's met4 and met5 grid.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.4

# repair at the slow and the fast corner
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The port buffers default to a delay cell (clkdlybuf4s15_1) here.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
