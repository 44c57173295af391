# The Verilog-A model: its OSDI image, and the targets that run it outside CI.
MODEL_DIR := build/model

.PHONY: model model-corners model-png model-sweep
all: model
model: $(MODEL_DIR)/devra.osdi build/synth/lines.json

$(MODEL_DIR)/devra.osdi: model/devra.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; exit 1; }
	@test -s $@

# The line elements as JSON for the model's bench, from the same synth.py run
# as the committed views: the views it writes beside the JSON must equal spice/.
build/synth/lines.json: build/synth/cellcaps.txt synth/synth.py spice/lines_rf.sp spice/lines_bias.sp
	@mkdir -p $(MODEL_DIR)
	python3 synth/synth.py --caps $< --n $(SYNTH_N) --k $(SYNTH_K) \
	  --fcg $(SYNTH_FCG) --q $(SYNTH_Q) --q-run "$(SYNTH_Q_RUN)" --rf $(MODEL_DIR)/lines_rf.sp \
	  --bias $(MODEL_DIR)/lines_bias.sp --json $@.tmp >/dev/null
	cmp $(MODEL_DIR)/lines_rf.sp spice/lines_rf.sp && cmp $(MODEL_DIR)/lines_bias.sp spice/lines_bias.sp \
	  || { rm -f $@.tmp; echo "model: lines.json would not match the committed views: run make synth"; exit 1; }
	mv $@.tmp $@

# The model at every corner (the model row, as CI runs it), then its plot.
MODEL_RUNS := build/signoff/model.corners
.PHONY: model-corners model-png
model-corners: all
	signoff sim signoff/devra.toml model -j 2 --out $(MODEL_RUNS)

model-png:
	python3 model/plot.py docs/model_s21.png "S21: Verilog-A model (dashed) against the transistors (solid), model bench" \
	  $(foreach c,tt ss_hot ss_cold ff_cold,$(c)=$(MODEL_RUNS)/spec/model/$(c))

# Outside CI: the model bench at tt (trim, fit), then its model over VDDH
# 3.0/3.3/3.6 V and -40/27/85 C at that code: build/model/sweep/sweep.md.
MODEL_SWEEP_RUN := build/signoff/model.sweep
model-sweep: all
	@test -n "$(RUN)" || { echo "make model-sweep RUN=<the run's name in the list of runs>"; exit 1; }
	signoff sim signoff/devra.toml model --corner tt --out $(MODEL_SWEEP_RUN)
	python3 model/sweep.py $(MODEL_SWEEP_RUN)/spec/model/tt build/model/sweep $(RUN)
