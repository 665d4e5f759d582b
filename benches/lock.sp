* lock: whole circuit, three searches with a droop recharge, a restart and an idle trigger
.include $ROOT/circuits/azutune.sp

* SUPPLIES
* The storage capacitor starts a droop below {vdd} (never under 2.0 V), then recharges to {vdd}
* while the code is held, so the second search starts from a code above the target. After the
* second lock a servo lowers it until the held code sits 0.2 dB under the design trip, and the
* third search starts from there.
.param vlow={max(2.0, vdd-0.3)}
Vplan store_plan 0 pwl(0 {vlow} 310n {vlow} 350n {vdd})
Bstore store_src 0 V = v(store_plan) - v(droop)
Vstore store_ideal store_src 0
Rstore_esr store_ideal vstore 0.1
Vrail rail18 0 {vdd18}
Rrail rail18 vdd18 0.5

* CLOCK AND CONTROL
* clk rises at every multiple of 20 ns, where the comparator strobes; triggers are launched on falling edges
Vclk clk_src 0 pulse(0 {vdd18} 0 200p 200p 9.8n 20n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd18})
Rrst rst_src rst_n 1k
Vrf_en rf_en_src 0 pwl(0 0 20n 0 20.2n {vdd18} 960n {vdd18} 960.2n 0)
Rrf_en rf_en_src rf_en 1k
Vref vref_src 0 {vref}
Rref vref_src vref 100

* rf_in idles low outside the burst, whose 860 periods end just before rf_en falls at 960 ns
Vrf_in rf_in_src 0 pulse(0 {vdd18} 20n 100p 100p 0.446n 1.0929n 860)
Rrf_in rf_in_src rf_in 50

* TRIGGERS
* Droop search, retrigger after the recharge, retrigger after the servo's droop, a restart three
* clocks into that search, and one while rf_en is low. The restart comes at a fixed time, so that
* the relock is judged from a code unlike the second search's.
Vtrig trig_src 0 pwl(0 0 110n 0 110.2n {vdd18} 130n {vdd18} 130.2n 0
+ 370n 0 370.2n {vdd18} 390n {vdd18} 390.2n 0
+ 710n 0 710.2n {vdd18} 730n {vdd18} 730.2n 0
+ 770n 0 770.2n {vdd18} 790n {vdd18} 790.2n 0
+ 1010n 0 1010.2n {vdd18} 1030n {vdd18} 1030.2n 0)
Rtrig trig_src trigger 1k
Ctrig trigger 0 100f

* DROOP SERVO
* An ideal meter demodulates the port at the carrier through two 3 ns poles an arm. From 565 ns
* the store falls at 2 mV/ns while the meter reads above 11.45 dBm (1.1817 V of amplitude), and
* then holds. The meter's lag leaves the held code 0.2 to 0.3 dB under the design trip.
Bmeter_i meter_i_src 0 V = v(ant)*cos(2*pi*915e6*time)
Rmeter_i1 meter_i_src meter_i1 1k
Cmeter_i1 meter_i1 0 3p
Rmeter_i2 meter_i1 meter_i 100k
Cmeter_i2 meter_i 0 30f
Bmeter_q meter_q_src 0 V = v(ant)*sin(2*pi*915e6*time)
Rmeter_q1 meter_q_src meter_q1 1k
Cmeter_q1 meter_q1 0 3p
Rmeter_q2 meter_q1 meter_q 100k
Cmeter_q2 meter_q 0 30f
Bdroop 0 droop I = (time > 565n && 2*sqrt(v(meter_i)^2 + v(meter_q)^2) > 1.1817) ? 2e-6 : 0
Cdroop droop 0 1p
Rdroop droop 0 1e12

* DUT AND LOAD
* The ground is node 0 itself. Behind a 0 V source the kit's well diodes, whose series resistance
* scales to about 1e-12 ohm, stopped the transient on a source branch (timestep too small).
Xdut rf_in rf_en ant vstore vdd18 0 clk trigger rst_n vref locked code0 code1 code2 azutune
Rload ant 0 50
Cload_locked locked 0 100f

.param vref=1.64
.tran 25p 1060n 0 25p

.include $ROOT/benches/lock.measure
.end
