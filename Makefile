# tyrwake: block benches, loop benches, tests and sign-off
CORNER ?= tt
N ?= 20
CANCEL ?= on
PYTHON ?= python3

.PHONY: test signoff

bench-%:
	$(PYTHON) -m tyrwake.block $* --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/tyrwake.toml
