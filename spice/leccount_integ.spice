* leccount integrator and reset detector

.subckt leccount_integ vdda vssa x pd pulse

* store the charge on x
XC1 x vssa sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 $ 47 fF, the largest part of x once the 13 fF of drawn wiring is added

* detect the threshold
XN1 n1 x vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ thick oxide puts 0.9 V where supply and threshold shifts cancel, 5 um2 for matching at a third of the thin-oxide capacitance
XP1 n1 x v1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio sets 0.91 to 0.93 V at the corners, short to keep its gate small on x
XP14 v1 pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the low-threshold leakage in power-down, wide to keep the threshold

* latch the detection
XP10 k1 pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the keeper in power-down, wide to drop little
XP11 n1 h k1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 to 125 uA, lets go of n1 once x is 0.1 to 0.3 V above the threshold

* time the hold
XN2 h n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum to keep n1 light
XN3 h pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the stack on in power-down
XP2 g2 pd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the hold time, low threshold to keep it short at ss and -40 C
XP3 h n1 g2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum to keep n1 light
XC2 vdda h vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF beside the 11 fF of drawn wiring on h, sets the hold time

* drive the stack
XN4 ha h vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper to the stack driver
XP4 ha h vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ taper to the stack driver
XN5 g ha vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast stack turn-on
XP5 g ha vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp release keeps the restore independent of the current

* reset x
XP12 s1 g vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ restores x within the 2.3 ns hold at ff and 125 C
XP13 x g s1 vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ second in series for leakage, shared drain halves the junction on x

* gate the pulse
XN6 p0 g vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the compensation gate
XN7 p0 pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP6 p2 pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair balanced to the pull-down
XP7 p0 g p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair balanced to the pull-down

* cancel the release charge
XP15 x p0 x vdda sky130_fd_pr__pfet_01v8 w=1.6 l=1.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ channel charge near the stack's share into x, turns on after the stack is off

* buffer the output
XN8 p1 p0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP8 p1 p0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
XN9 pulse p1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input and wire
XP9 pulse p1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller input and wire

.ends leccount_integ
