# ==============================================================================
# model.mk            behavioural model against the transistors
# ==============================================================================

model_saved_goal := $(.DEFAULT_GOAL)

MODEL_CONFIG ?= signoff/pulsegen.toml
MODEL_CORNER ?= tt
MODEL_OUT    ?= build/model/$(MODEL_CORNER)

.PHONY: model

# One corner through the sign-off's own netlists, as CI runs the bench
model: all python-packages
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNER) --samples 0 --out $(MODEL_OUT)

.DEFAULT_GOAL := $(model_saved_goal)
