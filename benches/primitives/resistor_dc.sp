Resistor strings, resistance from a forced DC current
* The current is read in the 0 V source at B, so a string whose far end went to VSS
* returns no current there and the run fails.
XR1 a1 b1 0 rppd_125
IR1 0 a1 100u
VR1 b1 0 0
XR2 a2 b2 0 rppd_730
IR2 0 a2 100u
VR2 b2 0 0
XR3 a3 b3 0 rppd_1k2_bent
IR3 0 a3 100u
VR3 b3 0 0
XR4 a4 b4 0 rppd_3k8_b2
IR4 0 a4 100u
VR4 b4 0 0
XR5 a5 b5 0 rsil_87
IR5 0 a5 1m
VR5 b5 0 0

.control
op
let rppd_125_ohm = v(a1) / i(vr1)
let rppd_730_ohm = v(a2) / i(vr2)
let rppd_1k2_bent_ohm = v(a3) / i(vr3)
let rppd_3k8_b2_ohm = v(a4) / i(vr4)
let rsil_87_ohm = v(a5) / i(vr5)
print rppd_125_ohm rppd_730_ohm rppd_1k2_bent_ohm rppd_3k8_b2_ohm rsil_87_ohm
.endc
.end
