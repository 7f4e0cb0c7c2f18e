# mastcascode: 2.4 GHz cascode inverse class-F PA on SKY130.
#   make          builds the logic's image and runs the whole PA at typical; prints its figures
#   make test     the project's own tests: measurements, sizing tables' script, pa_ctrl in Icarus
#   make tables   the gm/ID, fT, Ron and capacitance tables and the inverter delay (build/tables)
#   make signoff  the whole sign-off (signoff run signoff/pa.toml); only SIGNOFF PASS signs off
PYTHON ?= python3

.PHONY: all pa test tables signoff clean
all: pa

include rtl/build.mk

pa: rtl
	signoff sim signoff/pa.toml pa --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test

tables:
	$(PYTHON) design/gmid.py --out build/tables

signoff: rtl
	signoff run signoff/pa.toml

clean:
	rm -rf build
