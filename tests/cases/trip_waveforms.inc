* Synthetic trip- and kick-bench waveforms. Strobes rise at {first_edge} and every 20 ns after, crossing mid-rail
* 0.1 ns after each edge. det reads 50 mV a dB of the port amplitude (trip_port.inc) about 0.8 V,
* with a 3 mV static offset, {kick_early} before strobe {trip}-2 and {kick_late} before strobe
* {trip}. reached falls {fall_delay} after the first strobe's edge, rises {rise_delay} after the
* edge of strobe {trip}, and idles at {low} between them. The comparator's pre_n steps up by
* {pre_kick} for 1 ns at 100 ns. Each case sets every parameter.
.param strobe={first_edge + trip*20n}
Vrail vdd18 0 1.8
Vclk clk 0 pulse(0 1.8 {first_edge} 200p 200p 9.8n 20n)
Vreached reached 0 pwl(0 1.8 {first_edge + 0.1n + fall_delay - 0.1n} 1.8 {first_edge + 0.1n + fall_delay + 0.1n} {low} {strobe + 0.1n + rise_delay - 0.1n} {low} {strobe + 0.1n + rise_delay + 0.1n} 1.8)
Vkick kick 0 pwl(0 0 {strobe - 50n} 0 {strobe - 49.9n} {kick_early} {strobe - 40n} {kick_early} {strobe - 39.9n} 0 {strobe - 10n} 0 {strobe - 9.9n} {kick_late} {strobe} {kick_late} {strobe + 0.1n} 0)
Bdet det 0 V = 0.8 + 0.05*(10*log10(v(amplitude)*v(amplitude)/0.1) - 11.65) + 0.003 + v(kick)
Vrep rep 0 0.8

* Internal nodes that the operating-point check reads, all at node_level except gate_det.
.subckt trip_fake_detector level=1.0 gate=1.0
Vgate_det_bias gate_det_bias 0 {level}
Vgate_rep_bias gate_rep_bias 0 {level}
Vgate_det gate_det 0 {gate}
Vgate_rep gate_rep 0 {level}
Vbias_gate bias_gate 0 {level}
Vpeak peak 0 {level}
Vpeak_rep peak_rep 0 {level}
Vmiddle middle 0 {level}
Vmiddle_rep middle_rep 0 {level}
.ends
.subckt trip_fake_comparator level=1.0 pre_kick=0
Vbias bias 0 {level}
Vtail_pre tail_pre 0 {level}
Vpre_p pre_p 0 {level}
Vpre_n pre_n 0 pwl(0 {level} 100n {level} 100.1n {level + pre_kick} 101n {level + pre_kick} 101.1n {level})
Vout_p out_p 0 {level}
Vout_n out_n 0 {level}
Vwin_p win_p 0 {level}
Vwin_n win_n 0 {level}
Vheld_b held_b 0 {level}
.ends
Xdetector trip_fake_detector level={node_level} gate={gate_det_level}
Xdetector_copy trip_fake_detector level={node_level}
Xcomparator trip_fake_comparator level={node_level} pre_kick={pre_kick}
Xcomparator_copy trip_fake_comparator level={node_level}
.tran 25p 420n 0 25p
