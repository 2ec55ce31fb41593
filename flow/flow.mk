# Stock OpenROAD flow on homtrap_logic and its figures

FLOW_HOME   ?= /opt/orfs/flow
FLOW_CORES  ?= 2
FLOW_WORK   := build/flow
FLOW_LOGS    = $(FLOW_WORK)/logs/ihp-sg13g2/homtrap_logic/base
FLOW_REPORTS = $(FLOW_WORK)/reports/ihp-sg13g2/homtrap_logic/base
FLOW_INPUTS := $(LOGIC_RTL) flow/config.mk flow/homtrap_logic.sdc flow/make_tracks.tcl \
               flow/fastroute.tcl flow/carry_gates.tcl \
               flow/corner_slack.tcl flow/run_flow.sh

.PHONY: flow flow-figures

flow: $(FLOW_WORK)/flow.done

$(FLOW_WORK)/flow.done: $(FLOW_INPUTS)
	@FLOW_HOME=$(FLOW_HOME) FLOW_CORES=$(FLOW_CORES) flow/run_flow.sh

# The bench runs the flow afresh every time, so its figures are those of the sources at hand.
# Only violations and worst slack reach stdout.
flow-figures:
	@FLOW_HOME=$(FLOW_HOME) FLOW_CORES=$(FLOW_CORES) flow/run_flow.sh
	@python3 scripts/flow_figures.py --route $(FLOW_LOGS)/5_2_route.json \
		--final $(FLOW_LOGS)/6_report.json --corners $(FLOW_REPORTS)/6_corner_slack.rpt \
		--drc $(FLOW_REPORTS)/6_drc.lyrdb --times $(FLOW_WORK)/flow_time.txt
