# PYTHON only makes the project's own environment; every command runs in that environment
PYTHON ?= python3
VENV = build/venv
VENV_PYTHON = $(VENV)/bin/python
DESIGN ?= designs/multiplier.toml
GIMTRIODE = $(VENV_PYTHON) -m gimtriode.cli
STAMP = $(VENV)/.installed
TABLES = build/gmid/.built
WORKERS ?=
CORNERS ?= tt,ff,ss,sf,fs

.PHONY: all setup size netlist layout views unchanged studies guard-ring tables test sim signoff check clean

all: setup size netlist layout
	@echo "built from $(DESIGN):"
	@find build/cells build/benches build/layout build/mag build/gds -type f ! -name '*.log' | sort

setup: $(STAMP)

$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "$(PYTHON) is older than Python 3.11"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	@touch $@

# the sizing record is written beside the design and committed, so a build that changes it shows in git
size: setup tables
	$(GIMTRIODE) size $(DESIGN)

# the record is refused unless it matches the specification and the tables that it was sized from
netlist: setup tables
	$(GIMTRIODE) netlist $(DESIGN)

layout: setup netlist
	$(GIMTRIODE) layout $(DESIGN)

# the committed views are copied from build/ here and nowhere else
views: netlist layout
	mkdir -p cells benches layout
	cp build/cells/*.spice cells/
	cp build/benches/*.sp benches/
	cp build/layout/*.tcl layout/

unchanged:
	@git diff --exit-code --stat -- . ':(exclude)signoff/pending' || { echo "a build step changed a committed file"; exit 1; }
	@extra=$$(git ls-files --others --exclude-standard -- cells benches layout lef); \
	  if [ -n "$$extra" ]; then echo "a build step wrote into a committed folder: $$extra"; exit 1; fi

# every committed netlist of the studies is written again by its generator and compared
studies: setup
	$(MAKE) --no-print-directory -C studies/conveyor check PYTHON="$(CURDIR)/$(VENV_PYTHON)"

guard-ring: layout
	$(GIMTRIODE) guard-ring build/gds/triode_quad.gds --cell triode_quad

# one ngspice run a core found, or WORKERS runs at once; the tables follow the code that sweeps the devices
tables: setup $(TABLES)

$(TABLES): gimtriode/gmid.py gimtriode/spice.py gimtriode/kit.py
	$(GIMTRIODE) tables $(if $(WORKERS),--workers $(WORKERS))
	@touch $@

sim: setup tables
	$(GIMTRIODE) sim $(DESIGN) --corner $(CORNERS) $(if $(WORKERS),--workers $(WORKERS))

test: setup
	$(VENV_PYTHON) -m pytest -q -p no:cacheprovider

signoff: setup
	signoff run signoff/multiplier.toml

check: setup
	@bash scripts/timed.sh "gm/ID tables" $(MAKE) --no-print-directory tables
	@bash scripts/timed.sh "size the design" $(MAKE) --no-print-directory size
	@bash scripts/timed.sh "render netlists" $(MAKE) --no-print-directory netlist
	@bash scripts/timed.sh "draw layouts" $(MAKE) --no-print-directory layout
	@bash scripts/timed.sh "committed files unchanged" $(MAKE) --no-print-directory unchanged
	@bash scripts/timed.sh "study netlists reproduced" $(MAKE) --no-print-directory studies
	@bash scripts/timed.sh "guard-ring check" $(MAKE) --no-print-directory guard-ring
	@bash scripts/timed.sh "signoff run signoff/multiplier.toml" $(MAKE) --no-print-directory signoff
	@bash scripts/timed.sh "unit tests" $(MAKE) --no-print-directory test
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build
