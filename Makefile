# davga-sizer build

PYTHON ?= python3
BUILD ?= build

# One BLAS thread, since the model solves small matrices and the benches share the cores
RUN = OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 PYTHONPATH=src $(PYTHON) -m davga_sizer.cli
SOURCES = $(wildcard src/davga_sizer/*.py src/davga_sizer/layout/*.py)

# Pair cells, each written to designs/ by davga-sizer record with these sizes
PAIRS = vga_pair vga_pair_4row vga_pair_wide
SIZES_vga_pair = --w-um 200 --l-um 2 --fingers 40 --rows 2
SIZES_vga_pair_4row = --w-um 96 --l-um 1 --fingers 48 --rows 4
SIZES_vga_pair_wide = --w-um 979.6 --l-um 0.15 --fingers 80 --rows 2

# The VGA, sized from its specification by davga-sizer size
BLOCKS = vga
LIMITS = signoff/vga.limits.toml
DATA = $(wildcard data/*.csv data/gmid/*.csv)

# Device probe cells of fixed sizes
PROBES = vga_pfet_probe vga_nfet_lmin vga_pfet_lmin vga_pfet_lvt_lmin

.PHONY: all install views records check-records predict schematic-figures gainstep benchmark test signoff symmetry tables passives mismatch figures clean

all: install views

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

views: check-records $(PAIRS:%=$(BUILD)/netlist/%.spice) $(BLOCKS:%=$(BUILD)/netlist/%.spice) \
	$(PAIRS:%=$(BUILD)/gds/%.gds) $(PROBES:%=$(BUILD)/gds/%.gds)

# Records
$(BUILD)/records/%.toml: $(SOURCES) Makefile
	$(RUN) record $* $(SIZES_$*) -o $@

$(BUILD)/records/vga.toml: $(LIMITS) $(DATA) $(SOURCES) Makefile
	$(RUN) size $(LIMITS) -o $@

$(BUILD)/doc/sizing.rst: $(BUILD)/records/vga.toml $(LIMITS) $(DATA) data/schematic_vga.csv benches/op.sp benches/ac.sp benches/noise.sp \
		benches/cmstep.sp benches/cmstep_settle.py benches/gainstep.sp benches/gainstep_settle.py $(SOURCES)
	@mkdir -p $(dir $@)
	$(RUN) predict $< --limits $(LIMITS) --doc $@

records: $(PAIRS:%=$(BUILD)/records/%.toml) $(BLOCKS:%=$(BUILD)/records/%.toml)
	for cell in $(PAIRS) $(BLOCKS); do cp $(BUILD)/records/$$cell.toml designs/$$cell.toml; done

predict: $(BUILD)/doc/sizing.rst
	cp $< doc/sizing.rst

check-records: $(PAIRS:%=$(BUILD)/records/%.toml) $(BLOCKS:%=$(BUILD)/records/%.toml) $(BUILD)/doc/sizing.rst
	@test "$(sort $(notdir $(wildcard designs/*.toml)))" = "$(sort $(PAIRS:%=%.toml) $(BLOCKS:%=%.toml))" || \
		{ echo "designs/ holds other records than $(PAIRS) $(BLOCKS)"; exit 1; }
	@for cell in $(PAIRS) $(BLOCKS); do \
		cmp -s designs/$$cell.toml $(BUILD)/records/$$cell.toml || \
		{ echo "designs/$$cell.toml differs from what davga-sizer writes; run make records"; exit 1; }; \
	done
	@cmp -s doc/sizing.rst $(BUILD)/doc/sizing.rst || \
		{ echo "doc/sizing.rst differs from what davga-sizer predict writes; run make predict"; exit 1; }
	@echo "records: designs/ and doc/sizing.rst equal what davga-sizer writes"

# Schematic figures of the last sign-off run, which the prediction page compares; copied on request only
schematic-figures:
	$(RUN) schematic-figures designs/vga.toml --from $(BUILD)/signoff/vga -o data/schematic_vga.csv

# Gain-change transient at four corners, regenerated on request only, because each run takes about 8 minutes
GAINSTEP_SIM = signoff sim signoff/vga_gainstep.toml gainstep --schematic -j 1
GAINSTEP_tt = --corner tt
GAINSTEP_ss_hot = --corner ss_hot
GAINSTEP_ff_cold = --corner ff_cold
GAINSTEP_ss_cold = --corner ss_hot --at temp=-40

# Built from the cells alone, because check-records refuses the prediction page while the gain-change figures are
# those of an older netlist
gainstep: $(PAIRS:%=$(BUILD)/netlist/%.spice) $(BLOCKS:%=$(BUILD)/netlist/%.spice) $(PAIRS:%=$(BUILD)/gds/%.gds) \
		$(PROBES:%=$(BUILD)/gds/%.gds)
	rm -rf $(BUILD)/gainstep
	mkdir -p $(BUILD)/gainstep
	signoff --version > $(BUILD)/gainstep/signoff_version.txt
	$(GAINSTEP_SIM) $(GAINSTEP_tt) --out $(BUILD)/gainstep/tt > $(BUILD)/gainstep/tt.log 2>&1 & first=$$!; \
	$(GAINSTEP_SIM) $(GAINSTEP_ss_hot) --out $(BUILD)/gainstep/ss_hot > $(BUILD)/gainstep/ss_hot.log 2>&1 & second=$$!; \
	wait $$first; one=$$?; wait $$second; two=$$?; \
	cat $(BUILD)/gainstep/tt.log $(BUILD)/gainstep/ss_hot.log; test $$one = 0 && test $$two = 0
	$(GAINSTEP_SIM) $(GAINSTEP_ff_cold) --out $(BUILD)/gainstep/ff_cold > $(BUILD)/gainstep/ff_cold.log 2>&1 & first=$$!; \
	$(GAINSTEP_SIM) $(GAINSTEP_ss_cold) --out $(BUILD)/gainstep/ss_cold > $(BUILD)/gainstep/ss_cold.log 2>&1 & second=$$!; \
	wait $$first; one=$$?; wait $$second; two=$$?; \
	cat $(BUILD)/gainstep/ff_cold.log $(BUILD)/gainstep/ss_cold.log; test $$one = 0 && test $$two = 0
	$(RUN) gainstep-figures designs/vga.toml --from $(BUILD)/gainstep -o data/gainstep_vga.csv

# Wall time of size and predict, regenerated on request only
benchmark:
	$(RUN) benchmark --limits $(LIMITS)

# Views
$(PROBES:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: $(SOURCES)
	$(RUN) probe $* --gds $@ --netlist $(BUILD)/netlist/$*.spice

$(BUILD)/netlist/%.spice: designs/%.toml $(SOURCES)
	$(RUN) netlist $< -o $@

# The block's netlist, with the parameters that the benches take from its record and its predicted step
$(BLOCKS:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: designs/%.toml $(LIMITS) $(DATA) $(SOURCES)
	$(RUN) netlist $< -o $@ --params $(BUILD)/netlist/$*_params.spice --limits $(LIMITS)

$(BUILD)/gds/%.gds: designs/%.toml $(SOURCES)
	$(RUN) layout $< -o $@

test:
	$(PYTHON) -m pytest -v -s -p no:cacheprovider tests

# Characterisation data under data/, regenerated on request only, because the full sweep takes minutes
tables:
	$(RUN) tables

passives:
	$(RUN) passives

mismatch:
	$(RUN) mismatch --plot doc/figures/pelgrom.png

figures:
	$(RUN) figures

signoff: views
	signoff run signoff/vga.toml

symmetry: views
	signoff extract signoff/vga.toml $(PAIRS)
	for cell in $(PAIRS); do $(RUN) symmetry $(BUILD)/extracted/$$cell.spice --cell $$cell || exit 1; done

clean:
	rm -rf $(BUILD)
