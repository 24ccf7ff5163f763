# davga-sizer build

PYTHON ?= python3
BUILD ?= build

DESIGNS = $(wildcard designs/*.toml)
PAIRS = $(basename $(notdir $(DESIGNS)))
RUN = PYTHONPATH=src $(PYTHON) -m davga_sizer.cli
PROBE = vga_pfet_probe
SOURCES = $(wildcard src/davga_sizer/*.py src/davga_sizer/layout/*.py)

.PHONY: all install views test signoff symmetry tables mismatch figures clean

all: install views

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

views: $(PAIRS:%=$(BUILD)/netlist/%.spice) $(PAIRS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/$(PROBE).gds

$(BUILD)/gds/$(PROBE).gds: $(SOURCES)
	$(RUN) probe --gds $@ --netlist $(BUILD)/netlist/$(PROBE).spice

$(BUILD)/netlist/%.spice: designs/%.toml $(SOURCES)
	$(RUN) netlist $< -o $@

$(BUILD)/gds/%.gds: designs/%.toml $(SOURCES)
	$(RUN) layout $< -o $@

test:
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests

# Characterisation data under data/, regenerated on request only, because the full sweep takes minutes
tables:
	$(RUN) tables

mismatch:
	$(RUN) mismatch --plot doc/figures/pelgrom.png

figures:
	$(RUN) figures

signoff: views
	signoff run signoff/vga.toml

symmetry: views
	signoff extract signoff/vga.toml $(PAIRS)
	for cell in $(PAIRS); do $(RUN) symmetry $(BUILD)/extracted/$$cell.spice || exit 1; done

clean:
	rm -rf $(BUILD)
