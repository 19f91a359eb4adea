PYTHON ?= python3.11
KITS := sky130 sg13g2
EXTRAS_sky130 := sky130,test
EXTRAS_sg13g2 := sg13g2,test
export OMP_NUM_THREADS := 1

.PHONY: all venvs cells test pytest signoff clean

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

test: pytest signoff

# pytest exits 5 when it collects no test, which fails the recipe as it should.
pytest: all
	@start=$$(date +%s); status=0; .venv/sky130/bin/python -m pytest -q || status=$$?; \
	echo "=== stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); status=0; signoff run signoff/primitives_sky130.toml || status=$$?; \
	echo "=== stage signoff primitives_sky130: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
