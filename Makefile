# ==============================================================================
# Makefile  Build, simulation and test of cbpf
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/cbpf.toml
BENCHES := ota ac hd3 noise idd stability startup modecap top

.PHONY: all gmid sim flow logic crossings sweeps plots test pytest signoff pending clean

all: rtl

include rtl/rules.mk
include layout/rules.mk

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------
gmid:
	$(PYTHON) tools/gmid.py --out build/gmid --summary

# ------------------------------------------------------------------------------
# Typical run of every bench, in parallel
# ------------------------------------------------------------------------------
sim: rtl
	@mkdir -p build/sim
	@printf '%s\n' $(BENCHES) | xargs -P 8 -I{} sh -c \
	  'signoff sim $(CONFIG) {} --corner tt --samples 0 --out build/sim/{} > build/sim/{}.log 2>&1; \
	   grep -E "^{} tt:" build/sim/{}.log || { echo "{}: failed, see build/sim/{}.log"; exit 1; }'

# ------------------------------------------------------------------------------
# Digital flow of trim_fsm, prints its routing and slack figures
# ------------------------------------------------------------------------------
flow:
	$(PYTHON) flow/flow.py --out build/flow

# ------------------------------------------------------------------------------
# Logic bench and reset test of trim_fsm, prints failures and unknown outputs
# ------------------------------------------------------------------------------
logic:
	$(PYTHON) benches/logic.py --out build/logic

# ------------------------------------------------------------------------------
# Shortest bench of each block at the crossed corners, into doc/crossings.rst
# ------------------------------------------------------------------------------
# Not part of CI. Three single-thread runs at a time, about 25 minutes of CPU.
crossings:
	$(PYTHON) tools/crossings.py --out build/crossings --doc doc/crossings.rst --jobs 3

# ------------------------------------------------------------------------------
# Model sweeps over codes, passive corners and mismatch, into doc/sweeps.rst
# ------------------------------------------------------------------------------
# Not part of CI. Two single-thread runs at a time.
sweeps:
	$(PYTHON) tools/sweeps.py --out build/sweeps --doc doc/sweeps.rst --jobs 2

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------------------
plots:
	@test -f build/sweeps/mc_ss_cold.txt || $(MAKE) sweeps
	$(PYTHON) tools/plots.py --out build/plots --doc doc --jobs 3

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: rtl layout pytest signoff pending

pytest: rtl
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side, since the extracted pole runs are
# few but long. Each log is printed whole once both have ended.
signoff: rtl layout
	@mkdir -p build
	@signoff run $(CONFIG) -j 6 > build/signoff-cbpf.log 2>&1 & cbpf=$$!; \
	signoff run signoff/cpole.toml -j 2 > build/signoff-cpole.log 2>&1; cpole=$$?; \
	wait $$cbpf; cbpf=$$?; \
	cat build/signoff-cbpf.log build/signoff-cpole.log; \
	echo "signoff: cbpf exited with $$cbpf, cpole with $$cpole"; \
	test $$cbpf -eq 0 && test $$cpole -eq 0

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
