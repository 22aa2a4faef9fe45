# ------------------------------------------------------------------------------------------------------------
# Makefile  Build, test, sign-off and release targets
# ------------------------------------------------------------------------------------------------------------

PY ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
JOBS ?=

.PHONY: venv lib lib-plain lib-extracted test signoff report bench release clean

# venv with the project installed editable
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -e '.[test]'
	touch $@

# CI sample libraries
lib: lib-plain lib-extracted

lib-plain: venv
	$(VENV)/bin/ucharge lib --netlist plain $(if $(JOBS),-j $(JOBS))

lib-extracted: venv
	$(VENV)/bin/ucharge lib --netlist extracted $(if $(JOBS),-j $(JOBS))

# tests, sign-off and figures
test: venv
	$(VPY) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run signoff/sky130hd_plain.toml
	signoff run signoff/sky130hd_extracted.toml

report: venv
	$(VENV)/bin/ucharge report

bench: venv
	$(VENV)/bin/ucharge bench

# every constraint table, under build/release/
release: venv
	rm -rf build/release
	$(VENV)/bin/ucharge lib --netlist plain --release $(if $(JOBS),-j $(JOBS))
	$(VENV)/bin/ucharge lib --netlist extracted --release $(if $(JOBS),-j $(JOBS))
	signoff run signoff/sky130hd_release.toml
	signoff run signoff/sky130hd_release_extracted.toml

clean:
	rm -rf build
