# lizard-start

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff coldstart gmid crossings

# the project's test command: measurement tests, then every sign-off configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# the main job: the whole cold start at typical, with its figures
coldstart:
	signoff sim signoff/lizard_start.toml coldstart --corner tt

# gm/ID tables of the kit devices (about 20 s)
gmid:
	$(PYTHON) tools/gmid.py --out tables/gmid

# each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings:
	$(PYTHON) tools/crossings.py --out doc/crossings.md
