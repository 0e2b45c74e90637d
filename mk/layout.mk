# GDS of the drawn blocks, one klayout.db script each in layout/

LAYOUT_BLOCKS := posvid_array posvid_switch posvid_bias posvid_load
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/layout/%.gds)

.PHONY: layout
layout: $(LAYOUT_GDS)

# The scripts need KLayout's Python module, which the tools' own Python ($PYTHON_EXE) carries.
build/layout/%.gds: layout/%.py mk/layout.mk
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE is not set; it must name a Python with the klayout module"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || { echo "layout: $(PYTHON_EXE) has no klayout module"; exit 1; }
	mkdir -p $(dir $@)
	"$(PYTHON_EXE)" $< $@.tmp
	mv $@.tmp $@

# pictures of the drawn blocks for the documents (committed)
.PHONY: layout-picture
layout-picture: $(LAYOUT_GDS)
	"$(PYTHON_EXE)" tools/plot_layout.py $(LAYOUT_BLOCKS)
