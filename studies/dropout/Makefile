PDK_ROOT ?= /opt/pdk
RUNS := ../../build/studies/dropout

.PHONY: all clean

# The dropout bench on the committed cells at ss with wcs resistors and capacitors and 85 C,
# the tightest corner of the tables, which the specification's corners do not hold.
all:
	PDK_ROOT=$(PDK_ROOT) ./run.sh $(RUNS)

clean:
	rm -rf $(RUNS)
