# dumshift build.
#
#   make ctrl    control logic: RTL -> sg13g2_stdcell gate netlist (Yosys)
#                -> transistor-level SPICE subcircuit for the benches
#   make clean   remove build/

PDK_ROOT  ?= /opt/pdk
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLSPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

YOSYS  ?= yosys
PYTHON ?= python3

CTRL_DIR := build/ctrl

.PHONY: all ctrl clean
.DELETE_ON_ERROR:

all: ctrl

ctrl: $(CTRL_DIR)/dumshift_ctrl.v $(CTRL_DIR)/dumshift_ctrl.spice

# Synthesis of the control logic. The flip-flops map to the kit's reset flop
# (a reset-to-1 bit gets an inverter on each side), the logic goes through
# abc, constants go to the tie cells, and the run stops if any internal cell
# is left unmapped or the netlist has a floating or multiply driven net.
SYNTH_CTRL = \
  read_liberty -lib $(LIBERTY); \
  read_verilog -sv rtl/dumshift_ctrl.sv; \
  hierarchy -check -top dumshift_ctrl; \
  synth -flatten -top dumshift_ctrl; \
  dfflibmap -liberty $(LIBERTY); \
  opt -purge; \
  abc -liberty $(LIBERTY); \
  opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  opt_clean -purge; \
  check -assert; \
  select -assert-none t:$$*; \
  tee -o $(CTRL_DIR)/cells.txt stat -liberty $(LIBERTY); \
  write_verilog -noattr -noexpr -nohex -nodec $(CTRL_DIR)/dumshift_ctrl.v

$(CTRL_DIR)/dumshift_ctrl.v: rtl/dumshift_ctrl.sv Makefile
	@mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp $(YOSYS) -q -l $(CTRL_DIR)/synth.log -p '$(SYNTH_CTRL)'

$(CTRL_DIR)/dumshift_ctrl.spice: $(CTRL_DIR)/dumshift_ctrl.v scripts/v2spice.py
	$(PYTHON) scripts/v2spice.py --top dumshift_ctrl --lib $(CELLSPICE) \
	    --source rtl/dumshift_ctrl.sv -o $@ $<

clean:
	rm -rf build
