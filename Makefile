# Peaklatch: build every layout and netlist from source, sign off, test.
#   make          layouts, then `signoff run` on every configuration
#   make check    the same, plus the project's own tests, then prints signoff/pending
# Safe under make -j: each artefact has one rule, and a cell's run only reads what its
# prerequisites made.
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LIB := $(wildcard lib/peaklatch/*.tcl lib/pcell/*.py)
LOG := build/log

# Devices from the kit's PCells (one per size the primitives use).
NPN_NX1 := build/gds/dev/pl_npn13g2_le0p90_nx1.gds
NPN_NX2 := build/gds/dev/pl_npn13g2_le0p90_nx2.gds
# rppd from Magic's generator (one per w and l the primitives use); the stem is w<w>_l<l>.
RPPD_R0 := build/gds/dev/pl_rppd_w1p00_l5p86.gds
RPPD_RL := build/gds/dev/pl_rppd_w1p00_l7p42.gds
RPPD_SEG := build/gds/dev/pl_rppd_w2p00_l0p50.gds
RPPD_LAD := build/gds/dev/pl_rppd_w4p00_l0p50.gds
RPPD_R0_300 := build/gds/dev/pl_rppd_w1p00_l4p33.gds
RPPD_SEG_150 := build/gds/dev/pl_rppd_w2p00_l0p89.gds
# sg13_hv_nmos rows from Magic's generator (one per mirror); the stem is w<w>_l<l>_nf<fingers>.
HVNMOS_TAIL := build/gds/dev/pl_hvnmos_w10p00_l1p50_nf58.gds
HVNMOS_DUMMIES := build/gds/dev/pl_hvnmos_w10p00_l1p50_nf22.gds
HVNMOS_SIZED := build/gds/dev/pl_hvnmos_w10p00_l1p50_nf66.gds
DEVICES := $(NPN_NX1) $(NPN_NX2)
# Signed-off primitive cells: one layout script each under layout/.
PRIMITIVES := build/gds/pl_diffpair_n4_nx1.gds build/gds/pl_diffpair_n8_nx1.gds \
              build/gds/pl_diffpair_n4_nx1_abba.gds build/gds/pl_diffpair_n2_nx2.gds \
              build/gds/pl_guardring_diffpair_n4_nx1.gds \
              build/gds/pl_rload_w1p00_l5p86_u4.gds build/gds/pl_rload_w1p00_l7p42_u4_abba.gds \
              build/gds/pl_rseg_w2p00_l0p50.gds build/gds/pl_rseg_w4p00_l0p50.gds \
              build/gds/pl_rseg_chain4_w2p00_l0p50.gds \
              build/gds/pl_tailmirror_w10p00_l1p50_r1_8_12_3_3.gds build/gds/pl_follower_u1_nx1.gds \
              build/gds/pl_tailmirror_w10p00_l1p50_r1_2_3.gds \
              build/gds/pl_clockpair_n2_nx1_sig.gds build/gds/pl_follower_u2_nx1_cb.gds \
              build/gds/pl_diffpair_n3_nx1.gds build/gds/pl_diffpair_n2_nx1.gds \
              build/gds/pl_diffpair_n10_nx1.gds \
              build/gds/pl_rload_w1p00_l4p33_u4.gds build/gds/pl_rseg_w2p00_l0p89.gds \
              build/gds/pl_tailmirror_w10p00_l1p50_r1_16_10_2_2.gds \
              build/gds/pl_diffpair_n2_nx1_bw0p335_bs0p62.gds
LAYOUTS := $(PRIMITIVES)
CONFIGS := primitives slice

.PHONY: all layout signoff test check pending clean setup
all: signoff
layout: $(LAYOUTS)

# Set-up: the Python packages that measure/ and the tests import, into the python3 that runs
# them (pip, from PyPI). The stamp is written once they import.
SETUP := build/setup.stamp
setup: $(SETUP)
$(SETUP):
	@mkdir -p $(dir $@)
	$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	$(PYTHON) -c "import numpy, scipy, pytest"
	touch $@

# A Magic run: the script draws the cell; Magic keeps going after a Tcl error, so the log is read.
define run_magic
	@mkdir -p $(LOG)
	rm -f $@
	$(1) $(MAGIC) $(2) </dev/null >$(LOG)/$(notdir $@).log 2>&1
	@if grep -q -E '^Error|Error parsing|^couldn.t' $(LOG)/$(notdir $@).log; then \
	  grep -E '^Error|Error parsing|^couldn.t' $(LOG)/$(notdir $@).log; exit 1; fi
	@test -s $@ || { echo "$@ was not written; see $(LOG)/$(notdir $@).log"; exit 1; }
endef

# One rule for every Nx at le = 0.9 um: the stem is Nx.
build/gds/dev/pl_npn13g2_le0p90_nx%.gds: layout/device.tcl $(LIB)
	@rm -f $(basename $@).tcl build/layout/$(notdir $(basename $@)).mag
	$(call run_magic,NX=$* LE=0.9,layout/device.tcl)

# One rule for every rppd: the stem is w<w>_l<l> (layout/device.tcl reads it).
build/gds/dev/pl_rppd_%.gds: layout/device.tcl $(LIB)
	@rm -f $(basename $@).tcl build/layout/$(notdir $(basename $@)).mag
	$(call run_magic,RPPD=$*,layout/device.tcl)

# One rule for every sg13_hv_nmos row: the stem is w<w>_l<l>_nf<n>.
build/gds/dev/pl_hvnmos_%.gds: layout/device.tcl $(LIB)
	@rm -f $(basename $@).tcl build/layout/$(notdir $(basename $@)).mag
	$(call run_magic,HVNMOS=$*,layout/device.tcl)

build/gds/pl_diffpair_n4_nx1.gds: layout/diffpair_n4.tcl $(LIB) $(DEVICES)
	$(call run_magic,,$<)
build/gds/pl_diffpair_n8_nx1.gds: layout/diffpair_n8.tcl $(LIB) $(DEVICES)
	$(call run_magic,,$<)
build/gds/pl_diffpair_n4_nx1_abba.gds: layout/diffpair_n4_abba.tcl $(LIB) $(DEVICES)
	$(call run_magic,,$<)
build/gds/pl_diffpair_n2_nx2.gds: layout/diffpair_n2_nx2.tcl $(LIB) $(DEVICES)
	$(call run_magic,,$<)
build/gds/pl_guardring_diffpair_n4_nx1.gds: layout/guardring_pair.tcl $(LIB) build/gds/pl_diffpair_n4_nx1.gds
	$(call run_magic,,$<)
build/gds/pl_rload_w1p00_l5p86_u4.gds: layout/rload_r0.tcl $(LIB) $(RPPD_R0)
	$(call run_magic,,$<)
build/gds/pl_rload_w1p00_l7p42_u4_abba.gds: layout/rload_rl.tcl $(LIB) $(RPPD_RL)
	$(call run_magic,,$<)
build/gds/pl_rseg_w2p00_l0p50.gds: layout/rseg_w2.tcl $(LIB) $(RPPD_SEG)
	$(call run_magic,,$<)
build/gds/pl_rseg_w4p00_l0p50.gds: layout/rseg_w4.tcl $(LIB) $(RPPD_LAD)
	$(call run_magic,,$<)
build/gds/pl_rseg_chain4_w2p00_l0p50.gds: layout/rseg_chain4.tcl $(LIB) build/gds/pl_rseg_w2p00_l0p50.gds
	$(call run_magic,,$<)
build/gds/pl_tailmirror_w10p00_l1p50_r1_8_12_3_3.gds: layout/tailmirror.tcl $(LIB) $(HVNMOS_TAIL)
	$(call run_magic,,$<)
build/gds/pl_tailmirror_w10p00_l1p50_r1_2_3.gds: layout/tailmirror_dummies.tcl $(LIB) $(HVNMOS_DUMMIES)
	$(call run_magic,,$<)
build/gds/pl_follower_u1_nx1.gds: layout/follower.tcl $(LIB) $(NPN_NX1)
	$(call run_magic,,$<)
build/gds/pl_follower_u2_nx1_cb.gds: layout/follower_cb.tcl $(LIB) $(NPN_NX1)
	$(call run_magic,,$<)
# pl::clockpair draws its pair with pl::diffpair, so its run writes pl_diffpair_n2_nx1's files
# again (the same procedure and parameters, the same shapes): the pair's rule runs first, so the
# two runs never write those files at once.
build/gds/pl_clockpair_n2_nx1_sig.gds: layout/clockpair.tcl $(LIB) $(NPN_NX1) build/gds/pl_diffpair_n2_nx1.gds
	$(call run_magic,,$<)
build/gds/pl_diffpair_n3_nx1.gds: layout/diffpair_n3.tcl $(LIB) $(NPN_NX1)
	$(call run_magic,,$<)
build/gds/pl_diffpair_n10_nx1.gds: layout/diffpair_n10.tcl $(LIB) $(NPN_NX1)
	$(call run_magic,,$<)
build/gds/pl_diffpair_n2_nx1.gds: layout/diffpair_n2.tcl $(LIB) $(NPN_NX1)
	$(call run_magic,,$<)
build/gds/pl_diffpair_n2_nx1_bw0p335_bs0p62.gds: layout/diffpair_n2_bw0p335.tcl $(LIB) $(NPN_NX1)
	$(call run_magic,,$<)
build/gds/pl_rload_w1p00_l4p33_u4.gds: layout/rload_r0_300.tcl $(LIB) $(RPPD_R0_300)
	$(call run_magic,,$<)
build/gds/pl_rseg_w2p00_l0p89.gds: layout/rseg_w2_l0p89.tcl $(LIB) $(RPPD_SEG_150)
	$(call run_magic,,$<)
build/gds/pl_tailmirror_w10p00_l1p50_r1_16_10_2_2.gds: layout/tailmirror_sized.tcl $(LIB) $(HVNMOS_SIZED)
	$(call run_magic,,$<)

# Sign-off: each configuration whole. SIGNOFF FAIL or ERROR exits non-zero and stops make;
# SIGNOFF OPEN passes only for items in signoff/pending. The verdict file is written on success.
SIGNOFF_INPUTS := $(wildcard cells/*.spice benches/*.sp benches/*.py benches/lib/* measure/*.py \
                  rules/*.drc tests/faults/*.patch) \
                  signoff/pending
build/verdict/%.txt: signoff/%.toml signoff/%.limits.toml $(LAYOUTS) $(SIGNOFF_INPUTS) | $(SETUP)
	@mkdir -p $(LOG) $(dir $@)
	signoff run $< | tee $(LOG)/signoff-$*.txt
	tail -n 1 $(LOG)/signoff-$*.txt > $@
signoff: $(foreach c,$(CONFIGS),build/verdict/$(c).txt)
# The slice's configuration runs after the primitives' (architecture 6: one after another); its
# cells are generated schematics (design/size_slice.py), with no layout yet.
build/verdict/slice.txt: build/verdict/primitives.txt

# The project's own guard-ring rule (rules/guardring.drc, KLayout) on every signed-off cell that
# carries a guard ring. The stamp of a cell is the deck's pass line, kept only when the deck
# passes; `check` needs the stamps, the sign-off does not. klayout -b leaves HOME alone (run with
# a fresh empty HOME).
RING_CELLS := pl_guardring_diffpair_n4_nx1
RING_STAMPS := $(foreach c,$(RING_CELLS),build/rules/$(c).guardring.txt)
.PHONY: guardring
guardring: $(RING_STAMPS)
build/rules/%.guardring.txt: build/gds/%.gds rules/guardring.drc
	@mkdir -p $(dir $@)
	klayout -b -r rules/guardring.drc -rd gds=$< | tee $@
check: $(RING_STAMPS)
# tests/test_guardring_rules.py reads the ring cell and the bare pair from the build, and the
# deck's run on the ring cell from its stamp
test: build/gds/pl_guardring_diffpair_n4_nx1.gds build/gds/pl_diffpair_n4_nx1.gds $(RING_STAMPS)

# --durations=10: the log names the ten slowest tests (pytest's share of the CI budget)
test: $(SETUP)
	$(PYTHON) -m pytest -q -rxX --durations=10 tests

# The studies' reports (committed, each with its generator; `make study` remakes them, `check`
# does not: their tests run in `test`). Each report names its run.
STUDY_LIB := study/kitsim.py study/kitcard.py signoff/slice.limits.toml study/standin.py \
             measure/slice_point.py design/slice_sizes.json benches/lib/slice_levels.inc
.PHONY: study
study: study/offset_budget.md study/averaging.md study/kickback.md study/memory.md
study/averaging.md: study/averaging.py study/averaging/row5_check.sp study/ladder.py study/kickback.py \
                    $(wildcard study/ladder/*.csv) $(STUDY_LIB) $(wildcard cells/*.spice) | $(SETUP)
	$(PYTHON) study/averaging.py
study/kickback.md: study/kickback.py study/ladder.py \
                   $(wildcard study/kickback/*.csv) $(wildcard study/ladder/*.csv) $(STUDY_LIB) | $(SETUP)
	$(PYTHON) study/kickback.py
study/offset_budget.md: study/offset_budget.py study/averaging.py study/slice_track.py \
                        $(wildcard study/slice_track/*.csv) $(STUDY_LIB) | $(SETUP)
	$(PYTHON) study/offset_budget.py
study/memory.md: study/memory.py measure/vce.py $(wildcard study/memory/*.csv) $(STUDY_LIB) | $(SETUP)
	$(PYTHON) study/memory.py

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

check: signoff test
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
