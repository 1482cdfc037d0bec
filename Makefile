PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER := tt
JOBS ?= $(shell nproc)
CONFIG := config/sky130hd.toml
toml_cells = $(shell python3 -c "import tomllib; print(' '.join(tomllib.load(open('$(1)', 'rb'))['library']['cells']))")

# SET names the cells that are built and judged: the whole library (make, make check-library) or
# the CI sample of the locked limits (make check)
SET := library
ifeq ($(SET),library)
CELLS := $(call toml_cells,$(CONFIG))
LIB_NAME := stackarc
LIB := build/lib/$(CORNER)/stackarc_$(CORNER).lib
LIB_FLAGS := --inputs-root .
else ifeq ($(SET),ci)
CELLS := $(call toml_cells,signoff/stackarc_ci.limits.toml)
LIB_NAME := stackarc_ci
LIB := build/lib/ci/stackarc_ci_$(CORNER).lib
LIB_FLAGS := --name stackarc_ci
else
$(error SET is library or ci, not '$(SET)')
endif
SIGNOFF_OUT := build/signoff/$(LIB_NAME)
COMMITTED_LIB := liberty/$(CORNER)/stackarc_$(CORNER).lib
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

TOOL := build/cmake/stackarc
TOOL_STAMP := build/stackarc.sha256
NLDM := $(foreach cell,$(CELLS),build/cells/$(CORNER)/$(cell)/nldm.json)
ARCS := $(foreach cell,$(CELLS),build/cells/$(cell)/arcs.json)
CSM := $(foreach cell,$(CELLS),build/cells/$(CORNER)/$(cell)/csm.json)
PLAYBACK := $(foreach cell,$(CELLS),build/cells/$(CORNER)/$(cell)/playback.csv)
TEMPLATES := $(wildcard templates/*.sp)

.PHONY: all deps tool inputs library playback test check check-library check-inputs judge check-arcs check-csm check-map \
  check-three-state signoff report bench clean
.DELETE_ON_ERROR:
.SECONDARY:

all: deps library playback

# SET-UP
deps:
	@bash tools/install_deps.sh

# A build folder copied with the project (as signoff does for a fault) names another source
# folder in its CMake cache, so it is configured afresh. ccache with the project as its base
# folder lets such copies share the objects of sources that they did not change.
CCACHE := $(shell command -v ccache 2> /dev/null)
export CCACHE_BASEDIR := $(CURDIR)
tool:
	@mkdir -p build
	@if [ -f build/cmake/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/cmake/CMakeCache.txt; then \
	  rm -rf build/cmake; fi
	@cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release $(if $(CCACHE),-DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE)) \
	  > build/cmake.configure.log || (cat build/cmake.configure.log; false)
	@cmake --build build/cmake -j $(JOBS) --target stackarc > build/cmake.build.log 2>&1 || (grep -E 'error|Error' build/cmake.build.log | head -20; false)
	@sha256sum $(TOOL) > $(TOOL_STAMP).new
	@if cmp -s $(TOOL_STAMP).new $(TOOL_STAMP); then rm $(TOOL_STAMP).new; else mv $(TOOL_STAMP).new $(TOOL_STAMP); fi

# The flow's results follow the tool's content and not its link time, so a copy that links the
# same objects again keeps them.
$(TOOL) $(TOOL_STAMP): tool

# The whole library's header names the hash of the flow inputs, so it is written again whenever
# one of them changes, even where the tool and every table stay the same.
INPUTS_STAMP := build/inputs.sha256
inputs: tool
	@$(TOOL) inputs-hash --root . > $(INPUTS_STAMP).new
	@if cmp -s $(INPUTS_STAMP).new $(INPUTS_STAMP); then rm $(INPUTS_STAMP).new; else mv $(INPUTS_STAMP).new $(INPUTS_STAMP); fi
$(INPUTS_STAMP): inputs

# FLOW
build/extracted/%.spice: extract/extract_cell.tcl
	@mkdir -p build/extracted
	magic -dnull -noconsole -rcfile $(MAGIC_RC) extract/extract_cell.tcl $* build/extracted > build/extracted/$*.magic.log 2>&1 \
	  || (tail -5 build/extracted/$*.magic.log; false)

build/cells/%/arcs.json: build/extracted/%.spice $(TOOL_STAMP)
	$(TOOL) recognise --netlist $< --cell $* --out $@

build/cells/$(CORNER)/%/nldm.json: build/cells/%/arcs.json $(TOOL_STAMP) $(CONFIG) $(TEMPLATES)
	$(TOOL) characterise --arcs $< --config $(CONFIG) --corner $(CORNER) --out $@ --work build -j $(JOBS)

build/cells/$(CORNER)/%/csm.json: build/cells/%/arcs.json $(TOOL_STAMP) $(CONFIG) $(TEMPLATES)
	$(TOOL) fit --arcs build/cells/$*/arcs.json --config $(CONFIG) --corner $(CORNER) --out $@ --work build -j $(JOBS)

# playback writes csm.sp beside csm.json as well
build/cells/$(CORNER)/%/playback.csv: build/cells/$(CORNER)/%/csm.json build/cells/$(CORNER)/%/nldm.json $(TOOL_STAMP) $(CONFIG) $(TEMPLATES)
	$(TOOL) playback --csm $< --nldm build/cells/$(CORNER)/$*/nldm.json --config $(CONFIG) --corner $(CORNER) --work build -j $(JOBS)

playback: tool $(PLAYBACK)

$(LIB): $(NLDM) $(TOOL_STAMP) $(if $(filter library,$(SET)),$(INPUTS_STAMP))
	$(TOOL) liberty --config $(CONFIG) --corner $(CORNER) $(LIB_FLAGS) --out $@ $(NLDM)

library: tool $(LIB)

# CHECKS
test: tool
	@cmake --build build/cmake -j $(JOBS) --target unit_tests > build/cmake.tests.log 2>&1 || (grep -E 'error|Error' build/cmake.tests.log | head -20; false)
	cd build/cmake && ctest --output-on-failure -j $(JOBS)

check-arcs: library
	$(TOOL) check-arcs --lib $(LIB) --kit-lib $(KIT_LIB) --pending signoff/pending $(ARCS)

check-csm: playback
	$(TOOL) check-csm --config $(CONFIG) --pending signoff/pending $(CSM)

# Points of every three-state table run apart from the characterisation decks, with the output's
# own capacitance taken off the load index (signoff's arcs check places the whole index)
check-three-state: library
	$(TOOL) check-three-state --config $(CONFIG) --corner $(CORNER) --work build -j $(JOBS) \
	  $(foreach cell,$(CELLS),--arcs build/cells/$(cell)/arcs.json --nldm build/cells/$(CORNER)/$(cell)/nldm.json)

check-map: tool library
	bash synth/check_map.sh $(TOOL) $(LIB) $(KIT_LIB) build/synth/$(SET)/$(CORNER)

signoff: library
	signoff run signoff/$(LIB_NAME).toml

# Histograms from the last signoff run and playback, and the three-state cells against the kit
report:
	python3 tools/nldm_report.py --reference $(SIGNOFF_OUT)/models/reference.$(CORNER).csv --report $(SIGNOFF_OUT)/report.json
	python3 tools/csm_report.py --playback $(PLAYBACK) --csm $(CSM)
	python3 tools/three_state_report.py --kit-lib $(KIT_LIB) --reference $(SIGNOFF_OUT)/models/reference.$(CORNER).csv \
	  $(foreach cell,$(CELLS),--arcs build/cells/$(cell)/arcs.json --nldm build/cells/$(CORNER)/$(cell)/nldm.json)

# The committed whole library must come from the flow inputs of this checkout
check-inputs: tool
	$(TOOL) check-inputs --lib $(COMMITTED_LIB) --root .

judge: check-arcs check-three-state check-csm check-map signoff
	$(MAKE) --no-print-directory report

check: check-inputs test
	$(MAKE) --no-print-directory SET=ci judge

check-library: test
	$(MAKE) --no-print-directory SET=library all judge

bench: tool
	bash tools/bench.sh

clean:
	rm -rf build
