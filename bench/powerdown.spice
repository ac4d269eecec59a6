leccount powerdown: supply current with power-down set
.param iin=1u vg_svt=0 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* nothing selected in power-down
.param sel_ref_level=0 sel3_level=0
.include bench/leccount_select.spice
Vpd pd_source 0 {vdig}
Rpd pd_source pd 50

* copies of the ten input stages on their own supplies, with the channel's inputs
* The channel's vdda current cannot be split by block, so these give the input stages' share.
Vdda_copy vdda_copy 0 {vdd}
Vdig_copy vdig_copy 0 {vdig}
Xcopy_sel0 vdda_copy vdig_copy 0 sel0 copy_sel0 leccount_shift
Xcopy_sel1 vdda_copy vdig_copy 0 sel1 copy_sel1 leccount_shift
Xcopy_sel2 vdda_copy vdig_copy 0 sel2 copy_sel2 leccount_shift
Xcopy_sel3 vdda_copy vdig_copy 0 sel3 copy_sel3 leccount_shift
Xcopy_sel4 vdda_copy vdig_copy 0 sel4 copy_sel4 leccount_shift
Xcopy_sel5 vdda_copy vdig_copy 0 sel5 copy_sel5 leccount_shift
Xcopy_sel6 vdda_copy vdig_copy 0 sel6 copy_sel6 leccount_shift
Xcopy_sel7 vdda_copy vdig_copy 0 sel7 copy_sel7 leccount_shift
Xcopy_sel_ref vdda_copy vdig_copy 0 sel_ref copy_sel_ref leccount_shift
Xcopy_pd vdda_copy vdig_copy 0 pd copy_pd leccount_shift

.control
save i(vdda) i(vdig) i(vdda_copy) i(vdig_copy)

* take the idle current from a transient
* ipd_ua counts both supplies of the macro: vdig feeds only the input stages.
tran 100n 20u
meas tran supply avg i(vdda) from=10u to=20u
meas tran supply_dig avg i(vdig) from=10u to=20u
meas tran stage_analog avg i(vdda_copy) from=10u to=20u
meas tran stage_dig avg i(vdig_copy) from=10u to=20u
let ipd_ua = -(supply + supply_dig) * 1e6
let ivdig_na = -supply_dig * 1e9
let input_stage_na = -(stage_analog + stage_dig) * 1e9
echo "ipd_ua = $&ipd_ua"
echo "ivdig_na = $&ivdig_na"
echo "input_stage_na = $&input_stage_na"
.endc
.end
