* The class-E chain at a static code with the detector and the comparator, shared by the trip and kick
* benches. The bench sets {code} and {vref}, drives store_ideal from start_offset and clk_src, and
* adds what else it needs.

* RAMP START
* The voltage below {vdd} at which vstore puts the port about 0.35 dB below the design trip at code
* 7, picked per corner from the port power against vstore in scratch runs of the trip bench. The
* benches run every corner at vdd = 2.0, so the corner is told apart by vdd18 (1.8 at tt, 1.71 at
* both slow corners, 1.89 at fast_cold) and by the temperature, which ngspice gives to a B source
* but not to a .param.
Bstart start_offset 0 V = vdd18 > 1.85 ? 0.09 : (vdd18 > 1.75 ? 0.17 : (temper > 25 ? 0.19 : 0.29))

* SUPPLIES
Rstore_esr store_ideal vstore 0.1
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5

* STIMULUS
Vrf_en rf_en_src 0 pwl(0 0 10n 0 10.2n {vdd18})
Rrf_en rf_en_src rf_en 1k
Vrf_in rf_in_src 0 pulse(0 {vdd18} 10n 100p 100p 0.446n 1.0929n)
Rrf_in rf_in_src rf_in 50
Rclk clk_src clk 100
Vref vref_src 0 {vref}
Rref vref_src vref 100

* static code lines, and the detector's clear input low
.include $ROOT/benches/code_lines.inc
Vclear clear 0 0

* DUT
* The ground is node 0 itself. Behind a 0 V source the kit's well diodes, whose series resistance
* scales to about 1e-12 ohm, stopped the transient on a source branch (timestep too small).
Xpredriver rf_in rf_en gate vdd18 0 predriver
Xstage gate drain vdd18 0 class_e_stage
Xtransformer drain vstore sec cold transformer
Xarray cold code0 code1 code2 vdd18 0 bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well tuning_array
Xwells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well 0 array_wells
.include $ROOT/circuits/array_nodeset.inc
Xfilter sec ant 0 output_filter
Xdetector ant vref clear det rep vdd18 0 peak_detector
Xcomparator det rep clk reached vdd18 0 comparator
Xlatch_load reached 0 0 vdd18 vdd18 reached_buffered sky130_fd_sc_hd__buf_2
Rload ant 0 50
