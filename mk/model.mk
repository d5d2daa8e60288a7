# Model bench at tt, and the sequencer bench's front-end timing taken from it

MODEL_RECORD ?= build/model_tt/spec/model/tt/model.json

.PHONY: model-tt timing

model-tt: build
	signoff sim $(CONFIG) model --corner tt --out build/model_tt

# write through a temporary file so that a failed read leaves the include intact
timing:
	$(PYTHON) -m model.timing $(MODEL_RECORD) > tb/cw_frontend_timing.svh.new
	mv tb/cw_frontend_timing.svh.new tb/cw_frontend_timing.svh
