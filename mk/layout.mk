# drawn blocks: one KLayout script each, GDS into build/layout
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_OUT := build/layout
layout_cells := $(filter-out kit rows png,$(basename $(notdir $(wildcard layout/*.py))))

.PHONY: layout
all: layout
layout: $(layout_cells:%=$(LAYOUT_OUT)/%.gds)

$(LAYOUT_OUT)/%.gds: layout/%.py layout/kit.py layout/rows.py
	@mkdir -p $(LAYOUT_OUT)
	PDK_ROOT=$${PDK_ROOT:-/opt/pdk} $(PYTHON_EXE) layout/$*.py $@
