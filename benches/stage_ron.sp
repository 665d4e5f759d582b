* stage_ron: on-resistance of the output stage from drain to vss with the switch held on

* SUPPLIES
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5
Vgate gate_src 0 {vdd18}
Rgate_src gate_src gate 50

* about 20 mA into the drain, near the switch's rms current over the class-E cycle
Vfeed feed 0 {vdd}
Rfeed feed drain 100

Xstage gate drain vdd18 0 class_e_stage

.control
op
let ron_ohm = v(drain) / ((v(feed) - v(drain)) / 100)
print ron_ohm
.endc

.end
