LOGIC_SOURCES := logic/control_cosim.sv logic/control.sv logic/cells/sky130_fd_sc_hd__dlclkp_1.sv
LOGIC_TOP := control_cosim
LOGIC_WORK := build/logic-cosim
LOGIC_COSIM := build/control_cosim.so
LOGIC_JOBS ?= 2

.PHONY: logic logic-clean

logic: $(LOGIC_COSIM)

# Given only .sv sources, vlnggen writes a library called .so, which is renamed.
# It exits 0 even when Verilator fails, so the library itself is checked.
$(LOGIC_COSIM): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_WORK)
	mkdir -p $(LOGIC_WORK)
	cd $(LOGIC_WORK) && ngspice vlnggen -- -j $(LOGIC_JOBS) --top-module $(LOGIC_TOP) $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(LOGIC_WORK)/.so || { cat $(LOGIC_WORK)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(LOGIC_WORK)/.so $@

logic-clean:
	rm -rf $(LOGIC_WORK) $(LOGIC_COSIM)
