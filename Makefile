PYTHON ?= python3
DESIGN ?= designs/dac6_unary.toml
NAME := $(basename $(notdir $(DESIGN)))
HUESTEER := $(PYTHON) -m huesteer
SIZING := build/$(NAME)/sizing.toml
CELLS := unit_cell remote_bias bias_tree dac6_unary

.PHONY: all size schematic layout fit test pytest check-sigma signoff-study check-layout signoff pending clean

all: schematic layout

size: $(SIZING)

$(SIZING): $(DESIGN) models/g5v0d10v5.toml huesteer/size.py huesteer/tree.py huesteer/fullscale.py huesteer/design.py
	$(HUESTEER) size $(DESIGN)

schematic: $(SIZING)
	$(HUESTEER) schematic --sizing $(SIZING)

layout: $(SIZING)
	$(HUESTEER) layout --sizing $(SIZING)

# Regenerates the committed device tables; not part of the build
fit:
	$(HUESTEER) fit --dc

test: all pytest check-layout pending signoff signoff-study

pytest:
	$(PYTHON) -m pytest -q

check-sigma: $(SIZING)
	$(HUESTEER) check-sigma --sizing $(SIZING)

# Own study of the sign-off run: sample times, the predicted unit sigma against its unit_mismatch figure,
# and the extraction's coupling from the switching nets to IBN and IBC, and the predicted full-scale
# sigma against code 63 of its linearity samples
signoff-study: $(SIZING)
	$(HUESTEER) sample-times build/signoff/$(NAME)/spec/linearity --alone build/sample_times
	$(HUESTEER) check-sigma --sizing $(SIZING) --report build/signoff/$(NAME)/report.json --folder build/signoff/$(NAME)/spec/linearity
	$(HUESTEER) coupling build/signoff/$(NAME)/netlists/$(NAME).spice
	$(HUESTEER) check-spread --sizing $(SIZING) --folder build/signoff/$(NAME)/spec/linearity
	$(HUESTEER) step-check build/signoff/$(NAME)/spec/settling/tt

check-layout: $(SIZING)
	$(HUESTEER) check-layout build/gds/$(NAME).gds --sizing $(SIZING)

signoff:
	signoff run signoff/$(NAME).toml -v

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
