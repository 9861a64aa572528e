# Layout of driver_slice: Magic draws it from layout/*.tcl and cells/sizes.tcl, then a KLayout
# step adds the EXTBlock that Magic leaves out of rppd. Included by the Makefile; also runs alone:
#   make -f layout/layout.mk layout
# Magic runs in build/magic, so that its own files stay under build/.

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_GDS := build/gds/driver_slice.gds
LAYOUT_SRC := $(wildcard layout/*.tcl) cells/sizes.tcl cells/bias_sizes.tcl layout/fix_gds.py

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_SRC)
	mkdir -p build/gds build/magic
	rm -f $@
	cd build/magic && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/driver_slice.tcl \
		< /dev/null > layout.log 2>&1
	@if grep -q "^Error" build/magic/layout.log; then grep -A2 "^Error" build/magic/layout.log; exit 1; fi
	@grep "bounding box" build/magic/layout.log
	test -s $@
	$(PYTHON_EXE) layout/fix_gds.py $@
