# MSB core layout and extraction, run from the project root

ROOT := ..
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
GDS := build/gds/msb_core.gds
EXTRACTED := build/layout/msb_core.spice

.PHONY: all plot clean

all: $(ROOT)/$(GDS) $(ROOT)/$(EXTRACTED)

# Magic waits at its prompt after a Tcl error, so stdin is closed and the log is checked.
$(ROOT)/$(GDS): msb_core.tcl
	@mkdir -p $(ROOT)/build/gds
	@echo "magic: layout/msb_core.tcl"
	cd $(ROOT) && $(MAGIC) layout/msb_core.tcl < /dev/null > build/gds/msb_core.log 2>&1
	@grep -q "^msb_core: wrote" $(ROOT)/build/gds/msb_core.log || { tail -20 $(ROOT)/build/gds/msb_core.log; rm -f $@; exit 1; }
	@echo "msb_core: wrote $(GDS)"

# Magic writes every finger as a device; merge them so the whole-circuit benches stay fast.
$(ROOT)/$(EXTRACTED): $(ROOT)/$(GDS) extract.tcl merge_fingers.py
	@mkdir -p $(ROOT)/build/layout
	@echo "magic: layout/extract.tcl"
	cd $(ROOT) && $(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@grep -q "^msb_core: extracted" $(ROOT)/build/layout/extract.log || { tail -20 $(ROOT)/build/layout/extract.log; exit 1; }
	cd $(ROOT) && $(PYTHON) layout/merge_fingers.py build/layout/msb_core.magic.spice $(EXTRACTED)

# Picture for the documents, drawn with KLayout's Python module
plot: $(ROOT)/$(GDS)
	cd $(ROOT) && $(PYTHON_EXE) layout/plot.py $(GDS) doc/msb_core_layout.png

clean:
	rm -rf $(ROOT)/$(GDS) $(ROOT)/build/gds/msb_core.log $(ROOT)/build/layout
