# =============================================================================
# flow.mk             OpenROAD flow of the conversion logic, for inclusion
# =============================================================================

.PHONY: logic-flow

# Routed in build/flow
logic-flow: $(RTL_SOURCES)
	bash flow/logic_flow.sh
