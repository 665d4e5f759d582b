Design review
=============

The plan was reviewed twice. The findings came from reading the plan and the specification, with
hand arithmetic and, for one, a periodic steady state of an ideal switch. None was simulated on
transistors at the time. Each now has a row or a run that would show it again. Rows named in the
last column are rows of ``signoff/azutune.toml`` or of the locked limits that it includes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The transformer, series array and 50 ohm load form a high-pass, so the drain sees 200 to
       260 ohm at 2f0 and the port carries the second harmonic at -6 to -15 dBc. The class-C
       detector then reads 0.8 to 5.6 dB high and moves between codes.
     - breaks power and trip rows
     - T low-pass between the array and the port. The first cut with a plain T still gave -9 to
       -19 dBc, so its shunt arm is now a series trap resonant at 2f0.
     - codes bench, rows ``harmonic2`` and ``harmonic3`` (at most -30 dBc, every code and corner)
   * - 2
     - A trip budget of 0.3 dB systematic and 0.2 dB sigma gives 29 of 30 samples within 0.5 dB
       for only a few percent of seeds. The class-C follower also carries a PTAT offset that a
       replica at DC current does not cancel.
     - breaks ``trip_yield``
     - Systematic shift at most 0.1 dB at slow_cold and 2.0 V, sigma at most 0.12 dB, replica at
       the follower's peak current density, input pairs of at least 4 um^2.
     - trip bench with 30 samples (``trip_yield``), rows ``trip_shift`` and ``trip_shift_slow_cold``
   * - 3
     - After a retrigger the detector must fall about 0.8 dB before the code-0 strobe. A fast
       enough decay leaves too much ripple, a slow one leaves reached set at code 0. A
       make-before-break carry also passes through code 7.
     - breaks ``power_all``, ``locked_all``
     - The hold node is discharged at each captured trigger, the decay is at most 2 mV/ns, and
       code changes are break-before-make.
     - lock bench (second search starts above the target), codes bench row ``carry_overshoot``
   * - 4
     - The primary's series resistance drops about 0.2 V at 2.0 V, and a 4:1 step-up leaves code 7
       at 10.0 to 10.4 dBm.
     - breaks ``power_all`` at 2.0 V
     - Step-up of about 2.25 seen by the drain.
     - codes bench rows ``top_code_power`` (slow_hot, 2.0 V) and ``bottom_code_power``
       (fast_cold, 2.6 V)
   * - 5
     - With binary weights a 3 dB range and steps of at most 0.8 dB cannot both hold over the MIM
       corners.
     - breaks a plan budget
     - The range is set by the corner endpoints of finding 4. The secondary's leakage inductance
       sits in series with the array, which evens out the steps.
     - codes bench rows ``step_size``, ``lock_step`` and ``monotonic``
   * - 6
     - Half of the shunt capacitance from the cascode's drain junction lifts the drain peak at 2.6 V
       to 10.35 to 10.74 V.
     - breaks ``drain_peak``
     - MIM carries the shunt capacitance, junction areas are given on every device.
     - codes bench at every corner and 2.6 V (``drain_peak``)
   * - 7
     - Nothing holds the switch off. rf_in parked high ramps the feed current to hundreds of mA
       and the drain to tens of volts when the switch opens. A burst from rest also overshoots.
     - destructive
     - rf_en gates the predriver and rf_in idles low. The codes bench starts a burst from rest.
     - codes bench burst start (``drain_peak``), lock bench starts with rf_en
   * - 8
     - The off array switches hold I·X_C, not 1.26·Q, which at code 0 is about 1.15 V a switch.
     - minor
     - The budget is stated as I·X_C at the highest power of each code at 2.6 V, fast and cold.
     - codes bench rows ``array_device_voltage`` and ``array_switch_voltage``
   * - 9
     - The loss budget added to 1.6 dB, not 1.2 dB.
     - minor
     - Network loss restated as about 1.7 dB.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A retrigger from a lock well above the target (the capacitor recharged since) ends a 2 ns
       detector reset while the port is still falling, so the detector reports reached at code 0
       and the loop locks about 1.4 dB low.
     - breaks ``power_all``
     - The detector's one-shot grounds its hold node for about 5.6 ns from the capture edge, past
       the port's settling, and its gate taps sit on a stiff ladder that recovers within a
       nanosecond of a power step.
     - lock bench: the first search runs 0.3 V below the supply (2.0 V at least), the store then
       recharges with the code held, and the second search starts above the target
   * - 2
     - A trigger during a search restarts the counter but, with the reset taken from the rise of
       search, does not reset the detector. A restart on the edge that would lock locks at code 0.
     - breaks ``power_all``
     - power_control raises ``clear`` for one clock on every captured trigger, and the detector's
       reset starts from its rising edge.
     - lock bench: a restart is launched on the strobe that first reports reached in the third
       search, and the relock must choose the code of the second search (``locked``)
   * - 3
     - A search without RF runs to code 7 and reports a valid lock, and rf_en rising afterwards
       transmits about 14.4 dBm.
     - breaks ``power_all``
     - rf_en enters power_control through a two-stage synchroniser. While it is low the code is
       0, nothing is locked and triggers are ignored, so a lock belongs to one burst. The pin
       table asks for rf_en high and RF settled before a trigger.
     - lock bench: rf_en falls after the last lock and a trigger follows (row ``idle``)

Review of the first cut
-----------------------

The first cut's own runs at tt (outside CI) and the review of the revised plan found the faults
below; rows 8 and 9 were found later, in the runs they name. Every figure is from the schematic.
Rows named in the last column are rows of ``signoff/azutune.toml`` or of the locked limits that
it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Lock bench at tt and 2.3 V, second search: the array's resistor-fed gates settle with a time
       constant of 8 to 10 ns, and the strobe 9 ns after each code edge saw the port 0.4 to 1.0 dB
       below the code's settled power. The 3 to 4 carry dipped the port to 10.2 dBm for about
       25 ns, and the loop locked at code 4 where code 3 was the first above the trip.
     - breaks ``power_typical``, ``locked_typical``
     - The comparator strobes on the rising clock edge and the counter runs on clk delayed by eight
       kit delay buffers, so a code is judged about 15 ns after it changes. The array gates are
       bootstrapped to their drains and sources and fed through 1 to 4 kohm.
     - codes bench row ``settling`` (every code change and the carry, every corner), lock bench
       rows ``power_typical`` and ``locked_typical``
   * - 2
     - The comparator kicks det and rep by +0.17 V at each precharge and -0.15 V at each strobe,
       and neither node settles before the next edge.
     - breaks trip rows
     - A cascoded, resistively loaded preamplifier sits between det, rep and the StrongARM. Its
       outputs carry about 170 fF each, so that the StrongARM's tail does not bootstrap them above
       the rail at each precharge (row 9).
     - kick bench rows ``kick_error`` and ``comparator_overshoot`` (every corner)
   * - 3
     - Every fast_cold lock run stopped at its initial timepoint. The operating point put the
       array gates, reached only through res_xhigh_po and MOS gates, at about 1e15 V.
     - breaks every lock row at fast_cold
     - Each block with such nodes (array, detector, comparator) sets them with ``.nodeset`` lines
       in its own subcircuit.
     - rows ``op_codes``, ``op_trip`` and ``op_lock`` (every corner)
   * - 4
     - The array's well diodes were left out, because without an area the kit's model gives a
       0.27 mF junction, and the bodies and wells were not simulated.
     - breaks the junction limit unseen
     - The p-well to deep n-well and deep n-well to substrate diodes are instanced with area and
       perimeter from the well sizes in the array, and the deep n-well to substrate diodes under
       the detector's followers. Each follower's deep n-well sits on its p-well, the follower's
       source, so that p-well junction is shorted and is not instanced (row 8).
     - codes bench rows ``well_forward_bias`` and ``array_device_voltage``
   * - 5
     - The trip bench ramped vstore down at code 6 and read the trip on falling power. At
       slow_cold the port never reached the trip.
     - breaks ``trip_yield``
     - vstore ramps up at code 7 from a start chosen for each corner, through 0.35 dB either side
       of the design trip at 0.05 dB a clock, so the power rises through the trip as in a search.
     - trip bench rows ``trip_shift``, ``trip_shift_slow_cold``, ``trip_shift_typical`` and
       ``trip_yield``
   * - 6
     - The codes bench held each code 40 ns and measured it 25 ns after its edge while the array
       needed up to 61 ns, so the step rows judged partly settled codes.
     - breaks ``step_size``, ``monotonic`` unseen
     - Each code's power is taken at the end of its hold and the settling is measured apart.
     - codes bench rows ``step_size``, ``monotonic`` and ``settling``
   * - 7
     - The clean-clone run spent about 220 CPU minutes in ``signoff run``, two thirds of them in the
       twelve lock runs.
     - CI time
     - The clean-clone run of f27e4f6 spent about 330 CPU minutes, mostly in the trip bench (about
       4.5 minutes a run). The kick reference moved to its own four-run bench, the trip bench drives
       its static code from sources and ramps for 280 ns, and the lock bench ends at 1060 ns. The
       clean-clone runs of 7b53bc5 and 8b8d8b7 spent about 210 and 174 CPU minutes (lock 148
       and 127, trip 39 and 29, kick 6 and 5, codes 17 and 13).
     - the CPU minutes of each clean-clone run of ``.ci/run``
   * - 8
     - The clean-clone run of f27e4f6: 2 of the 30 trip samples at slow_cold reported reached from
       the first strobe, and the others spread with a sigma of 0.34 dB. In one of them the hold
       node sat at 1.41 V from the operating point on, with its follower off and its sink drawing
       4.3 uA.
     - breaks ``trip_yield``
     - The follower's shorted p-well junction is not instanced. The kit's pw2dn model carries about
       2.5e-11 ohm on its anode, and the current through it, on the hold node, was resolved only to
       microamperes.
     - trip bench rows ``trip_yield`` (30 samples), ``trip_shift`` (every corner), ``op_trip``
   * - 9
     - A scratch run of the lock bench at tt on f27e4f6: the precharge edge kicked the
       preamplifier's outputs, the StrongARM's input gates, to 3.18 and 2.77 V.
     - overstress
     - The StrongARM's tail rises at each precharge and bootstraps its input gates. The
       preamplifier's outputs carry about 170 fF each, on loads of a quarter of the old value at
       four times the current.
     - kick bench row ``comparator_overshoot`` (every corner)
   * - 10
     - A peak hold sheds an upward kick only through its sink while the replica recovers faster,
       so at slow_cold a 0.4 dB shift would put about 8 of 30 samples outside 0.5 dB.
     - breaks ``trip_yield``
     - As in case 2.
     - trip bench rows ``trip_shift`` (every corner) and ``trip_yield``, kick bench row
       ``kick_error``
   * - 11
     - A fixed 2 ns delay line spans 1.4 to 2.8 ns over the corners, so at fast_cold the counter
       could sample reached while it changes, and at slow_cold the code edge comes late.
     - breaks lock rows at fast_cold, power rows at slow_cold
     - Eight clkdlybuf4s50 cells give 2.4 ns (fast_cold), 3.1 ns (tt) and 4.2 ns (slow_cold), and
       the comparator's latch delay is held to 2 ns.
     - trip bench row ``latch_delay``, codes bench row ``settling``, lock bench rows ``lock_time``
       and ``locked_all`` at fast_cold
   * - 12
     - Between the secondary's hot end and the filter the switch pairs swing 1.3 to 3 V against the
       substrate, which leaves no margin on the 1.8 V junction limit.
     - breaks the junction limit
     - The array sits at the grounded end of the secondary, and the secondary loop runs at 25 ohm
       to lower the array voltage.
     - codes bench rows ``array_device_voltage`` (named pair or junction printed with each code),
       ``array_switch_voltage`` and ``well_forward_bias``
   * - 13
     - A trip shift of up to 0.3 dB at tt, a 0.6 dB step and 0.1 dB of settling let a lock at
       2.3 V land anywhere from 11.3 to 12.65 dBm.
     - breaks ``power_typical``
     - The trip's systematic shift is held to 0.1 dB at tt.
     - trip bench row ``trip_shift_typical``

Review of the changed output network and loop timing
----------------------------------------------------

The secondary loop was moved to 25 ohm (the output filter matches the 50 ohm port to 25 ohm, the
secondary winding is halved and the array capacitances doubled), the array was moved to the
grounded end of the secondary with bootstrapped gates and its well diodes, and the counter clock was
taken through eight kit delay buffers. One reviewer read only the specification and the changed
plan and worked cases by hand, with an ideal-switch class-E deck and kit decks of one bit-0 pair,
its gate network and the delay chain. The fix column gives the transistor-level figures that
answer each case, from the clean-clone run of ``.ci/run`` on commit f27e4f6, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Q = 15 on every part, the 25 ohm T loses 1.5 dB at f0, against the 0.29 dB budget,
       and its input reads 28.2+j4.9 ohm.
     - breaks the power budget
     - None needed on transistors. The lock bench reads 46.5 % drain efficiency and 39.1 mW from
       both rails at tt and 2.3 V, and code 7 gives 12.05 dBm at slow_hot and 2.0 V.
     - ``efficiency_typical``, ``efficiency_stretch``, ``top_code_power``
   * - 2
     - The T rejects 30.3 dB at 2f0 and 24.6 dB at 3f0, and an ideal switch gives -27.4 to
       -27.8 dBc of second harmonic at code 0.
     - breaks the harmonics budget
     - Not seen on transistors: the worst harmonics are -37.1 and -41.3 dBc (fast_cold, 2.0 V).
     - ``harmonic2``, ``harmonic3`` (every code and corner)
   * - 3
     - The 25 ohm loop gives a drain-level parallel L of 21 to 23 nH on every code, so with
       0.7 pF of shunt capacitance the drain peak at 2.6 V is 11.3 to 12.4 V, and more shunt
       capacitance costs code 7 its margin at slow_hot.
     - breaks ``drain_peak`` or ``top_code_power``
     - Not seen on transistors: 9.88 V at fast_cold and 2.6 V, and 12.05 dBm for code 7 at
       slow_hot and 2.0 V.
     - ``drain_peak``, ``top_code_power``
   * - 4
     - An off pair holds only 0.68 of the array voltage, so each off bit still adds about
       0.3 of its capacitance and code 0 reaches 13.3 dBm at 2.6 V.
     - breaks ``bottom_code_power``
     - The array was sized on transistors with the off pairs in place (0.336 pF unit, 2.2 pF fixed
       part). Code 0 gives 11.28 dBm at fast_cold and 2.6 V.
     - ``bottom_code_power``
   * - 5
     - With binary weights the steps fall from about 0.93 dB at code 0 to 0.22 dB at the top.
     - breaks ``step_size`` and ``lock_step``
     - The largest step is 0.64 dB, but the step into the locking code at slow_cold and 2.3 V is
       0.63 dB, above its 0.6 dB budget. Listed as missed.
     - ``step_size``, ``lock_step``
   * - 6
     - The upper off switch holds 1.74 V, the shared p-well swings -0.98 to +0.67 V, and the
       switches' own n+ junctions are forward biased on the troughs, at fast_cold and 2.6 V.
     - breaks the array voltage budgets
     - Not fixed: an off switch holds up to 1.40 V (slow_hot, 2.6 V) and an on gate sits at the
       1.89 V rail at fast_cold. Both are listed as missed. The well junctions stay reverse
       biased (at worst -0.05 V). The switches' own junctions have no row yet, which is listed.
     - ``array_switch_voltage``, ``array_device_voltage``, ``well_forward_bias``
   * - 7
     - A switch is only half off 1.1 ns after its line falls, so the 3 to 4 carry passes near
       code 4.4 rather than code 0.
     - minor
     - None needed: the carry overshoot is at most 0.096 dB and the port settles within 9.3 ns of
       any code edge.
     - ``carry_overshoot``, ``settling``

Review of the locked loop
-------------------------

Once the loop locked at every corner on the schematic, its runs were read again outside CI (the
waveforms of the lock bench at tt and 2.6 V, the codes and lock benches at ngspice's default
tolerances, the kit's extraction rules and the array's figures). The six findings below came from
that reading. The fix column gives what was done, with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a capture the detector's hold is grounded and comes back near its level only about
       30 ns later, so det is still rising at the first strobes. At tt and 2.6 V the port sat at
       12.15 dBm at the code-1 strobe, 0.5 dB above the trip, with det - rep at +8 mV, and the loop
       locked code 2 at 12.65 dBm.
     - breaks ``power_all`` at its edge, and the loop's flatness
     - After three attempts the capture's pulse ties the hold to the replica's hold, the trip
       level, for about 8.5 ns, until the port has left the previous code's level, with three times
       the sink current. In the clean-clone run of 4d2ac04 on the drawn core, ``late_codes`` reads
       0 at every corner and supply. The pulse's window is narrow: at slow_cold and 2.3 V the second
       search locked code 0 at 11.44 dBm, below the trip, and ``locked_all`` is listed as missed.
     - ``late_codes`` (lock bench, every corner and supply, at most 0)
   * - 2
     - The loosened abstol, vntol, chgtol and reltol of the configuration move the port power by at
       most 0.02 dB but the drain efficiency by about 0.9 points (47.58 against 46.71 % at tt and
       2.3 V, schematic), which the results did not state.
     - minor
     - Measured again on the drawn core by ``make tolerances``, which reruns the lock bench's tt,
       2.3 V deck at ngspice's defaults. On commit 8d70b14 the port power moved by at most 0.003 dB
       (12.191 against 12.188 and 12.192 dBm), but the efficiency read 49.85 to 50.01 % against
       52.01 to 52.05 % and the supply power 38.09 to 38.17 mW against 36.75 mW. The project's
       tolerances read the efficiency about 2 points low and stay.
     - ``make tolerances`` (outside CI)
   * - 3
     - The kit's extraction has no device for the array's well junctions, only linear area
       capacitance, so the drawn array alone would lose their nonlinear junctions, and the
       forward-bias row would read nothing.
     - breaks ``well_forward_bias`` silently
     - The junction diodes stand in the undrawn leaf array_wells, on the drawn block's labelled body
       and well ports, in every simulation. pw2dn keeps its perimeter and the part of its area that
       the extraction's 120 aF/um^2 does not hold; ps2dn keeps its perimeter and a token area.
     - ``well_forward_bias`` and ``array_junction_voltage`` on the extracted array (codes bench)
   * - 4
     - ``array_device_voltage`` reads an on switch's gate at the 1.89 V rail at fast_cold, which no
       junction sees.
     - minor
     - The codes bench also prints the largest junction voltage of the array (switch drain, source
       and body junctions and both well junctions). ``array_device_voltage`` keeps its limit and
       stays listed.
     - ``array_junction_voltage`` (at most 1.8 V), ``array_device_voltage``
   * - 5
     - Open array items: the step into the locking code (0.63 dB at slow_cold, 2.3 V), the off
       switch voltage (1.41 V at slow_cold, 2.6 V), bit 2's gate time constant (6.3 ns against
       2.5 ns) and no row on the forward bias of the switches' own junctions.
     - breaks ``lock_step`` and ``array_switch_voltage``
     - On the drawn array, the retuned fixed part brought the step to 0.53 dB, and doubled pair MIMs
       with trimmed bit 2 brought the off switch to 1.19 V (codes bench at four corners, outside
       CI). The switches' junctions have a row, ``switch_junction_forward`` (at most 0.3 V), which
       reads 0.62 to 0.74 V and is listed. The gate time constant is listed.
     - ``lock_step``, ``array_switch_voltage``, ``switch_junction_forward``, ``settling``
   * - 6
     - No block had run at the crossings that the specification's ranges allow.
     - unknown until run
     - ``make crossings`` runs the codes and kick benches at five crossings. The MIM corner apart
       from the process moves the whole code range (code 7 at 2.0 V gives 11.29 dBm with low
       capacitors, code 0 at 2.6 V gives 12.51 dBm with high ones), and the kick bench's ramp misses
       the trip there. Both are listed.
     - ``make crossings`` (outside CI), recorded in the Crossings notes

Review of the drawn core
------------------------

Once the core was drawn and the whole circuit ran on its extraction, the clean-clone run of 4d2ac04
missed ``locked_all`` at slow_cold. Its lock run there was repeated outside CI with the waveforms
written out and read, which gave findings 1 to 6. The capture that finding 1 asks for changes the
loop timing, so one reviewer who was given only the specification and the changed plan tried to
break it by working cases by hand, without simulations, and found 7 to 11. Nothing was eased. The
last column names the run or row that covers each finding. Figures marked as `signoff sim` runs
come from single-corner runs on the drawn core (extracted stage and array, the other blocks as
schematics) made while building this change.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 26 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Capture from code 5 at slow_cold, 2.3 V: clear rises at 384.4 ns, code2 falls only at
       387.2 ns, and the one-shot releases the hold at 392.4 ns with the port still about 1 dB above
       code 0. det minus rep is -5.0 mV at the 400 ns strobe against -11 mV settled, so code 0
       locks at 11.44 dBm, 0.21 dB under the trip, and the restart relocks code 1.
     - breaks ``locked_all``
     - The code lines return to 0 at the trigger's rise (while trigger is high and was low at the
       last counter edge), and the detector's reset follows ``clear`` over the same window, to the
       capture edge. The one-shot is removed. The port gets 12 to 14 ns to fall and the detector
       16 to 18 ns to recover before the first strobe, with no cost in lock time.
     - lock bench at every corner and supply (``locked_all``, ``early_codes``, ``late_codes``);
       margin runs with the reset's end moved 3 ns each way (see the design failures,
       "Capture and code lines")
   * - 2
     - An early lock passes every row when the restart also misreads, because the restart fired on
       reached and two early reads agree. A held code just under the trip at a retrigger was never
       simulated.
     - hides 1
     - ``early_codes``, the mirror of ``late_codes`` (a lock under code 7 whose power before its
       strobe is under the trip less 0.3 dB). The restart comes at a fixed time, three clocks into
       the third search. A servo droops the store after the second lock until the held code sits
       0.2 dB under the trip, and the third search retriggers from there and must land higher.
     - ``early_codes`` and ``locked_all`` at every corner and supply; ``retrigger_dbm`` printed
   * - 3
     - trigger_q samples the trigger on every counter edge while rf_en is not yet synchronised, so a
       trigger within two clocks after rst_n or rf_en rises, or one held high while rf_en rises, is
       absorbed and never captured.
     - breaks ``lock_time`` for that trigger
     - trigger_q stays low until rf_en is synchronised, so a trigger still high then is captured.
       The pin table states that rf_en and rst_n must be high two clocks before a trigger of one
       period.
     - logic bench (``logic_bench``): a held trigger across rst_n and rf_en is captured, a
       one-clock pulse inside the window is ignored
   * - 4
     - The co-simulated logic had 10 ps of delay, while the flow gives 0.57 ns of clock tree,
       0.82 to 0.90 ns from clock to output and 2.29 ns from the clock port to the code outputs at
       its slow corner. With that delay at slow_cold, 2.3 V and the eight-buffer clock, the second
       search locked code 2 at 12.42 dBm instead of code 1 at 11.95 dBm (a scratch copy of the lock
       deck of commit e5bc1a5, drawn core).
     - loop timing at slow_cold
     - The co-simulation delays the logic's outputs by 2.3 ns at every corner, the flow bounds the
       code outputs by that figure from the clock port, and the clock delay is six buffers instead of
       eight (3.2 ns at slow_cold).
     - ``flow_setup``; lock bench at every corner
   * - 5
     - The settling row timed only upward steps from a line's half-rail crossing, with buf_8
       drivers, so it could not see the capture's downward step or the product's code-line cells.
       Driven through the product's and2_4 cells and timed from the logic's edge, the carry into
       code 4 at slow_cold, 2.0 V settled in 18.6 ns (5 of 21 steps over 14 ns, a `signoff sim`
       codes run of commit 0a03c39 with its line check widened to 25 ns, drawn core), because bit 2's line, with its 1 pF decoupling MIM
       and gate resistors, took 10.8 ns to reach half rail.
     - breaks ``settling`` and the loop's upward steps at slow_cold
     - The codes bench drives its lines through the product's cells, times every step from the
       logic's edge and adds the step from code 7 to 0. A buf_8 now follows each and2_4 in the
       product, which brings bit 2's line to half rail 4.4 ns after its gate's input.
     - ``settling`` at every corner and supply (13.9 ns at worst, slow_hot and 2.6 V, in the
       clean-clone run of 2eec993, drawn core)
   * - 6
     - ``switch_junction_forward`` (0.73 V against 0.3 V) has had no attempt, and
       ``array_device_voltage`` reads an on gate at the rail.
     - own rows missed
     - Both stay listed with their figures. Three attempts on the switch junctions (a higher hub,
       halved body resistors, 180 ohm body resistors) gave 0.73 to 0.75 V: the off pair's drain and
       middle nodes swing below the grounded p-well, which only another array topology avoids.
     - ``switch_junction_forward``, ``array_device_voltage``
   * - 7
     - A trigger pulse shorter than a period during a search forces the code to 0 and ties det to
       rep while it is high, and then no counter edge captures it, so the strobe under the tie can
       resolve on offset and lock the current code (about 9 dBm at code 2, slow_cold, 2.0 V).
     - breaks ``power_all`` for such a pulse
     - The pin table requires a trigger to be high at a counter edge (one period, launched on a
       falling edge), which the logic's clocking already assumes. A latch that remembers the rise
       was not added, because its asynchronous set would make trigger a second clock.
     - pin table; logic bench (one-period triggers)
   * - 8
     - A trigger launched on a rising edge either leaves the port 2.5 to 5 ns to fall before the
       capture edge or misses it and locks after 9.1 to 9.25 clocks.
     - breaks ``lock_time`` or gives early locks for such a trigger
     - The pin table and the flow's constraints fix the launch on clk's falling edge
       (``set_input_delay -clock_fall``). The loop is built and timed for that launch only.
     - ``flow_setup``, ``flow_hold``; pin table
   * - 9
     - With 5.5 ns from the strobe to the counter edge at slow_cold, as the plan's budget table says,
       the code settles at about 20 ns, after the strobe, and the detector 1 ns later.
     - breaks ``settling`` at slow_cold
     - The delay is 3.2 ns at slow_cold and the logic adds 2.3 ns, and settling is now read from the
       logic's edge through the product's cells.
     - ``settling``; lock bench at slow_cold
   * - 10
     - A trigger one clock after rst_n rises is sampled by a counter whose synchroniser is still low,
       and is dropped.
     - breaks a search after reset
     - As 3: a held trigger is captured once rf_en is synchronised, and the pin table asks for rst_n
       and rf_en high two clocks before a one-period trigger.
     - logic bench
   * - 11
     - locked stays high for 12 to 15.5 ns after a trigger while the code pins read 0, and the paths
       from trigger to the code lines and clear were unconstrained.
     - logic bench checks and flow slack
     - locked falls with the trigger's rise as the code lines do, and the flow holds trigger to the
       code, clear and locked outputs to 3 ns.
     - ``logic_bench``; ``flow_setup``
   * - 12
     - The Crossings notes came from 27b9566, before the array's last retune and the new capture,
       and the kick bench read no kick there, because its ramp start is picked from vdd18 and the
       temperature.
     - figures of the crossings unknown
     - ``make crossings`` was run again on 7b90c17. Settling misses 14 ns with high capacitors at
       2.6 V (16.7 and 14.5 ns), the code range still cannot span both capacitor corners, and the
       kick bench still reads no kick. The kick bench's ramp start was not changed.
     - ``make crossings`` (outside CI), recorded in the Crossings notes; listed as crossing-settling,
       crossing-range and crossing-kick
   * - 13
     - rf_in duty over 50 %, vstore-feed inductance or 2.7 V take the drain past 10.5 V at
       fast_cold; one trigger a burst ends under 11 dBm.
     - misleads users
     - Datasheet and README state each.
     - scratch 5 ps codes runs; datasheet

The reviewer also worked these cases and found them sound: a capture from code 7 and from a held
code just under the target at slow_cold, slow_hot and fast_cold (the tie to the replica is a wired
maximum, so the released hold stays under the trip until a code at or above it arrives); a lock
count of 8.65 to 8.78 clocks for a falling-edge launch; a capture edge that ignores the strobe taken
under the tie; a trigger held for several clocks, a full-period trigger during a search, a trigger
right after a lock and one while rf_en is low; rf_en rising two clocks ahead; and the old code
showing for up to 0.3 ns at the capture edge through clock-to-output skew.
