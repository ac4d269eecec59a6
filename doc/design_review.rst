Design review
=============

The channel plan was reviewed before design work began. Each finding below is a failing case worked
by hand from the plan and the kit's model cards, with its fix and the test or run that covers it.
Findings R1 to R11 come from the first review, and C1 and C2 from a second reading of the plan.
V1 to V9 come from a review of the first cut, whose netlists, testbenches and figures were read and
some of whose runs were repeated. W1 to W8 come from a review of the changed clamp plan (reference
compensation, operating points of the pair and sinks, shielding of the cascode) by a reviewer who had
only the specification and the plan and worked the cases by hand from the kit's model cards. X1 to
X15 come from a review of the drawn blocks, the model and the controller, which repeated runs of
the landed channel, and Y1 to Y5 from a review of the revised plan (the reset latch, the column
multiplexer, the scan mode and the split supplies). A test named here as pending is listed in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ss, 1.62 V, -40 C. With standard devices the first inverter trips near 0.57 V, x falls
       below the 0.5 V force line at 2 uA and the cascode leaves saturation every cycle.
     - blocks
     - First inverter built for a threshold of 0.85 to 0.95 V at every corner, lowest x at least
       0.2 V above the force line, capacitor sized from the real swing.
     - ``transfer`` prints ``x_margin_mv`` at every corner. The crossings run (``make crossings``)
       is recorded in the design notes.
   * - R2
     - ff, 125 C, 2 uA. A five-transistor amplifier's output stops near vd + abs(Vtp), below the
       cascode gate voltage, so the force line sags 0.1 to 0.2 V.
     - blocks
     - Folded cascode with a cascoded PMOS load, nfet_01v8_lvt cascode.
     - ``clamp`` prints ``headroom_mv``; row ``drain_error`` at every corner.
   * - R3
     - ss, -40 C. A starved first inverter has a delay that depends on the ramp rate, so the fit
       leaves 1.1 to 1.6%. The 1 G shunt on iref adds 0.24% at 100 nA if the sink's nominal value is
       taken as the truth.
     - blocks
     - First inverter conducts at least 1 uA at its threshold. Benches compare against the current
       measured into iref. The model takes the detector delay against ramp rate.
     - Row ``residual`` at every corner. Row ``model_accuracy``: ``model`` fits the dead time
       against ramp rate from the transfer periods at the corner and prints the model's period
       against the transistors' at each current.
   * - R4
     - Any corner. x through three inverters to the stack gates holds the stack on, so every frame
       reads 0. A weak stack leaves the swing unrestored.
     - blocks
     - The second inverter drives the stack and the third the pulse output through a buffer. The
       stack time constant is at most a fifth of the loop delay.
     - ``charge`` prints ``x_release_mv``; rows ``charge_spread``, ``function`` and
       ``function_live``.
   * - R5
     - tt, 10 MHz, 1.03 to 1.05 uA. A period just over a clk period makes a pulse look high at two
       edges with no count between them, a false stuck flag.
     - blocks
     - Stuck only after three successive high samples with the synchronised count unchanged.
     - Row ``ctrl_bench``: ``ctrl`` runs periods of clk + 0.1, 1 and 2.5 ns at 10 MHz on the RTL
       and on the synthesised netlist with cell delays. The planted fault
       ``ctrl_stuck_two_samples`` judges a stuck pulse on two samples and is caught there.
   * - R6
     - tt, 20 us frames, reference at 200 nA after pd falls. The reference path needs about 50 us
       but the blank was 12.8 us, so the first valid frame reads about 17% high.
     - blocks
     - Blank of at least 1024 cycles and one frame after wake-up and after a selection change.
       Reference-path compensation without a charge step. iref parked at vssa while deselected.
     - ``wakeup`` prints ``t_settle_ref_us``. ``channel`` runs the reference path with 20 us frames
       and prints ``settle_counts``, the change from the first valid frame to the second.
       Row ``ctrl_bench`` checks the blank after wake-up and after every selection change.
       The compensation has no charge step at a selection change while running, but it has one
       after pd falls, because the follower that holds its capacitor is off in power-down
       (design notes, Reference path after power-down with more capacitance on iref). No
       testbench runs the controller's order of pd and sel_ref: ``wakeup_ref`` holds sel_ref high
       through power-down, and ``channel`` holds pd low. The datasheet gives the reference path's
       figures for 2 pF on iref, and ``signoff/pending`` lists the step (reference_wake_step).
   * - R7
     - A 20 us supply ramp reaches the clamp's working supply only after 11.6 to 14.2 us, and
       neither a fast nor a slow ramp is tested.
     - blocks
     - A 1 us ramp timed from its start and a 1 ms ramp timed from vdda at 95%.
     - Row ``amp_startup`` (``startup`` prints ``t_start_us`` and ``i_startup_na``).
   * - R8
     - 200 us frame at 1 uA. pd rising at 150 us gives a valid count 25% low, and a selection change
       mid-frame gives a count that matches neither device.
     - blocks
     - sel_code taken only at a frame boundary, a rising pd discards the frame, no valid while pd
       is high.
     - Row ``ctrl_bench``: pd rising mid-frame, a 20 ns pd pulse between clk edges, and a
       selection change mid-frame and inside the blank.
   * - R9
     - clk at 50 kHz with 2 uA. An 8-bit Gray difference wraps and reads 30% of the truth with no
       flag.
     - minor
     - 12-bit Gray counter, clk range 1 to 20 MHz.
     - Row ``ctrl_bench`` at 1 MHz with 30 MHz pulses (6000 counts, exact).
   * - R10
     - drain_error at ss with 30 samples and fixed gate voltages. The devices' own mismatch moves
       their current from 1.3 nA to 8.4 uA.
     - blocks
     - The mismatch row draws its current through iref. Device benches use the 1.0/0.5 um device
       with its gate set from an identical device at the corner.
     - Row ``drain_error``; ``wakeup``, ``loop`` and ``startup`` set the gate from the replica.
   * - R11
     - ff, 125 C, 1.62 V, cap low. Q falls to 78 fC and the pulse rate at 2 uA rises to about 27 MHz.
     - minor
     - Q budget 80 to 125 fC, pulse rate up to 30 MHz.
     - Crossings run (``make crossings``). Row ``ctrl_bench`` at 20 MHz with 30 MHz pulses.
   * - C1
     - Drain error, residual and charge spread are bound after extraction, but the configuration
       of kind models judges schematics. Layout coupling could move the residual from 0.7% on the
       schematic to 1.4% extracted, and the row would still pass.
     - blocks
     - The clamp and the integrator are drawn, and every testbench of the channel simulates both
       extracted (capacitance only) through their layout keys, so these rows are judged on the
       extracted blocks at the same limits and corners.
     - Rows ``drain_error``, ``residual`` and ``charge_spread``; the rows ``clamp_drain_error``
       and ``integ_residual`` of the two analog configurations.
   * - C2
     - The every-corner function row compares the frame count with the resets on x. A dead channel
       gives 0 against 0, and a controller that counts nothing gives a negative difference, and
       both pass a lone maximum.
     - blocks
     - ``count_error`` is the magnitude of the difference, and ``resets`` must lie between 150 and
       241 in the 20 us frame at 1 uA, as the Q and td budgets imply. Every error figure with a lone
       maximum is a magnitude.
     - Rows ``function`` and ``function_live`` at every corner.
   * - V1
     - drain_error read 173 to 225 mV over the corners (sigma 55 to 72 mV, 30 samples). In reference
       mode one small fold cascode unit a side fed the load, so the load current followed
       single-device mismatch.
     - blocks
     - The whole fold current stays on the reference path. A 38 by 38 um MIM is switched onto the
       cascode gate with sel_ref, and a follower holds it at the gate voltage while it is out.
     - Row ``drain_error`` (30 samples, 100 nA, 1 uA and 2 uA, three corners); row
       ``clamp_stability`` on both paths; ``wakeup`` prints ``t_settle_ref_us``.
   * - V9
     - On the device path the offset sigma was 7.4 to 8.0 mV, because the pair ran at a gm/Id near
       6 /V and the fold sinks near 10 /V with three times its current.
     - blocks
     - The pair is four W=8 L=2 pfet_01v8_lvt units a side in weak inversion (64 um2 a side). The
       sinks and loads are long units in series in strong inversion. The device path was run once
       with 30 samples at every corner (design notes).
     - Row ``drain_error``; the device-path run in the design notes.
   * - V2
     - The drain rippled 8.9 to 11 mV peak to peak at every reset, so wakeup and amp_startup never
       settled within 5 mV.
     - blocks
     - A shield cascode between the regulated cascode and x, with its gate about 0.25 V above the
       regulated gate, so its source follows the force line at every current.
     - ``wakeup`` prints ``ripple_mv``; rows ``wakeup`` and ``amp_startup``; ``transfer`` prints
       ``x_margin_mv``.
   * - V3
     - Switching sel_ref moved the cascode gate by about 60 mV.
     - minor
     - The held capacitor moves no charge onto the gate. What is left is the follower's own
       offset, a few millivolts.
     - ``wakeup`` prints ``gate_step_mv`` 50 ns after a sel_ref edge, at every corner.
   * - V4
     - An operating point exists with x at the detector threshold and the stack half on, and a
       gear transient stayed there with no pulse.
     - blocks
     - Shown unstable. From that operating point a kick of under 1 mV on x starts the pulses at
       every corner and current.
     - Row ``equilibrium_escape`` (``kick`` prints ``kick_pulses`` and ``kick_mv``).
   * - V5
     - CI cost 7.7 CPU hours, 55 min on 8 cores and about 4 hours on 2.
     - blocks
     - Drain error from the operating point, shorter periodic testbenches started mid-ramp,
       calibration from reset edges, reltol 1e-4 only where a period must be exact.
     - ``doc/run_times.rst``, from the clean-clone run.
   * - V6
     - ``make`` took about 55 min before a first result.
     - minor
     - ``make`` builds the layouts and the co-simulation image and runs the transfer testbench at
       typical, in 62 s on a clean clone. The channel testbench (6 min 16 s) moved to ``make count``
       and the calibration to ``make calibrate``.
     - The time of ``make`` in the README.
   * - V7
     - At ss_cold the fit gave Q = 78.5 fC and td = 9.25 ns, and the threshold was 0.79 V at ff,
       125 C and 1.62 V.
     - minor
     - The detector was resized. Q lies within 80 to 125 fC at the three corners, extracted. td at
       ss_cold and Q at two crossings stay outside their budgets, and the reasons are recorded in
       the design notes and in ``signoff/pending``.
     - ``transfer`` and ``charge`` print ``q_fc`` and ``td_ns`` at every corner; ``make crossings``.
   * - V8
     - The MIM was about a quarter of the capacitance on x.
     - minor
     - The MIM was enlarged to about 40% of x extracted (39.8% at tt). It cannot grow further
       without pushing Q at ff_hot past 125 fC, and the detector's input devices are set by their
       threshold spread and their current at the threshold.
     - ``charge`` prints ``cap_share_pct``.
   * - W1
     - ss, 1.62 V, 125 C, 2 uA. With x undershooting a 0.85 V threshold, two stacked cascodes need
       about 0.29 V above the force line, and a fixed shield bias moves its source by about 0.1 V
       over the current range.
     - blocks
     - The shield gate follows the regulated gate through a fixed step, so the middle node sits a
       fixed step above the force line. At the lowest x the stack kept 0.11 to 0.22 V across the
       regulated cascode and 0.13 to 0.19 V across the shield at the three corners (schematic),
       and x stays 314 to 379 mV above the force line extracted.
     - ``transfer`` prints ``x_margin_mv``; ``make crossings``.
   * - W2
     - ss, 1.62 V, -40 C, 2 uA. Strong-inversion loads with cascodes leave a ceiling near
       vdda - 0.44 V, at or under the cascode gate.
     - blocks
     - The loads have no cascodes. Headroom reads 415 mV at ss_cold at 2 uA.
     - ``loop`` prints ``headroom_mv``.
   * - W3
     - Held compensation on the reference path slews at 0.025 to 0.039 V/us, so settling after
       power-down with the reference selected could pass the 51.2 us blank at a 20 MHz clock.
     - blocks
     - The reference capacitor was cut to 38 by 38 um. ``t_settle_ref_us`` reads 15 to 45 us, but
       at ss_cold and 100 nA the drain is still outside its window at the end of the 50 us run,
       so this case stays open in ``signoff/pending``.
     - ``wakeup`` prints ``t_settle_ref_us`` at every corner.
   * - W4
     - A pair at a gm/Id of 20 /V cannot slew at 0.5 V/us at a 500 kHz unity gain, so the gate
       slew takes 3.7 to 5.7 us.
     - minor
     - The tail is held at vssa in power-down and the fold sinks carry 1.4 times the pair
       current, so the device path settles within 8.9 us at every corner.
     - Row ``wakeup``.
   * - W5
     - The offset rule lets the sinks and the loads each add the pair's own offset, which totals
       16.7 mV against 15 mV.
     - minor
     - The sinks and loads are long strong-inversion units whose share stays below the pair's.
       The total sigma reads about 2.3 mV.
     - Row ``drain_error``.
   * - W6
     - ss, 1.62 V, -40 C: the tail has 0.25 to 0.33 V. ff, 1.62 V, 125 C with the pair's well on
       the tail: the fold node has 0.05 to 0.17 V of room.
     - minor
     - The pair's wells are tied to vdda. The tail is a long device outside the offset rule.
     - Row ``drain_error`` at every corner; ``make crossings``.
   * - W7
     - The common-gate option moves the iref pin off 0.5 V.
     - minor
     - Not used. The held compensation keeps the pin on the loop.
     - Row ``drain_error`` on the pin.
   * - W8
     - A plain inverter's threshold moves with about half of vdda, so 0.85 to 0.95 V cannot hold
       over 1.62 to 1.98 V, and Q at 1.62 V with a 0.95 V threshold is 73.7 fC.
     - minor
     - The thick-oxide pull-down keeps the threshold between 0.91 and 0.93 V at the three corners.
       At ff, 125 C, 1.62 V it reads 0.82 V, and Q at the passive crossings leaves its budget; both
       stay listed.
     - ``make crossings``; ``signoff/pending``.
   * - X1
     - At reltol 1e-4 with steps of a fortieth of a period, the solver landed inside the 50 to 100
       ps reset event with the stack half on. At tt and -40 C, 6 of 37 periods at 100 nA came out
       up to 10.9% short, and the transfer testbench's four-period average carried such periods
       into the fit.
     - blocks
     - Every testbench that reads periods runs at reltol 1e-5 with steps of at most an eightieth of
       a period (channel_cal at 10 ns), reads every period in its window and prints the spread
       about the linear trend and x at release. ``make convergence`` compares each testbench with
       reltol ten times tighter and with the step bound halved.
     - Rows ``period_spread`` and ``release_spread`` on ``transfer``; ``charge``, ``integ_alone``,
       ``channel_cal`` and the model's block runs print the same figures; ``make convergence``,
       recorded in the design notes.
   * - X2
     - The hold was a timer that started from wherever h had stopped, so a reset that left h partly
       discharged released the stack with x between 1.06 and 1.78 V.
     - blocks
     - The reset is a latch set by the detector and cleared by a restore detector on x with a
       higher threshold, followed by a release timer that starts from the latch at a full rail.
     - ``thresholds`` (row ``restore_window``), ``integ_modes`` (row ``integ_modes``), row
       ``release_spread``, ``make crossings``.
   * - X3
     - The kick row counted pulses, and partial restores add pulses, so it passed on artifacts.
     - blocks
     - The kick testbench counts only resets that bring x back within 20 mV of vdda while the stack
       is on, at reltol 1e-5.
     - Row ``equilibrium_escape``.
   * - X4
     - Both layout scripts carry a general track router, and the clamp is 24,513 um2.
     - blocks
     - The hand-placed redraw of both blocks follows the reset latch. Until then the integrator
       is drawn for the latch with the existing script.
     - Open, listed in ``signoff/pending`` as ``layout_redraw``.
   * - X5
     - The input pair's drains and inputs are not mirror-wired.
     - minor
     - As X4.
     - Open, with ``layout_redraw``.
   * - X6
     - A change of finger count leaves columns unwired until extraction, and Cr is 38 um square
       against the generator's 30 um limit.
     - minor
     - As X4.
     - Open, with ``layout_redraw``.
   * - X7
     - The holder and shift pairs have no dummies and different neighbours, and the tail is not
       built from units of its diode.
     - minor
     - As X4.
     - Open, with ``layout_redraw``.
   * - X8
     - ilogic_ua came from the 100 C Liberty without the clock tree.
     - minor
     - The flow testbench simulates every cell type of the routed netlist from the kit's cell SPICE
       at ff, 125 C, 1.98 V over all its input states and sums over every instance, clock tree
       included.
     - ``flow`` prints ``ilogic_ua`` and its method; ``tests/measure_test.tcl``.
   * - X9
     - Figures disagreed between the datasheet and the README, and the datasheet's controller
       figures came from the first cut.
     - minor
     - ``scripts/leccount_values.tcl`` collects one run's figures into ``spec/values.csv``, and
       ``scripts/leccount_datasheet.tcl`` writes the datasheet's characteristics, the README's
       results and the open items from it.
     - ``tests/values_test.tcl``; ``make datasheet``.
   * - X10
     - The controller testbench passed a controller whose pd no longer gates the selects, and one
       that takes a one-cycle sel_code at a frame end.
     - minor
     - New cases for pd and for short codes around the frame end, and a planted fault for each.
     - Faults ``ctrl_select_ungated`` and ``ctrl_code_unfiltered``.
   * - X11
     - ``make`` printed only ranges, failed inside Magic without PDK_ROOT, the fit accepted a dead
       time of -53 ns, and ``make plots`` did not say what it needs.
     - minor
     - ``make`` prints the six readings and their errors, stops with a message without PDK_ROOT,
       the fit rejects a dead time of zero or below, and ``make plots`` names the run it needs.
     - ``tests/fit_test.tcl``; a fresh clone.
   * - X12
     - The datasheet lacked what an integrator needs.
     - minor
     - An integration section: supplies, pulse, count of 0, gate range, frame_cycles, areas and
       pins.
     - Read.
   * - X13
     - The held capacitor's switches barely conducted at ss, -40 C with the gate near 1 V, so the
       reference path settled at 51.4 us.
     - blocks
     - Low-threshold switches for the held capacitor.
     - Row ``reference_path_settling`` on ``wakeup.t_settle_ref_us``.
   * - X14
     - gate_step_mv was read 50 ns after the switch from a state where the hold node already
       equalled the follower.
     - minor
     - The wakeup testbench switches to the reference 20 us after pd falls and reads how far and
       how long the drain leaves 0.5 V +- 5 mV.
     - ``wakeup`` prints the switch's excursion and its time outside the window.
   * - X15
     - With vdig at 1.62 V and vdda at 1.98 V, power-down drew 5.30 uA at ff and 125 C.
     - blocks
     - Every vdig input is level-shifted once into vdda, and only NMOS gates see a vdig level.
     - Rows ``powerdown_split_supply`` and ``input_stage_powerdown`` at ff_hot with vdig at
       1.62 V; row ``level_shift``.
   * - Y1
     - Idle switch ports on the lines leak about 70 pA each at ff, 125 C, and the reference and a
       device would see different numbers of them.
     - blocks
     - T-switches with parked middles in the column multiplexer.
     - Open, with the column multiplexer.
   * - Y2
     - Every PMOS gated from vdig has only 0.36 V of drive with vdig 0.36 V below vdda.
     - blocks
     - As X15, with the input stages under 50 nA in power-down.
     - As X15.
   * - Y3
     - 1% of the swing at release moves Q by 1%, a skewed inverter alone cannot set the restore
       threshold over the corners, and the reading instant decides the release figure.
     - minor
     - x at release is read 2 ns after the stack gate passes 90% of vdda, its spread is held to
       0.1% of the swing, and the restore threshold is shown at every corner and crossing with the
       gate capacitance it adds.
     - Row ``release_spread``; ``thresholds`` prints ``restore_mv`` and ``restore_cap_ff``; ``make
       crossings``.
   * - Y4
     - On a linear ramp the maximum step, not reltol, sets the step, and periods at 50 nA drift
       with settling.
     - minor
     - Each period testbench bounds its step, and the spread is taken about a linear trend.
     - ``make convergence``, recorded in the design notes.
   * - Y5
     - A half-on DC state always exists on the latch's metastable branch.
     - minor
     - It must be unstable: the kick testbench starts from the operating point on the branch and
       counts full restores after a kick of under 1 mV either way. Where Newton misses the branch,
       the testbench bisects a hold on the latch output for the equilibrium.
     - Row ``equilibrium_escape``: met at tt, and at ff_hot at 100 nA, 1 uA and 2 uA (5 to 7 full
       restores, scratch runs); open at ss_cold and 1 uA, where no start on the branch was found.
