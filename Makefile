PYTHON_BASE ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
PYTHON := $(VENV)/bin/python
SITE := $(VENV)/lib/python3.12/site-packages
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test signoff clean

all: build

# the project is put on the path by a .pth file, because the venv holds no build backend
$(VENV)/installed: requirements.lock
	test -x $(PYTHON) || $(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -r requirements.lock
	echo "$(CURDIR)" > $(SITE)/virtloop.pth
	touch $@

build: $(VENV)/installed
	$(PYTHON) -m virtloop.build

test: build
	$(PYTHON) -m pytest -q

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
