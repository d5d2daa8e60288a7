# Second avalanche swept through the recharge and re-arm at tt
.PHONY: rearm-sweep

rearm-sweep: build
	$(PYTHON) benches/rearm_sweep.py
