# DEVRA block benches, each run a copy of its deck with the corner written in.

BLK := build/blocks
BLK_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# The dac5 schematic places six lshv instances through a symbol made from
# xschem/lshv.sch by xschem's own make_sym.awk (pins in port order).
XSCHEM_SHAREDIR ?= $(shell dirname $$(dirname $$(command -v xschem)))/share/xschem
build/xschem/lshv.sym: xschem/lshv.sch
	@mkdir -p $(@D)
	cp $< build/xschem/lshv.sch
	awk -f $(XSCHEM_SHAREDIR)/make_sym.awk build/xschem/lshv.sch >/dev/null
	@grep -q 'name=vss' $@ || { echo "$@ not made"; exit 1; }
build/netlist/dac5.spice: build/xschem/lshv.sym

# blk_run DECK TAG MOS TEMP VDD VDDH RES CAP FIGURES FLAGS: one line, FAIL on a
# non-zero exit, an error in the log, a missing figure or a flag not 1
define BLK_RUN
blk_run() { \
  deck=$$1; tag=$$2; mos=$$3; temp=$$4; vdd=$$5; vddh=$$6; res=$$7; cap=$$8; figs="$$9"; flags="$${10}"; \
  sed -e "s/^\.param vdd=.*/.param vdd=$$vdd vddh=$$vddh/" -e "s/^\.temp .*/.temp $$temp/" \
      -e "s/\(cornerMOS[lh]v\.lib\) mos_tt/\1 $$mos/" -e "s/\(cornerRES\.lib\) res_typ/\1 $$res/" \
      -e "s/\(cornerCAP\.lib\) cap_typ/\1 $$cap/" -e "s/\(cornerHBT\.lib\) hbt_typ/\1 hbt_$${res#res_}/" $$deck > $(BLK)/$$tag.sp; \
  ( cd $(BLK) && timeout 300 ngspice -b $$tag.sp > $$tag.log 2>&1 ); rc=$$?; \
  line="$$tag: $$mos T=$$temp vdd=$$vdd vddh=$$vddh $$res $$cap:"; why=""; \
  [ $$rc -eq 0 ] || why="$$why ngspice rc=$$rc;"; \
  grep -qi 'error' $(BLK)/$$tag.log && why="$$why error in log;"; \
  for f in $$figs; do \
    v=$$(sed -n "s/^$$f = \([-+0-9.eE]*\).*/\1/p" $(BLK)/$$tag.log | tail -1); \
    if [ -z "$$v" ]; then why="$$why $$f missing;"; v=NA; fi; \
    line="$$line $$f=$$v"; \
    case " $$flags " in *" $$f "*) [ "$$v" != NA ] && awk "BEGIN{exit !($$v == 1)}" || why="$$why $$f not 1;";; esac; \
  done; \
  if [ -z "$$why" ]; then echo "$$line PASS"; else echo "$$line FAIL ($$why )"; fi; \
}
endef

LSHV_FIGS := delay_ns lshv_ok ramp_ok ratio_np i_pd_ua i_pu_ua i_vddh_na keep_ratio i_keep_na vccoff_ok
DAC5_FIGS := i_code16_ma i_code0_ma i_code31_ma step_min_pct step_max_pct dnl_max_lsb range_lo_pct \
  range_hi_pct half_min_lsb half_max_lsb gates_ok code_2p5ma i_ref_ma i_vddh_ma compl_pct t_settle_ns settle_ok \
  i_vccoff_pct vccoff_ok
CMP_FIGS := cmp_ok cmp_cm_ok t_resolve_ns t_resolve_max_ns i_idle_na i_avg_ua

DACREF_FIGS := iref_ua iref_dac_ua i_dac16_ma vg_v i_core_ua rail_pct iref_rail_pct overshoot_pct
DACREF_SU_FIGS := startup_us t_on_us i_final_ma
DACREF_LG_FIGS := pm_deg fc_mhz t0_db ptat_lg_max i_live_ma

.PHONY: blocks lshv-corners dac5-corners comparator-corners dacref-corners blk-prep

blk-prep:
	@mkdir -p $(BLK)
	@cp $(BLK_SPICEINIT) $(BLK)/.spiceinit

# R10 set: mos_sf and mos_fs (HV and LV libraries), -40/85 C, both rails.
# lshv_ok, ramp_ok, vccoff_ok (R26), ratio_np >= 2 and keep_ratio >= 10 must hold in every run.
lshv-corners: blk-prep build/netlist/lshv.spice
	@$(BLK_RUN); out=$(BLK)/lshv_corners.txt; : > $$out; n=0; \
	for mos in mos_sf mos_fs; do for t in -40 85; do for v in 1.08 1.32; do for vh in 3.0 3.6; do \
	  tag=lshv_$${mos#mos_}_t$${t}_v$${v}_vh$${vh}; \
	  l=$$(blk_run benches/blocks/lshv_tb.sp $$tag $$mos $$t $$v $$vh res_typ cap_typ "$(LSHV_FIGS)" "lshv_ok ramp_ok vccoff_ok"); \
	  r=$$(echo "$$l" | sed -n 's/.* ratio_np=\([-+0-9.eE]*\).*/\1/p'); \
	  k=$$(echo "$$l" | sed -n 's/.* keep_ratio=\([-+0-9.eE]*\).*/\1/p'); \
	  case "$$l" in *PASS) awk "BEGIN{exit !($$r >= 2)}" || l="$${l% PASS} FAIL ( ratio_np < 2; )";; esac; \
	  case "$$l" in *PASS) awk "BEGIN{exit !($$k >= 10)}" || l="$${l% PASS} FAIL ( keep_ratio < 10; )";; esac; \
	  echo "$$l" | tee -a $$out; \
	done; done; done; done; \
	echo "runs: $$(grep -c . $$out), failed: $$(grep -c FAIL $$out)" | tee -a $$out; \
	! grep -q FAIL $$out

# Project corners: tt 1.2/3.3/27; ss 1.08/3.0 at 85 and -40 (wcs); ff 1.32/3.6/-40 (bcs);
# the DAC also at the other end of the bias rail at each corner.
DAC5_CORNERS := tt:mos_tt:27:1.2:3.3:res_typ:cap_typ tt_vh3.0:mos_tt:27:1.2:3.0:res_typ:cap_typ \
  tt_vh3.6:mos_tt:27:1.2:3.6:res_typ:cap_typ \
  ss_hot:mos_ss:85:1.08:3.0:res_wcs:cap_wcs ss_hot_vh3.6:mos_ss:85:1.08:3.6:res_wcs:cap_wcs \
  ss_cold:mos_ss:-40:1.08:3.0:res_wcs:cap_wcs ss_cold_vh3.6:mos_ss:-40:1.08:3.6:res_wcs:cap_wcs \
  ff_cold:mos_ff:-40:1.32:3.6:res_bcs:cap_bcs ff_cold_vh3.0:mos_ff:-40:1.32:3.0:res_bcs:cap_bcs
CMP_CORNERS := tt:mos_tt:27:1.2:3.3:res_typ:cap_typ ss_hot:mos_ss:85:1.08:3.0:res_wcs:cap_wcs \
  ss_cold:mos_ss:-40:1.08:3.0:res_wcs:cap_wcs ff_cold:mos_ff:-40:1.32:3.6:res_bcs:cap_bcs

dac5-corners: blk-prep build/netlist/dac5.spice
	@$(BLK_RUN); out=$(BLK)/dac5_corners.txt; : > $$out; \
	for c in $(DAC5_CORNERS); do IFS=: read n m t v vh r cp <<< "$$c"; \
	  blk_run benches/blocks/dac5_tb.sp dac5_$$n $$m $$t $$v $$vh $$r $$cp "$(DAC5_FIGS)" "gates_ok settle_ok vccoff_ok" | tee -a $$out; \
	done; ! grep -q FAIL $$out

comparator-corners: blk-prep build/netlist/comparator.spice
	@$(BLK_RUN); out=$(BLK)/comparator_corners.txt; : > $$out; \
	for c in $(CMP_CORNERS); do IFS=: read n m t v vh r cp <<< "$$c"; \
	  blk_run benches/blocks/comparator_tb.sp cmp_$$n $$m $$t $$v $$vh $$r $$cp "$(CMP_FIGS)" "cmp_ok cmp_cm_ok" | tee -a $$out; \
	done; ! grep -q FAIL $$out

blocks: blk-prep build/netlist/lshv.spice build/netlist/dac5.spice build/netlist/comparator.spice
	@$(BLK_RUN); out=$(BLK)/blocks_tt.txt; : > $$out; \
	blk_run benches/blocks/lshv_tb.sp lshv_tt mos_tt 27 1.2 3.3 res_typ cap_typ "$(LSHV_FIGS)" "lshv_ok ramp_ok vccoff_ok" | tee -a $$out; \
	blk_run benches/blocks/dac5_tb.sp dac5_tt mos_tt 27 1.2 3.3 res_typ cap_typ "$(DAC5_FIGS)" "gates_ok settle_ok vccoff_ok" | tee -a $$out; \
	blk_run benches/blocks/comparator_tb.sp cmp_tt mos_tt 27 1.2 3.3 res_typ cap_typ "$(CMP_FIGS)" "cmp_ok cmp_cm_ok" | tee -a $$out; \
	! grep -q FAIL $$out

# dacref: the four project corners (HBT corner with the resistors') at 3.0, 3.3
# and 3.6 V, each with its loop gains and start-up. The loop-gain deck takes a copy
# of dacref's netlist with its two loops opened at ports (see dacref_lg.sp).
# Checks: rail_pct <= 2, pm_deg >= 45, ptat_lg_max < 1, and startup_err_pct <= 1:
# dacref_su's final current against dacref_lg's operating point (i_live_ma).
DACREF_CORNERS := tt:mos_tt:27:1.2:res_typ:cap_typ ss_hot:mos_ss:85:1.08:res_wcs:cap_wcs \
  ss_cold:mos_ss:-40:1.08:res_wcs:cap_wcs ff_cold:mos_ff:-40:1.32:res_bcs:cap_bcs

$(BLK)/dacref_lg.spice: build/netlist/dacref.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt dacref vddh iref vss$$/.subckt dacref_lg vddh iref vss e eb g gb/' \
	    -e '/^XQC/s/ c e vss vss / c eb vss vss /' -e 's/^XMP1 a g /XMP1 a gb /' $< > $@
	@test $$(grep -c '^XQC[0-9]* c eb vss vss ' $@) -ge 1 -a $$(grep -c '^XMP1 a gb ' $@) -eq 1 \
	  -a $$(grep -c '^\.subckt dacref_lg ' $@) -eq 1 || { echo "$@: loops not opened"; rm -f $@; exit 1; }

dacref-corners: blk-prep build/netlist/lshv.spice build/netlist/dac5.spice build/netlist/dacref.spice $(BLK)/dacref_lg.spice
	@$(BLK_RUN); out=$(BLK)/dacref_corners.txt; : > $$out; \
	for c in $(DACREF_CORNERS); do IFS=: read n m t v r cp <<< "$$c"; \
	  for vh in 3.0 3.3 3.6; do \
	    l=$$(blk_run benches/blocks/dacref_tb.sp dacref_$${n}_vh$$vh $$m $$t $$v $$vh $$r $$cp "$(DACREF_FIGS)" ""); \
	    rp=$$(echo "$$l" | sed -n 's/.* rail_pct=\([-+0-9.eE]*\).*/\1/p'); \
	    case "$$l" in *PASS) awk "BEGIN{exit !($$rp <= 2)}" || l="$${l% PASS} FAIL ( rail_pct > 2; )";; esac; \
	    echo "$$l" | tee -a $$out; \
	    l=$$(blk_run benches/blocks/dacref_lg.sp dacref_lg_$${n}_vh$$vh $$m $$t $$v $$vh $$r $$cp "$(DACREF_LG_FIGS)" ""); \
	    pm=$$(echo "$$l" | sed -n 's/.* pm_deg=\([-+0-9.eE]*\).*/\1/p'); \
	    lp=$$(echo "$$l" | sed -n 's/.* ptat_lg_max=\([-+0-9.eE]*\).*/\1/p'); \
	    il=$$(echo "$$l" | sed -n 's/.* i_live_ma=\([-+0-9.eE]*\).*/\1/p'); \
	    case "$$l" in *PASS) awk "BEGIN{exit !($$pm >= 45 && $$lp < 1)}" || l="$${l% PASS} FAIL ( pm_deg < 45 or ptat_lg_max >= 1; )";; esac; \
	    echo "$$l" | tee -a $$out; \
	    l=$$(blk_run benches/blocks/dacref_su.sp dacref_su_$${n}_vh$$vh $$m $$t $$v $$vh $$r $$cp "$(DACREF_SU_FIGS)" ""); \
	    fi=$$(echo "$$l" | sed -n 's/.* i_final_ma=\([-+0-9.eE]*\).*/\1/p'); \
	    se=$$(awk "BEGIN{d = ($$fi) - ($$il); if (d < 0) d = -d; print 100 * d / ($$il)}" 2>/dev/null); \
	    case "$$l" in *PASS) l="$${l% PASS} startup_err_pct=$$se PASS";; *) l="$$l startup_err_pct=$$se";; esac; \
	    case "$$l" in *PASS) awk "BEGIN{exit !($$se <= 1)}" || l="$${l% PASS} FAIL ( startup_err_pct > 1; )";; esac; \
	    echo "$$l" | tee -a $$out; \
	  done; \
	done; \
	echo "runs: $$(grep -c . $$out), failed: $$(grep -c FAIL $$out)" | tee -a $$out; \
	! grep -q FAIL $$out

# Untrimmed mismatch sigma by block (outside CI, R20/R25): 24 seeds at
# ss_cold, VDDH 3.0 V, code 16, operating point -> build/sigma/sigma_ss_cold_3.0.txt
SIGMA_CORNER ?= ss_cold
SIGMA_VDDH ?= 3.0
SIGMA_SEEDS ?= 24
.PHONY: sigma
sigma: netlists
	python3 benches/sigma.py --corner $(SIGMA_CORNER) --vddh $(SIGMA_VDDH) --seeds $(SIGMA_SEEDS)

# The same spread in the transient, sample by sample against the operating
# point (R20): the start-up bench's idle case, 24 samples at ss_cold, VDDH 3.0 V,
# on the extracted core (outside CI)
.PHONY: sigma-transient
sigma-transient: all
	@rm -rf build/sigma/startup && mkdir -p build/sigma
	@# signoff sim exits 1 here: the other cases' rows print no figure; sigma.py
	@# then checks that every sample of this fresh folder printed both currents
	-STARTUP_CASES=idle signoff sim signoff/devra.toml startup --corner ss_cold --samples 24 --at vddh=3.0 -j 2 \
	  --out build/sigma/startup > build/sigma/startup_samples.log 2>&1
	python3 benches/sigma.py --pairs build/sigma/startup/spec/startup \
	  > build/sigma/sigma_transient_ss_cold_3.0.txt
	@cat build/sigma/sigma_transient_ss_cold_3.0.txt
