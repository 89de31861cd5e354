PYTHON_EXE ?= python3
BUILD := build
TOOLS := $(BUILD)/tools
JOBS ?= $(shell nproc)

CELLS := em12t_inv_1 em12t_and2_1 em12t_fatg_1 em12t_fa_1
SIZED := em12t_inv_1 em12t_and2_1 em12t_fa_1        # the TG adder keeps every device at 0.42/0.15 um
TAP := em12t_tap_1
SCHEMATICS := $(CELLS:%=cells/%.spice)
CELLGEN := $(TOOLS)/em12t-cellgen
ACCESS := openroad -no_init -no_splash -python scripts/access.py

export PYTHON_EXE

.PHONY: all tools cells test signoff views check scaling sizing confirm clean

all: cells

tools:
	cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release -DPYTHON_EXE=$(PYTHON_EXE) > /dev/null
	cmake --build $(TOOLS) -j $(JOBS)

cells: tools
	rm -rf $(BUILD)/cells $(BUILD)/lef $(BUILD)/gds $(BUILD)/doc
	$(CELLGEN) --tech tech/em12t.toml --out $(BUILD) --site --tap $(TAP) $(SCHEMATICS)
	$(PYTHON_EXE) scripts/stream_gds.py $(BUILD)/cells/*.json --out $(BUILD)/gds
	$(ACCESS) --report $(BUILD)/doc/access.rst $(BUILD)/lef/em12t_unit.lef $(CELLS:%=$(BUILD)/lef/%.lef) > /dev/null

# The sizing bench's tests extract the built inverter.
test: cells
	ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS)

signoff: cells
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
	for cell in $(CELLS); do $(PYTHON_EXE) scripts/size_cell.py confirm $$cell || exit 1; done

# Run after a change to the generator or a schematic; CI only compares.
views: cells
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/doc/access.rst doc/access.rst

check:
	@scripts/stage.sh tools $(MAKE) --no-print-directory tools
	@scripts/stage.sh cells $(MAKE) --no-print-directory cells
	@scripts/stage.sh test ctest --test-dir $(TOOLS) --output-on-failure -j $(JOBS)
	@scripts/stage.sh signoff signoff run signoff/em12t.toml

clean:
	rm -rf $(BUILD)
