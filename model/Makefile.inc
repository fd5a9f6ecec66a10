# model/Makefile.inc: long records of cabimon_ctrl on the channel model (outside CI).
# Each prints its summary and keeps its cycles in build/model/RECORD.log. PARAMS selects
# the parameter file (the model bench writes one into its run folder).
PARAMS ?= model/params_tt.txt
MODEL_RECORDS := linearity noise cap33 sweep trim

.PHONY: model-records $(addprefix model-,$(MODEL_RECORDS))

model-records: $(addprefix model-,$(MODEL_RECORDS))

$(addprefix model-,$(MODEL_RECORDS)): model-%:
	tclsh model/records.tcl $* $(PARAMS)
