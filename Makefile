PDK_ROOT  ?= /opt/pdk
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLSPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

YOSYS  ?= yosys
PYTHON ?= python3

CTRL_DIR := build/ctrl

.PHONY: all deps ctrl logic flow plots layout core blocks resolve pytest layout-png switch-nodes sim test design ltrim-cells ltrim-layout ltrim-png lvlshift-tb crossings temp-table p1db-long clean model-params model-records $(BLOCK_CONFIGS:%=signoff-%)
.DELETE_ON_ERROR:

all: ctrl blocks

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

# The control logic through the kit's stock OpenROAD flow (ORFS) to a routed
# design in build/flow, slow and fast corners with a 5% derate; it prints the
# worst setup and hold slack, the router's violations and the derate.
flow:
	sh flow/run.sh

# The datasheet's plots in doc/ from the spec folder of a sign-off run
RUN ?= build/signoff/dumshift/spec
plots: deps
	$(PYTHON) scripts/plots.py $(RUN)

# The logic bench around the model and the reset test, in Icarus, on the RTL
# and on the synthesised netlist with the kit's cell models.
MODEL_PARAMS ?= model/params_tt.txt
logic: $(CTRL_DIR)/dumshift_ctrl.v
	$(PYTHON) benches/logic/logic.py --params $(MODEL_PARAMS)

# DRAWN CORE
PYTHON_EXE ?= python3

LVLSHIFT_GDS := build/layout/lvlshift.gds build/layout/lvlshift_x2.gds build/layout/lvlshift_x4.gds

layout: build/layout/finecore.gds build/layout/quadsw.gds $(LVLSHIFT_GDS)

# The script takes every size from the schematic, so the schematic's cells are its sources too.
build/layout/finecore.gds: layout/finecore.py layout/shifter.py layout/kit.py cells/finecore.spice cells/finebank.spice cells/lvlshift.spice
	$(PYTHON_EXE) layout/finecore.py

# The level shifters outside the core, one block each (signoff/lvlshift.toml),
# all three from one run of their script, drawn as finecore draws its own.
$(LVLSHIFT_GDS) &: layout/lvlshift.py layout/shifter.py layout/kit.py cells/lvlshift.spice
	$(PYTHON_EXE) layout/lvlshift.py

# The quadrant selector: every size from its schematic; prints its size and area.
build/layout/quadsw.gds: layout/quadsw.py layout/kit.py cells/quadsw.spice
	$(PYTHON_EXE) layout/quadsw.py

# Every drawn block as the RF benches simulate it: Magic's extraction (signoff
# extract, in the block's own configuration) with each set of parallel
# identical fingers as one instance with m=.
BLOCKS := finecore quadsw ltrim_l1 ltrim_l2 ltrim_lf lvlshift lvlshift_x2 lvlshift_x4
block_config = signoff/$(if $(filter ltrim_%,$1),ltrim,$(if $(filter lvlshift%,$1),lvlshift,$1)).toml

blocks: $(BLOCKS:%=build/merged/%.spice)
core: build/merged/finecore.spice

build/extracted/%.spice: build/layout/%.gds
	$(SIGNOFF) extract $(call block_config,$*) $*

build/merged/%.spice: build/extracted/%.spice layout/parallel.py
	$(PYTHON) layout/parallel.py $< $@

layout-png:
	$(PYTHON_EXE) layout/finecore.py --png doc/finecore_layout.png
	$(PYTHON_EXE) layout/lvlshift.py --png doc/lvlshift_layout.png
	$(PYTHON_EXE) layout/quadsw.py --png doc/quadsw_layout.png
	$(PYTHON_EXE) layout/ltrim.py --png doc/ltrim_layout.png

# THE TRIM ARRAYS
# ltrim at the RF path's sizes (cells/rfpath.spice: XT1 across L1, XT2 across
# L2, XT3 and XT4 across Lf1 and Lf2), its sizing rules evaluated into numbers
# that LVS compares and the layout draws
LTRIM_SIZES = ltrim_l1=1.41 ltrim_l2=1.28 ltrim_lf=2.48
LTRIM_GDS   = build/layout/ltrim_l1.gds build/layout/ltrim_l2.gds build/layout/ltrim_lf.gds

ltrim-cells: cells/ltrim_sized.spice
cells/ltrim_sized.spice: cells/ltrim.spice design/ltrim_cells.py
	$(PYTHON) design/ltrim_cells.py $(LTRIM_SIZES) > $@

ltrim-layout: $(LTRIM_GDS)
$(LTRIM_GDS) &: layout/ltrim.py layout/kit.py cells/ltrim_sized.spice
	$(PYTHON_EXE) layout/ltrim.py

ltrim-png: $(LTRIM_GDS)
	$(PYTHON_EXE) layout/ltrim.py --png doc/ltrim_layout.png

switch-nodes: build/extracted/finecore.spice
	$(PYTHON) layout/switch_nodes.py

clean:
	rm -rf $(CTRL_DIR) build/layout build/extracted build/merged build/flow

SIGNOFF ?= signoff
CONFIG  := signoff/dumshift.toml

# the Python packages the project imports (requirements.txt), once
deps: build/deps.stamp
build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

sim: deps ctrl blocks
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# The unit tests, the drawn blocks' configurations and the whole configuration
# side by side; -Otarget keeps each one's output in one piece (the flow's make
# runs apart from this one's job flags, flow/run.sh).
test: deps ctrl blocks
	$(MAKE) --no-print-directory -j6 -Otarget pytest signoff-whole $(BLOCK_CONFIGS:%=signoff-%)

signoff-whole:
	$(SIGNOFF) run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q

BLOCK_CONFIGS := finecore quadsw ltrim lvlshift
signoff-%:
	$(SIGNOFF) run signoff/$*.toml

# The joint solve on the nodal model with each switch's own kit admittance and
# the layout loads as the drawn blocks' extraction gives them, its trim
# residual table and the trim cell against the model. The values are then
# solved again on the all-extracted path (make resolve).
design: blocks
	cd design && $(PYTHON) char_switch.py tt 27 3.3 && $(PYTHON) char_switch.py ss -40 3.0 \
	    && $(PYTHON) char_switch.py ff 125 3.6 && $(PYTHON) char_switch.py ss 27 3.3 ss27 \
	    && $(PYTHON) char_switch.py ff 27 3.3 ff27 && $(PYTHON) char_switch.py sf 27 3.3 sf27
	cd design && $(PYTHON) solve.py solved.json > solved.new && mv solved.new solved.json
	cd design && $(PYTHON) trim_table.py > trim_table.md
	cd design && $(PYTHON) char_trim.py 1.41 1.28 2.48 > char_trim.md

# The quadrant and fine values solved again on the all-extracted path: the
# sparam bench at tt on the nominal draw, then one Newton step with the nodal
# model's sensitivities (design/resolve.py prints the new values)
resolve: deps ctrl blocks
	$(SIGNOFF) sim $(CONFIG) sparam --corner tt --samples 0
	cd design && $(PYTHON) resolve.py ../build/signoff/dumshift.sim.sparam/spec/sparam/tt/command.log

# The level shifters into their real next stages at the four corners
# (benches/blocks/lvlshift_tb.sp, a designer's block bench outside the sign-off
# run): the 2% time of every output, the worst of each variant, the static
# current and the power-up order. A corner is process:vdd:vddl:temp[:res:cap],
# res and cap typ when left out. It fails on an ngspice error, a missing
# figure, a variant over the architecture's 40 ns, a stuck output or a wrong
# power-up state.
LS_CORNERS = tt:3.3:1.2:27:typ:typ ss:3.0:1.08:-40:wcs:wcs ff:3.6:1.32:125:bcs:bcs sf:3.6:1.08:-40:wcs:typ
LS_LIMIT_NS = 40
lvlshift-tb:
	@mkdir -p build/lvlshift
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/lvlshift/
	@for c in $(LS_CORNERS); do \
	  set -- $$(echo $$c | tr : ' '); \
	  name=$$1_$$2_$$3_$$4; \
	  sed -e "s/^.param vdd=3.3 vddl=1.2/.param vdd=$$2 vddl=$$3/" -e "s/^.temp 27/.temp $$4/" \
	      -e "s/mos_tt/mos_$$1/g" -e "s/res_typ/res_$${5:-typ}/" -e "s/cap_typ/cap_$${6:-typ}/" \
	      -e "s|../../cells/|$(CURDIR)/cells/|" benches/blocks/lvlshift_tb.sp > build/lvlshift/tb_$$name.sp; \
	  echo "== $$c"; \
	  (cd build/lvlshift && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ngspice -b tb_$$name.sp > tb_$$name.log 2>&1) \
	      || { echo "lvlshift-tb: ngspice failed, build/lvlshift/tb_$$name.log"; exit 1; }; \
	  if grep -q -i -E '^error|error:' build/lvlshift/tb_$$name.log; then \
	      grep -i -E '^error|error:' build/lvlshift/tb_$$name.log | head -3; exit 1; fi; \
	  grep -E '^2% time|^[a-z_0-9]+ = ' build/lvlshift/tb_$$name.log; \
	  awk -v limit=$(LS_LIMIT_NS) ' \
	      /^settle_x[0-9]+_ns = / { n++; if ($$3 + 0 > limit) bad = bad " " $$1 } \
	      /^(stuck|pwrup_err) = / { n++; if ($$3 + 0 != 0) bad = bad " " $$1 } \
	      END { if (n != 6) { print "lvlshift-tb: " n " of 6 judged figures printed"; exit 1 } \
	            if (bad != "") { print "lvlshift-tb: failed:" bad; exit 1 } }' \
	      build/lvlshift/tb_$$name.log || exit 1; \
	done

# RECORDS OUTSIDE CI
# The crossings of the specification's ranges, each block's shortest bench:
# the RF path (sparam), the whole circuit (settle), the level shifter (its
# block bench). Results go in the design notes with these commands.
CROSSINGS = slow_cold_high fast_hot_low slow_hot_low fast_cold_high mim_wcs_ff mim_bcs_ss
comma := ,
space := $(subst ,, )
crossings: deps ctrl blocks
	$(SIGNOFF) sim benches/offline.toml sparam settle --corner $(subst $(space),$(comma),$(CROSSINGS))
	$(MAKE) lvlshift-tb LS_CORNERS="ss:3.6:1.32:-40 ff:3.0:1.08:125"

# The temperature table's source: the trim code searched at nominal supplies
# from -40 to 125 C at 2.400, 2.442 and 2.4835 GHz, tt, nominal draw
temp-table: deps ctrl blocks
	$(SIGNOFF) sim benches/offline.toml temptable --corner tt --samples 0

# the worst word at the worst corner, each level held four times as long as settled
p1db-long: deps ctrl blocks
	$(SIGNOFF) sim benches/offline.toml p1db_long --corner fast_hot

# THE MODEL
# The committed parameter file is the model bench's own at tt: the codes
# searched at 2.400, 2.442 and 2.4835 GHz. The records take the bench's band
# set (blocks at every code between the searched ones, benches/offline.toml)
# and run the model across 2.2 to 2.7 GHz in every state, at the carrier's
# code and at the channel codes (outside CI).
BAND_PARAMS := build/signoff/offline.sim.model_band/spec/model_band/tt/params.txt

model-params: deps ctrl blocks
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	cp build/signoff/dumshift.sim.model/spec/model/tt/params.txt model/params_tt.txt

model-records: deps ctrl blocks
	$(SIGNOFF) sim benches/offline.toml model_band --corner tt
	$(PYTHON) scripts/model_records.py $(BAND_PARAMS)
