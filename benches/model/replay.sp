* model replay: the envelope model under the counter, with the storage capacitor or a fixed supply
.include $SIGNOFF_HEADER
.include model.inc

* SUPPLY
@SUPPLY@

* CLOCK AND CONTROL
* clk rises at every multiple of 20 ns; triggers are launched on falling edges
Vclk clk 0 pulse(0 {vdd18} 0 200p 200p 9.8n 20n)
Vrst rst_n 0 pwl(0 0 40n 0 40.2n {vdd18})
Vrf_en rf_en 0 pwl(0 0 20n 0 20.2n {vdd18})
Vtrig trigger 0 pulse(0 {vdd18} 110n 200p 200p 19.8n @TRIGGER_PERIOD@)
Vref vref 0 {vref}

* MODEL
Nmodel code0 code1 code2 vstore clear vref port_mw det rep decision 0 envelope

* COMPARATOR LATCH
* It strobes the sign of the model's preamplifier output on the rising clock edge and holds it for the
* period, as the StrongARM and its latch do.
adecision [decision] [decision_d] decision_adc
.model decision_adc adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
aclock [clk rst_n trigger rf_en] [clk_d rst_n_d trigger_d rf_en_d] control_adc
.model control_adc adc_bridge in_low={vdd18/2} in_high={vdd18/2} rise_delay=10p fall_delay=10p
alatch decision_d clk_d null null reached_d reached_n latch
.model latch d_dff clk_delay=0.4n set_delay=0.4n reset_delay=0.4n ic=0 rise_delay=0.1n fall_delay=0.1n

* COUNTER
* The logic runs without its cells, which would take minutes over a burst. Their delays, from clk to
* the counter's clock and from there or from the trigger to the code lines and clear, were taken from
* the logic's card at this corner into model.inc.
acounter_clock clk_d counter_clk counter_delay
apc [counter_clk rst_n_d trigger_d reached_d rf_en_d] [code2_d code1_d code0_d search_d locked_d clear_d] pc_rtl
.model pc_rtl d_cosim simulation="ivlng" sim_args=["./power_control.vvp"] delay=10p
acode0 code0_d code0_late code_delay
acode1 code1_d code1_late code_delay
acode2 code2_d code2_late code_delay
aclear clear_d clear_late clear_delay
adac [code0_late code1_late code2_late clear_late locked_d] [code0 code1 code2 clear locked] control_dac
.model control_dac dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2} input_load=1e-12 t_rise=0.2n t_fall=0.2n

.param vref=1.64
.tran 0.1n @STOP@ 0 1n

.control
set num_threads=1
pre_osdi @OSDI@
save v(port_mw) v(vstore) v(locked) v(code0) v(code1) v(code2) v(trigger)
@STOP_WHEN@
run

* LOCKS
* Each trigger's lock, its code 5 ns later and its port power 30 ns later, when the array has settled
let half = 0.9
let end_time = time[length(time)-1]
let trigger_time = 110n
let index = 0
while trigger_time lt end_time - 250n
  let lock_time = -1
  meas tran lock_time when v(locked)=half rise=1 td=$&trigger_time
  if lock_time lt 0
    echo "lock $&index $&trigger_time none"
  else
    let code_time = lock_time + 5n
    let power_time = lock_time + 30n
    meas tran bit0 find v(code0) at=$&code_time
    meas tran bit1 find v(code1) at=$&code_time
    meas tran bit2 find v(code2) at=$&code_time
    meas tran power find v(port_mw) at=$&power_time
    meas tran supply find v(vstore) at=$&trigger_time
    let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half)
    let clocks = (lock_time - trigger_time)/20n
    echo "lock $&index $&trigger_time $&lock_time $&clocks $&code $&power $&supply"
  end
  let trigger_time = trigger_time + @TRIGGER_PERIOD@
  let index = index + 1
end
@WAVES@
.endc
.end
