# ENVELOPE MODEL
MODEL_OSDI := build/model/azutune_envelope.osdi

.PHONY: model burst

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/azutune_envelope.va
	mkdir -p build/model
	openvaf $< -o $@

signoff: model

# BURST REPLAY
# The model bench at one corner, outside CI, keeping the burst's waveform for the plot. At tt the
# bench also runs its whole-circuit lock, which adds about five minutes.
BURST_WAVES := $(CURDIR)/build/model/burst.$(CORNER).dat

burst: rtl layout pex model
	@command -v gnuplot >/dev/null || apt-get install -y gnuplot-nox >/dev/null || \
		{ echo "gnuplot is missing and could not be installed, so doc/burst.png cannot be drawn"; exit 1; }
	rm -f $(BURST_WAVES)
	MODEL_WAVES=$(BURST_WAVES) signoff sim $(CONFIG) model --corner $(CORNER)
	test -s $(BURST_WAVES)
	gnuplot -e "waves='$(BURST_WAVES)'; corner='$(CORNER)'" benches/model/burst.gnuplot
