Run times
=========

The table below gives the wall time of every ngspice run of the ``signoff run`` of ``.ci/run`` on a
clean clone on 2026-12-22, summed for each testbench at each corner. Each run uses one ngspice
thread, so its wall time is close to its CPU time, although eight ran at once on the eight cores.
The times are to the second, from the files that signoff writes as a run starts and ends, and were
tabulated by ``tclsh scripts/leccount_run_times.tcl build/signoff/leccount
build/signoff/leccount_clamp build/signoff/leccount_integ`` in that clone. A row under faults
is a planted fault's whole run, whose reruns of a row are also counted under that row's testbench
(the compensation fault reruns ``loop`` at every corner), so those 49 s are counted twice in the
total.

.. list-table::
   :header-rows: 1

   * - Testbench or check
     - Corner or fault
     - Runs
     - Seconds
   * - channel
     - ff_hot
     - 1
     - 367
   * - channel
     - ss_cold
     - 1
     - 279
   * - channel
     - tt
     - 1
     - 297
   * - channel_cal
     - tt
     - 1
     - 615
   * - charge
     - tt
     - 30
     - 597
   * - clamp
     - ff_hot
     - 90
     - 92
   * - clamp
     - ss_cold
     - 90
     - 118
   * - clamp
     - tt
     - 90
     - 121
   * - clamp_alone
     - ff_hot
     - 2
     - 0
   * - clamp_alone
     - ss_cold
     - 2
     - 0
   * - clamp_alone
     - tt
     - 2
     - 0
   * - faults
     - clamp_follower_tail_swap
     - 1
     - 2
   * - faults
     - compensation_cap_decimal
     - 1
     - 49
   * - faults
     - integ_detector_flavour
     - 1
     - 1
   * - integ_alone
     - ff_hot
     - 1
     - 4
   * - integ_alone
     - ss_cold
     - 1
     - 4
   * - integ_alone
     - tt
     - 1
     - 4
   * - kick
     - ff_hot
     - 3
     - 35
   * - kick
     - ss_cold
     - 3
     - 38
   * - kick
     - tt
     - 3
     - 36
   * - loop
     - ff_hot
     - 4
     - 199
   * - loop
     - ss_cold
     - 4
     - 144
   * - loop
     - tt
     - 4
     - 67
   * - noise
     - ff_hot
     - 1
     - 1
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
     - 430
   * - startup
     - ss_cold
     - 1
     - 168
   * - startup
     - tt
     - 1
     - 246
   * - supply
     - tt
     - 2
     - 49
   * - transfer
     - ff_hot
     - 3
     - 165
   * - transfer
     - ss_cold
     - 3
     - 165
   * - transfer
     - tt
     - 3
     - 156
   * - wakeup
     - ff_hot
     - 2
     - 372
   * - wakeup
     - ss_cold
     - 2
     - 267
   * - wakeup
     - tt
     - 2
     - 338

The runs add up to 5429 s, or 90 minutes of CPU, against the budget of 2 CPU hours. The longest
single run was channel_cal at 615 s, against the 20 minutes allowed. ``.ci/run`` took 15 min 45 s
of wall time on eight cores, with 89.4 minutes of user and 1.3 minutes of system time, against 30
minutes. On a two-core machine the same work would take about 45 minutes of wall time plus the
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
