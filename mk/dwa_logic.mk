# DWA LOGIC CHECKS
.PHONY: dwa-logic dwa-flow

dwa-logic:
	$(PYTHON) benches/dwa_logic.py tb
	$(PYTHON) benches/dwa_logic.py reset

# Runs the stock flow at both corners in build/dwa_flow, a few minutes on two cores
dwa-flow:
	$(PYTHON) flow/dwa_flow.py
