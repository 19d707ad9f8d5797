PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/kokringcdr.toml

.PHONY: deps unit lane blocks fd mismatch logic pd-ratio crossed test plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest

unit: deps
	$(PYTHON) -m pytest -q -rx tests

lane: deps
	$(PYTHON) scripts/lane.py --corner $(CORNER)

blocks: deps
	$(PYTHON) scripts/blocks.py --corner $(CORNER)

fd: deps
	$(PYTHON) scripts/fd_pull.py --corner $(CORNER)

mismatch: deps
	$(PYTHON) scripts/mismatch.py --corner $(CORNER)

logic: deps
	$(PYTHON) scripts/logic.py

pd-ratio: deps
	$(PYTHON) scripts/pd_ratio.py

crossed: deps
	$(PYTHON) scripts/crossed.py $(if $(CROSSING),--corner $(CROSSING))

test: unit
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	signoff run $(CONFIG)

plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_lane.py
	$(PYTHON) scripts/plot_training.py

clean:
	rm -rf build spec
