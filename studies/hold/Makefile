PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/hold
JOBS ?= 2

.PHONY: all clean

# The committed cells as they are, and with the level-only hold of hold.spice added, at three
# corners, three inputs and four loads each.
all:
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) ./points.sh $(RUNS) armed
	PDK_ROOT=$(PDK_ROOT) JOBS=$(JOBS) ./points.sh $(RUNS) level

clean:
	rm -rf $(RUNS)
