# Dutile: read top to bottom.
#   make            venv if missing, then build and sign off the default size; ends with its
#                   verdict (build/n<N>m<M>/verdict.md): non-zero on a DRC/LVS failure, a stage
#                   that did not run, or a failing spec row not in the unmet list
#   make test       short form of every bench (CI)
#   make all-sizes  every N = 4..8 plus extra splits at N = 6
#   make mc         long Monte Carlo sweeps
#   make bench      performance table (build/bench.md)
#   make unmet      the unmet list (spec/unmet.yaml): every figure not met, everything not built
#   make release    tag v$(VERSION); refused while the unmet list holds a row not out of reach

PYTHON3  ?= python3.11
VENV     := .venv
PY       := $(VENV)/bin/python
DUTILE   := $(PY) -m dutile
BITS     ?= 6
CORNERS  ?= default
BUILD    := build

.PHONY: all venv default hand spec unmet test release all-sizes mc bench clean

all: default

# ---- the project venv (uv is installed into the venv itself) -------------------------------
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	@command -v $(PYTHON3) >/dev/null || { echo "make: missing tool: $(PYTHON3)"; exit 1; }
	test -x $(PY) || $(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check uv
	$(VENV)/bin/uv pip install -q --python $(PY) -r requirements.txt
	touch $@

# ---- the default size: hand analysis, blocks, sign-off, then the verdict (also after a failed
# build: the stages that did not run are its FAIL lines; the build's exit status comes first) ---
default: venv
	$(DUTILE) hand --bits $(BITS)
	rc=0; $(DUTILE) build --bits $(BITS) --corners $(CORNERS) || rc=$$?; \
	$(PY) -m dutile.verdict --bits $(BITS) --corners $(CORNERS) || { v=$$?; [ $$rc -ne 0 ] || rc=$$v; }; \
	exit $$rc

hand: venv
	$(DUTILE) hand --bits $(BITS) --doc docs/hand-analysis.md

spec: venv
	$(DUTILE) spec

unmet: venv
	$(DUTILE) unmet

# ---- tests: short form of every bench, then the unmet list (last line: `unmet: K rows`) ------
test: venv
	@rc=0; $(PY) -m pytest -q -m "not long" --durations=30 tests || rc=$$?; \
	echo; echo "== unmet list (spec/unmet.yaml) =="; $(DUTILE) unmet || rc=$$?; exit $$rc

# ---- release: a version tag, only with an empty unmet list (out-of-reach rows excepted) -------
VERSION = $(shell sed -n 's/^__version__ = "\(.*\)"/\1/p' dutile/__init__.py)
release: venv
	$(DUTILE) unmet --release
	git tag -a v$(VERSION) -m "Dutile $(VERSION)"

# ---- long sweeps -------------------------------------------------------------------------------
all-sizes: venv
	for n in 4 5 6 7 8; do $(DUTILE) build --bits $$n --corners $(CORNERS) || exit 1; done
	$(DUTILE) build --bits 6 --msb 3 --corners $(CORNERS)
	$(DUTILE) build --bits 6 --msb 5 --corners $(CORNERS)

mc: venv
	$(PY) -m pytest -q -m long tests

bench: venv
	$(PY) -m dutile.bench $(BUILD)/bench.md

clean:
	rm -rf $(BUILD)
