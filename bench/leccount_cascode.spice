* leccount cascode stand-in

* cascode sink on x, standing in for the clamp
* The clamp's cascode stack is stood for by its current behind its output resistance,
* returning to the 0.5 V force line. One 8/0.5 um lvt device has an Early voltage of
* about 2.8 V, and the shield device on top multiplies it by its own gain of about 70
* (gm/Id near 25 /V), so 100 V stands for the stack without the loop's own boost.
* Below 0.6 V the sink loses compliance as the cascode leaves saturation.
.param early=100
Cx x 0 13f $ cascode drain (about 5 fF) and the 8 fF strap
Vmeter x sink 0
Vforce force 0 0.5
Bsink sink force I = {iin} * min(1, max(v(sink) - 0.5, 0) / 0.1)
Rout sink force {early / iin}
