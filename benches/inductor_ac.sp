Spirals, L and Q from the one-port impedance with LB and the substrate grounded
X1 a1 0 0 ind_0n3
V1 a1 0 dc 0 ac 1
X2 a2 0 0 ind_0n5
V2 a2 0 dc 0 ac 1
X3 a3 0 0 ind_0n5_ring
V3 a3 0 dc 0 ac 1
X4 a4 0 0 ind_1n5
V4 a4 0 dc 0 ac 1

.control
ac lin 1 2e9 2e9
let z = -1 / i(v1)
let ind_0n3_l2_nh = imag(z) / (2 * pi * 2e9) * 1e9
let ind_0n3_q2 = imag(z) / real(z)
let z = -1 / i(v2)
let ind_0n5_l2_nh = imag(z) / (2 * pi * 2e9) * 1e9
let ind_0n5_q2 = imag(z) / real(z)
let z = -1 / i(v3)
let ind_0n5_ring_l2_nh = imag(z) / (2 * pi * 2e9) * 1e9
let ind_0n5_ring_q2 = imag(z) / real(z)
let z = -1 / i(v4)
let ind_1n5_l2_nh = imag(z) / (2 * pi * 2e9) * 1e9
let ind_1n5_q2 = imag(z) / real(z)
print ind_0n3_l2_nh ind_0n5_l2_nh ind_0n5_ring_l2_nh ind_1n5_l2_nh
print ind_0n3_q2 ind_0n5_q2 ind_0n5_ring_q2 ind_1n5_q2
ac lin 1 5e9 5e9
let z = -1 / i(v1)
let ind_0n3_l5_nh = imag(z) / (2 * pi * 5e9) * 1e9
let ind_0n3_q5 = imag(z) / real(z)
let z = -1 / i(v2)
let ind_0n5_l5_nh = imag(z) / (2 * pi * 5e9) * 1e9
let ind_0n5_q5 = imag(z) / real(z)
let z = -1 / i(v3)
let ind_0n5_ring_l5_nh = imag(z) / (2 * pi * 5e9) * 1e9
let ind_0n5_ring_q5 = imag(z) / real(z)
let z = -1 / i(v4)
let ind_1n5_l5_nh = imag(z) / (2 * pi * 5e9) * 1e9
let ind_1n5_q5 = imag(z) / real(z)
print ind_0n3_l5_nh ind_0n5_l5_nh ind_0n5_ring_l5_nh ind_1n5_l5_nh
print ind_0n3_q5 ind_0n5_q5 ind_0n5_ring_q5 ind_1n5_q5
ac lin 1 10e9 10e9
let z = -1 / i(v1)
let ind_0n3_l10_nh = imag(z) / (2 * pi * 10e9) * 1e9
let ind_0n3_q10 = imag(z) / real(z)
let z = -1 / i(v2)
let ind_0n5_l10_nh = imag(z) / (2 * pi * 10e9) * 1e9
let ind_0n5_q10 = imag(z) / real(z)
let z = -1 / i(v3)
let ind_0n5_ring_l10_nh = imag(z) / (2 * pi * 10e9) * 1e9
let ind_0n5_ring_q10 = imag(z) / real(z)
let z = -1 / i(v4)
let ind_1n5_l10_nh = imag(z) / (2 * pi * 10e9) * 1e9
let ind_1n5_q10 = imag(z) / real(z)
print ind_0n3_l10_nh ind_0n5_l10_nh ind_0n5_ring_l10_nh ind_1n5_l10_nh
print ind_0n3_q10 ind_0n5_q10 ind_0n5_ring_q10 ind_1n5_q10
.endc
.end
