# KIELO build and test targets

PYTHON ?= python3
CORNER ?= tt
FREF ?= 6e8
WAKE_ERROR ?= 50

.PHONY: test unit logic signoff lock blocks gains range tables pending pump-mismatch crossings loop-crossings mismatch-lock mismatch-long \
	dac-mismatch clean

# Run everything that CI runs
test: unit logic signoff pending

unit:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run_icarus.sh

signoff:
	signoff run signoff/kielo.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Typical lock transient from standby, with its plot
lock:
	$(PYTHON) benches/kielo_bench.py loop --corner $(CORNER) --fref $(FREF) --wake-error $(WAKE_ERROR) \
		--plot doc/lock_$(CORNER).png

blocks:
	$(PYTHON) benches/kielo_bench.py blocks --corner $(CORNER) --fref $(FREF)

# Loop gain and first edge where the line meets the reference and at both DAC ends of every band
gains:
	$(PYTHON) benches/kielo_bench.py gains --corner $(CORNER) --fref $(FREF)

# Band ends alone, for the range and overlap at one corner
range:
	$(PYTHON) benches/kielo_bench.py range --corner $(CORNER) --fref $(FREF)

# Planted pump mismatch against the clean loop (design review R6)
pump-mismatch:
	bash benches/pump_mismatch.sh

# One mismatch sample locked by VC against its corrected free run, at ss hot and cold
LOCK_SAMPLE ?= 18
mismatch-lock:
	$(PYTHON) benches/mismatch.py --corner ss --temp -40 --samples 0 --lock-sample $(LOCK_SAMPLE) --dir build/mismatch_lock/cold
	$(PYTHON) benches/mismatch.py --corner ss --temp 125 --samples 0 --lock-sample $(LOCK_SAMPLE) --dir build/mismatch_lock/hot

# The mismatch bench on more seeds than CI runs, at ss hot and cold (design review R27)
LONG_SAMPLES ?= 100
mismatch-long:
	$(PYTHON) benches/mismatch.py --corner ss --temp -40 --samples $(LONG_SAMPLES) --dir build/mismatch_long/cold
	$(PYTHON) benches/mismatch.py --corner ss --temp 125 --samples $(LONG_SAMPLES) --dir build/mismatch_long/hot

# Seeded mismatch of the bias DAC over all 256 codes, cold at tt and ss (design review R15)
DAC_SAMPLES ?= 30
dac-mismatch:
	$(PYTHON) benches/dac_mismatch.py --corner tt --temp -40 --samples $(DAC_SAMPLES) --dir build/dac_mismatch/tt_cold
	$(PYTHON) benches/dac_mismatch.py --corner ss --temp -40 --samples $(DAC_SAMPLES) --dir build/dac_mismatch/ss_cold

# Every block's shortest bench at the corners and the crossings (doc/crossings.md)
crossings:
	$(PYTHON) benches/crossings.py

# Loop bench at ss, -40 C and ff, 125 C, both supplies, references and wake signs (design review R26)
# LOOP_ONLY picks runs by the words of their names, for example LOOP_ONLY=ff,735mV,1000MHz,-50ps.
JOBS ?= 2
LOOP_ONLY ?=
loop-crossings:
	$(PYTHON) benches/loop_crossings.py --jobs $(JOBS) $(addprefix --only ,$(LOOP_ONLY))

# Regenerate the gm/ID and delay tables
tables:
	$(PYTHON) tables/generate.py

clean:
	rm -rf build
