* lock: whole circuit, three searches with a droop recharge, a restart and an idle trigger
.include $ROOT/circuits/azutune.sp

* SUPPLIES
* The storage capacitor starts a droop below {vdd} (never under 2.0 V), then recharges to {vdd}
* while the code is held, so the second search starts from a code above the target.
.param vlow={max(2.0, vdd-0.3)}
Vstore store_ideal 0 pwl(0 {vlow} 310n {vlow} 350n {vdd})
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

* scheduled triggers: droop search, retrigger after recharge, a third search, and one while rf_en is low
Vtrig trig_plan 0 pwl(0 0 110n 0 110.2n {vdd18} 130n {vdd18} 130.2n 0
+ 370n 0 370.2n {vdd18} 390n {vdd18} 390.2n 0
+ 570n 0 570.2n {vdd18} 590n {vdd18} 590.2n 0
+ 1010n 0 1010.2n {vdd18} 1030n {vdd18} 1030.2n 0)

* The restart follows the first report of reached in the third search by about 1 ns, before the
* delayed counter edge on which the counter would lock. The third search's first strobe is at 600 ns,
* and the latch still holds the second search's last report until then, so earlier reports are
* ignored. A latch holds it to one shot.
* The counter sees a trigger only as a rise between two of its edges, and the third search's own
* trigger is still high at its capture edge (about 584 ns). A restart that rises before the next
* edge (602.4 to 604.4 ns) is therefore lost. When code 0 reads reached at 600 ns, the search locks
* on that edge, so the restart fires at 605 ns instead, after the lock, and the relock is then a
* retrigger from the locked code 0.
Bfire fire_drive 0 V = ((time > 605n && v(xdut.reached) > {vdd18/2} && (v(xdut.search) > {vdd18/2} || v(locked) > {vdd18/2})) || v(fire) > {vdd18/2}) ? {vdd18} : 0
Rfire fire_drive fire 1k
Cfire fire 0 1p
Rfire_late fire fire_late 30k
Cfire_late fire_late 0 1p
Btrig trig_src 0 V = max(v(trig_plan), (v(fire) > {vdd18/2} && v(fire_late) < {vdd18/2}) ? {vdd18} : 0)
Rtrig trig_src trigger 1k
Ctrig trigger 0 100f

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
