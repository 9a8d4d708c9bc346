# SKIPT make targets

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON := build/venv/bin/python
CONFIG := signoff/skipt.toml
BENCH ?= dc
CORNER ?= tt_027C_1v80
TYPICAL := tt_027C_1v80
BENCHES := dc step ac loop thd noise offset idd startup settle
TABLE_OUT ?= build/table

.PHONY: venv test sim table review clean

venv: build/venv/installed

build/venv/installed: requirements.txt
	@echo "venv: creating build/venv"
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run the unit tests, then every sign-off configuration, then show what is open
test: venv
	@echo "test: pytest on tests/"
	@status=0; $(PYTHON) -m pytest tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests, which is a failure"; exit 1; \
	elif [ $$status -ne 0 ]; then exit $$status; fi
	@failed=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || failed=1; \
	done; \
	echo "test: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$failed

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Print the design-review operating figures at the corners that the review names
review: venv
	@for corner in tt_027C_1v80 ss_n20C_1v62 ff_n20C_1v98; do \
	  echo "review: $$corner"; \
	  signoff sim $(CONFIG) review xnoise --corner $$corner --out build/review/$$corner || exit 1; \
	done

# Run every bench at the typical corner, two at a time, and show the rows
table: venv
	@echo "table: every bench at $(TYPICAL)"
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner $(TYPICAL) -j 2 --out $(TABLE_OUT) || status=$$?; \
	echo; \
	if [ -f $(TABLE_OUT)/spec/table.md ]; then cat $(TABLE_OUT)/spec/table.md; fi; \
	exit $$status

clean:
	rm -rf build/venv build/signoff build/table
