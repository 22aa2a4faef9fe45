# ------------------------------------------------------------------------------------------------------------
# Makefile  Build, test, sign-off and release targets
# ------------------------------------------------------------------------------------------------------------

PY      ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
PY313   ?= /usr/bin/python3
VENV313 := .venv313
VPY313  := $(VENV313)/bin/python
JOBS    ?=

.PHONY: venv venv-313 lib lib-plain lib-extracted test test-313 signoff report bench release clean

# venv with the project installed editable
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -e '.[test]'
	touch $@

# second venv from Debian's python3 (3.13)
venv-313: $(VENV313)/.installed
$(VENV313)/.installed: pyproject.toml
	@$(PY313) -c 'import venv, ensurepip' 2>/dev/null || { echo "$(PY313) is missing or lacks venv"; exit 1; }
	$(PY313) -m venv $(VENV313)
	$(VPY313) -m pip install -q --upgrade pip
	$(VPY313) -m pip install -q -e '.[test]'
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

test-313: venv-313
	$(VPY313) -m pytest -q -p no:cacheprovider tests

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
