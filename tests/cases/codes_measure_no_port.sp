* codes measurement on a deck whose port node is missing
* expect-error
.param carry0=151.5n carry1=150n code2_rise=152n code2_fall=270n
.param bit0_drain=0.1 bit0_gate=0.1 bit0_body=0 bit0_well=0.7 bit0_well_swing=0.2 bit0_gate_start=0
.param bit1_drain=0.1 bit1_gate=0.1 bit1_body=0 bit1_well=0.7 bit1_well_swing=0.2
.param bit2_drain=0.1 bit2_gate=0.1 bit2_body=0 bit2_well=0.7 bit2_well_swing=0.2
.include $ROOT/tests/cases/codes_waveforms.inc
.include $ROOT/benches/codes.measure
.end
