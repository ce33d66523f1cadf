PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/load_ramp

.PHONY: all clean

# Node currents through the slow load ramp at typical: the nominal cells at 3.3 V, sample 18
# of the locked draw at 3.3 V (the highest VOUT) and sample 13 at 1.5 V (the least).
all:
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) nominal 3.3
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) 18 3.3
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS) 13 1.5

clean:
	rm -rf $(RUNS)
