CTRL_RTL := rtl/coulna_ctrl_cosim.sv rtl/coulna_ctrl.sv

.PHONY: cosim rtl-check

cosim: build/cosim/coulna_ctrl_cosim.so

# vlnggen names its output after the first argument ending in .v, and with
# none it writes a bare ".so", so the library is renamed after the build.
build/cosim/coulna_ctrl_cosim.so: $(CTRL_RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module coulna_ctrl_cosim \
	  $(addprefix $(CURDIR)/,$(CTRL_RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

rtl-check:
	verilator --lint-only -Wall --top-module coulna_ctrl_cosim $(CTRL_RTL)
	@mkdir -p build
	yosys -q -p "read_slang rtl/coulna_ctrl.sv; synth -top coulna_ctrl; check -assert; tee -q -o build/ctrl_synth.txt stat"
