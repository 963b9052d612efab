HBT arrays, VBE of each diode-connected array at 0.5 mA per emitter
XA1 ca ca 0 0 hbt_1x2
IA1 0 ca 1m
XA2 cb cb cb 0 0 hbt_2x4
IA2 0 cb 4m
XA3 cc cc 0 0 hbt_4x2_ring
IA3 0 cc 4m
XA4 cd cd 0 0 hbt_1x1_ring
IA4 0 cd 0.5m

.control
op
let hbt_1x2_vbe_v = v(ca)
let hbt_2x4_vbe_v = v(cb)
let hbt_4x2_ring_vbe_v = v(cc)
let hbt_1x1_ring_vbe_v = v(cd)
print hbt_1x2_vbe_v hbt_2x4_vbe_v hbt_4x2_ring_vbe_v hbt_1x1_ring_vbe_v
.endc
.end
