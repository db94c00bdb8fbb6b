# recsar model: `make model` fits the blocks at typical (through the sign-off's model bench) and prints
# SNDR, SFDR and every fitted parameter of that run.
MODEL_OUT := build/signoff/recsar.model

.PHONY: model
model: $(VIEWS)
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_OUT)
	@cat $(MODEL_OUT)/spec/model/tt/command.log
