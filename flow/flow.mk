# =============================================================================
# flow.mk             OpenROAD flow of the conversion logic, for inclusion
# =============================================================================

.PHONY: logic-flow logic-flow-test

# Routed in build/flow
logic-flow: $(RTL_SOURCES)
	bash flow/logic_flow.sh

logic-flow-test:
	python3 -m pytest -q flow
