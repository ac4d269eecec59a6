* leccount bench fixture

* pins
Vvd vd_source 0 0.5
Rvd vd_source vd 1k
Vlvt vg_lvt_source 0 {vg_lvt}
Rlvt vg_lvt_source vg_lvt 1k

* controller input on pulse
Cpulse pulse 0 5f

* controller supply
Vdig vdig 0 {vdig}
