Design review
=============

The channel plan was reviewed before design work began. Each finding below is a failing case worked
by hand from the plan and the kit's model cards, with its fix and the test or run that covers it.
Findings R1 to R11 come from the first review, and C1 and C2 from a second reading of the plan.
V1 to V9 come from a review of the first cut, whose netlists, testbenches and figures were read and
some of whose runs were repeated. W1 to W8 come from a review of the changed clamp plan (reference
compensation, operating points of the pair and sinks, shielding of the cascode) by a reviewer who had
only the specification and the plan and worked the cases by hand from the kit's model cards. A test
named here as pending is listed in ``signoff/pending`` until it is built.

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
     - ``transfer`` prints ``x_margin_mv`` at every corner. The crossings run is pending.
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
     - Row ``residual`` at every corner. The model rows are pending.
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
     - Controller bench with gate delays, pending.
   * - R6
     - tt, 20 us frames, reference at 200 nA after pd falls. The reference path needs about 50 us
       but the blank was 12.8 us, so the first valid frame reads about 17% high.
     - blocks
     - Blank of at least 1024 cycles and one frame after wake-up and after a selection change.
       Reference-path compensation without a charge step. iref parked at vssa while deselected.
     - ``wakeup`` prints ``t_settle_ref_us``. ``channel`` runs the reference path with 20 us frames
       and prints ``settle_counts``, the change from the first valid frame to the second.
       Controller bench, pending.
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
     - Controller bench, pending.
   * - R9
     - clk at 50 kHz with 2 uA. An 8-bit Gray difference wraps and reads 30% of the truth with no
       flag.
     - minor
     - 12-bit Gray counter, clk range 1 to 20 MHz.
     - Controller bench at 1 MHz with 30 MHz pulses, pending.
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
     - Crossings run and controller bench at 30 MHz, both pending.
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
