* Synthetic codes-bench waveforms with a known answer. The port steps through 10.0, 10.6, 11.0, 11.5,
* 12.2, 12.5, 13.0 and 13.3 dBm at the end of each hold. After each code edge it sits 0.5 dB high and
* drops to the new level 5, 9, 3, 12, 7, 4 and 10 ns after the edge (codes 1 to 7). At 270 ns the
* lines return to code 0 and the port falls to 10.0 dBm, 0.5 dB high for 6 ns. Second and third
* harmonics are at -35 and -40 dBc, the store gives 20 mA, and the drain peaks at 9 V at the burst
* start and 8 V later. The code lines follow the bench. The including case sets the order of the
* lines at the 3 to 4 carry, drives the port, and sets each bit's array swings.
.param w0=5.749114556e9
Vstore vstore 0 2.3
Rstore vstore 0 115
Vdrain_amplitude drain_amplitude 0 pwl(0 0 10n 0 10.1n 6.7 35n 6.7 35.1n 5.7)
Bdrain drain 0 V = 2.3 + v(drain_amplitude)*sin(w0*time)
Vcold cold 0 sin(0 1.9 915e6)
Vvdd18 vdd18 0 1.8

Vamplitude amplitude 0 pwl(0 1.0 60n 1.0 60.1n 1.13497 65n 1.13497 65.1n 1.07152
+ 90n 1.07152 90.1n 1.18850 99n 1.18850 99.1n 1.12202 120n 1.12202 120.1n 1.25893 123n 1.25893 123.1n 1.18850
+ 150n 1.18850 150.1n 1.36459 162n 1.36459 162.1n 1.28825 180n 1.28825 180.1n 1.41254 187n 1.41254 187.1n 1.33352
+ 210n 1.33352 210.1n 1.49624 214n 1.49624 214.1n 1.41254 240n 1.41254 240.1n 1.54882 250n 1.54882 250.1n 1.46218 270n 1.46218
+ 270.1n 1.05925 276n 1.05925 276.1n 1.0 300n 1.0)

Vcode0 code0 0 pwl(0 0 60n 0 60.1n 1.8 90n 1.8 90.1n 0 120n 0 120.1n 1.8 {carry0} 1.8 {carry0+1e-10} 0
+ 180n 0 180.1n 1.8 210n 1.8 210.1n 0 240n 0 240.1n 1.8 270n 1.8 270.1n 0)
Vcode1 code1 0 pwl(0 0 90n 0 90.1n 1.8 {carry1} 1.8 {carry1+1e-10} 0 210n 0 210.1n 1.8 270n 1.8 270.1n 0)
Vcode2 code2 0 pwl(0 0 {code2_rise} 0 {code2_rise+1e-10} 1.8 {code2_fall} 1.8 {code2_fall+1e-10} 0)

.subckt fake_bit drain middle gate_upper gate_lower body well
+ drain_swing=0.1 gate_swing=0.1 body_dc=0 well_dc=0.7 well_swing=0.2 gate_start=0
Bdrain drain 0 V = {drain_swing}*sin(w0*time)
Vmiddle middle 0 0
Bgate_upper gate_upper 0 V = 0.1*sin(w0*time) + {gate_start}*max(0, 1 - time/1p)
Bgate_lower gate_lower 0 V = {gate_swing}*sin(w0*time)
Bbody body 0 V = {body_dc}*min(1, time/1n)
Bwell well 0 V = {well_dc} + {well_swing}*sin(w0*time)
.ends

.subckt fake_array bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well
Xbit0 bit0_drain bit0_middle bit0_gate_upper bit0_gate_lower bit0_body bit0_well fake_bit
+ drain_swing={bit0_drain} gate_swing={bit0_gate} body_dc={bit0_body} well_dc={bit0_well} well_swing={bit0_well_swing}
+ gate_start={bit0_gate_start}
Xbit1 bit1_drain bit1_middle bit1_gate_upper bit1_gate_lower bit1_body bit1_well fake_bit
+ drain_swing={bit1_drain} gate_swing={bit1_gate} body_dc={bit1_body} well_dc={bit1_well} well_swing={bit1_well_swing}
Xbit2 bit2_drain bit2_middle bit2_gate_upper bit2_gate_lower bit2_body bit2_well fake_bit
+ drain_swing={bit2_drain} gate_swing={bit2_gate} body_dc={bit2_body} well_dc={bit2_well} well_swing={bit2_well_swing}
Vdrain_bias drain_bias 0 0.3
Vwell_bias well_bias 0 0.72
.ends
Xarray bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well fake_array

.subckt fake_stage
Vshunt_mid shunt_mid 0 0
.ends
Xstage fake_stage

.tran 25p 300n 0 25p
