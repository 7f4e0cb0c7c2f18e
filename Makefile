# mastcascode: 2.4 GHz cascode inverse class-F PA on SKY130.
#   make          builds the logic's image and runs the whole PA at typical; prints its figures
#   make test     the project's own tests: measurements, sizing tables' script, pa_ctrl in Icarus
#   make plots    the pa run's waveforms and spectrum as doc/pa_tt.png
#   make tables   the gm/ID, fT, Ron and capacitance tables and the inverter delay (build/tables)
#   make signoff  the whole sign-off (signoff run signoff/pa.toml); only SIGNOFF PASS signs off
#   make layout   the drawn core's GDS (build/gds), which signoff/pa_ref.toml and pa_decap.toml read
#   make layout-plot  the picture of pa_ref's layout as doc/pa_ref_layout.png (KLayout's Python)
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all pa plots test tables signoff layout layout-plot clean
all: pa

include rtl/build.mk

# the pa bench at typical with VDDB 1.8 V and no mismatch sample (about 1.5 minutes); it prints
# every figure and exits non-zero while a row misses (signoff/pending lists those)
pa: rtl
	signoff sim signoff/pa.toml pa --corner tt --samples 0 --at vddb=1.8

# the plot of the last `make pa` run's waveforms and spectrum (doc/pa_tt.png; needs matplotlib)
plots:
	$(PYTHON) design/plot_pa.py build/signoff/pa.sim.pa/spec/pa/tt_vddb_1.8/pa.dat \
	  doc/pa_tt.png "pa bench, tt, VDDPA 1.8 V, VDDB 1.8 V: schematic (make plots)"

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test

tables:
	$(PYTHON) design/gmid.py --out build/tables

signoff: rtl
	signoff run signoff/pa.toml

layout:
	$(PYTHON) layout/core.py build/gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/pa_ref.gds doc/pa_ref_layout.png

clean:
	rm -rf build
