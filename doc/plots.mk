# ======================================================================
# plots.mk  Datasheet plots from a sign-off run
# ======================================================================

PLOT_RUN    ?= build/signoff
PLOT_SETTLE ?= $(PLOT_RUN)/decant-hold/spec/settle/tt

.PHONY: plots

# The settle waveform is taken from PLOT_SETTLE, a settle run folder, which
# a run of the settle bench alone can supply (build/plots/settle/spec/settle/tt).
plots:
	command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh doc/plots.tcl $(PLOT_RUN) $(PLOT_SETTLE)
