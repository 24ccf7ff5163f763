# davga-sizer build

PYTHON ?= python3
DESIGN ?= designs/vga_pair.toml
CELL ?= vga_pair
BUILD ?= build

NETLIST = $(BUILD)/netlist/$(CELL).spice
GDS = $(BUILD)/gds/$(CELL).gds
RUN = PYTHONPATH=src $(PYTHON) -m davga_sizer.cli
PROBE = vga_pfet_probe
SOURCES = $(wildcard src/davga_sizer/*.py src/davga_sizer/layout/*.py)

.PHONY: all install views test signoff symmetry clean

all: install views

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

views: $(NETLIST) $(GDS) $(BUILD)/gds/$(PROBE).gds

$(BUILD)/gds/$(PROBE).gds: $(SOURCES)
	$(RUN) probe --gds $@ --netlist $(BUILD)/netlist/$(PROBE).spice

$(NETLIST): $(DESIGN) $(SOURCES)
	$(RUN) netlist $(DESIGN) -o $@

$(GDS): $(DESIGN) $(SOURCES)
	$(RUN) layout $(DESIGN) -o $@

test:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

signoff: views
	signoff run signoff/vga.toml

symmetry: views
	signoff extract signoff/vga.toml $(CELL)
	$(RUN) symmetry $(BUILD)/extracted/$(CELL).spice

clean:
	rm -rf $(BUILD)
