leccount channel datasheet
==========================

..
   Figures come from the build folder of the clean-clone signoff run of signoff/leccount.toml
   (spec/values.csv and the run logs named in each Source cell), with these exceptions, each from
   signoff sim signoff/leccount.toml: wakeup at every corner and both currents (wake_drain.txt).
   The model, powerdown and flow figures are from the clean-clone run that followed dfd87f9
   (error_pct 0.3462, 0.4935, 0.8944 at tt, ss_cold, ff_hot; period_error_pct 0.0300 at tt;
   setup and hold slack). The controller's leakage (1.333 uA) is from signoff sim
   signoff/leccount.toml flow at commit 7dcce3f. The die, cell count and utilisation of the controller
   are from an earlier signoff sim signoff/leccount.toml flow. The device-path drain error is the figure
   recorded under Results in the project overview for clamp_device in
   signoff/crossings/leccount_crossings.toml. The plots are written by make plots.

The leccount channel measures the drain current of one of eight on-die test transistors, or of a
reference input, from 100 nA to 2 uA while it holds the selected drain at 0.5 V. The current flows
through a regulated NMOS cascode into an integration node x, which it discharges from vdda to the
threshold of an inverter. A reset latch then restores x to vdda, and the controller counts the
resets in a frame of programmable length. The reset period is

.. math::

   T = \frac{Q}{I} + t_d

with Q the charge per count (about 105 fC at typical) and td the dead time of the reset (about
7.2 ns at typical with the reset latch, from a scratch transfer run). You calibrate Q and td with two reference currents and then convert each count
to a current. The analog macro is built on SKY130 and works from -40 to 125 C on a 1.62 to 1.98 V
supply.

Operation
---------

You power the macro from vdda, hold vd at 0.5 V and drive the gates of the test transistors on
vg_svt and vg_lvt. The controller leccount_ctrl runs on its own clock (clk) and drives the macro's
select lines from sel_code. A typical session runs as follows:

1. Release rst_n and lower pd. The clamp starts and x leaves reset.
2. Select the reference (sel_code 8) and sink 200 nA from iref, then 2 uA, reading one count at
   each. The controller blanks on a change of selection but not on a change of current, so discard
   the frame in which your reference current steps. Fit Q and td as given under Calibration.
3. Select a device (sel_code 0 to 7) and read a count in each frame. Convert every count to a
   current with Q and td. Repeat step 2 after any change of vdda or of the temperature
   (Calibration).
4. Raise pd to stop. The macro then draws under 1 uA.

The controller discards the frames in which the clamp is still settling, so every count that it
gives with valid belongs to one selection after its blank. This holds with 2 pF from iref to vssa
(source, pad and wiring), the load on iref in every channel testbench. It fails with a larger
capacitance on iref: with 10 pF, at ff_hot and 100 nA, with a 20 MHz clk and frames shorter than
1024 cycles, a reference that is selected as pd falls is still settling when the first frame starts,
and that first count is wrong. The reference path's compensation capacitor is not held at the
cascode gate's voltage in power-down, so switching it in after pd falls lifts iref, and the time
the pin takes to return grows with the capacitance on iref over the current (design notes).

Blocks
------

::

    vg_svt vg_lvt            vd (0.5 V)        vdda
        |     |                 |                |
    +---+-----+------+  sense   |  +----------+  | reset (stacked PMOS)
    | leccount_bank  |------------>| clamp    |  +--+--+
    | 8 DUTs, force  |  force      | amp gate |     |
    | and sense TGs, |<------------| cascode  |---- x ----[cap_mim]-- vssa
    | ref switch     |             +----------+     |
    +---+------------+                       detector, reset latch --> pulse
      iref   sel[7:0] sel_ref pd (vdda)               |
                   ^                                  |
             leccount_shift (vdig to vdda)            v
                   ^                                  |
                   +------------- leccount_ctrl <-----+  clk rst_n sel_code frame_cycles
                                   count valid ovf

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - leccount_bank
     - Four nfet_01v8 and four nfet_01v8_lvt test transistors at (W, L) of (0.42, 0.15),
       (1.0, 0.15), (0.42, 0.5) and (1.0, 0.5) um, with separate force and sense transmission gates
       and the same pair of gates on iref. An unselected drain, and iref while deselected, is parked
       at vssa.
   * - leccount_clamp
     - Folded-cascode amplifier with a pfet_01v8_lvt input pair in common centroid, its own
       constant-gm bias and start-up, driving the nfet_01v8_lvt cascode that holds the sensed drain
       at vd. A shield cascode, biased a fixed step above the regulated gate, keeps the swing on x off
       the force line. With
       sel_ref set, extra compensation is switched onto the cascode gate.
   * - leccount_integ
     - cap_mim_m3_1 integration capacitor on x, a stacked long-channel PMOS reset switch, a
       threshold detector near 0.9 V and a reset latch. The detector sets the latch, which turns the
       stack on and starts pulse. A second detector on x with a higher threshold clears the latch
       once x is restored, and a short timer then releases the stack. In power-down the latch is
       held set.
   * - leccount_shift
     - Ten level shifters that take sel0 to sel7, sel_ref and pd from vdig into vdda once, for the
       bank, the clamp and the integrator.
   * - leccount_ctrl
     - Synthesised controller: Gray-coded reset counter in the pulse domain, synchronizer, 16-bit
       saturating frame counter, selection, blanking and overflow.

The clamp and the integrator are drawn in Magic. The bank is not drawn yet.

.. figure:: leccount_clamp_layout.png
   :width: 90%

   Layout of leccount_clamp, written by ``make pictures`` from the Magic layout.

.. figure:: leccount_integ_layout.png
   :width: 90%

   Layout of leccount_integ, written by ``make pictures`` from the Magic layout.

Pins
----

.. list-table:: Analog macro (leccount_channel)
   :header-rows: 1
   :widths: 18 18 64

   * - Pin
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - 1.62 to 1.98 V. vssa is also the source of every test transistor.
   * - vdig
     - supply
     - The controller's supply, 1.62 to 1.98 V, above or below vdda. It feeds only the input
       stages of the level shifters.
   * - vd
     - analog in
     - Drain reference, 0.5 V. It drives a gate only.
   * - vg_svt, vg_lvt
     - analog in
     - Gates of the nfet_01v8 and of the nfet_01v8_lvt test transistors.
   * - iref
     - analog in
     - Reference input. It is held at 0.5 V while selected and parked at vssa otherwise. Your
       reference source sinks the current from this pin. The reference path's figures (settling,
       phase margin and noise) are for 2 pF from iref to vssa, counting the source, the pad and
       the wiring.
   * - sel0 to sel7, sel_ref
     - digital in (vdig)
     - One-hot selection from the controller.
   * - pd
     - digital in (vdig)
     - Power-down. The amplifier is off, x is held at vdda and every gate is open.
   * - pulse
     - digital out (vdda)
     - One pulse per reset, to the controller.

.. list-table:: Controller (leccount_ctrl)
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Width
     - Direction
     - Description
   * - clk
     - 1
     - in
     - Conversion clock, 1 to 20 MHz (10 MHz nominal).
   * - rst_n
     - 1
     - in
     - Asynchronous reset, active low.
   * - pd
     - 1
     - in
     - Power-down, the same signal as the macro's pd.
   * - sel_code
     - 4
     - in
     - 0 to 7 selects a device, 8 the reference, and any other value none.
   * - frame_cycles
     - 20
     - in
     - Frame length in clk cycles (2000 is 200 us at 10 MHz).
   * - pulse
     - 1
     - in
     - From the macro's pulse pin.
   * - sel, sel_ref
     - 8, 1
     - out
     - To the macro's select pins. Both are low while pd is high.
   * - count
     - 16
     - out
     - Resets in the last frame, saturating at 65535.
   * - valid
     - 1
     - out
     - High for one clk cycle when count is new.
   * - ovf
     - 1
     - out
     - The frame saturated the counter or saw a stuck reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdda (and vdig)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Measured current
     - 0.1
     -
     - 2
     - uA
   * - Drain reference vd
     -
     - 0.5
     -
     - V
   * - clk
     - 1
     - 10
     - 20
     - MHz
   * - Pulse rate
     -
     -
     - 30
     - MHz
   * - frame_cycles
     - 1
     - 2000
     - 1048575
     -

Note that count saturates at 65535, so the frame must stay under 65535 reset periods at the largest
current you measure (2.2 ms at 30 MHz, or about 3.7 ms at 2 uA with the typical period of 57 ns).
The count also sets the resolution of one reading: a 200 us frame holds about 190 resets at 100 nA,
so a single count is about 0.5% of the reading there.

Integration
-----------

Supplies
~~~~~~~~

The analog macro runs from vdda and the controller from vdig. Every input that comes from the
vdig domain (sel0 to sel7, sel_ref and pd) is level-shifted once into vdda inside the macro, so
vdig may sit above or below vdda as long as both stay within 1.62 to 1.98 V. Hold pd high and
rst_n low until both supplies are within that range. pulse swings from vssa to vdda and
goes straight to the controller's pulse input.

pulse
~~~~~

pulse gives one rising edge for every reset of x, and the controller counts rising edges only. The
pulse is high for part of the reset, a few nanoseconds, which the controller's testbench models as
3 ns; no testbench prints the width on transistors. The period is the reset period T, from about
54 ns at 2 uA to 1.2 us at 100 nA over the corners, and the controller takes rates up to 30 MHz.

Gate voltages
~~~~~~~~~~~~~

vg_svt and vg_lvt drive only the gates of the test transistors and can be set anywhere from vssa
to vdda. Choose them so that the selected device draws between 100 nA and 2 uA at a drain of
0.5 V, because that is the calibrated range. A lower current still converts, with a coarser count
and a larger share of leakage, and a current that gives more than 65535 resets in a frame
saturates the count and sets ovf.

Reading a count of 0
~~~~~~~~~~~~~~~~~~~~

A valid count of 0 with ovf low means that x did not reset once in the frame. That happens with
an open device, with a current so low that it cannot discharge x from vdda to the threshold
within one frame (about Q over the frame length, near 0.5 nA for a 200 us frame), and with a
sel_code of 9 to 15, which selects nothing. Note that at high temperature the leakage into x
(1.39 nA at ff_hot in the model testbench's fit) discharges x by itself, so an open device can
read a few counts per frame there instead of 0. While pd is high no valid is given, so no count is new,
and count keeps the value of the last frame that completed. Read count only on valid.

Selection codes
~~~~~~~~~~~~~~~

sel_code is sampled on every clk edge through two flip-flops, and a new code is taken only when it
has been the same at two successive samples and a frame has ended (or the blank after pd has).
A code that is present for a single clk edge is ignored, so glitches on the bus during a change
do not select a device. Hold a new code for at least three clk cycles.

frame_cycles
~~~~~~~~~~~~

frame_cycles is read combinationally on every clk cycle and is neither synchronized nor latched
at the start of a frame. A frame ends when its cycle timer reaches frame_cycles minus one, so the
following applies:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Behaviour
   * - frame_cycles of 0
     - Treated as 1: every clk cycle is a frame and gives a valid. The blank after pd and after a
       selection change still lasts 1024 cycles. The controller's testbench runs this case.
   * - Change while pd is high or rst_n is low
     - Safe. The next frame after the blank has the new length.
   * - Change mid-frame
     - The frame in progress ends when its timer reaches the new length, at once if it has already
       passed it, so its count covers neither length and no blank precedes it. A change close to a
       clk edge can be seen with some bits old and some new for one cycle. Discard the first valid
       after a change. The controller's testbench has no case for this.

Change frame_cycles only while pd is high, or drop the first count after the change.

Drawn blocks
~~~~~~~~~~~~

The clamp and the integrator are drawn, and the bank and the top level are not, so the area of the
whole macro is not known yet. The table gives each drawn block's bounding box and the position of
each pin label, measured from the lower left corner of the box. It was printed by ``make pins``
(scripts/layout_pins.py, KLayout) from the layouts that ``make build`` drew at commit 29fae62.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Block
     - Size
     - Pins (layer, x, y in um)
   * - leccount_clamp
     - 186.30 by 131.58 um (24,513 um2)
     - force (met3, 83.59, 80.28), pd (met3, 4.86, 17.69), sel_ref (met3, 7.16, 19.29),
       sense (met3, 14.95, 45.79), vd (met3, 10.79, 47.39), vdda (met1, 3.40, 33.99),
       vssa (met1, 3.40, 0.20), x (met2, 98.13, 72.33)
   * - leccount_integ
     - 49.07 by 18.53 um (909 um2)
     - pd (met3, 12.29, 8.23), pulse (met3, 48.13, 10.63), vdda (met1, 0.50, 18.13),
       vssa (met1, 0.50, 0.33), x (met3, 18.89, 11.43)

Electrical characteristics
--------------------------

Min and max are taken over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low), and Typ is tt. The
Source column names the testbench, its corners and its netlist. In every testbench of the channel the
clamp and the integrator are simulated as extracted from their layouts (capacitance only) and the
bank as its schematic, with the estimated loads of the top-level wires. signoff marks these figures
"on the schematic" because the bank is not drawn. Model figures come from the real-number model with
parameters fitted from block runs at the same corner.

The table below still holds the figures of the clean-clone run made before the reset became a
latch and the reference-path switches and level shifters were added. ``make datasheet`` renews it
from the next whole run. Until then, the design notes give the figures of the reset latch (Q of
86.4 to 124.2 fC and td of 6.4 to 13.0 ns over the corners) from scratch runs.

.. characteristics: begin

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 8 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Drain error, abs(mean) + 3 sigma, 100 nA to 2 uA, reference path
     - 7.2 (ff_hot)
     - 7.8
     - 8.7 (ss_cold)
     - 15
     - mV
     - clamp, 30 samples at 100 nA, 1 and 2 uA, every corner, extracted
   * - Drain error, abs(mean) + 3 sigma at 1 uA, device path
     - 7.7 (ff_hot)
     - 8.7
     - 10.0 (ss_cold)
     -
     - mV
     - clamp_device in the configuration of the crossings, 30 samples, every corner, extracted
   * - Residual after the two-point fit, 100 nA to 2 uA
     - 0.20 (tt)
     - 0.20
     - 0.83 (ff_hot)
     - 1
     - %
     - transfer, every corner, extracted
   * - Residual after the fit, 50 nA to 2 uA, at -40 and 85 C
     - 0.14 (ff_hot, -40 C)
     -
     - 1.17 (ff_hot, 85 C)
     - 1 (stretch)
     - %
     - transfer at temp -40 and 85, every corner, extracted
   * - Charge per count Q
     - 89.7 (ss_cold)
     - 105.7
     - 120.2 (ff_hot)
     -
     - fC
     - transfer, every corner, extracted
   * - Charge per count, sigma/mean
     -
     - 1.36
     -
     - 2
     - %
     - charge, 30 samples at tt, extracted (mean Q 105.4 fC)
   * - Dead time td
     - 4.0 (ff_hot)
     - 4.3
     - 9.1 (ss_cold)
     -
     - ns
     - transfer, every corner, extracted
   * - Reset period at 100 nA
     - 0.900 (ss_cold)
     - 1.055
     - 1.190 (ff_hot)
     -
     - us
     - transfer, every corner, extracted
   * - Reset period at 2 uA
     - 53.9 (ss_cold)
     - 57.2
     - 64.0 (ff_hot)
     -
     - ns
     - transfer, every corner, extracted
   * - Lowest x above the force line
     - 314 (ss_cold)
     - 378
     - 379 (ff_hot)
     -
     - mV
     - transfer, every corner, extracted
   * - Wake-up, pd falling to drain within 5 mV, device path, 100 nA and 2 uA
     - 4.4 (ff_hot)
     - 6.7, 7.0
     - 8.9 (ss_cold)
     - 10
     - us
     - wakeup, every corner, extracted
   * - Settling of the reference path after pd falls, 100 nA and 2 uA, 2 pF on iref, sel_ref held
       high through power-down
     - 15.2 (ff_hot)
     - 22.7, 26.5
     - over 50 (ss_cold, 100 nA)
     -
     - us
     - wakeup, every corner, extracted
   * - Drain ripple, 100 nA and 2 uA, device path
     - 0.39 (ss_cold)
     - 0.52, 0.59
     - 0.75 (ff_hot)
     -
     - mV
     - wakeup, every corner, extracted
   * - Phase margin of the clamp loop, both paths, 100 nA and 2 uA, 2 pF on iref
     - 49.1 (ff_hot)
     - 53.6
     - 63.9 (ss_cold)
     - 45 min
     - deg
     - loop, every corner, extracted
   * - Amplifier headroom at 2 uA
     - 415 (ss_cold)
     - 630
     - 826 (ff_hot)
     -
     - mV
     - loop, every corner, extracted
   * - Start-up from an all-zero state to drain within 5 mV
     - 5.3 (ff_hot)
     - 7.1
     - 9.3 (ss_cold)
     - 10
     - us
     - startup, every corner, extracted
   * - Active supply current, less the measured current, 100 nA and 2 uA
     -
     - 17.0, 23.2
     -
     - 80
     - uA
     - supply, tt, extracted
   * - Power-down current of the analog macro
     -
     -
     - 0.164 (ff_hot)
     - 1
     - uA
     - powerdown, ff_hot, extracted
   * - Leakage of the controller, every routed instance, ff, 125 C, 1.98 V
     -
     -
     - 1.333
     -
     - uA
     - flow, from the kit's cell SPICE in ngspice, averaged over input states (run of
       ``signoff sim signoff/leccount.toml flow`` at commit 7dcce3f, not the clean-clone run)
   * - Input-referred current noise at 1 kHz and 1 uA, reference path, 2 pF on iref
     - 0.0053 (ss_cold)
     - 0.0055
     - 0.015 (ff_hot)
     - 0.5 (stretch)
     - pA/rtHz
     - noise, every corner, extracted, estimated from .noise
   * - Reading error of a device near 1 uA after calibration, whole channel
     -
     - 0.36
     -
     - 2
     - %
     - channel_cal, tt, extracted, with the controller
   * - Count against the resets on x, 20 us frame at 1 uA
     - 0
     - 0
     - 0
     - 1
     - counts
     - channel, every corner, extracted, with the controller
   * - Reading error after calibration, 5 kHz frames, 100 nA to 2 uA
     - 0.40 (tt)
     - 0.40
     - 0.89 (ff_hot)
     - 2
     - %
     - model, every corner, model
   * - Reset period of the model against the transistors at 1 uA
     - 0.027 (tt)
     - 0.027
     - 0.15 (ff_hot)
     - 2 (tt)
     - %
     - model, every corner, model against extracted

.. characteristics: end

The drain error of the reference path is judged under mismatch through iref, because the current of
a small test transistor moves far outside the range under its own mismatch. The device-path figure
comes from 30 samples of the clamp_device testbench at 1 uA, which runs outside the sign-off.
ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure
is an estimate from a .noise analysis of the running channel at its operating point.

Below 100 nA the residual grows at high temperature, where the leakage into x is a larger share of
the current (the model testbench fits 1.39 nA of leakage at ff_hot). At ff_hot and 125 C the 50 nA point reads 2.3% after the fit (transfer, ff_hot), and at
85 C 1.17%, over the 1% of the stretch row.

.. figure:: leccount_period.png

   Reset period against current at tt, ss_cold and ff_hot, each at its own temperature. The
   squares are the two reference points. From the period records of the transfer testbench in the
   clean-clone sign-off run (the runs at -40 and 85 C of the stretch row are not shown).

.. figure:: leccount_residual.png

   Reading error after the two-point fit, for the points of the same records, converted through the
   project's fit (scripts/leccount_fit.tcl). The dotted line at 90 nA is the lowest current that the
   residual row takes, so the 50 nA point belongs to the stretch range. Transfer testbench,
   clean-clone sign-off run.

.. figure:: leccount_drain_error.png

   Drain error on the reference path, mean and mean plus and minus 3 sigma of 30 mismatch samples at
   each corner and current (points spread sideways for legibility). Clamp testbench, clean-clone
   sign-off run.

.. figure:: leccount_wakeup.png

   Drain of device 3 after pd falls at t = 0, at 100 nA and 2 uA, at every corner. The grey band is
   0.5 V plus and minus 5 mV, and the dotted lines mark the settling time that the testbench prints.
   The drain jumps to about 0.7 to 0.8 V as the switches close, and the device pulls it low until
   the clamp takes over. Wakeup testbench run
   with ``signoff sim signoff/leccount.toml wakeup`` at the three corners and both currents, which
   writes the drain record that the clean-clone run predates.

.. figure:: leccount_supply.png

   Supply current while converting (supply testbench, tt, clean-clone sign-off run) and in
   power-down (powerdown testbench, ff_hot, run with ``signoff sim`` for the controller's leakage,
   which the clean-clone run predates). The dashed lines are the limits of 80 uA and 1 uA.

Calibration
-----------

The reset period follows T = Q / I + td, so two known currents fix both parameters. Select the
reference (sel_code 8), sink I1 = 200 nA from iref and read the count N1 of one frame after the
blank, then do the same with I2 = 2 uA for N2. With a frame of F seconds (frame_cycles over the clk
frequency), each period is

.. math::

   T_1 = \frac{F}{N_1}, \qquad T_2 = \frac{F}{N_2}

and the parameters are

.. math::

   Q = \frac{T_1 - T_2}{1/I_1 - 1/I_2}, \qquad t_d = T_1 - \frac{Q}{I_1}

A device is then read from its count N as

.. math::

   I = \frac{Q}{T - t_d}, \qquad T = \frac{F}{N}

You must take I1 and I2 as the currents measured into the pin, not the nominal values of your
source, because a finite source impedance moves the current that reaches the channel. The fit is
implemented in scripts/leccount_fit.tcl, which reads a record of "role current period" lines and
prints q_fc, td_ns and the worst residual.

A calibration holds only at the vdda and the temperature at which it was taken, because Q follows
the swing of x from vdda down to the detector's threshold, and both vdda and the temperature move
that swing. Recalibrate after any change of either; the same nominal supply is not enough. A
calibration taken at 1.8 V and 27 C and held while vdda moves to 1.71 or 1.89 V, or while the
temperature moves to -40 or 85 C, fails the 1% of reading.

Controller
----------

The controller counts every reset with a 12-bit Gray counter clocked by pulse itself, passes the
count into the clk domain through two flip-flops and adds the steps into a 16-bit saturating frame
counter. rst_n clears every flip-flop at once, and its release reaches them on a clk edge through
a two-stage synchronizer, so the controller leaves reset two cycles after rst_n rises. The
controller's testbench (``ctrl``, also ``make ctrl-check``) runs it around the channel model, on the
RTL and on the synthesised netlist with the cells' delays. It counts 30 MHz pulses without error at
a clk of 1 MHz and of 20 MHz, and checks periods just over a clk period, saturation, a shorted and
an open device, pd rising mid-frame and a short pd pulse with the reference and with a device
selected (the selects must fall within 2 ns of pd), selection changes and the blank after each, a
code held for one clk edge around a frame end, frame_cycles of 0, and that no output is unknown
after reset.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Response
   * - pd rises
     - sel and sel_ref fall at once, the frame in progress is discarded and no valid is given while
       pd is high. A pd pulse shorter than a clk period is caught and discards the frame too.
   * - pd falls
     - After the two-stage synchronizer the selection from sel_code is applied, and a blank of the
       longer of 1024 cycles and one frame follows. Frames start after the blank.
   * - Frame end
     - count is loaded, valid is high for one cycle and ovf gives the state of that frame. A new
       sel_code is taken here, and a blank follows before the next frame. A change that arrives
       during a blank is taken at its end and starts a fresh blank.
   * - Selection change
     - sel_code is synchronized by two flip-flops and must be stable for one more cycle. It is
       taken only at a frame end, so no frame mixes two devices.
   * - Saturation or stuck reset
     - ovf rises at once and stays high until a frame ends without either.

The blank covers the settling of the clamp after wake-up and after every change of selection. The
device path settles within 9 us at every corner and the reference path within 27 us at tt, the
latter with 2 pF on iref and sel_ref held high through power-down (Electrical characteristics).
1024 cycles last 102 us at 10 MHz and 51.2 us at 20 MHz. A frame longer than 1024 cycles lengthens
the blank with it. In the channel testbench, with a 20 MHz clk and 400-cycle frames, the first valid
came 71.5 us after pd fell at every corner.

ovf is set when the frame counter saturates, or when pulse is seen high at three successive clk
edges while the synchronized count does not change from the first to the third. The second case
means that x is stuck in reset, for example behind a shorted device. Read count and ovf together
when valid is high, and discard a count whose ovf is set.

The controller was taken through the stock OpenROAD flow on sky130hd by ``make flow`` and timed at
the slow and fast Liberty corners with a 5% derate, with clk at 50 ns and pulse at 33.3 ns.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Corner
   * - Worst setup slack
     - 27.17 ns
     - ss_100C_1v60 (29.17 ns at ff_n40C_1v95)
   * - Worst hold slack
     - 0.096 ns
     - ff_n40C_1v95 (0.278 ns at ss_100C_1v60)
   * - Router and DRC violations
     - 0
     -
   * - Die
     - 155.8 by 155.8 um
     -
   * - Cells
     - 156 flip-flops, 797 logic cells
     -
   * - Utilisation
     - 43%
     -

Channel model
-------------

model/leccount_channel.sv is a real-number SystemVerilog model of the macro for runs too long for
transistors, such as calibration over many 5 kHz frames or the controller's own testbench. The
model testbench (``make model``) first runs the transfer, leakage, wakeup and wakeup_ref testbenches at the
corner and fits the model's charge per count, dead time against ramp rate, leakage into x, drain
error and settling times from them. It then runs the model with the controller in Icarus,
calibrates at 200 nA and 2 uA with 5 kHz frames and reads eight currents from 100 nA to 2 uA. It
prints error_pct, the worst reading error, and period_error_pct, the model's reset period against
the transistors at 1 uA. The model is meant for sequences and long records, not for figures that
depend on the circuit's detail, which come from the transistor testbenches above.

Open items
----------

The following items are still open. Each stands with its reason on the pending list of the
sign-off.

.. open items: begin

- The column multiplexer and the 40 Hz slow-trap scan mode are later work.
- td reads about 9 ns at ss_cold (charge and transfer testbenches), over the 3 to 8 ns that the
  design budgets. The fit takes it out, and the residual at ss_cold is 0.37%.
- Q leaves 80 to 125 fC at the extreme crossings of process, temperature, supply and passives (79.5 fC
  and 134.0 fC), because the spread of the MIM and of the swing over supply multiply.
- At ff, 125 C and 1.62 V the detector threshold reads 0.82 V, under its 0.85 to 0.95 V window.
- On the reference path at ss_cold and 100 nA the drain is still outside 5 mV at the end of the 50 us
  wakeup run, so the 1024-cycle blank at 20 MHz (51.2 us) is not shown to cover it. A slower clock or
  a frame of more than 1024 cycles lengthens the blank.
- In 1 of 30 mismatch samples at tt, x is 136 mV short of vdda as the reset switch releases. The
  spread of Q still meets its row.
- The stretch row of the residual reads 2.78% at tt and -40 C, where the 50 nA period is moved
  by the slow-ramp restore below.
- On slow ramps (100 nA, tt, -40 C) some resets leave x near 1.0 V instead of vdda and shorten
  periods by 10 to 17 ns; which way a reset goes follows the solver's path.
- With the force switch drawn as a minimum-length low-threshold device (a planted fault), the model
  run at tt stops on a dead time of -2.5 ns at 100 nA, so that fault is not shown caught at every
  corner.
- After pd falls the reference path's compensation capacitor is switched onto the cascode gate
  away from the gate voltage, so the reference path's figures hold for 2 pF on iref only. No
  testbench runs the controller's order of pd and sel_ref.

.. open items: end
