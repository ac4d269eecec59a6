Design notes
============

Each entry is a failure met while the channel was built, with its cause and the fix. Entries under
the first cut come from the first transistor version; the others from the rework of the clamp and
the integrator, the layout and the testbench run times. Figures name the run that showed them.
Scratch runs are block testbenches at the corner named, with ideal sources standing in for the
neighbouring blocks; they are not part of the project.

Clamp
-----

The entries of the rework come first, then those of the first cut.

Reference path after power-down with more capacitance on iref
   In power-down the cascode gate is held at vssa and the follower that keeps the reference-path
   capacitor at the gate voltage is off, so the capacitor is not at the gate voltage when the
   controller raises sel_ref, once its synchronizer has passed the fall of pd. Switching the
   capacitor onto the gate lifts the gate, the cascode pulls iref up, and only the reference
   current brings the pin back to 0.5 V, so the settling grows with the capacitance on iref over
   the current. The wakeup_ref testbench holds sel_ref high through power-down, so there the
   capacitor is discharged through the gate and the step does not occur. Its figures, and those of
   loop and noise, are taken with 2 pF on iref. The circuit is unchanged: the datasheet gives the
   reference path's figures for 2 pF on iref and names, in words, the case with 10 pF at ff_hot in
   which the first count after pd is wrong. No testbench of the project runs the controller's order
   of pd and sel_ref: wakeup_ref holds sel_ref high through power-down, and channel and channel_cal
   hold pd low and select the reference after rst_n rises. ``signoff/pending`` lists the step
   (reference_wake_step).

Reference-path switches near off at ss_cold
   The held capacitor's switches were standard transmission gates. With the cascode gate near 1 V
   at ss, -40 C and 1.62 V, the nfet had 0.62 V of gate drive against a threshold near 0.95 V and
   the pfet was subthreshold, so they read 828 kohm and 5.27 Mohm (``wakeup``, ss_cold, 100 nA,
   scratch run with the timer reset). The reference path settled at 51.4 us, and a change to the
   reference 30 us after wake-up left the pin 16.9 mV low for 17.3 us. The switches are now
   low-threshold devices (nfet 2/0.25 and pfet 4/0.35 um to the gate, 0.42/0.5 um to the
   follower). They read 3.7 and 66 kohm at ss_cold, and the reference path settles in 36.6 us
   there (``wakeup``, ss_cold, 100 nA, scratch run with the latch).

Gate step read at a settled hold node
   The old gate step started with the hold node already equal to the follower and was read 50 ns
   after the edge, so it missed the sag that followed. The wakeup testbench now switches to the
   reference 20 us after pd falls, once the device path has settled. It reads the pin's worst
   error from 1 us after the pin's own rise from vssa, and the settling time from the switch.

Half-on input stages with split supplies
   With vdig at 1.62 V and vdda at 1.98 V (ff, 125 C), every pfet gated from a vdig line kept
   0.36 V of drive, and power-down drew 5.30 uA. Each vdig line now passes once through a shifter
   in leccount_shift, so only nfet gates see vdig levels. All its devices are 0.5 um long, because
   at 0.15 um a pair of shifters leaked 43 nA at ff_hot against about 0.1 nA at 0.5 um. Power-down
   read 0.166 uA with vdig at 1.62 V, of which the ten input stages took 0.85 nA (``powerdown``,
   ff_hot, scratch run with the timer reset). The shifters also work with vdig above vdda
   (``wakeup``, ss_cold, vdig 1.98 V).

Squeezed input pair at ff_hot
   With the wells of the weak-inversion pair tied to the tail, the tail sat at 0.63 V and the fold
   nodes at 0.61 V at ff_hot, and the drain error read +12 mV (scratch operating point, 100 nA).
   The wells were tied to vdda, which lifts the tail to 0.82 V, and the error read +0.2 mV.

Sink units without a model at ss
   An nfet_01v8 of W=0.42 L=20 stops ngspice at ss ("Pclm is not positive"). The sink units are
   W=0.5 L=20. The kit has no model above L=20.

Gain of the low-threshold pair
   pfet_01v8_lvt reaches a gm/Id of only about 19.6 /V at tt and 17 /V at ff_hot, even at 5 nA a
   square, so about 20 /V is its limit. Its mismatch is about 11 mV um, against 3.8 mV um for
   nfet_01v8, which is why the pair carries 64 um2 a side in four units.

Ceiling with load cascodes
   With strong-inversion loads, the load cascodes left an amplifier ceiling of about 1.17 V at
   ss_cold, under the 150 mV of headroom the cascode gate needs at 2 uA. The loads are two long
   units in series without cascodes, which gives a ceiling of 1.57 V and 480 mV of headroom at
   ss_cold (``loop``, 2 uA).

Narrow switch to the reference capacitor
   A W=0.42 L=0.5 switch cut the held capacitor off above a few hundred kHz at ss_cold, and the
   reference loop crossed unity a second time (41.7 deg, ``loop``). The switch is W=2 and W=4 at
   L=0.25.

Slow wake-up at ss_cold
   With 20 by 20 um of compensation and a 45 by 45 um reference capacitor, the device path took
   10.16 and 10.63 us to settle at ss_cold and the reference path did not settle within 50 us
   (``wakeup``). The capacitors went to 16 by 16 um and 38 by 38 um, and the compensation later to
   13 by 13 um (next entry).

Slow wake-up of the drawn clamp
   With both blocks drawn, the device path settled in 9.9 and 10.4 us at ss_cold and 11.0 and
   11.1 us at ff_hot (100 nA and 2 uA, ``wakeup``). At ff_hot the tail of the pair had drifted to
   vdda in power-down, and on release the fold sinks took about 7 us to pull it down through the
   pair's gate capacitance. A switch now holds the tail at vssa in power-down, which gave 6.2 us at
   ff_hot and 2 uA. At ss_cold the output then slewed at about 0.1 V/us and took 11.1 us, and the
   start-up from a 1 us ramp took 10.7 us. Three changes were tried, each with the compensation cut
   from 16 to 13 or 12 um:

   - Sinks at twice the pair current and 13 um: wake-up 8.2 us and start-up 9.2 us at ss_cold, but
     at ss, 125 C and 1.62 V the drain error read -14 and -16 mV without mismatch (``make
     crossings``). The loads then carry three times the pair current, and the fold cascode on the
     mirror side is the likely device to leave saturation, since raising its bias made the error
     -36 and -41 mV. The residual at ff, 125 C, 1.98 V with res and cap high read 3.87%.
   - Sinks at twice the pair current with loads twice as wide: start-up 10.3 us at ss_cold.
   - Sinks at the pair current with 12 um: wake-up 10.4 us at ss_cold.

   The sinks now carry 1.4 times the pair current with 13 um of compensation. That gave 8.6 and
   8.9 us of wake-up and 9.3 us of start-up at ss_cold, -0.5 and -0.9 mV at ss, 125 C, 1.62 V, and a
   phase margin of at least 49.1 deg (``wakeup``, ``startup``, ``loop`` at ss_cold and ff_hot, and
   ``clamp`` at the crossings).

Slew of a weak-inversion pair
   With the pair at a gm/Id of 20 /V the slew rate is tied to the unity-gain frequency, so the
   0.5 V/us of the plan and a weak-inversion pair cannot both hold. The device path still settles
   within 8.6 us at every corner (``wakeup``).

First cut
~~~~~~~~~

Standard-threshold load
   With W=2 L=4 standard-threshold loads the mirror node sat at 0.45 V at typical, because the loads
   needed a Vdsat near 0.3 V. The loads and their cascodes were changed to pfet_01v8_lvt, and the
   PMOS current units to W=4 L=2.

Systematic drain error at ff_hot
   The device path read +5 to +10 mV in a scratch run at ff, 1.98 V, 125 C. The load sat at the edge
   of triode, the load cascode had little gain, and the two load sources differed by 25 mV. A longer
   load and cascode and a retuned bias diode brought it to 0.9 to 1.0 mV.

Reference mode with one eighth of the current
   Dividing the output current by eight first gave 15 mV of error at typical and about 25 dB of loop
   gain, because the fold node has a low impedance once seven units dump to vdda and the remaining
   unit gives only its own output resistance. A second cascode on the always-connected unit brought the
   error to 0.5 mV. At ff_hot the load then carried one eighth of its current and its cascode left
   saturation (11 to 14 mV error). A sevenfold diode switched onto the load cascode bias with sel_ref,
   and a W=8 L=8 load, brought that to 2.6 to 3.2 mV. A standard-threshold load fixed ff_hot but gave
   -13.9 mV at ss_cold and was not kept.

Drain ripple at each reset
   On the device path the drain moves by about 9 mV peak to peak at every reset (``wakeup``, tt,
   100 nA and 1 uA), from -3.8 mV at the bottom of the ramp to +5 mV about 150 ns after x returns to
   vdda. The cascode gate moves by only 4.5 mV, so the source follows the cascode drain through its
   output conductance, about 1.4% of the x swing at 100 nA, at rates above the loop's 400 kHz unity
   gain. A cascode of W=8 L=1, W=16 L=1 and W=16 L=2 in place of W=8 L=0.5 gave 7.7, 8.1 and 6.9 mV
   peak to peak in a scratch copy of the same run, so a longer device alone does not serve. Because
   the ripple reaches the 5 mV window, the last time outside it is the end of the run, and the wakeup
   and amp_startup rows miss at tt. A second cascode on a fixed bias between the regulated cascode and
   x would shield the force line from the x swing, and is the next change to the clamp. In the
   rework a shield cascode whose gate sits about 0.25 V above the regulated gate stands between the
   two, and the ripple reads 0.3 to 0.73 mV at every corner (``wakeup``).

Offset of the divided reference mode
   Under mismatch the drain error on the reference path has a sigma of about 72 mV, from -154 to +170 mV
   over 30 samples at ff_hot (``clamp``, ff_hot, 30 samples). An operating point of the worst sample
   reads +170 mV with sel_ref high at the clamp and -3.2 mV with the clamp's sel_ref tied low while
   the reference pin stays selected, so the input pair is not the cause. In reference mode only one
   of eight W=0.5 L=1 fold cascode units feeds each side of the load, and the share of the fold current
   that reaches the load then follows the threshold mismatch of single small devices. The drain_error
   row misses until the reference path lowers its unity-gain frequency another way, for example with
   a compensation capacitor that is held at the gate voltage while it is switched out. The rework
   keeps the whole fold current on both paths and switches a 38 by 38 um capacitor onto the gate
   with sel_ref, held at the gate voltage by a follower while it is out.

Open at the extreme corners
   In scratch runs the reference path at ff_hot reads +3.2 mV (100 nA) and +2.6 mV (2 uA). On the
   device path at ff_hot and 100 nA the drain ripples by about 5 mV at each reset edge, so the last
   time outside 0.5 V +- 5 mV is the end of the run. Switching sel_ref under load moves the cascode
   gate by about 60 mV from the load mirror slewing through the eightfold current change, although no
   capacitor is shared. These are carried to the corner work.

Integrator
----------

The entries of the rework come first, then those of the first cut.

Reset latch
~~~~~~~~~~~

Reset held by a timer
   The reset used to hold the stack on for a time set by a weak pull-up on h, starting from wherever
   h stood. A reset that left h partly discharged released the stack early, with x anywhere between
   1.06 and 1.78 V, and the detector's keeper and the stack could regulate x near the threshold on
   slow ramps. The reset is now a latch: the detector sets it, a second detector on x clears it
   once x has risen above a restore threshold, and a timer that starts from the latch output at a
   full rail delays the release. In power-down the latch is held set and the restore detector is
   cut.

Restore threshold
   A skewed inverter on x follows vdda less its own threshold, so a plain one crosses too low at
   ss, -40 C, 1.62 V and too close to vdda at ff, 125 C, 1.98 V. A scan of seven pairs over
   process, -40 to 125 C and 1.62 to 1.98 V (scratch DC runs) gave a pfet_01v8_lvt of 2/0.35 um
   against a thick-oxide nfet of 0.42/2 um at least 0.20 V above the detector and at least 0.18 V
   below vdda everywhere; with the nfet at 0.42/5 um it came within 0.08 V of vdda at ff, 125 C,
   1.62 V. The pair adds 2.7 to 5.9 fF of gate capacitance to x (``thresholds``). Its pull-down
   conducts only while the latch is set, so x passing slowly through the threshold early in each
   ramp draws no crowbar current.

Slow clear of the latch
   The restore detector's weak pull-down let its output fall over about 2 ns, and the clear pfet
   (1/0.25 um) fought the latch's pull-down for another 1.5 ns (scratch runs of the schematic at
   tt, 1 uA). Two small inverters now square the restore edge, and the latch's holding devices
   are long (0.42/2 and 0.42/1 um), so that the set and the clear overpower them at once.

Series pairs at minimum length in the layout
   Two source and drain columns of a 0.15 um device are 0.44 um apart, too close for two via1 pads.
   The series devices whose both columns are wired (the restore enable and the upper nfet of the
   stack-gate nand) went to L = 0.25 um.

Charge per count with the latch
   The latch restores x fully at every corner, and the restore detector adds gate capacitance to x,
   so with the 4.7 um capacitor Q rose by 6 to 23% over the first design on the schematic, the most
   at ff and 125 C, where the old timer had released x about 75 mV short. The capacitor went to
   3.8 um, which gives 105.3, 86.4 and 124.2 fC at tt, ss_cold and ff_hot (``transfer``, both blocks
   extracted, scratch run of the latch's first drawn version).

Dead time of the drawn latch
   Extracted, td reads 7.2, 13.0 and 6.4 ns at tt, ss_cold and ff_hot (``transfer``, same run),
   against 4.3, 9.1 and 4.0 ns for the timer. At ss_cold the restore detector's output, with about
   10 fF of wiring on r and a weak thick-oxide pull-down, falls 4.9 ns after the pulse starts, the
   clear takes 0.9 ns and the release timer and stack driver 3 ns more (scratch run of the extracted
   integrator alone). td stays over its 8 ns budget at ss_cold and is listed in
   ``signoff/pending``. A shorter restore path needs shorter wiring on r, q and qb, which the
   hand-placed layout of the integrator is to give.

Operating point on the latch's metastable branch
   With current flowing, an operating point of the channel now lands with x near 1.42 V, the latch
   half set and the restore detector at its threshold. A gear transient at reltol 1e-5 leaves it
   within a few periods with or without a kick of 0.83 to 0.87 mV, and every reset after it brings
   x back within 20 mV of vdda (``kick``, tt). The kick testbench counts only such full restores.

Equilibrium out of Newton's reach at ff_hot
   At ff_hot Newton, gmin stepping and source stepping find no operating point on the branch,
   and ngspice's transient operating point hands on the running channel with the latch at a rail,
   so the kick testbench printed no figure there. A coarse and a fine DC sweep of a hold on q
   were tried first, but every point of the fine sweep needed source stepping, and the sweep had
   not finished after 10 minutes. Where Newton misses the branch, the testbench now holds q through
   1 mS at a target level, bisects the target for the zero of the hold current in 18 operating
   points, and lets the hold go 1 ps into each run. At ff_hot the hold current ends at 2.5 nA and
   -1.9 nA (100 nA and 2 uA), with x at 0.934 V, q at 0.736 V and the stack gate at 1.37 and
   1.14 V. Kicks of 0.84 and 0.73 mV either way give 7 and 5 full restores in six periods (``kick``,
   ff_hot, scratch runs). At 100 nA the first pulse comes 188 and 190 ns after the start for
   either sign, so the latch leaves the branch the same way whatever the kick, which is the
   instability the row asks for. The bisection costs about 3 CPU minutes a run. The kick is now
   0.08 fC, because the ramp reads 96 fF on x at ff_hot and 100 nA, where 0.1 fC made 1.04 mV, and
   the testbench prints no figure for a kick over 1 mV.

   At ss_cold and 1 uA Newton also misses the branch, and the bisection with the 1 mS hold ends
   with 106 uA in the hold and q at 0.678 V, pulled 106 mV off its target by the latch, so no kick
   is run. With a 10 ohm hold the bisection reached the branch (x 1.126 V, at the restore
   threshold, q 0.784 V, 2.1 nA in the hold), but the run's own operating point then failed all
   stepping, ngspice's transient operating point set the start, and x did not ramp in the six
   periods (``kick``, ss_cold, 1 uA, scratch run). Whether that start is a state the circuit can
   reach was not found out. The 1 mS hold was kept, and the row stays open at ss_cold.

Leakage run of the model
   The model's leakage run took an operating point with x held at mid-ramp, and with the latch
   there it landed at ff_hot with the latch set and the stack on, so x drew 100 uA. A DC sweep of x
   down from vdda also jumped to the set state. The run now steps x down from vdda in a transient
   and reads the current 4 us later, 1.39 nA at ff_hot (scratch run of ``model``).


Equilibrium at the threshold
   The kick testbench lands on the operating point with x at the detector threshold (0.963, 0.963
   and 0.971 V at tt, ss_cold and ff_hot) and shows with no kick that a gear transient stays there
   for six periods without a pulse. A kick of 0.75 to 0.96 mV either way starts the pulses at every
   corner and current, so the equilibrium is unstable. The slowest first pulse came 773 ns after the
   kick (ss_cold, 100 nA, schematic).

Dead time at ss_cold
   In block runs td read 8.8 ns at ss_cold, from a slow hold timer and the load on n1. A smaller
   first-inverter pull-up, a low-threshold hold pull-up and a narrower stack brought it to 6.9 ns on
   the schematic. Drawn, the wiring on x, n1, h and g (12.6, 10.1, 11.3 and 16.2 fF) raised it to
   12.0 ns. Resizing the capacitor and the hold timer for that wiring gave 9.3 ns, and carrying g, h
   and n1 in metal4 tracks gave 9.0 ns (``charge``, ss_cold, extracted). td stays over its 8 ns
   budget at ss_cold. Most of what is left is capacitance to the substrate and the rails inside the
   devices and their stubs, and one net of the loop x, n1, h, g must span the whole row of the
   block.

Hold too short with a narrow stack
   With a 4 um stack, x was 16 mV short of vdda at release at ff and 125 C. The stack went back to
   5 um with the hold pull-up at L = 2, later 1.5 with the drawn wiring on h.

Charge per count over supply and passives
   The threshold of a plain inverter cannot stay within 0.1 V over the supply and process range near
   0.9 V. A scan of nine pairs of the kit's devices over fourteen ratios gave at best about 0.15 V.
   The MIM varies by 1.35 between cap high and cap low for a 5 um square (area term plus or minus 11%,
   edge term 0.15 plus or minus 0.095 um), and the swing varies by about 1.48 between 1.62 and
   1.98 V, so Q would vary by about 1.8 against the 1.56 that 80 to 125 fC allows. The transfer
   testbench gave 75.2 fC at ss, -40 C, 1.62 V with cap low, and 132.3 fC at ff, 125 C, 1.98 V with
   cap high (schematic, first resize). A larger MIM share, which the plan asks for, widens this
   spread, because the MIM's corners move more than the gates do.

Share of the capacitor on x
   The MIM went from 3.4 to 4.7 um square and the detector's input devices shrank, so the capacitor
   carries about half of x on the schematic and 35 to 44% extracted (``charge`` prints
   cap_share_pct). It cannot grow further without pushing Q at ff_hot past 125 fC, and the
   thick-oxide pull-down must stay near its size to conduct 1 uA at the threshold with a threshold
   sigma under 5 mV.

Release level under mismatch with the latch
   With the timer reset, 1 of 30 mismatch samples of ``charge`` at tt left x 136 mV short of vdda
   as the stack released. With the latch, the 30 samples release x 47.7 to 52.0 mV below vdda,
   read 2 ns after the stack gate passes 90% of vdda, and Q reads 105.34 fC with a sigma of 0.43%
   of the mean (clean-clone run of 77d30c3 on two cores, charge through the whole channel).

Cost of the charge testbench
   Through the whole channel, at reltol 1e-5 with steps of an eightieth of a period, a mismatch
   sample of ``charge`` took 160 to 519 s, and the 30 samples 7,726 s, more than the whole sign-off
   run may take (same run, two cores shared with other runs on the machine). Q and its spread
   come from the integrator, and the current is read where it enters x, so the clamp's own
   mismatch does not enter the figure. The testbench now runs the extracted integrator with the
   cascode stood for as in ``integ_alone`` (13 fF on x and the current behind 100 V of Early
   voltage) and settles for two periods instead of the reference path's 1 us and 0.5 pC. A sample
   takes about 18 s. Two samples at tt read 103.39 and 103.55 fC (``signoff sim``, scratch run),
   about 1.7% under the channel's 105.34 fC. The difference was not traced.

Tolerance of the period testbenches
   At reltol 1e-3 the transfer residual read 3.57% at tt and 5.55% at ff_hot against 0.144% and
   0.493% at 1e-4, and charge sigma/mean 1.21% against 0.556% over 10 samples. transfer, charge and
   kick keep reltol 1e-4. Started 1 us plus 0.5 pC over the current after mid-ramp and averaged over
   four whole periods, transfer moved by under 0.01% and Q by under 0.01 fC against the ten-period
   version with 5 us of settling, in about half the time.

First cut
~~~~~~~~~

Threshold of a plain low-threshold inverter
   For every ratio tried, the threshold of an lvt inverter moved by 0.17 to 0.2 V between ss_cold and
   ff_hot (for example 0.69, 0.78 and 0.88 V), because the supply and the PMOS threshold shifts add.
   The first inverter now uses a thick-oxide nfet_g5v0d10v5 pull-down with a pfet_01v8_lvt pull-up,
   which gave 0.88, 0.90 and 0.89 V in a DC scratch run. At ff, 125 C and 1.62 V it gives 0.79 V,
   outside the 0.85 to 0.95 V window, which is carried to the corner work.

Partial resets
   Without positive feedback the loop from x to the stack is a negative feedback loop, and x hovered
   at the threshold with the stack half on. A keeper on the first inverter's output latches the
   detection until x has risen 0.1 to 0.3 V above the threshold.

Operating point at the threshold
   An operating point taken with current flowing still lands on that equilibrium, with x at about
   0.93 V and the stack half on. A transient with gear integration stays there and gives no pulse,
   while trapezoidal integration leaves it at once. In use, x always starts from vdda in power-down.
   The testbenches that start from an operating point with current flowing set x to vdda with .ic.
   The kick testbench of the rework shows it unstable at every corner.

Unrestored swing at ss_cold
   A slowly rising stack gate let the stack fade out while the current kept drawing, which left x 18
   to 31 mV short at 2 uA. A hold timer and a sharp two-inverter stack driver fixed it, and the
   scratch residual at ss_cold went from 0.75% to 0.29%.

Release charge
   The sharp turn-off pushed 90 to 200 mV of stack channel charge onto x. A PMOS of 1.6/2 um with
   source and drain on x, switched after the stack is off, takes most of it back. The charge testbench
   still reads x 31 mV above vdda as the stack gate starts to rise (``charge``, tt).

Power-down current
   At ff_hot the integrator first drew 1.05 to 1.28 uA in power-down. The lvt pull-up of the first
   inverter leaked, so a power-down switch was put in series with it, and pfet_01v8 at L = 0.15 leaks
   206 nA/um at ff and 125 C, so every pfet_01v8 in the block went to L = 0.25.

Open at the extreme corners
   At ss_cold the transfer testbench fits Q = 78.5 fC and td = 9.25 ns, both just outside their budgets
   of 80 to 125 fC and 3 to 8 ns, although the residual there is 0.34% (``transfer``, ss_cold). In
   scratch runs the lowest x is 0.796 V at 2 uA at ss_cold. The rework brought Q within its budget at
   the three corners.

Crossings
---------

``make crossings`` runs clamp, loop, transfer, powerdown, thresholds and integ_modes once at each
crossing of the ranges, with both blocks drawn. The table gives the run of 2026-12-23 on the reset
latch at commit 77d30c3 (schematic bank, extracted clamp and integrator, without mismatch). The
spreads are the largest over 50 nA to 2 uA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - verr_mv, 100 nA / 2 uA
     - pm_deg
     - residual_pct
     - Q, td
     - ipd_ua
     - detector, restore
     - period, release spread
   * - ss, -40 C, 1.62 V, nominal passives
     - -0.38 / -0.50
     - 54.9
     - 0.21
     - 82.6 fC, 12.9 ns
     - 0.0002
     - 911, 1119 mV
     - 0.0038, 0.0019%
   * - ff, 125 C, 1.62 V
     - 0.05 / -0.21
     - 52.2
     - 0.82
     - 97.0 fC, 8.7 ns
     - 0.100
     - 829, 1451 mV
     - 0.0019, 0.0012%
   * - ss, 125 C, 1.62 V
     - -0.51 / -0.90
     - 50.8
     - 0.75
     - 92.3 fC, 11.7 ns
     - 0.008
     - 860, 1320 mV
     - 0.0035, 0.0008%
   * - ss, -40 C, 1.62 V, res and cap low
     - -0.45 / -0.61
     - 52.2
     - 0.21
     - 79.1 fC, 12.8 ns
     - 0.0002
     - 911, 1119 mV
     - 0.0035, 0.0036%
   * - ff, 125 C, 1.98 V, res and cap high
     - 0.39 / 0.26
     - 54.6
     - 0.75
     - 135.0 fC, 6.6 ns
     - 0.167
     - 930, 1746 mV
     - 0.0015, 0.0012%

Every row holds at every crossing, and integ_modes counts no stuck case at 100 nA or 2 uA at any
of them. The restore window is at least 169 mV (ff, 125 C, 1.62 V, against vdda). Q leaves its 80
to 125 fC budget at the two passive crossings, td its 3 to 8 ns at the slow ones, and the detector
its 0.85 to 0.95 V window at ff, 125 C, 1.62 V, which ``signoff/pending`` lists. The residual at
50 nA reads 2.32%, 2.04% and 2.19% at the three hot crossings and 0.21% at the cold ones. Its cause
at 125 C was not isolated in this run. The stretch row for 50 nA is judged at -40 C and 85 C only. An
earlier version of the clamp, with the fold sinks at twice the pair current, read -14 and -16 mV at
ss, 125 C, 1.62 V and a residual of 3.87% at ff, 125 C, 1.98 V with res and cap high (Slow
wake-up of the drawn clamp). No case needed its own row in the sign-off configuration.

Layout
------

Charge per count of the drawn integrator
   Extracted, Q read 116 fC at tt and 134 fC at ff_hot against 102 and 117 fC on the schematic
   (``integ_alone`` and ``charge``), so ff_hot passed the 125 fC budget. x carries 12.6 fF of
   wiring, about 3.4 fF of it from the MIM's own plates and most of the rest coupling inside the
   kit's devices on x.

Settling of the transfer testbench with the drawn clamp
   With both blocks drawn, the 50 nA point read a residual of 22.8% at tt and -40 C, because 5 us of
   settling were too short for the reference path at 50 nA. With 40 us the period moved from 1.82
   to 2.232 us, within about 0.2% of its settled value.

Track sharing in the layout scripts
   One track level a net shorted nets whose spans overlapped, and the pfet and nfet stubs clashed.
   Each wiring channel now has an upper half for pfets and a lower half for nfets, joined by metal4
   risers.

Via and MIM clearances
   The via1, via2 and via3 pads had to grow for their enclosure rules, and a short stub widens to its
   via2 pad to avoid a notch. The MIMs need 1.34 um to unrelated metal3, so their ground lines drop
   to metal4.

Output resistance in the integrator's alone testbench
   integ_alone read 1.43% at ff_hot in the clean-clone run, because its sink stood for a single
   cascode with an Early voltage of 3 V, so the current followed the 1 V swing of x by about a
   third. The clamp has a shield cascode on top of the regulated one, whose gain of about 70 (an
   Early voltage of 2.8 V and a gm/Id near 25 /V for the 8/0.5 um lvt device, from a DC sweep at ff
   and 125 C) multiplies that resistance. With 100 V the testbench reads 0.23, 0.35 and 0.27% at
   tt, ss_cold and ff_hot (``integ_alone``).

Tcl names in the layout scripts
   Procedures named join and pack replaced Tcl's own commands. They were renamed.

Testbenches
-----------

Solver stepped across the reset
   At reltol 1e-4 with steps of a fortieth of a period, a 6 ns step landed inside the 50 to 100 ps
   reset and left the stack half on, so single periods came out up to 11% short. reltol 1e-5 fixed
   most of it, but at 50 nA, tt and -40 C one period in four was still 1% short and its release
   0.1% of the swing off (``transfer``, scratch run with the timer reset). The period testbenches
   now use reltol 1e-5 with steps of at most an eightieth of a period, set again after every
   ``reset`` because ngspice restores the netlist's options there. The spread at that point fell
   to 0.006%.

meas rounds its results
   meas keeps seven significant digits (10 ps at 40 us) and ``$&`` prints six. Periods taken from
   absolute edge times were quantized to 10 ps (0.018% at 2 uA in channel_cal), and x read with
   ``at=`` jittered by 100 ps (1.6 mV, 0.18% of the swing). Each period now comes from a trig and
   targ measure, and the gate crossing and x at release are interpolated from the waveforms.

channel_cal calibrated on unsettled edges
   Its 200 nA window opened 20 us after power-down, while the reference path was still settling,
   and the periods rose from 481 to 530 ns through the window (2.6% spread). With the windows at
   26 and 44 us the spread fell to 0.05% and error_pct from 0.64% to 0.12% (``channel_cal``, tt,
   scratch run with the timer reset).

reltol 1e-5 leaves a small bias
   Against reltol 1e-6 the periods are up to 0.015% short, almost the same at every current
   (``transfer`` at tt and -40 C, ``integ_alone``, scratch runs with the timer reset). reltol 1e-6
   removes it at about 2.3 times the run time, which the CI budget does not allow, so
   ``signoff/pending`` lists it.

Operating points of the running channel with the latch
   The clamp, loop and noise testbenches read operating points of the channel with current
   flowing, where x used to sit at the detector's equilibrium. With the reset latch that point is
   on the latch's metastable branch, and at ss_cold and ff_hot Newton often finds none, so ngspice
   runs its transient operating point for 10 us of the oscillating channel. With x held at
   mid-ramp, between the two thresholds where the latch has two states, a drain-error sample at
   ff_hot still took up to 4 CPU minutes (stopped clean-clone run of 562b467). The clamp and loop
   testbenches now hold x at vdda with a bench source, as the noise testbench already held it,
   where the latch has a single state. Held at vdda or at mid-ramp, the drain error at 1 uA reads the same within 0.001 mV at
   tt, ss_cold and ff_hot (-0.0995, -0.4176 and 0.2020 mV, scratch runs of ``clamp``), and the
   phase margin at ff_hot and 100 nA reads 49.0 deg both ways. With the latch, ``clamp_periods``
   reads -0.0998 mV over whole periods at tt and 1 uA against -0.0995 mV from ``clamp`` with x held
   (``signoff sim signoff/crossings/leccount_crossings.toml``, scratch run of 77d30c3).

Clamp alone with the integrator's latch on x
   The clamp's own testbench loaded x with the integrator and read the drain at the operating
   point. With the latch it converged only through ngspice's transient operating point, and at
   ff_hot and 100 nA x was left low enough to read a drain error of 16.0 mV against the 15 mV
   limit (clean-clone run of 1e531b5, ``signoff/leccount_clamp.toml``). The testbench now holds x
   at vdda as the channel's clamp testbench does, and reads 0.32 mV there (``signoff sim``,
   ff_hot, 100 nA). The configuration ends SIGNOFF PASS again.

Pulses counted in integ_modes
   integ_modes counted the rises of the pulse inside a window that opened after each event, so a
   pulse already high when the window opened counted as a rise. At ss, -40 C, 1.62 V with res and
   cap low and 2 uA the count was one more than ``meas`` could find, and the run printed no figure
   (``make crossings``). A rise now counts only where the pulse itself crosses mid after the event.

Pairing of the convergence runs
   ``transfer`` runs at three temperatures at tt, and ``make convergence`` handed all three records
   of a variant to one comparison, which stopped with a usage error. The runs are now paired by
   their folder names.

Convergence of the period testbenches
   ``make convergence`` reruns each period testbench at tt with reltol 1e-6 and with the step bound
   halved, and prints the largest change of any period. On the reset latch (commit 639f9bc, the
   charge testbench still through the whole channel) every comparison that finished is within
   the 0.01% aim. The three runs of ``channel_cal`` had not finished after their 75-minute
   time-out while the machine ran other work, so ``signoff/pending`` keeps the item open.

   .. list-table::
      :header-rows: 1

      * - Testbench at tt
        - Step bound halved
        - reltol 1e-6
      * - ``transfer``, 27 C
        - 0.0018%
        - 0.0075%
      * - ``transfer``, -40 C
        - 0.0036%
        - 0.0086%
      * - ``transfer``, 85 C
        - 0.0034%
        - 0.0066%
      * - ``charge``
        - 0.0015%
        - 0.0075%
      * - ``integ_alone``
        - 0.0023%
        - 0.0084%
      * - model's block runs
        - 0.0018%
        - 0.0075%

   On the timer reset the same comparisons read up to 0.0148% against reltol 1e-6.

Long wakeup runs at 2 uA
   The reworked wakeup testbench ran 60 us on the reference path and 60 us on the device path with
   the change to the reference at 30 us, and at 2 uA a run took 14 to 27 minutes on a loaded
   machine. The cost comes from the resets once the current flows, about 1000 time points a
   microsecond, not from the wake-up itself. The runs now last 55 and 35 us, with the change at
   20 us, once the device path has settled.

   Even so, the one deck at tt and 2 uA took 1,687 s, and the six decks 4,812 s, in the
   clean-clone run of 0ab85e9 on two cores, over the 20 minutes that a run may take. The reference
   path's 55 us run is now its own testbench, ``wakeup_ref``, which also gives the switch
   resistances, and ``wakeup`` keeps the device path and the change to the reference. The work is
   the same, split in two runs.

Drain error from the operating point
   The drain_error row runs 270 times, and the transient over whole periods took about 47 s a run.
   The clamp testbench now reads the drain error from an operating point of the running channel,
   where x sits at the detector's equilibrium, in about 1 s a run. Without mismatch, with both blocks
   drawn, the two agree within 0.01 mV at every corner and current (``clamp`` against
   ``clamp_periods`` of ``signoff/crossings/leccount_crossings.toml``, 100 nA, 1 uA and 2 uA at tt,
   ss_cold and ff_hot). This agreement must be checked again after any change to the clamp.

Calibration from the reset edges
   channel_cal took 2531 s at tt with three 100 us frames. It now takes its two reference periods
   from the reset edges over whole periods while the controller blanks with the reference selected
   (200 nA from 20 us, 2 uA from 40 us), and reads the device through the controller's count in one
   40 us frame after the second blank. It took 591 s at tt on the first-cut blocks and read 0.71%,
   with 383 counts in the frame.

Tolerance set in each testbench
   The global reltol of 1e-4 was replaced by one set in the testbenches whose figures rest on an
   exact period (transfer, charge, channel_cal, clamp_periods, kick, integ_alone). At the default of
   1e-3 the channel testbench took 300 s instead of 585 s at tt, and the resets in its frame moved
   from 193 to 189, under a tenth of their 43-count margin to the row's bounds, with count_error 0 in
   both. wakeup at 2 uA took 306 s, with a ripple of 9.5 mV against 8.9 mV and a reference settling
   time of 16.8 us against 16.7 us. startup took 291 s instead of 591 s, both at the end of its run.
   These three run at the default.

First result of make
   With the channel testbench at typical, ``make`` took 6 min 16 s on a clean clone, over its 5
   minutes, although the same testbench took 314 s within the sign-off run. ``make`` now runs the
   transfer testbench at typical, which converts six currents through the two-point fit in 62 s.

Amplifier headroom
   headroom_mv came from a second clamp in the clamp testbench, which then ran that copy in every
   mismatch sample. It is now printed by the loop testbench, which runs without samples.

Solver tolerance
   With ngspice's default reltol of 1e-3 the period at 1 uA came out 2.8% away from the line through
   the 200 nA and 2 uA periods, and the transfer residual read 1.67% at tt. The same runs at reltol
   1e-4 agree within 0.03% with runs at a 0.2 ns maximum step, and the residual reads 0.13%. The
   sign-off configuration sets reltol to 1e-4 for every simulation.

Gate sweep with the channel running
   The device gate is set from a DC sweep of an identical device. With the channel active, every
   point of the sweep needed gmin stepping, and the loop testbench had not finished after five
   minutes. Power-down is now held during the sweep.

Reset level of x
   The lowest value of vdda minus x picked up the 0.2 V spike that the stack gate couples onto x as it
   rises. x is now read as the stack gate crosses a tenth of the supply.

One analysis with the co-simulated controller
   An Icarus image loaded by d_cosim runs once per ngspice session. In channel_cal the DC sweep that
   set the device gate used it up, and the transient then ran with a dead controller ("This VVP
   simulation has already run and can not be reused"). The channel testbenches now run a single
   transient, and channel_cal holds the device gate with a slow servo on an identical device whose
   operating point sets the gate.

Solver tolerance with XSPICE devices
   ngspice cuts trtol to 1 wherever an XSPICE device is present. The channel testbench then took 716 s
   at tt. With ``set xtrtol=7`` it took 585 s, with the same count and resets.

Settling from the operating point
   Started with x at vdda, the reference path at 2 uA drifted from 496.9 to 500.2 mV over 10 us. Started
   with x in the middle of its ramp, it was within 0.1 mV of its final mean after 1 us, so the periodic
   testbenches now settle for 5 us instead of 15 us.

Run time of the whole channel
   The channel testbench at 10 MHz took 16 minutes of CPU at typical, mostly in the 102 us blank with
   the reference selected. The channel testbenches now run the controller at 20 MHz, the top of its
   range, which halves the blank.

Digital bench
-------------

Co-simulation image
   Icarus 13 evaluated ``$isunknown`` as true for known values inside an ``if``, so the self-check
   counted false unknowns. It now compares a reduction XOR with ``1'bx``. The Gray-to-binary loop was
   rewritten as one reduction XOR for each bit, which Verilator lints clean.

Reset at time zero
   With rst_n initialised to 0 there is no falling edge, so registers stay unknown until the first
   clock. The co-simulation's reset drives rst_n from 1 to 0.

Pulse counter never cleared
   With rst_n held low from time zero, the pulse-domain Gray counter of the RTL was never cleared,
   because it resets only on a falling rst_n or on a pulse edge, and no pulse comes while nothing is
   selected. count and ovf went unknown at the first frame end (820 unknown outputs in the RTL run
   of ``ctrl``). The controller now synchronises the release of rst_n through two flip-flops
   (reset_sync), and that reset, asserted at once and released on a clk edge, clears every
   flip-flop, the pulse counter too. The release takes two more clk cycles.

Short pd pulse missed
   A 20 ns pd pulse between two clk edges was not seen by the pd synchroniser, and a valid came 99
   cycles after it, against the floor of 1224 (``ctrl``). A catch flip-flop (pd_held) is now set at
   once by pd and cleared on the first clk edge with pd low, and feeds the synchroniser. The blank
   after pd falls starts one cycle later.

Unknown selection in the model
   Before the controller's first clk edge sel_ref is unknown. The model's choice of settling time
   on an unknown condition gave zero, the drawn charge became NaN and the simulation crawled with
   no pulse. The model takes the device path's time unless sel_ref is exactly 1.

Outputs sampled at the clock edge
   Outputs read exactly at a rising edge show the values from before it, and the RTL leaves reset
   only at its first edge, so the unknown and reset-value checks flagged the RTL falsely. They now
   watch the outputs from 1 ps after the first edge and sample them at every falling edge.

Gate delays in Icarus
   The kit's cell models compiled with FUNCTIONAL and a unit delay give a delay only to the
   flip-flop and latch primitives, so the combinational cells had none. The gate-level run of
   ``ctrl`` uses the timing models of the cells with ``-gspecify`` and an SDF that OpenSTA writes
   from the typical Liberty without parasitics. Icarus rejects OpenSTA's operating-condition
   triplets and the empty top cell of that SDF, and does not support its timing checks, so the
   script drops those lines and the interconnect lines, which are all zero here. The model of
   lpflow_bleeder_1 names a VPWR pin that it lacks, so the testbench is compiled with its top
   module named.

Reset release timed against pulse
   After the reset synchroniser was added, the flow reported -1.04 ns of setup slack: the recovery
   check of the pulse counter's reset, released by reset_sync in clk, against the unrelated pulse
   clock (``flow``). The release falls in the blank, which discards what the counter counts, so
   the SDC takes that path out of timing, as it did for rst_n before. Setup slack then read
   27.17 ns.

Channel model
-------------

The model testbench (``model``) runs the transfer, leakage and wakeup testbenches at the corner
on the cells that signoff supplies, fits T = Q / (I + leakage) + td by least squares through the
transfer periods other than the one near 1 uA, and gives each of those currents its own dead time
td = T - Q / (I + leakage) against the ramp rate (I + leakage) / C, with C from the time x takes
to fall from 0.2 to 0.5 V below vdda. The period near 1 uA is kept out of the parameters and
compared with the model's. In the runs below (``signoff sim signoff/leccount.toml model``) the
dead time varies by about 1.2 ns over the range at tt, 2.2 ns at ss_cold and 2.0 ns at ff_hot,
and the model's period at 1 uA is within 0.03%, 0.05% and 0.15% of the transistors'.

ngspice settings of the model's runs
   The first model runs wrote only ``set num_threads=1`` into their run folder. The transfer
   testbench then gave a period of 1.0377 us at 100 nA and tt, against 1.0552 us in the same deck
   run by signoff, whose runs also set ``ngbehavior=hsa``, ``ng_nomodcheck``, ``norefvalue``,
   ``numdgt=10`` and ``xtrtol=7``. At ff_hot the two settings differ by 0.09% at 100 nA. The
   setting that makes the difference was not isolated. The model testbench now writes the same
   settings as signoff's runs, and its periods equal those of ``transfer`` to the printed digits.

Leakage run with the detector latched
   The leakage is taken at the operating point with x held by a source. With x 0.4 V below vdda
   and no initial guess, two trial circuits with a weakened first-inverter pull-down (XN1 at
   W = 1 um, and at L = 5 um) found the operating point with n1 latched high by its keeper, so the
   stack was on and the source read tens of nanoamperes of stack current as leakage. The run now
   starts the detector released (n1 low, h high) with a nodeset, holds x at the middle of its ramp
   (0.45 V below vdda), and fails unless the stack's gate is within 100 mV of vdda.

Zero-length steps in the model
   The model's ramp loop waits for the time that the remaining charge needs. When that time fell
   under the 1 ps resolution, the wait rounded to zero and the loop never advanced. The pulse now
   fires once the remaining charge is less than one resolution step of current.

Planted fault for the model
   The model's figure is hard to move with a single slip in the integrator. Each of these trial
   circuits was run through ``model`` on schematics (``--schematic``) and left error_pct under
   the specification's 2%: the first inverter's pull-up series switch XP14 at W = 0.42 um
   (0.27% at tt), the first inverter's pull-up XP1 at W = 0.42 um (0.26% at tt), its pull-down
   XN1 at W = 1 um (1.29% at ff_hot). The reset stack in the low-threshold flavour leaks about
   91 nA into x at ff_hot, more than the lowest current, so the transfer testbench finds no
   period at 50 nA and stops. The force switches of the bank as minimum-length low-threshold
   devices add about 10 nA of leakage at ff_hot (leakage run: 11.3 nA against 1.39 nA), and the
   model then reads 5.46% at ff_hot, so that slip is the planted fault
   ``force_switch_low_threshold``.

Controller flow
---------------

Controller leakage from the Liberty
   The controller's leakage was the sum of the ff_100C_1v95 Liberty over the synthesised cells
   only. It is now taken from the kit's cell SPICE in ngspice at ff, 125 C, 1.98 V, on every
   routed instance, and reads 1.333 uA against 4.42 uA (``flow``, scratch run). That Liberty
   leaks about 27 times more than the kit's SPICE at its own conditions (inv_1: 3.9 nA against
   0.14 nA).

Ringing supply currents
   Supply currents from a trapezoidal transient rang by about 360 nA step to step on an inverter
   that leaks 1 nA, long after the nodes had settled. The leakage runs use gear integration.

Start-up settings of the cell SPICE
   The kit's cell netlists must run with ``ngbehavior=hsa``, the kit's own start-up setting.
   Without it the total read 1.56 uA instead of 1.333 uA. The leakage script writes its own
   ``.spiceinit`` in its work folder, so the figure does not depend on the caller.

Slow inner nodes of stacks
   Leakage charges the middle nodes of series stacks with time constants near a microsecond.
   Reading 20 ns into each input step was up to 4% off for a cell, so each step is held 1 us and
   the total must move less than 1% between two read times in each step.

Junction leakage left out
   The kit's cell netlists carry no junction areas, so junction leakage is not in the figure. On
   an inverter with junction areas added it raised the current by 1 to 8% at 125 C.

Undriven outputs in the leakage netlist
   Yosys ``check -assert`` reported every output of the mapped controller as undriven, because
   the kit's cells had no pin directions. The leakage script reads the Liberty with
   ``read_liberty -lib`` before synthesis.

Clock period of the mapping
   The stock flow takes the first ``-period`` of the SDC (50) as picoseconds, so ABC aimed at
   50 ps. The configuration sets ``ABC_CLOCK_PERIOD_IN_PS`` to 50000.

Merged register
   Synthesis merges the top bit of the Gray count into the top bit of the binary count, because
   the two are equal. The Gray crossing's exception is therefore written from the pulse clock, not
   from register names.

Slow routing run
   Detailed routing once took 581 s, 440 s of it system time. The same step run again took 74 s
   with the same result. The cause was not found. The machine was loaded by other runs at the time.

Slow-ramp restore
   In the clean-clone run of d7ed0f2 the transfer testbench at tt and -40 C read the 100 nA period
   0.5% short and the stretch row residual_50n at 2.78%. The same deck run for 40 us at 100 nA
   showed two pulses whose reset left x near 1.0 V instead of vdda, and several periods 10 to
   17 ns short. Run again with a 3 us stop time, the same reset restored x fully. The detector
   and the stack are therefore marginal on slow ramps, and which way a reset goes follows the
   solver's path. This is open in ``signoff/pending`` (slow_ramp_restore).

Negative dead time in the model
   Under the planted fault of the force switch, the model run at tt met one such short period,
   gave the 100 nA point a dead time of -2.7 ns, and the negative delay stalled Icarus, so the
   faults check failed. The model testbench now averages eight periods a current in its transfer
   run, fails when a dead time is not positive, and the model rejects such a table.
   Averaging did not remove it: the clean-clone run of dfd87f9 and a scratch run of the planted
   copy at tt both stopped on a dead time of -2.5 ns at 100 nA. In the scratch run the 100 nA period
   read 1045.9 ns against 1055.1 ns unplanted, with the ramp time over the fixed span unchanged
   (348.5 ns). The
   model run now stops there with that message, so model_accuracy has no value at tt and the
   fault stays open in ``signoff/pending`` until the slow-ramp restore is fixed.
