* leccount input level shifter

.subckt leccount_shift vdda vdig vssa in out

* invert the input on vdig
* Every device is 0.5 um long: at ff and 125 C a 0.15 um channel leaks some 15 nA, while
* 0.5 um keeps a whole shifter near 50 pA, so ten inputs stay far under 50 nA.
XNi inb in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates
XPi inb in vdig vdig sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ well on vdig

* shift into vdda
* Only nfet gates see the vdig levels, so vdig may sit below or above vdda.
XNa outb in vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the load with vdig 0.36 V below vdda at ss
XNb out inb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the load with vdig 0.36 V below vdda at ss
XPa outb out vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled load
XPb out outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled load, drives out within 5 ns
.ends leccount_shift
