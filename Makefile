# dumshift build.
#
#   make ctrl    control logic: RTL -> sg13g2_stdcell gate netlist (Yosys)
#                -> transistor-level SPICE subcircuit for the benches
#   make sim     the main job: the whole circuit, register included, steering
#                the phase at the typical corner (the function bench)
#   make test    pytest, then the whole sign-off run (what CI runs)
#   make design  the joint solve of the RF element values (design/)
#   make lvlshift-tb  the level shifter's block bench at the four corners
#   make clean   remove what these targets build (build/ctrl)

PDK_ROOT  ?= /opt/pdk
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLSPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

YOSYS  ?= yosys
PYTHON ?= python3

CTRL_DIR := build/ctrl

.PHONY: all deps ctrl sim test design lvlshift-tb clean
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
	rm -rf $(CTRL_DIR)

SIGNOFF ?= signoff
CONFIG  := signoff/dumshift.toml

# the Python packages the project imports (requirements.txt), once
deps: build/deps.stamp
build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

sim: deps ctrl
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test: deps ctrl
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)

# The joint solve (design/solve.py) on the switch admittances of the typical
# corner; its result, design/solved.json, is what the cells carry, rounded.
design:
	$(PYTHON) design/char_switch.py tt 27 3.3
	cd design && $(PYTHON) solve.py solved.json > solved.new && mv solved.new solved.json

# The level shifter alone at the four corners (benches/blocks/lvlshift_tb.sp,
# a designer's block bench outside the sign-off run).
LS_CORNERS = tt:3.3:1.2:27 ss:3.0:1.08:-40 ff:3.6:1.32:125 sf:3.6:1.08:-40
lvlshift-tb:
	@mkdir -p build/lvlshift
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/lvlshift/
	@for c in $(LS_CORNERS); do \
	  set -- $$(echo $$c | tr : ' '); \
	  sed -e "s/^.param vdd=3.3 vddl=1.2/.param vdd=$$2 vddl=$$3/" -e "s/^.temp 27/.temp $$4/" \
	      -e "s/mos_tt/mos_$$1/g" -e "s|../../cells/|$(CURDIR)/cells/|" \
	      benches/blocks/lvlshift_tb.sp > build/lvlshift/tb_$$1.sp; \
	  echo "== $$1"; (cd build/lvlshift && PDK=ihp-sg13g2 ngspice -b tb_$$1.sp 2>&1 | grep -E '^[a-z_]+ = ') || exit 1; \
	done
