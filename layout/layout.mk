# Drawn sensing core: Magic writes the GDS, KLayout the picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout

layout: build/layout/ott_core.gds doc/ott_core.png

build/layout/ott_core.gds: layout/ott_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/ott_core.tcl) > magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

doc/ott_core.png: build/layout/ott_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@
