# leccount-monitor

leccount-monitor is a device-health monitor channel for automotive SoCs on SKY130. The hard macro
measures the drain current of on-die test transistors from 100 nA to 2 uA while a regulated clamp
holds each drain at 0.5 V. The current is converted by current-mode single-slope integration: it
discharges a capacitor from the supply to an inverter threshold, a reset latch restores the
capacitor, and a controller counts resets in a programmable frame. A two-point calibration with
reference currents of 200 nA and 2 uA fits the charge per count and the reset dead time, and a
reading is then I = Q / (T - td), with T the frame length over the count.

```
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
```

## Results

The clamp and the integrator are drawn in Magic, and every testbench of the channel simulates both
blocks extracted (capacitance only), with the bank as its schematic and the estimated loads of the
top-level wires between the blocks. signoff marks such a figure "on the schematic" because the bank
is not drawn. Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of this
project on 2026-12-22 (eight cores), unless a row names another run. In that run the configuration
of the channel ended SIGNOFF OPEN, with all 19 of its rows met, two of its three planted faults
caught, and the force-switch fault on the pending list: its model run at tt stops on a negative
dead time, because of the slow-ramp restore that is also listed there. The drawn clamp and integrator each
ended SIGNOFF PASS in their own configurations, with DRC, LVS, their row and their planted layout
fault.

<!-- results: begin -->
| Row | Limit | Figure | Status |
|---|---|---|---|
| drain_error | abs(mean) + 3 sigma within 15 mV | 7.8 (tt), 8.7 (ss_cold), 7.2 (ff_hot) mV, 30 samples at 100 nA, 1 uA and 2 uA on the reference path; sigma 2.6 to 2.8 mV | met, extracted |
| residual | at most 1% | 0.20% (tt), 0.37% (ss_cold), 0.83% (ff_hot) | met, extracted |
| charge_spread | sigma/mean at most 2% | 1.36% (Q 105.4 fC mean, 30 samples) | met, extracted |
| wakeup | at most 10 us | 6.7 / 7.0 (tt), 8.6 / 8.9 (ss_cold), 4.4 / 5.1 (ff_hot) us at 100 nA / 2 uA | met |
| active_current | at most 80 uA | 17.0 uA at 100 nA, 23.2 uA at 2 uA | met |
| powerdown_current | at most 1 uA | 0.164 uA; the controller's leakage over every routed instance at ff, 125 C, 1.98 V is 1.333 uA (flow testbench, `signoff sim signoff/leccount.toml flow` at commit 7dcce3f) | met |
| model_accuracy | at most 2% | 0.35% (tt), 0.49% (ss_cold), 0.89% (ff_hot) | met |
| model_agreement | at most 2% | 0.03% (tt) | met |
| function_typical | at most 2% | 0.36% for device 3 at 1 uA, through Q = 105.3 fC and td = 4.5 ns fitted from the reset edges at 200 nA and 2 uA | met |
| function | at most 1 count | 0 counts at every corner | met |
| function_live | 150 to 241 resets | 180 (tt), 201 (ss_cold), 167 (ff_hot) | met |
| equilibrium_escape | at least 4 pulses | 6 at every corner and current, after kicks of 0.83 to 0.89 mV | met |
| clamp_stability | at least 45 deg | 53.6 (tt), 58.3 (ss_cold), 49.1 (ff_hot) deg, worst of both paths | met |
| amp_startup | at most 10 us | 7.1 (tt), 9.3 (ss_cold), 5.3 (ff_hot) us | met |
| ctrl_bench, ctrl_reset | 0 | 0 failed checks, 0 unknown outputs (RTL and gate netlist) | met |
| flow_setup, flow_hold, flow_routed | 0 or more slack, 0 violations | 27.17 ns, 0.096 ns, 0 | met |
| clamp_drain_error (clamp alone) | within 15 mV | -0.03 / -0.12 (tt), -0.34 / -0.45 (ss_cold), 0.34 / 0.19 (ff_hot) mV at 100 nA / 2 uA, without mismatch | met, extracted |
| integ_residual (integrator alone) | at most 1% | 0.23% (tt), 0.35% (ss_cold), 0.27% (ff_hot) | met, extracted |
| residual_50n (stretch) | at most 1% | 0.12% to 2.78%, the worst at tt and -40 C | missed (stretch) |
| input_noise (stretch) | at most 0.5 pA/rtHz | 0.0055 (tt), 0.0053 (ss_cold), 0.015 (ff_hot) pA/rtHz, estimated from .noise | met |
<!-- results: end -->

The figures of the two blocks alone come from their own configurations in the same run. Printed
figures of that run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| q_fc, td_ns (transfer) | 105.7 fC, 4.3 ns | 89.7 fC, 9.1 ns | 120.2 fC, 4.0 ns |
| x_margin_mv (transfer) | 378 | 314 | 379 |
| headroom_mv at 2 uA (loop) | 630 | 415 | 826 |
| ripple_mv, 100 nA / 2 uA (wakeup) | 0.52 / 0.59 | 0.39 / 0.68 | 0.75 / 0.71 |
| gate_step_mv, 100 nA / 2 uA (wakeup) | 3.1 / 7.2 | -0.4 / 6.5 | 5.3 / 5.4 |
| t_settle_ref_us, 100 nA / 2 uA (wakeup) | 22.7 / 26.5 | 50 (end of run) / 45.1 | 15.6 / 15.2 |
| i_startup_na (startup) | 1.0 | 0.0004 | 0.41 |

On the device path, 30 samples of `clamp_device` at 1 uA (a testbench of the crossings configuration, run outside CI by `signoff sim signoff/crossings/leccount_crossings.toml clamp_device --corner tt,ss_cold,ff_hot --samples 30`) give abs(mean) +
3 sigma of 8.7 (tt), 10.0 (ss_cold) and 7.7 mV (ff_hot). The crossings of the specification's
ranges are run once by `make crossings` and recorded in the design notes. The open items, each with
its reason and best figure, are listed in `signoff/pending`.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice with d_cosim and its Icarus back end,
Icarus Verilog, Tcl 8.6, Magic, Netgen and KLayout with its Python module, Yosys with its built-in
slang front end, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the
sign-off tool of this workplace, which runs DRC, LVS, extraction and every testbench. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`.

```
make            # build the controller image and the layouts, then convert six currents at typical and tabulate each reading and its error
make count      # count a frame with the controller in the channel at typical (about 6 minutes)
make calibrate  # read a device through the two-point calibration at typical (about 12 minutes)
make crossings  # run the short testbenches once at every crossing of the ranges
make convergence # rerun each period testbench at typical with reltol ten times tighter and with half the step, and print the largest change of a period
make model      # fit the channel model at typical and read eight currents through it (about 2 minutes)
make flow       # take the controller through the stock OpenROAD flow time it and measure its leakage (about 7 minutes)
make plots      # draw the datasheet's plots from a whole signoff run (RUN=build/signoff by default)
make pins       # print the drawn blocks' areas and pin positions
make datasheet  # renew the datasheet's characteristics, these results and the open items from spec/values.csv
make test       # run the fit's, measurements' and values' tests and the controller checks, then signoff run on every configuration in signoff/
```

`make` took 62 s on a clean clone, most of it in the transfer testbench. `.ci/run` took 15 min
45 s on eight cores on a clean clone, with 91 minutes of CPU. The run times of every testbench are listed in the run-time
notes in doc/. The layout pictures in doc/ are written by `make pictures` (scripts/layout_png.py,
with KLayout's Python module). The plots of the datasheet are written by `make plots`, which installs
matplotlib 3.11.2 from PyPI into a virtual environment in build/.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the bank, clamp, integrator and level-shifter subcircuits and the analog top |
| layout/ | the Magic scripts that draw the clamp and the integrator |
| rtl/ | the conversion controller |
| model/ | the real-number model of the channel |
| flow/ | the controller's set-up for the stock OpenROAD flow on sky130hd, its constraints and its timing script |
| bench/ | the ngspice testbenches and the controller's co-simulation wrapper |
| scripts/ | the two-point fit, the period spread, the model testbench, the logic leakage, the run values and the datasheet generator, the plots, the layout pictures and pins, and the run-time table |
| tests/ | the tests of the fit and of the flow and leakage measurements, with their cases in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list; signoff/crossings/ holds the configuration of the crossings and the device-path runs, outside CI |
| spec/ | the figures of the run behind the datasheet and the results below, written by scripts/leccount_values.tcl |
| doc/ | the datasheet with its plots, the design review table, the design notes and the run times |
