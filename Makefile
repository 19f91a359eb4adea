PYTHON ?= python3.11
KITS := sky130 sg13g2
EXTRAS_sky130 := sky130,test
EXTRAS_sg13g2 := sg13g2,test
export OMP_NUM_THREADS := 1

.PHONY: all venvs cells test pytest geometry signoff clean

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

test: pytest geometry signoff

# pytest exits 5 when it collects no test, which fails the recipe as it should.
pytest: all
	@start=$$(date +%s); status=0; .venv/sky130/bin/python -m pytest -q || status=$$?; \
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

signoff: all
	@start=$$(date +%s); status=0; signoff run signoff/primitives_sky130.toml || status=$$?; \
	echo "=== stage signoff primitives_sky130: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
