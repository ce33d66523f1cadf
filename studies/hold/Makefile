PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/hold
JOBS ?= 2

.PHONY: all clean

# The committed cells with and without the hold of hold.spice, at three corners, three inputs and
# four loads each.
all:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) ./points.sh $(RUNS) without
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) ./points.sh $(RUNS) with

clean:
	rm -rf $(RUNS)
