# davga-sizer build

PYTHON ?= python3
DESIGN ?= designs/vga_pair.toml
CELL ?= vga_pair
BUILD ?= build

NETLIST = $(BUILD)/netlist/$(CELL).spice
GDS = $(BUILD)/gds/$(CELL).gds
SOURCES = $(wildcard src/davga_sizer/*.py src/davga_sizer/layout/*.py)

.PHONY: all install views test signoff clean

all: install views

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

views: $(NETLIST) $(GDS)

$(NETLIST): $(DESIGN) $(SOURCES)
	$(PYTHON) -m davga_sizer.cli netlist $(DESIGN) -o $@

$(GDS): $(DESIGN) $(SOURCES)
	$(PYTHON) -m davga_sizer.cli layout $(DESIGN) -o $@

test:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

signoff: views
	signoff run signoff/vga.toml

clean:
	rm -rf $(BUILD)
