# trim_mirror is simulated from its own extraction, with Magic's parallel fingers merged
# the extraction runs with the merged netlist unset, so it is Magic's own
MERGED := build/merged/trim_mirror.spice

.PHONY: merged

ifneq ($(wildcard layout/trim_mirror.tcl),)
all: merged
endif
merged: $(MERGED)

$(MERGED): build/layout/trim_mirror.gds build/xschem/trim_mirror.spice layout/merge_fingers.py signoff/trim_mirror.toml
	@mkdir -p build/merged build/magic_extracted
	signoff extract signoff/trim_mirror.toml trim_mirror -D merged= --to build/magic_extracted \
	  --out build/signoff/trim_mirror_extract > build/merged/extract.log 2>&1 \
	  || { tail -20 build/merged/extract.log; exit 1; }
	python3 layout/merge_fingers.py build/magic_extracted/trim_mirror.spice $@
