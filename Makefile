# -----------------------------------------------------------------------------
# Makefile    build, wake-up at typical, and the full test run
# -----------------------------------------------------------------------------

SHELL       := /bin/bash
BUILD       := build
COSIM_DIR   := $(BUILD)/cosim
COSIM_LIB   := $(COSIM_DIR)/gamutbias_ctrl_cosim.so
RTL         := rtl/gamutbias_ctrl.sv rtl/gamutbias_ctrl_cosim.sv
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSED_CONFIG  := tests/crossed/crossed.toml
CROSSED_DIR     := $(BUILD)/crossed
CROSSED_BENCHES := loop_stability startup compliance psrr wake
CROSSED_CORNERS := $(shell awk '/^\[/ { in_corner = ($$1 == "[[corner]]") } \
                       in_corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(CROSSED_CONFIG))

MODEL_OSDI  := $(BUILD)/model/gamutbias_vref.osdi

.PHONY: all cosim model wake layout test unit signoff pending crossed spread clean

# -----------------------------------------------------------------------------
# Main job: wake-up at typical
# -----------------------------------------------------------------------------
all: wake

wake: cosim layout model
	@mkdir -p $(BUILD)
	signoff sim signoff/gamutbias.toml wake --corner tt --samples 0 | tee $(BUILD)/wake_tt.txt
	@tclsh tests/show_wake.tcl $(BUILD)/wake_tt.txt

# -----------------------------------------------------------------------------
# Drawn PTAT core
# -----------------------------------------------------------------------------
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/ptat_core.gds

# Magic exits 0 after a script error, so the GDS is removed first and its
# absence is the failure.
$(BUILD)/layout/ptat_core.gds: layout/ptat_core.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ptat_core.tcl \
	    > $(BUILD)/layout/magic.log 2>&1 < /dev/null || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	test -f $@ || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }

# -----------------------------------------------------------------------------
# Controller co-simulation library
# -----------------------------------------------------------------------------
cosim: $(COSIM_LIB)

# vlnggen names the library after the first source ending in .v, so with .sv
# sources it writes .so, renamed here. --x-initial-edge lets the asynchronous
# reset act at time 0.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --x-initial-edge \
	    --top-module gamutbias_ctrl_cosim $(addprefix ../../,$(RTL)) \
	    > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $(COSIM_LIB)

# -----------------------------------------------------------------------------
# Verilog-A model of V_REF
# -----------------------------------------------------------------------------
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/gamutbias_vref.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
test: unit signoff pending

unit:
	tclsh tests/run.tcl

signoff: cosim layout model
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.txt 2>&1; \
	    code=$$?; cat $(BUILD)/$$(basename $$config .toml).signoff.txt; \
	    last=$$(tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.txt); \
	    case "$$last" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "FAILED: $$config ($$last)"; status=1 ;; \
	    esac; \
	    [ $$code -eq 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "=== signoff/pending (open items)"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# -----------------------------------------------------------------------------
# Crossed corners, outside CI
# -----------------------------------------------------------------------------

# Two corners run at once, each on one core, so that two simulations at most
# share the machine whatever -j the caller gave.
crossed: cosim layout model
	rm -rf $(CROSSED_DIR) && mkdir -p $(CROSSED_DIR)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j2 $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_DIR)/$(corner)/sim.log); \
	echo "$$(( $$(date +%s) - start ))" > $(CROSSED_DIR)/wall_seconds.txt
	tclsh tests/crossed/summary.tcl $(CROSSED_CONFIG) $(CROSSED_DIR) > $(CROSSED_DIR)/summary.md
	@cat $(CROSSED_DIR)/summary.md
	@echo "wall time: $$(cat $(CROSSED_DIR)/wall_seconds.txt) s"

# A corner whose rows miss still leaves its log, so that the summary can show
# every corner.
$(CROSSED_DIR)/%/sim.log:
	@mkdir -p $(@D)
	-/usr/bin/time -f '%U %S' -o $(@D)/cpu.txt \
	    signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $* --samples 0 -j 1 \
	    --out $(@D)/runs > $@ 2>&1

# -----------------------------------------------------------------------------
# Spread of the V_PTAT ratio over 30 mismatch samples at tt, outside CI
# -----------------------------------------------------------------------------

SPREAD_DIR     := $(BUILD)/spread
SPREAD_SAMPLES := 30

spread: cosim layout model
	rm -rf $(SPREAD_DIR) && mkdir -p $(SPREAD_DIR)
	-/usr/bin/time -f '%e %U %S' -o $(SPREAD_DIR)/time.txt \
	    signoff sim signoff/gamutbias.toml ptat_ratio --corner tt --samples $(SPREAD_SAMPLES) \
	    --out $(SPREAD_DIR)/runs > $(SPREAD_DIR)/sim.log 2>&1
	tclsh tests/spread/summary.tcl $(SPREAD_DIR)/runs/spec/ptat_ratio $(SPREAD_SAMPLES) > $(SPREAD_DIR)/summary.md
	@cat $(SPREAD_DIR)/summary.md
	@echo "wall, user and system seconds: $$(cat $(SPREAD_DIR)/time.txt)"

clean:
	rm -rf $(BUILD)
