CARGO ?= cargo
PYTHON_EXE ?= python3
MESQUITE := target/release/mesquite
SPEC := spec/ldo.toml
SIZING := build/ldo/sizing.toml
SAMPLES := sample_hv_nmos
TABLES := tests/cases/tables
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

.PHONY: all tables size views netlists samples guard-ring signoff compare unchanged test clean

all: signoff

$(MESQUITE): $(SOURCES)
	$(CARGO) build --release --locked

# TABLES
# Built from nothing each time, one ngspice run per table, on every core.
tables: $(MESQUITE)
	rm -rf $(TABLES) build/tables
	$(MESQUITE) tables --out $(TABLES) --runs build/tables

# The tables are built once when missing; `make tables` builds them again from nothing.
$(TABLES):
	$(MAKE) tables

# SIZING
size: $(MESQUITE) | $(TABLES)
	$(MESQUITE) size $(SPEC) --tables $(TABLES) --out build/ldo

# VIEWS
views: size
	$(MESQUITE) layout --sizing $(SIZING) --out build/gds
	$(MESQUITE) netlist --sizing $(SIZING) --out build/cells

# Rewrites the committed subcircuits after a change of sizes or generators.
netlists: size
	$(MESQUITE) netlist --sizing $(SIZING) --out cells

# Generator samples that no cell of the regulator uses yet, judged for layout alone.
samples: size
	$(MESQUITE) layout --sizing $(SIZING) $(addprefix --cell ,$(SAMPLES)) --out build/samples
	$(MESQUITE) netlist --sizing $(SIZING) $(addprefix --cell ,$(SAMPLES)) --out build/samples
	signoff run signoff/samples.toml --only drc,lvs,pex

# UNCHANGED VIEWS
# Builds the tool at BASE in build/base and writes its views from the same specification and
# tables. Every GDS file carries fixed dates, so equal layouts compare equal byte for byte.
BASE ?=
BASE_TOOL := build/base/target/release/mesquite

unchanged: views
	@test -n "$(BASE)" || { echo "name the commit to compare with: make unchanged BASE=<commit>"; exit 1; }
	rm -rf build/base build/unchanged
	mkdir -p build/base/source
	git archive $(BASE) | tar -x -C build/base/source
	$(CARGO) build --release --locked --manifest-path build/base/source/Cargo.toml --target-dir build/base/target
	$(BASE_TOOL) size $(SPEC) --tables $(TABLES) --out build/base/ldo
	$(BASE_TOOL) netlist --sizing build/base/ldo/sizing.toml --out build/base/cells
	$(BASE_TOOL) layout --sizing build/base/ldo/sizing.toml --out build/base/gds
	$(BASE_TOOL) layout --sizing build/base/ldo/sizing.toml $(addprefix --cell ,$(SAMPLES)) --out build/base/samples
	$(MESQUITE) layout --sizing $(SIZING) $(addprefix --cell ,$(SAMPLES)) --out build/unchanged/samples
	diff build/base/ldo/sizing.toml $(SIZING)
	diff build/base/ldo/prediction.toml build/ldo/prediction.toml
	diff -r build/base/cells build/cells
	diff -r build/base/gds build/gds
	diff -r build/base/samples build/unchanged/samples
	@echo "unchanged: the sizing, the predictions, every subcircuit and every GDS file equal those of $(BASE)"

# OWN CHECKS
guard-ring: views
	$(PYTHON_EXE) checks/guard_ring.py build/gds/ldo_pair.gds --cell ldo_pair

# SIGN-OFF
signoff: views guard-ring
	signoff run signoff/ldo.toml

# Reads the last sign-off run, so it comes after signoff and never starts one itself.
compare: $(MESQUITE)
	$(MESQUITE) compare

test: $(MESQUITE)
	$(MAKE) tables
	$(CARGO) test --release --locked
	$(MAKE) samples
	$(MAKE) signoff
	$(MAKE) compare

clean:
	rm -rf build $(TABLES)
