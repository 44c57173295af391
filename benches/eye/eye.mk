# The eye on transistors, outside CI: the trim, then a PRBS7 transient on the
# RF view with the extracted core at the trimmed code, at 10 and 25 Gb/s, one
# signoff run a corner (benches/eye/eye_tr.toml), one corner after another;
# then the table (build/eye_tr/eye_tr.md) and docs/eye_tr.png of those runs.
EYE_TR_CFG := benches/eye/eye_tr.toml
EYE_TR_OUT ?= build/signoff/eye_tr
EYE_TR_CORNERS ?= tt ss_hot
.PHONY: eye-tr
eye-tr: setup all
	@test -n "$(RUN)" || { echo "make eye-tr RUN=<the run's name in the list of runs>"; exit 1; }
	@rc=0; for c in $(EYE_TR_CORNERS); do \
	  echo "eye-tr: $$c from $$(date -u +%H:%M:%S) UTC"; \
	  signoff sim $(EYE_TR_CFG) eye_tr --corner $$c --out $(EYE_TR_OUT)/$$c || rc=1; \
	done; \
	python3 benches/eye/eye_tr.py --report --runs $(EYE_TR_OUT) --corners $(EYE_TR_CORNERS) --run $(RUN) || rc=1; \
	exit $$rc
