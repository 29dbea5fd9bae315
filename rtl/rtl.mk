# -----------------------------------------------------------------------------
# rtl.mk  Make fragment for the loop logic
# -----------------------------------------------------------------------------

# Paths are relative to the repository root, where make must be started,
# either through the top Makefile or with make -f rtl/rtl.mk.

# keep the includer's default goal
RTL_MK_SAVED_GOAL := $(.DEFAULT_GOAL)

# tools
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

# sources and outputs
RTL_SRCS      := $(sort $(wildcard rtl/*.sv))
RTL_TB        := tb/ctrl_tb.sv
RTL_COSIM_SV  := bench/cosim/loop_cosim.sv
RTL_COSIM_VVP := build/cosim/loop_cosim.vvp
RTL_TB_VVP    := build/rtl/ctrl_tb.vvp

.PHONY: cosim rtl-test rtl-lint

# cosim wrapper
cosim: $(RTL_COSIM_VVP)

$(RTL_COSIM_VVP): $(RTL_SRCS) $(RTL_COSIM_SV)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s loop_cosim -o $@ $(RTL_SRCS) $(RTL_COSIM_SV)

# testbench
$(RTL_TB_VVP): $(RTL_SRCS) $(RTL_TB)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ctrl_tb -o $@ $(RTL_SRCS) $(RTL_TB)

rtl-test: $(RTL_TB_VVP)
	$(VVP) -n -N $(RTL_TB_VVP)

# lint and synthesis
rtl-lint:
	$(YOSYS) -q -p "read_slang $(RTL_SRCS) --top clockgen_ctrl; synth -top clockgen_ctrl"

# restore the default goal
.DEFAULT_GOAL := $(RTL_MK_SAVED_GOAL)
