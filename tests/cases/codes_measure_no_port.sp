* codes measurement on a deck whose port node is missing
* expect-error
.param bit0_upper=0.1 bit0_gate=0.1 bit1_upper=0.1 bit1_gate=0.1 bit2_upper=0.1 bit2_gate=0.1
.include $ROOT/tests/cases/codes_waveforms.inc
.include $ROOT/benches/codes.measure
.end
