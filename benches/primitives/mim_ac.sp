MIM arrays, capacitance from the plate current at 100 MHz
* The current is read at BOT so that the capacitance of the TOP plate to the substrate
* stays out of the reading.
XC1 t1 b1 mim_1p
VT1 t1 0 dc 0 ac 1
VB1 b1 0 0
XC2 t2 b2 mim_8p
VT2 t2 0 dc 0 ac 1
VB2 b2 0 0

.control
ac lin 1 100meg 100meg
let mim_1p_pf = abs(imag(i(vb1))) / (2 * pi * 100e6) * 1e12
let mim_8p_pf = abs(imag(i(vb2))) / (2 * pi * 100e6) * 1e12
print mim_1p_pf mim_8p_pf
.endc
.end
