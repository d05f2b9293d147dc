# the drawn cells are simulated from their own extraction, with Magic's parallel fingers merged
# trim_mirror merges every finger between the same nets, the others only within one drawn transistor
MERGED := $(patsubst layout/%.tcl,build/merged/%.spice,$(wildcard layout/*.tcl))

.PHONY: merged

all: merged
merged: $(MERGED)

# each extraction runs through the cell's own configuration, whose ports, layout and schematic keys
# shape the netlist, so the rules depend on the whole file although its rows and benches do not
# trim_mirror's configuration names the merged netlist as its extraction, which -D merged= unsets
build/merged/trim_mirror.spice: build/layout/trim_mirror.gds build/xschem/trim_mirror.spice layout/merge_fingers.py \
  signoff/trim_mirror.toml
	@mkdir -p build/merged build/magic_extracted
	signoff extract signoff/trim_mirror.toml trim_mirror -D merged= --to build/magic_extracted \
	  --out build/signoff/trim_mirror_extract > build/merged/trim_mirror.log 2>&1 \
	  || { tail -20 build/merged/trim_mirror.log; exit 1; }
	python3 layout/merge_fingers.py build/magic_extracted/trim_mirror.spice $@

# the merge finds each finger's diffusion in the flat layout and .ext file that signoff leaves
build/merged/%.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.py signoff/%.toml
	@mkdir -p build/merged build/magic_extracted
	rm -rf build/signoff/$*_extract
	signoff extract signoff/$*.toml $* --to build/magic_extracted \
	  --out build/signoff/$*_extract > build/merged/$*.log 2>&1 \
	  || { tail -20 build/merged/$*.log; exit 1; }
	$(PYTHON_EXE) layout/merge_fingers.py build/magic_extracted/$*.spice $@ --regions build/signoff/$*_extract/cells/$*
