# =============================================================================
# model.mk            Model records outside CI
# =============================================================================

MODEL_RECORDS := build/records/model

.PHONY: model-records

# Every model run at every corner and both supply ends writes its parameters,
# and a missed row is a record, so make goes on to write the tables.
model-records: all
	-signoff sim benches/records.toml model --corner typical,slow_cold,fast_hot -j 2 --out $(MODEL_RECORDS)/runs
	python3 -m model.records $(MODEL_RECORDS)/runs $(MODEL_RECORDS)
