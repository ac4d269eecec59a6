Run times
=========

With the reset latch
--------------------

The clean-clone ``.ci/run`` of d0e695e was run on this machine (eight cores, no taskset) from
19:28 UTC on 2026-12-23, beside a copy of the shared folder, with an empty HOME and CI=true, as CI
runs it. It finished in 5,189 s of wall time with exit 0: ``SIGNOFF OPEN`` for
signoff/leccount.toml (spec 3,811 s, open only on equilibrium_escape; faults 1,302 s, 5 of 5
caught), ``SIGNOFF PASS`` for signoff/leccount_clamp.toml and ``SIGNOFF OPEN`` for
signoff/leccount_integ.toml (open only on release_delay_ratio); the lock check passed in each.
signoff ran up to eight ngspice runs at once, one thread each. A run's wall time stands in for its
CPU time here; the CPU time itself was not read. The table gives the wall time of every run,
summed for each testbench at each corner, tabulated by ``tclsh scripts/leccount_run_times.tcl
build/signoff/leccount build/signoff/leccount_clamp build/signoff/leccount_integ`` in that clone
(a planted fault's row is its whole run, whose reruns are also counted under their testbench, so
they are counted twice in the total).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Runs
     - Seconds
   * - channel
     - ff_hot
     - 1
     - 1240
   * - channel
     - ss_cold
     - 1
     - 1296
   * - channel
     - tt
     - 1
     - 1460
   * - channel_cal
     - tt
     - 1
     - 2919
   * - charge
     - tt
     - 30
     - 264
   * - clamp
     - ff_hot
     - 90
     - 207
   * - clamp
     - ss_cold
     - 90
     - 232
   * - clamp
     - tt
     - 90
     - 267
   * - clamp_alone
     - ff_hot
     - 2
     - 2
   * - clamp_alone
     - ss_cold
     - 2
     - 3
   * - clamp_alone
     - tt
     - 2
     - 2
   * - ctrl
     - tt
     - 4
     - 382
   * - faults
     - clamp_follower_tail_swap
     - 1
     - 4
   * - faults
     - compensation_cap_decimal
     - 1
     - 574
   * - faults
     - ctrl_code_unfiltered
     - 1
     - 94
   * - faults
     - ctrl_select_ungated
     - 1
     - 91
   * - faults
     - ctrl_stuck_two_samples
     - 1
     - 78
   * - faults
     - force_switch_low_threshold
     - 1
     - 1301
   * - faults
     - integ_detector_flavour
     - 1
     - 2
   * - flow
     - tt
     - 1
     - 505
   * - integ_alone
     - ff_hot
     - 1
     - 32
   * - integ_alone
     - ss_cold
     - 1
     - 30
   * - integ_alone
     - tt
     - 1
     - 28
   * - integ_modes
     - ff_hot
     - 2
     - 36
   * - integ_modes
     - ss_cold
     - 2
     - 45
   * - integ_modes
     - tt
     - 2
     - 44
   * - kick
     - ff_hot
     - 3
     - 902
   * - kick
     - ss_cold
     - 3
     - 933
   * - kick
     - tt
     - 3
     - 250
   * - loop
     - ff_hot
     - 4
     - 616
   * - loop
     - ss_cold
     - 4
     - 607
   * - loop
     - tt
     - 4
     - 621
   * - model
     - ff_hot
     - 2
     - 1404
   * - model
     - ss_cold
     - 2
     - 1444
   * - model
     - tt
     - 2
     - 1806
   * - noise
     - ff_hot
     - 1
     - 2
   * - noise
     - ss_cold
     - 1
     - 2
   * - noise
     - tt
     - 1
     - 2
   * - powerdown
     - ff_hot
     - 1
     - 4
   * - powerdown
     - ff_hot_vdig_1.62
     - 1
     - 4
   * - shift
     - ff_hot_vdig_1.62
     - 1
     - 0
   * - shift
     - ff_hot_vdig_1.98
     - 1
     - 0
   * - shift
     - ss_cold_vdig_1.62
     - 1
     - 1
   * - shift
     - ss_cold_vdig_1.98
     - 1
     - 1
   * - shift
     - tt_vdig_1.62
     - 1
     - 1
   * - shift
     - tt_vdig_1.98
     - 1
     - 1
   * - startup
     - ff_hot
     - 1
     - 1072
   * - startup
     - ss_cold
     - 1
     - 665
   * - startup
     - tt
     - 1
     - 1278
   * - supply
     - tt
     - 2
     - 205
   * - thresholds
     - ff_hot
     - 1
     - 5
   * - thresholds
     - ss_cold
     - 1
     - 6
   * - thresholds
     - tt
     - 1
     - 9
   * - transfer
     - ff_hot
     - 3
     - 1369
   * - transfer
     - ss_cold
     - 3
     - 1675
   * - transfer
     - tt
     - 3
     - 1389
   * - wakeup
     - ff_hot
     - 2
     - 844
   * - wakeup
     - ss_cold
     - 2
     - 761
   * - wakeup
     - tt
     - 2
     - 906
   * - wakeup_ref
     - ff_hot
     - 2
     - 957
   * - wakeup_ref
     - ss_cold
     - 2
     - 794
   * - wakeup_ref
     - tt
     - 2
     - 1106

The runs add up to 32,780 s, about 4.6 times the 2 CPU hours, and the longest run took 2,919 s
(channel_cal at tt). The single runs over 15 minutes were channel_cal at tt, channel at tt, ss_cold
and ff_hot, the planted fault force_switch_low_threshold, and startup at tt and ff_hot; the rows of
several runs (model, transfer, kick, wakeup, wakeup_ref) give only their sum, so whether one of
their runs passed 15 minutes is not shown here. Spread over two cores, 32,780 s of runs would take
over 4.5 hours, beyond the 120 minutes of CI. The budget stays open in ``signoff/pending``
(ci_budget). The clean-clone run of 58648cc (the same circuits and benches, without the shared
folder beside it) had taken 4,970 s of wall time and 30,169 s of runs. ``make`` was not timed on a
clean clone of this state.

The clean-clone ``.ci/run`` of 0ab85e9 was run on two cores of this machine (``taskset -c 0,1``,
nothing else on those cores) from 02:53 UTC on 2026-12-23. It had not finished when these notes
were written. By 04:26 UTC ``signoff run signoff/leccount.toml`` had spent 9,147 s in the runs
below (from ``tclsh scripts/leccount_run_times.tcl build/signoff/leccount`` in that clone), more
than the 2 CPU hours that the whole run may take, with channel, channel_cal, kick, loop, noise,
startup, shift, thresholds, flow, ctrl and the faults still to come. The whole run is therefore
over budget by a wide margin, and ``signoff/pending`` lists it (ci_budget).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corners
     - Runs
     - Seconds
   * - wakeup
     - tt, ss_cold, ff_hot
     - 6
     - 4,812
   * - model
     - tt, ss_cold, ff_hot
     - 3
     - 1,539
   * - transfer
     - tt, ss_cold, ff_hot
     - 3
     - 1,418
   * - clamp
     - tt, ss_cold, ff_hot
     - 270
     - 799
   * - charge
     - tt
     - 30
     - 417
   * - supply, powerdown
     - tt, ff_hot
     - 3
     - 130

By 04:47 UTC the total was 13,346 s, with channel at tt 1,315 s and at ss_cold 712 s, and
channel_cal 2,151 s, and three runs were over the 20 minutes that a run may take: channel_cal,
channel at tt, and wakeup at tt and 2 uA (1,687 s). The
wakeup's reference-path run has since become its own testbench, ``wakeup_ref``, so each deck runs one
transient. Its cost is the resets at 2 uA, one every 60 ns over 55 and 35 us. The charge
testbench now runs the integrator alone, 417 s for its 30 samples against 7,726 s through the
whole channel in the previous clean-clone run of 77d30c3 (two cores shared with other runs). The
period testbenches at reltol 1e-5 with steps of an eightieth of a period cost about 3 times the
89759ca run: transfer 422 to 505 s a corner against 152 to 173 s. In scratch runs the kick
testbench takes about 3 CPU minutes a run more where it bisects for the latch's equilibrium
(ff_hot, ss_cold), and channel_cal took over 30 minutes on a loaded machine. ``make`` was not timed
on a clean clone after these changes.

The table below gives the wall time of every ngspice run and of every command testbench (model, ctrl, flow) of the ``signoff run`` of ``.ci/run`` on a
clean clone on 2026-12-22 (commit 89759ca, the listed fault of the force switch open), summed for each testbench at each corner. Each run uses one ngspice
thread, so its wall time is close to its CPU time, although eight ran at once on the eight cores.
The times are to the second, from the files that signoff writes as a run starts and ends, and were
tabulated by ``tclsh scripts/leccount_run_times.tcl build/signoff/leccount
build/signoff/leccount_clamp build/signoff/leccount_integ`` in that clone. A row under faults
is a planted fault's whole run, whose reruns of a row are also counted under that row's testbench
(the compensation fault reruns ``loop`` at every corner), so those 49 s are counted twice in the
total.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Runs
     - Seconds
   * - channel
     - ff_hot
     - 1
     - 308
   * - channel
     - ss_cold
     - 1
     - 265
   * - channel
     - tt
     - 1
     - 274
   * - channel_cal
     - tt
     - 1
     - 635
   * - charge
     - tt
     - 30
     - 500
   * - clamp
     - ff_hot
     - 90
     - 76
   * - clamp
     - ss_cold
     - 90
     - 88
   * - clamp
     - tt
     - 90
     - 93
   * - clamp_alone
     - ff_hot
     - 2
     - 2
   * - clamp_alone
     - ss_cold
     - 2
     - 2
   * - clamp_alone
     - tt
     - 2
     - 2
   * - ctrl
     - tt
     - 2
     - 70
   * - faults
     - clamp_follower_tail_swap
     - 1
     - 2
   * - faults
     - compensation_cap_decimal
     - 1
     - 97
   * - faults
     - ctrl_stuck_two_samples
     - 1
     - 36
   * - faults
     - force_switch_low_threshold
     - 1
     - 200
   * - faults
     - integ_detector_flavour
     - 1
     - 1
   * - flow
     - tt
     - 1
     - 149
   * - integ_alone
     - ff_hot
     - 1
     - 4
   * - integ_alone
     - ss_cold
     - 1
     - 5
   * - integ_alone
     - tt
     - 1
     - 5
   * - kick
     - ff_hot
     - 3
     - 46
   * - kick
     - ss_cold
     - 3
     - 53
   * - kick
     - tt
     - 3
     - 37
   * - loop
     - ff_hot
     - 4
     - 187
   * - loop
     - ss_cold
     - 4
     - 135
   * - loop
     - tt
     - 4
     - 64
   * - model
     - ff_hot
     - 2
     - 196
   * - model
     - ss_cold
     - 2
     - 203
   * - model
     - tt
     - 2
     - 190
   * - noise
     - ff_hot
     - 1
     - 0
   * - noise
     - ss_cold
     - 1
     - 1
   * - noise
     - tt
     - 1
     - 1
   * - powerdown
     - ff_hot
     - 1
     - 1
   * - startup
     - ff_hot
     - 1
     - 438
   * - startup
     - ss_cold
     - 1
     - 163
   * - startup
     - tt
     - 1
     - 230
   * - supply
     - tt
     - 2
     - 34
   * - transfer
     - ff_hot
     - 3
     - 173
   * - transfer
     - ss_cold
     - 3
     - 155
   * - transfer
     - tt
     - 3
     - 152
   * - wakeup
     - ff_hot
     - 2
     - 318
   * - wakeup
     - ss_cold
     - 2
     - 217
   * - wakeup
     - tt
     - 2
     - 290

The runs add up to 6098 s, or 102 minutes of wall time summed over runs (the flow's OpenROAD run uses more than one thread, so its CPU time is above its wall time, about 255 s against 170 s in an earlier run, which puts the whole near 104 CPU minutes), against the budget of 2 CPU hours. The longest
single run was 635 s, against the 20 minutes allowed. ``.ci/run`` took about 20 minutes
of wall time on eight cores (15:18 to 15:38 UTC). On a two-core machine the same work would take about 51 minutes of wall time plus the
tail of its longest run, under the 75 minutes planned. DRC, LVS and extraction of both drawn blocks
take under 20 s, and the controller checks and the fit tests under 20 s together.

``make`` builds the co-simulation image and both layouts and runs the transfer testbench at typical
(six currents through the two-point fit). On a clean clone it took 62 s. It ran the channel
testbench with the controller at first, which took 6 min 16 s on a clean clone with the machine
otherwise idle, over the 5 minutes allowed, so that testbench moved to ``make count``.

The largest savings against the first cut came from the drain error at the operating point (270
runs of about 1 s in place of about 47 s), from channel_cal calibrating on the reset edges in its
first blank (615 s in place of 2531 s), from the shorter transfer and charge testbenches, and from
the default reltol in the channel, wakeup and startup testbenches, as the design notes record.
