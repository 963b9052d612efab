NMOS mirrors, output current at the set ratio
.param vdd=1.2
VDD vdd 0 {vdd}
IR1 vdd r1 100u
VO1 o1 0 {vdd/2}
XM1 r1 o1 0 mirror_1to1
IR4 vdd r4 100u
VO4 o4 0 {vdd/2}
XM4 r4 o4 0 mirror_1to4

.control
op
let mirror_1to1_iout_ua = -i(vo1) * 1e6
let mirror_1to4_iout_ua = -i(vo4) * 1e6
let mirror_1to1_vgs_v = v(r1)
let mirror_1to4_vgs_v = v(r4)
let mirror_1to1_error_pct = (mirror_1to1_iout_ua / 100 - 1) * 100
let mirror_1to4_error_pct = (mirror_1to4_iout_ua / 400 - 1) * 100
print mirror_1to1_iout_ua mirror_1to4_iout_ua mirror_1to1_vgs_v mirror_1to4_vgs_v
print mirror_1to1_error_pct mirror_1to4_error_pct
.endc
.end
