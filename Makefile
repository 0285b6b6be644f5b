BASE_PYTHON ?= python3
VENV := build/venv
# The checkout's own package is never installed into the venv: an install would pin the path of
# this checkout, and signoff's fault copies must import their patched package from their own folder.
PYTHON := $(VENV)/bin/python
PACKAGES := $(VENV)/packages.txt
DESIGN ?= designs/dac6_unary.toml
NAME := $(basename $(notdir $(DESIGN)))
HUESTEER := $(PYTHON) -m huesteer
SIZING := build/$(NAME)/sizing.toml
CELLS := unit_cell remote_bias bias_tree dac6_unary

.PHONY: all venv size schematic layout fit test pytest check-sigma signoff-study check-layout signoff pending clean

all: schematic layout

# PYTHON ENVIRONMENT
venv: $(PACKAGES)

$(PACKAGES): pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	$(PYTHON) -m pip freeze > $@

# BUILD
size: $(SIZING)

$(SIZING): $(DESIGN) models/g5v0d10v5.toml huesteer/size.py huesteer/tree.py huesteer/fullscale.py huesteer/design.py \
           huesteer/mismatch.py huesteer/predict.py huesteer/models.py | $(PACKAGES)
	$(HUESTEER) size $(DESIGN)

schematic: $(SIZING) | $(PACKAGES)
	$(HUESTEER) schematic --sizing $(SIZING)

layout: $(SIZING) | $(PACKAGES)
	$(HUESTEER) layout --sizing $(SIZING)

# Regenerates the committed device tables; not part of the build
fit: | $(PACKAGES)
	$(HUESTEER) fit --dc

test: all pytest check-layout pending signoff signoff-study

# TESTS
pytest: | $(PACKAGES)
	$(PYTHON) -m pytest -q

check-sigma: $(SIZING) | $(PACKAGES)
	$(HUESTEER) check-sigma --sizing $(SIZING)

# Own study of the sign-off run: its ngspice runs and the Newton iterations of every linearity code,
# the predicted unit sigma against its unit_mismatch figure, the extraction's coupling from the switching
# nets to IBN and IBC, and the predicted full-scale sigma against code 63 of its linearity samples
signoff-study: $(SIZING) | $(PACKAGES)
	$(HUESTEER) budget build/signoff/$(NAME)
	$(HUESTEER) check-sigma --sizing $(SIZING) --report build/signoff/$(NAME)/report.json --folder build/signoff/$(NAME)/spec/linearity
	$(HUESTEER) coupling build/signoff/$(NAME)/netlists/$(NAME).spice
	$(HUESTEER) check-spread --sizing $(SIZING) --folder build/signoff/$(NAME)/spec/linearity
	$(HUESTEER) step-check build/signoff/$(NAME)/spec/settling/tt

check-layout: $(SIZING) | $(PACKAGES)
	$(HUESTEER) check-layout build/gds/$(NAME).gds --sizing $(SIZING)

# CPU and wall seconds of the whole run, with its children, for .ci/run to print
signoff:
	mkdir -p build/$(NAME)
	/usr/bin/time -f '%e %U %S' -o build/$(NAME)/signoff_time.txt signoff run signoff/$(NAME).toml -v

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
