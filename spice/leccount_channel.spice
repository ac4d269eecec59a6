* leccount channel analog top

.subckt leccount_channel vdda vssa vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse
Xcore vdda vssa vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse sense sense leccount_channel_core
.ends leccount_channel

* Blocks and wire loads, with the sense line brought out at both ends so that the loop testbench can break it.
.subckt leccount_channel_core vdda vssa vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse sense sense_in

* shift the controller's lines into vdda
Xs0 vdda vdig vssa sel0 sel0_a leccount_shift
Xs1 vdda vdig vssa sel1 sel1_a leccount_shift
Xs2 vdda vdig vssa sel2 sel2_a leccount_shift
Xs3 vdda vdig vssa sel3 sel3_a leccount_shift
Xs4 vdda vdig vssa sel4 sel4_a leccount_shift
Xs5 vdda vdig vssa sel5 sel5_a leccount_shift
Xs6 vdda vdig vssa sel6 sel6_a leccount_shift
Xs7 vdda vdig vssa sel7 sel7_a leccount_shift
Xsref vdda vdig vssa sel_ref sel_ref_a leccount_shift
Xspd vdda vdig vssa pd pd_a leccount_shift

* blocks
Xbank vdda vssa vg_svt vg_lvt iref sel0_a sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a sel7_a sel_ref_a pd_a force sense leccount_bank
Xclamp vdda vssa vd sense_in force x sel_ref_a pd_a leccount_clamp
Xinteg vdda vssa x pd_a pulse leccount_integ

* estimated wire loads
* These stand for the top-level wiring between the blocks, which is not drawn yet. The wiring
* inside the drawn clamp and integrator comes from their extraction.
Cwforce force vssa 40f  $ about 200 um of metal 2 from bank to cascode
Cwsense sense vssa 25f  $ about 120 um of metal 2, shielded beside force
Cwx x vssa 8f  $ short strap from cascode drain to the capacitor
Cwpd pd_a vssa 20f  $ about 100 um of metal 2 from the shifters to the clamp and the integrator
Cwref sel_ref_a vssa 15f  $ about 80 um of metal 2 from the shifters to the bank and the clamp
.ends leccount_channel_core
