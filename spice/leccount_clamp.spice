* leccount drain clamp

.subckt leccount_clamp vdda vssa vd sense force x sel_ref pd

* invert pd and sel_ref
XIpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a mid threshold
XIseln selb sel_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XIselp selb sel_ref vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a mid threshold

* set the unit current
XMBp1 nref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
XMBp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
XMBn1 nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMBn2 vbp nref rtop vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units set the beta ratio
XMBn3 vbp nref rtop vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units set the beta ratio
XMBn4 vbp nref rtop vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units set the beta ratio
XMBn5 vbp nref rtop vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units set the beta ratio
XRb1 rtop rmid vssa sky130_fd_pr__res_high_po_0p35 l=40 $ half of about 80 kohm for a 1 uA unit
XRb2 rmid vssa vssa sky130_fd_pr__res_high_po_0p35 l=40 $ half of about 80 kohm for a 1 uA unit

* kick the reference awake
XCk vdda kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ couples the supply ramp onto the kick node
XMKp kick pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge in power-down
XMKc kick nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the kick once the reference runs, long for low leakage
XMKi vbp kick kmid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit the kick current
XMKe kmid pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ blocks the kick in power-down

* bias the amplifier
XMSp vsn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 times the pair current in the sinks, so the output slews faster while the loads keep their drop at ss, 125 C and 1.62 V
XMSd1 vsn vsn vsd vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sink unit as a diode
XMSd2 vsd vsn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sink unit as a diode
XMCp vbcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the unit
XMCd1 vbcn vbcn vcd1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ three sink units lift the fold nodes over the sinks
XMCd2 vcd1 vbcn vcd2 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ three sink units lift the fold nodes over the sinks
XMCd3 vcd2 vbcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ three sink units lift the fold nodes over the sinks

* cut the bias in power-down
XMDbp vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch
XMDbn nref pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch
XMDsn vsn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch
XMDcn vbcn pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch
XMDg gate pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage off the cascode gate
XMDs vshift pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the shield cascode off
* Hold the tail low in power-down. Left floating it drifts to vdda, and on release the fold sinks
* then take about 7 us to pull it down through the pair's strong-inversion gate capacitance.
XMDt tail pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage off the tail

* compare sense with vd
* The pair's well is tied to vdda. Its body effect lifts the tail clear of the fold nodes at ff and 125 C, where the low-threshold pair needs almost no source-gate voltage.
XMT tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a fifth of the unit, 100 nA a side
XMIr1 foldm vd tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion
XMIr2 foldm vd tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion
XMIr3 foldm vd tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion
XMIr4 foldm vd tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion
XMIs1 foldo sense tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion
XMIs2 foldo sense tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion
XMIs3 foldo sense tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion
XMIs4 foldo sense tail vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, weak inversion

* sink the pair currents
XMFm1 foldm vsn fm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units in series, strong inversion
XMFm2 fm vsn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units in series, strong inversion
XMFo1 foldo vsn fo vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units in series, strong inversion
XMFo2 fo vsn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units in series, strong inversion

* fold
XMNm mirror vbcn foldm vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for a low fold node
XMNo gate vbcn foldo vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for a low fold node

* mirror into the output
XMLm1 lm1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series, strong inversion
XMLm2 mirror mirror lm1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series, strong inversion
XMLo1 lo1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series, strong inversion
XMLo2 gate mirror lo1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units in series, strong inversion

* compensate
XCc gate vssa sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 0.35 pF, unity gain near 400 kHz on the device path, fast enough to wake within 10 us at ss_cold

* Hold the reference-path capacitor at the gate voltage while it is out, so switching it in moves no charge.
XCr hold vssa sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ about 2.9 pF, a quarter of the unity gain on the reference path
* Low-threshold switches: at ss, -40 C and 1.62 V a standard pair near 1 V is almost off
* (NMOS Vgs 0.62 V under its threshold, PMOS subthreshold), so the capacitor charged through
* megohms. The low-threshold pair stays under 5 kohm (gate) and 60 kohm (hold) from 0.7 to 1.4 V.
XMRgn hold sel_ref gate vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so the capacitor reaches the gate past the unity gain
XMRgp hold selb gate vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the capacitor reaches the gate past the unity gain
XMRhn hold selb copy vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch, little charge, tracks within a microsecond
XMRhp hold sel_ref copy vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small switch, little charge, tracks within a microsecond

* follow the gate onto the held capacitor
XMHt htail nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit
XMHa hm gate htail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for a small offset
XMHb copy copy htail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for a small offset
XMHl1 hm hm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load, small offset
XMHl2 copy hm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long load, small offset

* Bias the shield cascode a fixed step above the gate. Its source then sits the same step above the force line at every current.
XMGt1 gtail nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMGt2 gtail nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
XMGa gm gate gtail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower input
XMGb vshift shifted gtail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower input
XMGl1 gm gm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower load
XMGl2 vshift gm vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower load
XRs vshift shifted vssa sky130_fd_pr__res_high_po_0p35 l=250 $ sets the step with the unit current
XMGs shifted nref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink through the step resistor
XCs vshift vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF holds the shield gate against the x swing

* regulate the force line
XMcas1 mid gate force vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, wide for a low gate at 2 uA
XMcas2 mid gate force vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, wide for a low gate at 2 uA
XMcas3 mid gate force vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, wide for a low gate at 2 uA
XMcas4 mid gate force vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units, wide for a low gate at 2 uA

* shield the force line from x
XMsh x vshift mid vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same size as the first cut keeps the load on x
.ends leccount_clamp
