BASE_PYTHON ?= python3
VENV := build/venv
# The checkout's own package is never installed into the venv: an install would pin the path of
# this checkout, and signoff's fault copies must import their patched package from their own folder.
PYTHON := $(VENV)/bin/python
PACKAGES := $(VENV)/packages.txt
HUESTEER := $(PYTHON) -m huesteer
BLOCKS ?= $(sort $(basename $(notdir $(wildcard designs/*.toml))))
SIZINGS := $(BLOCKS:%=build/%/sizing.toml)
SIGNED := $(foreach block,$(BLOCKS),$(if $(wildcard signoff/$(block).toml),$(block)))
# The beta-multiplier reference is no DAC block, so it has its own targets; its benches use the dac6_unary build
REFERENCE := beta_reference
REFERENCE_SIZING := build/$(REFERENCE)/sizing.toml
SIGNOFF_RUNS := $(SIGNED) $(if $(wildcard signoff/$(REFERENCE).toml),$(REFERENCE))

.PHONY: all venv size $(SIGNED:%=study/%) schematic layout reference lef datasheet fit test pytest check-sigma signoff-study check-layout check-implants signoff pending clean

all: schematic layout reference lef

# PYTHON ENVIRONMENT
venv: $(PACKAGES)

$(PACKAGES): pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	$(PYTHON) -m pip freeze > $@

# Runs a command and keeps its output in build/NAME/study, for the datasheet's copy of the run
keep = { $(3); echo $$? > build/$(1)/study/$(2).status; } | tee build/$(1)/study/$(2).txt; exit $$(cat build/$(1)/study/$(2).status)

# BUILD
size: $(SIZINGS)

build/%/sizing.toml: designs/%.toml models/g5v0d10v5.toml huesteer/size.py huesteer/tree.py huesteer/fullscale.py \
                     huesteer/design.py huesteer/grouping.py huesteer/mismatch.py huesteer/predict.py huesteer/models.py \
                     | $(PACKAGES)
	$(HUESTEER) size $<

schematic: $(SIZINGS) | $(PACKAGES)
	for block in $(BLOCKS); do $(HUESTEER) schematic --sizing build/$$block/sizing.toml || exit 1; done

layout: $(SIZINGS) | $(PACKAGES)
	for block in $(BLOCKS); do $(HUESTEER) layout --sizing build/$$block/sizing.toml || exit 1; done

# REFERENCE
$(REFERENCE_SIZING): designs/reference/$(REFERENCE).toml models/g5v0d10v5.toml huesteer/reference.py \
                     signoff/$(REFERENCE).limits.toml | $(PACKAGES)
	@mkdir -p build/$(REFERENCE)/study
	$(call keep,$(REFERENCE),size,$(HUESTEER) reference size --design $<)

# The DAC's schematic netlists come first, for its compliance at the reference's smallest and largest IREF
reference: $(REFERENCE_SIZING) schematic | $(PACKAGES)
	@mkdir -p build/$(REFERENCE)/study
	$(call keep,$(REFERENCE),check_dac,$(HUESTEER) reference check-dac --sizing $(REFERENCE_SIZING))
	$(HUESTEER) reference schematic --sizing $(REFERENCE_SIZING)
	$(HUESTEER) reference layout --sizing $(REFERENCE_SIZING)

# LEF abstracts of every cell that a block's sign-off lists, compared by sign-off with the copies in lef/
lef: layout reference | $(PACKAGES)
	for block in $(SIGNOFF_RUNS); do $(HUESTEER) lef signoff/$$block.toml || exit 1; done

# Regenerates the committed datasheets and their plots from the run copies in doc/datasheet/runs; not part of the build
datasheet: | $(PACKAGES)
	$(PYTHON) doc/datasheet/write.py $(SIGNOFF_RUNS)

# Regenerates the committed device tables; not part of the build
fit: | $(PACKAGES)
	$(HUESTEER) fit --dc

test: all pytest check-layout check-implants pending signoff signoff-study

# TESTS
# One worker a core, each test file on one worker so that its module fixtures are built once
pytest: | $(PACKAGES)
	$(PYTHON) -m pytest -q -n auto --dist loadfile --durations=15

check-sigma: $(SIZINGS) | $(PACKAGES)
	for block in $(BLOCKS); do $(HUESTEER) check-sigma --sizing build/$$block/sizing.toml || exit 1; done

# Own study of the sign-off run: its ngspice runs and the Newton iterations of every linearity code,
# the predicted unit sigma against its unit_mismatch figure, the extraction's coupling from the switching
# nets to IBN and IBC, and the predicted full-scale sigma against code 63 of its linearity samples
# The blocks' studies run side by side, each in its own work folders, and their output is kept together by block.
signoff-study: $(SIZINGS) | $(PACKAGES)
	$(MAKE) -j$(words $(SIGNED)) --output-sync=target $(SIGNED:%=study/%)

$(SIGNED:%=study/%): study/%: $(SIZINGS) | $(PACKAGES)
	$(call study,$*)

# Settling figures held at half the time step, and the carry glitch of a grouped block
STEP_FIGURES := rise_ns,fall_ns,settle_ns,kick_vbn_mv,kick_vbc_mv
STEP_FIGURES_dac6_binary := $(STEP_FIGURES),glitch_up_lsb,glitch_down_lsb,glitch_up_lsb_ns,glitch_down_lsb_ns
STEP_FIGURES_dac6_segmented := $(STEP_FIGURES),glitch_up_lsb,glitch_down_lsb,glitch_up_lsb_ns,glitch_down_lsb_ns

define study
	@echo "SIGN-OFF STUDY OF $(1)"
	@mkdir -p build/$(1)/study
	$(call keep,$(1),budget,$(HUESTEER) budget build/signoff/$(1))
	$(call keep,$(1),check_sigma,$(HUESTEER) check-sigma --sizing build/$(1)/sizing.toml --report build/signoff/$(1)/report.json \
	  --folder build/signoff/$(1)/spec/linearity --workdir build/$(1)/check_sigma)
	$(call keep,$(1),coupling,$(HUESTEER) coupling build/signoff/$(1)/netlists/$(1).spice)
	$(call keep,$(1),check_spread,$(HUESTEER) check-spread --sizing build/$(1)/sizing.toml --folder build/signoff/$(1)/spec/linearity \
	  --workdir build/$(1)/check_spread)
	$(call keep,$(1),step_check,$(HUESTEER) step-check build/signoff/$(1)/spec/settling/tt \
	  --figures $(or $(STEP_FIGURES_$(1)),$(STEP_FIGURES)) --work build/$(1)/step_check)

endef


check-layout: $(SIZINGS) | $(PACKAGES)
	for block in $(BLOCKS); do $(HUESTEER) check-layout build/gds/$$block.gds --sizing build/$$block/sizing.toml || exit 1; done

# The nsdm and psdm rules that the sign-off's KLayout deck leaves out, on every cell drawn
check-implants: | $(PACKAGES)
	$(HUESTEER) check-implants build/gds/*.gds

# The blocks' runs start together, so that one block's single-threaded fault runs overlap another's benches.
# Each run's output goes to its own log, printed when all have ended, with the CPU and wall seconds of the
# run and its children for .ci/run to print.
signoff:
	@for block in $(SIGNOFF_RUNS); do \
	  mkdir -p build/$$block; \
	  echo "signoff run signoff/$$block.toml started, log build/$$block/signoff.txt"; \
	  ( /usr/bin/time -f '%e %U %S' -o build/$$block/signoff_time.txt signoff run signoff/$$block.toml -v \
	      > build/$$block/signoff.txt 2>&1; echo $$? > build/$$block/signoff_status ) & \
	done; wait
	@status=0; for block in $(SIGNOFF_RUNS); do \
	  echo "SIGN-OFF OF $$block"; cat build/$$block/signoff.txt; \
	  [ "$$(cat build/$$block/signoff_status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
