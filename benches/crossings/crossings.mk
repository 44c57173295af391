# DEVRA corner crossings, outside CI: each block's shortest bench at the two crossings the ranges allow.
XC := build/crossings
XC_CFG := benches/crossings/crossings.toml
# name:mos:hbt:res:cap:temp:vdd; the resistors and capacitors at the other extreme
XC_CORNERS := x_ff_hot:mos_ff:hbt_bcs:res_wcs:cap_wcs:85:1.08 x_ss_cold:mos_ss:hbt_wcs:res_bcs:cap_bcs:-40:1.32

.PHONY: crossings
crossings: blk-prep netlists $(BLK)/dacref_lg.spice
	@mkdir -p $(XC); out=$(XC)/crossings.txt; : > $$out; \
	xrun() { deck=$$1; tag=$$2; mos=$$3; hbt=$$4; res=$$5; cap=$$6; t=$$7; v=$$8; vh=$$9; figs="$${10}"; flags="$${11}"; \
	  sed -e "s/^\.param vdd=.*/.param vdd=$$v vddh=$$vh/" -e "s/^\.temp .*/.temp $$t/" \
	      -e "s/\(cornerMOS[lh]v\.lib\) mos_tt/\1 $$mos/" -e "s/\(cornerRES\.lib\) res_typ/\1 $$res/" \
	      -e "s/\(cornerCAP\.lib\) cap_typ/\1 $$cap/" -e "s/\(cornerHBT\.lib\) hbt_typ/\1 $$hbt/" $$deck > $(BLK)/$$tag.sp; \
	  ( cd $(BLK) && timeout 300 ngspice -b $$tag.sp > $$tag.log 2>&1 ); rc=$$?; why=""; \
	  line="$$tag: $$mos $$hbt $$res $$cap T=$$t vdd=$$v vddh=$$vh:"; \
	  [ $$rc -eq 0 ] || why="$$why ngspice rc=$$rc;"; \
	  grep -qi 'error' $(BLK)/$$tag.log && why="$$why error in log;"; \
	  for f in $$figs; do val=$$(sed -n "s/^$$f = \([-+0-9.eE]*\).*/\1/p" $(BLK)/$$tag.log | tail -1); \
	    [ -n "$$val" ] || { why="$$why $$f missing;"; val=NA; }; line="$$line $$f=$$val"; \
	    case " $$flags " in *" $$f "*) [ "$$val" != NA ] && awk "BEGIN{exit !($$val == 1)}" || why="$$why $$f not 1;";; esac; \
	  done; \
	  if [ -z "$$why" ]; then echo "$$line PASS"; else echo "$$line FAIL ($$why )"; fi; }; \
	for c in $(XC_CORNERS); do IFS=: read n m h r cp t v <<< "$$c"; for vh in 3.0 3.6; do \
	  xrun benches/blocks/lshv_tb.sp xc_lshv_$${n}_vh$$vh $$m $$h $$r $$cp $$t $$v $$vh "$(LSHV_FIGS)" "lshv_ok ramp_ok vccoff_ok" | tee -a $$out; \
	  xrun benches/blocks/dac5_tb.sp xc_dac5_$${n}_vh$$vh $$m $$h $$r $$cp $$t $$v $$vh "$(DAC5_FIGS)" "gates_ok settle_ok" | tee -a $$out; \
	  xrun benches/blocks/comparator_tb.sp xc_cmp_$${n}_vh$$vh $$m $$h $$r $$cp $$t $$v $$vh "$(CMP_FIGS)" "cmp_ok cmp_cm_ok" | tee -a $$out; \
	  xrun benches/blocks/dacref_tb.sp xc_dacref_$${n}_vh$$vh $$m $$h $$r $$cp $$t $$v $$vh "$(DACREF_FIGS)" "" | tee -a $$out; \
	  xrun benches/blocks/dacref_lg.sp xc_dacref_lg_$${n}_vh$$vh $$m $$h $$r $$cp $$t $$v $$vh "$(DACREF_LG_FIGS)" "" | tee -a $$out; \
	done; \
	for b in sense trim startup sp rail; do \
	  signoff sim $(XC_CFG) $$b --corner $$n --samples 0 > $(XC)/$${b}_$$n.log 2>&1; rc=$$?; \
	  grep -E '^row ' $(XC)/$${b}_$$n.log | sed "s/^/xc $$b $$n: /" | tee -a $$out; \
	  [ $$rc -eq 0 ] || echo "xc $$b $$n: signoff sim exit $$rc FAIL" | tee -a $$out; \
	done; done; \
	echo "runs: $$(grep -c . $$out), failed: $$(grep -Ec 'FAIL|not met|missed|not measured' $$out)" | tee -a $$out; \
	! grep -Eq 'FAIL|not met|missed|not measured' $$out
