* leccount channel analog top

.subckt leccount_channel vdda vssa vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse
Xcore vdda vssa vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse sense sense leccount_channel_core
.ends leccount_channel

* Blocks and wire loads, with the sense line brought out at both ends so that the loop testbench can break it.
.subckt leccount_channel_core vdda vssa vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse sense sense_in

* blocks
Xbank vdda vssa vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd force sense leccount_bank
Xclamp vdda vssa vd sense_in force x sel_ref pd leccount_clamp
Xinteg vdda vssa x pd pulse leccount_integ

* estimated wire loads
* These stand for the top-level wiring between the blocks, which is not drawn yet. The wiring
* inside the drawn clamp and integrator comes from their extraction.
Cwforce force vssa 40f  $ about 200 um of metal 2 from bank to cascode
Cwsense sense vssa 25f  $ about 120 um of metal 2, shielded beside force
Cwx x vssa 8f  $ short strap from cascode drain to the capacitor
.ends leccount_channel_core
