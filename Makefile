PYTHON_EXE ?= python3
BUILD := build
TOOLS := $(BUILD)/tools
JOBS ?= $(shell nproc)

CELLS := em12t_inv_1 em12t_and2_1 em12t_nand2_1 em12t_nor2_1 em12t_aoi21_1 em12t_oai21_1 em12t_buf_1 \
	em12t_tie_1 em12t_fatg_1 em12t_fa_1
# The TG adder keeps every device at 0.42/0.15 um, so it is not swept.
SIZED := em12t_inv_1 em12t_and2_1 em12t_nand2_1 em12t_nor2_1 em12t_aoi21_1 em12t_oai21_1 em12t_buf_1 \
	em12t_fa_1
# The tie cell has no input to drive, so the sizing bench has no entry for it.
CONFIRMED := $(filter-out em12t_tie_1,$(CELLS))
TAP := em12t_tap_1
FILLS := em12t_fill_1:1 em12t_fill_2:2 em12t_fill_4:4 em12t_fill_8:8
SCHEMATICS := $(CELLS:%=cells/%.spice)
CELLGEN := $(TOOLS)/em12t-cellgen
CHAR := $(TOOLS)/em12t-char
MULTGEN := $(TOOLS)/em12t-multgen
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
COMPARED := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__fa_1
ACCESS := openroad -no_init -no_splash -python scripts/access.py
KIT_TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK := $(BUILD)/block
KIT_BLOCK := $(BUILD)/kit_block
WALLACE_BLOCK := $(BUILD)/wallace_block
STUDY := $(BUILD)/study
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ACCESS_REPORT := $(BUILD)/doc/access.rst
LIBERTY := $(BUILD)/lib/em12t__tt_025C_1v80.lib $(BUILD)/lib/em12t__ss_100C_1v60.lib

# OpenROAD's log goes to a file; its tail is printed when the run fails.
define route
	FLOW_CONFIG=$(1) FLOW_NETLIST=$(2) FLOW_TOP=$(3) FLOW_OUT=$(4) \
		openroad -exit -no_init -no_splash flow/mult8.tcl > $(4)/$(3)_flow.log 2>&1 \
		|| { tail -20 $(4)/$(3)_flow.log; exit 1; }
	grep '^mult8 flow:' $(4)/$(3)_flow.log
endef

# Flat extraction of a merged block GDS by Magic, in a folder of its own beside the netlist it writes:
# $(1) the GDS, $(2) its top cell, $(3) the netlist (doc/study.rst).
define extract
	rm -rf $(dir $(3))extract_$(2) && mkdir -p $(dir $(3))extract_$(2)
	cd $(dir $(3))extract_$(2) && EXTRACT_GDS=$(abspath $(1)) EXTRACT_TOP=$(2) EXTRACT_OUT=$(abspath $(3)) \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath flow/extract_block.tcl) > extract.log 2>&1 \
		|| { tail -20 extract.log; exit 1; }
	@echo "extracted $(3)"
endef

export PYTHON_EXE

.PHONY: all tools cells char netlist block kit-block wallace-block study test signoff views check scaling sizing confirm compare clean
.DELETE_ON_ERROR:

all: cells

tools:
	cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release -DPYTHON_EXE=$(PYTHON_EXE) > /dev/null
	cmake --build $(TOOLS) -j $(JOBS)

# The phony steps build the tools first and then make their files in a second make, so that the
# files are compared with the tools just built. Each step makes only what is out of date.
cells: tools
	@$(MAKE) --no-print-directory cell-views

.PHONY: cell-views
cell-views: $(ACCESS_REPORT)

# Plans, LEF, GDS and the access table; the table is written last.
$(ACCESS_REPORT): $(CELLGEN) tech/em12t.toml $(SCHEMATICS) scripts/stream_gds.py scripts/access.py \
		benches/access.toml
	rm -rf $(BUILD)/cells $(BUILD)/lef $(BUILD)/gds $(BUILD)/doc
	$(CELLGEN) --tech tech/em12t.toml --out $(BUILD) --site --tap $(TAP) $(FILLS:%=--fill %) $(SCHEMATICS)
	$(PYTHON_EXE) scripts/stream_gds.py $(BUILD)/cells/*.json --out $(BUILD)/gds
	$(ACCESS) --report $@ $(BUILD)/lef/em12t_unit.lef $(CELLS:%=$(BUILD)/lef/%.lef) > /dev/null

# Liberty at every corner and Verilog with specify delays, from the netlists signoff extracts of
# the cells that make cells drew.
char: cells
	@$(MAKE) --no-print-directory liberty

.PHONY: liberty
liberty: $(LIBERTY)

$(LIBERTY) &: $(ACCESS_REPORT) $(CHAR) benches/char.toml $(CELLS:%=cells/%.v)
	signoff extract signoff/em12t.toml $(CELLS) --out $(BUILD)/char_extract
	$(CHAR) --lef $(BUILD)/lef --verilog cells --jobs $(JOBS) $(CELLS)

# The multiplier's netlist, which make views copies to block/mult8/
netlist: tools
	$(MULTGEN) --bits 8 --out $(BLOCK)/mult8/mult8.v

# The netlist placed and routed by OpenROAD on the built cells, its GDS with the cells' own layouts and
# its flat extraction, which the study's short run in ctest reads. The flow reads the LEFs and the tt Liberty.
block: cells char netlist
	$(PYTHON_EXE) scripts/tracks.py tech/em12t.toml --out $(BLOCK)/em12t_tracks.tcl
	$(call route,flow/em12t.tcl,$(BLOCK)/mult8/mult8.v,mult8,$(BLOCK))
	$(PYTHON_EXE) scripts/block_gds.py --def $(BLOCK)/mult8.def --lef $(KIT_TECH_LEF) $(BUILD)/lef/*.lef \
		--gds $(BUILD)/gds/*.gds --top mult8 --out $(BLOCK)/mult8.gds
	$(call extract,$(BLOCK)/mult8.gds,mult8,$(BLOCK)/mult8_extracted.spice)

# The same tree in kit cells on the kit's rows, for doc/block.rst and the study; not part of CI.
kit-block: tools
	$(MULTGEN) --bits 8 --kit --out $(KIT_BLOCK)/netlist/mult8_kit.v
	$(call route,flow/kit.tcl,$(KIT_BLOCK)/netlist/mult8_kit.v,mult8_kit,$(KIT_BLOCK))
	$(PYTHON_EXE) scripts/block_gds.py --def $(KIT_BLOCK)/mult8_kit.def --lef $(KIT_TECH_LEF) $(KIT_LEF) \
		--gds $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds --top mult8_kit \
		--out $(KIT_BLOCK)/mult8_kit.gds
	$(PYTHON_EXE) scripts/mult8_check.py --netlist $(KIT_BLOCK)/netlist/mult8_kit.v --routed $(KIT_BLOCK)/mult8_kit.v \
		--kit --work $(KIT_BLOCK)/check
	$(call extract,$(KIT_BLOCK)/mult8_kit.gds,mult8_kit,$(KIT_BLOCK)/mult8_kit_extracted.spice)

# The study's Wallace variant: the same tree with em12t_fa_1 as its tree adders, through the same flow on
# our rows, with its Icarus check on every pair; not part of CI. It takes the track file make block writes.
wallace-block: block
	$(MULTGEN) --bits 8 --tree-adder fa --out $(WALLACE_BLOCK)/netlist/mult8_fa.v
	$(call route,flow/em12t.tcl,$(WALLACE_BLOCK)/netlist/mult8_fa.v,mult8_fa,$(WALLACE_BLOCK))
	$(PYTHON_EXE) scripts/block_gds.py --def $(WALLACE_BLOCK)/mult8_fa.def --lef $(KIT_TECH_LEF) $(BUILD)/lef/*.lef \
		--gds $(BUILD)/gds/*.gds --top mult8_fa --out $(WALLACE_BLOCK)/mult8_fa.gds
	$(PYTHON_EXE) scripts/mult8_check.py --netlist $(WALLACE_BLOCK)/netlist/mult8_fa.v \
		--routed $(WALLACE_BLOCK)/mult8_fa.v --work $(WALLACE_BLOCK)/check
	$(call extract,$(WALLACE_BLOCK)/mult8_fa.gds,mult8_fa,$(WALLACE_BLOCK)/mult8_fa_extracted.spice)

# The study at tt (doc/study.rst): the first short run of every variant sets the period, then the whole
# sequence, the leakage and the hand energy check; not part of CI. JOBS ngspice runs at once.
study: block kit-block wallace-block
	$(PYTHON_EXE) scripts/study.py probe --work $(STUDY) --jobs $(JOBS)
	$(PYTHON_EXE) scripts/study.py run --work $(STUDY) --jobs $(JOBS)

# The sizing bench's tests extract the built inverter; the characterisation tests read build/lib.
test: block
	ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS)

signoff: block
	signoff run signoff/em12t.toml

# Placer benchmark on one core; not part of CI.
SCALING_CIRCUITS := cells/em12t_inv_1.spice cells/em12t_and2_1.spice tests/cases/mirror_carry.spice \
	tests/cases/tg_adder.spice tests/cases/mirror_adder.spice
scaling: tools
	taskset -c 0 $(TOOLS)/em12t-scaling --tech tech/em12t.toml $(SCALING_CIRCUITS)

# Sizing bench: sweep on the schematics, then confirm on the extracted cells.
sizing: cells
	for cell in $(SIZED); do $(PYTHON_EXE) scripts/size_cell.py sweep $$cell --jobs $(JOBS) || exit 1; done

confirm: cells
	signoff extract signoff/em12t.toml $(CELLS) --out $(BUILD)/sizing/extract_log
	for cell in $(CONFIRMED); do $(PYTHON_EXE) scripts/size_cell.py confirm $$cell || exit 1; done

# Run after a change to the generator, a schematic or the characterisation; CI only compares.
views: cells char netlist
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/doc/access.rst doc/access.rst
	mkdir -p lib verilog
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	mkdir -p block/mult8
	cp $(BUILD)/block/mult8/mult8.v block/mult8/

# The nearest kit cells through the same program at tt, for doc/cells.rst; not part of CI.
compare: char
	signoff extract signoff/em12t.toml $(COMPARED) --out $(BUILD)/compare/extract_log
	$(CHAR) --lef $(KIT_LEF) --library kit --corner tt_025C_1v80 --lib-dir $(BUILD)/compare --work $(BUILD)/compare/char \
		--jobs $(JOBS) $(COMPARED)
	$(PYTHON_EXE) scripts/compare_cells.py $(BUILD)/lib/em12t__tt_025C_1v80.lib $(BUILD)/compare/kit__tt_025C_1v80.lib

check:
	@scripts/stage.sh tools $(MAKE) --no-print-directory tools
	@scripts/stage.sh cells $(MAKE) --no-print-directory cells
	@scripts/stage.sh char $(MAKE) --no-print-directory char
	@scripts/stage.sh block $(MAKE) --no-print-directory block
	@scripts/stage.sh test ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS)
	@scripts/stage.sh signoff signoff run signoff/em12t.toml

clean:
	rm -rf $(BUILD)
