* Start every array node that only a res_xhigh_po, a gate or a junction reaches at its true level.
* Without this the operating point can land on the resistor's falling branch at 1e15 V. The lines
* sit beside the array's instance (Xarray), so they reach the extracted array's labelled nets too.
.nodeset v(xarray.well_bias)=0.72 v(xarray.drain_bias)=0.3
.nodeset v(xarray.bit0_drain)=0.3 v(xarray.bit0_middle)=0.3 v(xarray.bit0_gate_upper)=0 v(xarray.bit0_gate_lower)=0 v(bit0_body)=0 v(bit0_well)=0.72
.nodeset v(xarray.bit1_drain)=0.3 v(xarray.bit1_middle)=0.3 v(xarray.bit1_gate_upper)=0 v(xarray.bit1_gate_lower)=0 v(bit1_body)=0 v(bit1_well)=0.72
.nodeset v(xarray.bit2_drain)=0.3 v(xarray.bit2_middle)=0.3 v(xarray.bit2_gate_upper)=0 v(xarray.bit2_gate_lower)=0 v(bit2_body)=0 v(bit2_well)=0.72
