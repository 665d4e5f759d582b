.PHONY: logic flow

logic:
	tclsh benches/logic/run.tcl

flow:
	tclsh flow/run.tcl
