PYTHON ?= python3.11
KITS := sky130 sg13g2
EXTRAS_sky130 := sky130,test
EXTRAS_sg13g2 := sg13g2,test
export OMP_NUM_THREADS := 1

.PHONY: all venvs cells test pytest geometry rules kit-lvs signoff clean

all: venvs cells

venvs: $(KITS:%=.venv/%/installed)

.venv/%/installed: pyproject.toml
	rm -rf .venv/$*
	$(PYTHON) -m venv .venv/$*
	.venv/$*/bin/pip install --quiet --upgrade pip
	.venv/$*/bin/pip install --quiet -e ".[$(EXTRAS_$*)]"
	touch $@

cells: venvs
	.venv/sky130/bin/python -m isecap.build --kit sky130 --out build/sky130
	.venv/sg13g2/bin/python -m isecap.build --kit sg13g2 --out build/sg13g2

test: pytest geometry rules kit-lvs signoff

# Each kit's tests run in its own environment, and kit-neutral ones with the first kit.
# pytest exits 5 when it collects no test, which fails the recipe as it should.
pytest: all
	@start=$$(date +%s); status=0; \
	for kit in $(KITS); do .venv/$$kit/bin/python -m pytest -q --kit $$kit || status=1; done; \
	echo "=== stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

# The geometry check reads the cells as they are built, so it is run after make. A kit with
# no built cell is passed over, and no built cell at all is a failure.
geometry:
	@start=$$(date +%s); status=0; found=0; \
	for kit in $(KITS); do \
		set -- build/$$kit/*.gds; [ -e "$$1" ] || continue; found=1; \
		PYTHONPATH=$(CURDIR) .venv/$$kit/bin/python -m isecap.geometry --kit $$kit "$$@" || status=1; \
	done; \
	if [ $$found = 0 ]; then echo "geometry: no built cell under build/; run make first" >&2; status=1; fi; \
	echo "=== stage geometry: $$(( $$(date +%s) - start )) s"; exit $$status

# Our own LU.b and wide-line spacing measurements of the built SG13G2 cells, which fail
# when no cell is built.
rules:
	@start=$$(date +%s); status=0; \
	set -- build/sg13g2/*.gds; \
	if [ -e "$$1" ]; then \
		PYTHONPATH=$(CURDIR) .venv/sg13g2/bin/python rules/lu_b.py "$$@" || status=1; \
		PYTHONPATH=$(CURDIR) .venv/sg13g2/bin/python rules/wide_space.py "$$@" || status=1; \
	else echo "rules: no built SG13G2 cell under build/sg13g2; run make first" >&2; status=1; fi; \
	echo "=== stage rules: $$(( $$(date +%s) - start )) s"; exit $$status

# The kit's own KLayout LVS of every SG13G2 cell with devices, beside signoff's Magic and
# netgen. The deck extracts no circuit from guard_ring, which holds none.
kit-lvs: all
	@start=$$(date +%s); status=0; \
	echo "kit lvs: guard_ring: not compared, because it holds no device (signoff/pending)"; \
	PYTHONPATH=$(CURDIR) .venv/sg13g2/bin/python -m isecap.kit_lvs --kit sg13g2 --out build/sg13g2/kit_lvs \
		$$(ls build/sg13g2/*.gds | grep -v '/guard_ring\.gds$$') || status=1; \
	echo "=== stage kit-lvs: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@status=0; for name in primitives_sky130 primitives_sg13g2; do \
		start=$$(date +%s); signoff run signoff/$$name.toml || status=1; \
		echo "=== stage signoff $$name: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

clean:
	rm -rf build
