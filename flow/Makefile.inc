# flow/Makefile.inc: the stock ORFS flow of cf_cal and its figures; include it
# from the top Makefile. Needs FLOW_HOME (the ORFS flow folder).
.PHONY: flow flow-test

flow:
	tclsh flow/run.tcl build/flow

flow-test:
	tclsh tests/flow_test.tcl
