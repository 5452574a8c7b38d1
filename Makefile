# ==============================================================================
# Makefile : alftiles netlists, tiles, tests and sign-off
# ==============================================================================

KIT      ?= sky130A
PDK_ROOT ?= /opt/pdk
BUILD    ?= build
MAGICRC  := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

TILES    := alf_ring_ptap alf_ring_ntap alf_finger_n alf_finger_p \
            alf_pair_abba_n alf_pair_abba_p alf_mirror_n alf_mirror_p \
            alf_xpair_n alf_xpair_p alf_follower_nvt alf_res_hpo
SOURCES  := $(wildcard layout/*.tcl layout/tiles/*.tcl)
NETLISTS := $(patsubst netlists/%.spice,$(BUILD)/netlists/%.spice,$(wildcard netlists/*.spice))
LAYOUTS  := $(patsubst %,$(BUILD)/mag/%.mag,$(TILES))
SIZING   := $(BUILD)/sizing/params.tcl
SIZERS   := sizing/sizing.tcl sizing/devices.tcl sizing/characterise.tcl \
            sizing/bounds.tcl sizing/loop.tcl study/curve.tcl study/trim.tcl \
            study/mismatch.tcl doc/ring_study.csv doc/control_study.csv \
            doc/converter.csv doc/reference.csv doc/reference_mismatch.csv

export PDK_ROOT

.PHONY: all characterise sizing ring-study control-study converter-study reference-study ota-study \
        netlists tiles \
        check-layout test signoff clean

all: netlists tiles signoff

# ------------------------------------------------------------------------------
# Sizing and the ring study
# ------------------------------------------------------------------------------

characterise:
	tclsh sizing/characterise.tcl

sizing:
	tclsh sizing/sizing.tcl $(BUILD)/sizing

$(SIZING): $(SIZERS)
	tclsh sizing/sizing.tcl $(BUILD)/sizing > /dev/null

ring-study: netlists
	tclsh study/ring_study.tcl

control-study: netlists
	tclsh study/control_study.tcl

converter-study: netlists
	tclsh study/converter_study.tcl

reference-study: netlists
	tclsh study/reference_study.tcl

ota-study: netlists
	tclsh study/ota_study.tcl

# ------------------------------------------------------------------------------
# Netlists and tiles
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/netlists/%.spice: netlists/%.spice scripts/netlists.tcl $(SOURCES) $(SIZING)
	tclsh scripts/netlists.tcl $< $@

tiles: $(LAYOUTS)

$(BUILD)/mag/%.mag: $(SOURCES) $(SIZING)
	@mkdir -p $(BUILD)/log
	ALF_CELL=$* ALF_KIT=$(KIT) ALF_OUT=$(BUILD) $(MAGIC) layout/build.tcl \
		> $(BUILD)/log/$*.log 2>&1 || { tail -20 $(BUILD)/log/$*.log; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check-layout: tiles
	ALF_LAYOUTS="$(LAYOUTS)" $(MAGIC) checks/layout_check.tcl < /dev/null

test: netlists tiles check-layout
	tclsh tests/run.tcl

signoff: netlists tiles
	signoff run signoff/pfm.toml

clean:
	rm -rf $(BUILD)
