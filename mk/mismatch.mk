# SYSTEM BENCH OVER MISMATCH SEEDS

SEEDS_DIR ?= build/seeds
SEEDS_COUNT ?= 10
SEEDS_JOBS ?= 2
SEEDS_RECORD ?= doc/system_seeds.rst

.PHONY: system-seeds

# The record is written whatever signoff returns, so failed seeds are kept,
# and the target then fails with signoff's status.
system-seeds: rtl layout
	mkdir -p $(dir $(SEEDS_DIR))
	status=0; \
	signoff sim mk/system_seeds.toml system --corner tt --samples $(SEEDS_COUNT) \
	  -j $(SEEDS_JOBS) --out $(SEEDS_DIR) > $(SEEDS_DIR).log 2>&1 || status=$$?; \
	commit="$(RUN_COMMIT)"; \
	$(PYTHON) -m tarcab.drift $(SEEDS_DIR)/spec/system --expected $(SEEDS_COUNT) \
	  --commit "$$commit" --config signoff/tarcab.toml > $(SEEDS_RECORD) || status=1; \
	exit $$status
