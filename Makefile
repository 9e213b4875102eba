# Recipes call the package from this tree, never an installed script, because signoff plants
# its faults in a copy of the tree and rebuilds there.
PYTHON ?= python3
BORTUNE = PYTHONPATH=. $(PYTHON) -m bortune
BLOCKS = vref500

# Code paths of NumPy and OpenBLAS that every x86-64 host can run, so that a host with AVX-512
# takes none that tests/test_hosts.py does not cover. The generated fits and predictions must
# come out byte for byte the same on every host that runs CI.
export NPY_DISABLE_CPU_FEATURES = X86_V4 AVX512_ICL AVX512_SPR
export OPENBLAS_CORETYPE = Prescott
export OPENBLAS_NUM_THREADS = 1
# The C maths library's AVX2 and FMA variants are masked for the fit and the predictions alone:
# ngspice runs about 16 % slower on the masked variants, and signoff's benches need no fixed
# bytes (doc/benches.md).
FIXED_MATHS = GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4

# JOBS=N caps the cores of signoff, the fit and the stand-in; by default each takes the cores
# that its CPU affinity allows
JOBS ?=
SIGNOFF_JOBS = $(if $(JOBS),-j $(JOBS))
BORTUNE_JOBS = $(if $(JOBS),--jobs $(JOBS))

.PHONY: all views check test emit lock fit fits predict $(addprefix views-,$(BLOCKS)) $(addprefix signoff-,$(BLOCKS)) $(addprefix predictions-,$(BLOCKS))

all: signoff-vref500

views: $(addprefix views-,$(BLOCKS))

$(addprefix views-,$(BLOCKS)): views-%:
	$(BORTUNE) build designs/$*

# The predictions from the sizing and the committed device tables, which the tc bench's post
# step holds against ngspice; signoff compares them with the committed
# designs/CELL/predictions.json. They live outside build/views, so that a fault that remakes
# the views leaves them as the clean sizing made them.
$(addprefix predictions-,$(BLOCKS)): predictions-%:
	$(FIXED_MATHS) $(BORTUNE) predict designs/$* --out build/predictions/$*.json $(BORTUNE_JOBS)

# The upward-sweep rows can't be judged under signoff's ngspice settings (signoff/pending), so
# an own run of the same deck in ngspice's default mode stands in for them. It runs first, so
# that signoff's verdict is the last line printed; a failed stand-in still fails the recipe.
$(addprefix signoff-,$(BLOCKS)): signoff-%: views-% $(if $(FITTED),,fits) predictions-%
	signoff extract $(SIGNOFF_JOBS) --out build/signoff-extract/$* signoff/$*.toml
	status=0; $(BORTUNE) continuation $(BORTUNE_JOBS) $* || status=1; \
	signoff run $(SIGNOFF_JOBS) signoff/$*.toml || status=1; exit $$status

# Device fits, refreshed in data/fits (fit) or rebuilt in build/fits for comparison (fits);
# signoff compares the two byte for byte
fit: views-vref500
	$(FIXED_MATHS) $(BORTUNE) fit --biases $(BORTUNE_JOBS)

fits: views-vref500
	$(FIXED_MATHS) $(BORTUNE) fit --biases --keep --out build/fits $(BORTUNE_JOBS)

# FIT_RUNS=DIR: the emulated-host test refits on the ngspice runs that a fit kept there
test:
	BORTUNE_FIT_RUNS=$(FIT_RUNS) PYTHONPATH=. $(PYTHON) -m pytest -q tests

# The fit goes first and keeps its ngspice runs, so that the emulated-host test refits on them
# instead of running ngspice once more, and the blocks' recipes don't fit again.
check: fits
	@$(MAKE) --no-print-directory test FIT_RUNS=build/fit-run
	@status=0; for block in $(BLOCKS); do \
		$(MAKE) --no-print-directory FITTED=yes signoff-$$block || status=1; \
	done; exit $$status

# committed predictions, refreshed from the sizings and data/fits
predict:
	for block in $(BLOCKS); do $(FIXED_MATHS) $(BORTUNE) predict designs/$$block $(BORTUNE_JOBS) || exit 1; done

# committed views, refreshed from the sizings
emit:
	for block in $(BLOCKS); do $(BORTUNE) emit designs/$$block || exit 1; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .
