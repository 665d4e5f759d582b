* azutune
.include $ROOT/circuits/power_control.sp

.subckt azutune rf_in rf_en ant vstore vdd18 vss clk trigger rst_n vref locked code0 code1 code2

* SIGNAL PATH
Xpredriver rf_in rf_en gate vdd18 vss predriver
Xstage gate drain vdd18 vss class_e_stage
Xtransformer drain vstore sec cold transformer
Xarray cold code0 code1 code2 vdd18 vss bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well tuning_array
Xwells bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well vss array_wells
.include $ROOT/circuits/array_nodeset.inc
Xfilter sec ant vss output_filter

* POWER CONTROL LOOP
Xdetector ant vref clear det rep vdd18 vss peak_detector
Xcomparator det rep clk reached vdd18 vss comparator
Xcontrol clk rst_n trigger reached rf_en code0 code1 code2 search locked clear vdd18 vss power_control
* the code lines start at their reset level, as the codes bench's do
.nodeset v(code0)=0 v(code1)=0 v(code2)=0
.ends
