* leccount integrator and reset detector

.subckt leccount_integ vdda vssa x pd pulse

* store the charge on x
XC1 x vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ about 31 fF, sized with the restore detector on x to keep Q under 125 fC at ff and 125 C

* invert pd
XN0 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP0 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for leakage with pd low

* detect the threshold
XN1 n1 x vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ thick oxide puts 0.9 V where supply and threshold shifts cancel, 5 um2 for matching at a third of the thin-oxide capacitance
XP1 n1 x v1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio sets 0.91 to 0.93 V at the corners, short to keep its gate small on x
XP14 v1 pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the low-threshold leakage in power-down, wide to keep the threshold

* detect the restore
* The pull-down conducts only while the latch is set, so x passing slowly through this
* threshold early in each ramp draws no crowbar current.
XP16 r x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong side, threshold follows vdda less its own threshold
XN16 r x r1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak thick-oxide side holds the threshold 0.2 V above the detector and 0.18 V below vdda over the corners
XN17 r1 q r2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enables the pull-down while the latch is set
XN18 r2 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the restore detector in power-down
XP17 r pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clear off in power-down

* square the restore edge
XN21 rn r vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on r
XP21 rn r vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on r
XN24 rs rn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the clear
XP24 rs rn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clear

* latch the reset
XN10 qb n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets on the slow detector edge, small to keep n1 light
XP10 qb rs vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears once x is above the restore threshold
XN11 qb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the latch set in power-down
XN12 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the clear overrides it
XP12 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the set overrides it
XN13 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the delay and the restore enable
XP13 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the delay and the restore enable

* delay the release
* The timer starts from q at a full rail, so its delay does not depend on the history of the cycle.
XN2 h q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges the timer at once on a set
XP2 h q vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the release delay
XC2 vdda h vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timing capacitance beside the drawn wiring on h
XN3 hb h vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the timer edge
XP3 hb h vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the timer edge
XN4 ha hb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the timer edge
XP4 ha hb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the timer edge

* drive the stack
* The stack turns on straight from the latch, and off once the latch is clear and the delay has run.
XN7 gb qb gn vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nand
XN8 gn ha vssa vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nand
XP7 gb qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fast turn-on of the stack
XP8 gb ha vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pair of the nand
XN5 g gb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast stack turn-on
XP5 g gb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp release keeps the restore independent of the current

* reset x
XP22 s1 g vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ restores x well inside the release delay at every corner
XP23 x g s1 vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ second in series for leakage, shared drain halves the junction on x

* gate the pulse
XN6 p0 g vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the compensation gate
XN9 p0 pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP6 p2 pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair balanced to the pull-down
XP9 p0 g p2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair balanced to the pull-down

* cancel the release charge
XP15 x p0 x vdda sky130_fd_pr__pfet_01v8 w=1.6 l=1.25 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ channel charge near the stack's share into x, turns on after the stack is off

* buffer the output
XN19 p1 p0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP19 p1 p0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
XN20 pulse p1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input and wire
XP20 pulse p1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller input and wire

.ends leccount_integ
