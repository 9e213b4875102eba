# Recipes call the package from this tree, never an installed script, because signoff plants
# its faults in a copy of the tree and rebuilds there.
PYTHON ?= python3
BORTUNE = PYTHONPATH=. $(PYTHON) -m bortune
BLOCKS = vref500

.PHONY: all views check test emit lock fit fits $(addprefix views-,$(BLOCKS)) $(addprefix signoff-,$(BLOCKS))

all: signoff-vref500

views: $(addprefix views-,$(BLOCKS))

$(addprefix views-,$(BLOCKS)): views-%:
	$(BORTUNE) build designs/$*

# The upward-sweep rows can't be judged under signoff's ngspice settings (signoff/pending), so
# an own run of the same deck in ngspice's default mode stands in for them.
$(addprefix signoff-,$(BLOCKS)): signoff-%: views-% fits
	signoff run signoff/$*.toml
	signoff extract signoff/$*.toml
	$(BORTUNE) continuation $*

# device fits, refreshed in data/fits (fit) or rebuilt in build/fits for comparison (fits)
fit: views-vref500
	$(BORTUNE) fit --biases

fits: views-vref500
	$(BORTUNE) fit --biases --out build/fits

test:
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

check: test
	@status=0; for block in $(BLOCKS); do \
		$(MAKE) --no-print-directory signoff-$$block || status=1; \
	done; exit $$status

# committed views, refreshed from the sizings
emit:
	for block in $(BLOCKS); do $(BORTUNE) emit designs/$$block || exit 1; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .
