# doc/plots/Makefile.inc: the datasheet's plots, drawn from a finished sign-off run.
# PLOT_RUN is that run's folder. The ac and cycle decks of its typical corner are run
# again by hand with their curves written out (ac about 10 s, cycle about 30 minutes;
# ngspice makes no measures when it writes a raw file, so the cycle's figures stay the run's).

PLOT_RUN ?= build/signoff/cabimon
PLOT_TT  := tt_37C_3v1
PLOT_ENV := PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT)
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: plots
plots: docs/img/transfer.png docs/img/ac.png docs/img/trim_residue.png docs/img/cycle.png top-png

docs/img/transfer.png: doc/plots/transfer.tcl doc/plots/chart.tcl
	tclsh doc/plots/transfer.tcl $(PLOT_RUN)/spec/transfer $@

docs/img/trim_residue.png: doc/plots/residue.tcl doc/plots/chart.tcl
	tclsh doc/plots/residue.tcl $(PLOT_RUN)/spec/trim $@

build/plots/ac/ac_out.txt:
	rm -rf build/plots/ac && mkdir -p build/plots && cp -r $(PLOT_RUN)/spec/ac/$(PLOT_TT) build/plots/ac
	cp $(SPICEINIT) build/plots/ac/.spiceinit && echo "set num_threads=1" >> build/plots/ac/.spiceinit
	sed -i 's/^print f3db_hz gain_1hz$$/&\nlet gph = 180\/pi*ph(v(OUT))\nwrdata ac_out.txt gdb gph/' build/plots/ac/run.sp
	cd build/plots/ac && $(PLOT_ENV) ngspice -b run.sp > rerun.log 2>&1
	grep -h '^f3db_hz' build/plots/ac/rerun.log build/plots/ac/run.log

docs/img/ac.png: build/plots/ac/ac_out.txt doc/plots/ac.tcl doc/plots/chart.tcl
	tclsh doc/plots/ac.tcl $< $@

build/plots/cycle/cycle.raw:
	rm -rf build/plots/cycle && mkdir -p build/plots && cp -r $(PLOT_RUN)/spec/cycle/$(PLOT_TT) build/plots/cycle
	cp $(SPICEINIT) build/plots/cycle/.spiceinit && echo "set num_threads=1" >> build/plots/cycle/.spiceinit
	cd build/plots/cycle && $(PLOT_ENV) ngspice -b -r cycle.raw run.sp > rerun.log 2>&1
	grep -h 'No. of Data Rows' build/plots/cycle/rerun.log

docs/img/cycle.png: build/plots/cycle/cycle.raw doc/plots/cycle.tcl doc/plots/chart.tcl doc/plots/raw.tcl
	tclsh doc/plots/cycle.tcl $< $@
