# Sequencer place and route

FLOW_BUILD := build/flow

.PHONY: flow

flow:
	SIGNOFF_DIR=$(FLOW_BUILD) bash flow/run_flow.sh
