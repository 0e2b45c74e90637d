# GDS of the drawn array, from layout/posvid_array.py

LAYOUT_GDS := build/layout/posvid_array.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

# The script needs KLayout's Python module, which the tools' own Python ($PYTHON_EXE) carries.
$(LAYOUT_GDS): layout/posvid_array.py mk/layout.mk
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE is not set; it must name a Python with the klayout module"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || { echo "layout: $(PYTHON_EXE) has no klayout module"; exit 1; }
	mkdir -p $(dir $@)
	"$(PYTHON_EXE)" layout/posvid_array.py $@.tmp
	mv $@.tmp $@

# picture of the drawn array for the documents (committed)
.PHONY: layout-picture
layout-picture: $(LAYOUT_GDS)
	"$(PYTHON_EXE)" tools/plot_layout.py
