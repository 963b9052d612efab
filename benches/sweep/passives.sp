Range corners of the resistor strings and MIM arrays, resistance and capacitance
* Resistors: A is fed a DC current and B returns it through a 0 V source, the substrate at ground.
* MIM arrays: TOP is driven with 1 V AC at 100 MHz and BOT is held at ground through a 0 V source.
XR1 a1 b1 0 sw_rppd_w05_b1_ps036_par
IR1 0 a1 100u
VR1 b1 0 0
XR2 a2 b2 0 sw_rppd_l_greatest
IR2 0 a2 10u
VR2 b2 0 0
XR3 a3 b3 0 sw_rppd_greatest
IR3 0 a3 1m
VR3 b3 0 0
XR4 a4 b4 0 sw_rsil_series32
IR4 0 a4 1m
VR4 b4 0 0
XC1 t1 c1 sw_mim_rows16
VT1 t1 0 dc 0 ac 1
VC1 c1 0 0
XC2 t2 c2 sw_mim_columns16
VT2 t2 0 dc 0 ac 1
VC2 c2 0 0
XC3 t3 c3 sw_mim_small16x16
VT3 t3 0 dc 0 ac 1
VC3 c3 0 0

.control
op
let narrow_rppd_ohm = v(a1) / i(vr1)
let long_rppd_ohm = v(a2) / i(vr2)
let wide_rppd_ohm = v(a3) / i(vr3)
let rsil_string_ohm = v(a4) / i(vr4)
print narrow_rppd_ohm long_rppd_ohm wide_rppd_ohm rsil_string_ohm
ac lin 1 100meg 100meg
let mim_rows_pf = abs(imag(i(vc1))) / (2 * pi * 100e6) * 1e12
let mim_columns_pf = abs(imag(i(vc2))) / (2 * pi * 100e6) * 1e12
let mim_small_pf = abs(imag(i(vc3))) / (2 * pi * 100e6) * 1e12
print mim_rows_pf mim_columns_pf mim_small_pf
.endc
.end
