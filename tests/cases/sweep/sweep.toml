# Range corners of every primitive, built by make sweep and signed off in signoff/sweep.toml

# HBT ARRAY

[[cell]]
name = "sw_hbt_least"
kind = "hbt_array"
nx = 1
devices = 1

[[cell]]
name = "sw_hbt_nx10"
kind = "hbt_array"
nx = 10

[[cell]]
name = "sw_hbt_devices16"
kind = "hbt_array"
devices = 16

[[cell]]
name = "sw_hbt_split_bases"
kind = "hbt_array"
devices = 16
join_bases = false

[[cell]]
name = "sw_hbt_guard"
kind = "hbt_array"
guard = true

[[cell]]
name = "sw_hbt_greatest"
kind = "hbt_array"
nx = 10
devices = 16
join_bases = false
guard = true

# NMOS MIRROR

[[cell]]
name = "sw_mirror_w_least"
kind = "nmos_mirror"
w = 0.15
ng = 1

[[cell]]
name = "sw_mirror_w_greatest"
kind = "nmos_mirror"
w = 100.0

[[cell]]
name = "sw_mirror_l_least"
kind = "nmos_mirror"
l = 0.13

[[cell]]
name = "sw_mirror_l_greatest"
kind = "nmos_mirror"
l = 10.0

[[cell]]
name = "sw_mirror_ng1"
kind = "nmos_mirror"
ng = 1

[[cell]]
name = "sw_mirror_ng32"
kind = "nmos_mirror"
w = 9.6
ng = 32

[[cell]]
name = "sw_mirror_ratio16"
kind = "nmos_mirror"
ratio = 16

[[cell]]
name = "sw_mirror_dummies0"
kind = "nmos_mirror"
dummies = 0

[[cell]]
name = "sw_mirror_dummies4"
kind = "nmos_mirror"
dummies = 4

[[cell]]
name = "sw_mirror_order"
kind = "nmos_mirror"
ratio = 3
order = "ROOO"

# finger width with ng and dummies
[[cell]]
name = "sw_mirror_l013_ng1_d2"
kind = "nmos_mirror"
l = 0.13
ng = 1
dummies = 2

[[cell]]
name = "sw_mirror_f015_l013"
kind = "nmos_mirror"
w = 0.15
l = 0.13
ng = 1
dummies = 4

[[cell]]
name = "sw_mirror_f015_ng2"
kind = "nmos_mirror"
w = 0.3
ng = 2

[[cell]]
name = "sw_mirror_f015_ng32"
kind = "nmos_mirror"
w = 4.8
l = 0.13
ng = 32
dummies = 4

[[cell]]
name = "sw_mirror_f02_ng3"
kind = "nmos_mirror"
w = 0.6
ng = 3
dummies = 2

[[cell]]
name = "sw_mirror_f03_ng1"
kind = "nmos_mirror"
w = 0.3
l = 0.13
ng = 1

[[cell]]
name = "sw_mirror_f045_ng4"
kind = "nmos_mirror"
w = 1.8
l = 0.13
ng = 4
ratio = 2

[[cell]]
name = "sw_mirror_f049_ng1"
kind = "nmos_mirror"
w = 0.49
l = 10.0
ng = 1
dummies = 0

[[cell]]
name = "sw_mirror_greatest"
kind = "nmos_mirror"
w = 96.0
l = 10.0
ng = 32
ratio = 16
dummies = 4

# RPPD STRING

[[cell]]
name = "sw_rppd_w_least"
kind = "rppd"
w = 0.5

[[cell]]
name = "sw_rppd_w_greatest"
kind = "rppd"
w = 50.0

[[cell]]
name = "sw_rppd_l_least"
kind = "rppd"
l = 0.5

[[cell]]
name = "sw_rppd_l_greatest"
kind = "rppd"
l = 200.0

[[cell]]
name = "sw_rppd_series32"
kind = "rppd"
segments = 32

[[cell]]
name = "sw_rppd_parallel32"
kind = "rppd"
segments = 32
connection = "parallel"

[[cell]]
name = "sw_rppd_guard"
kind = "rppd"
segments = 2
guard = true

[[cell]]
name = "sw_rppd_b20"
kind = "rppd"
b = 20

[[cell]]
name = "sw_rppd_b19_ps999"
kind = "rppd"
b = 19
ps = 9.99

# b with ps
[[cell]]
name = "sw_rppd_w05_b1_ps036_par"
kind = "rppd"
w = 0.5
b = 1
ps = 0.36
connection = "parallel"

[[cell]]
name = "sw_rppd_w05_b1_ps036_ser"
kind = "rppd"
w = 0.5
b = 1
ps = 0.36
segments = 2

[[cell]]
name = "sw_rppd_w05_b2_ps036"
kind = "rppd"
w = 0.5
b = 2
ps = 0.36
segments = 2
connection = "parallel"

[[cell]]
name = "sw_rppd_w05_b1_ps07"
kind = "rppd"
w = 0.5
b = 1
ps = 0.7
segments = 3

[[cell]]
name = "sw_rppd_w05_b20_ps018"
kind = "rppd"
w = 0.5
l = 0.5
b = 20
segments = 2
connection = "parallel"

[[cell]]
name = "sw_rppd_b1_ps018_par"
kind = "rppd"
b = 1
segments = 2
connection = "parallel"

[[cell]]
name = "sw_rppd_b2_ps036_guard"
kind = "rppd"
b = 2
ps = 0.36
segments = 3
guard = true

[[cell]]
name = "sw_rppd_w50_b20_ps036"
kind = "rppd"
w = 50.0
b = 20
ps = 0.36

[[cell]]
name = "sw_rppd_w50_b19_ps999"
kind = "rppd"
w = 50.0
l = 200.0
b = 19
ps = 9.99
segments = 2
connection = "parallel"

[[cell]]
name = "sw_rppd_greatest"
kind = "rppd"
w = 50.0
l = 200.0
segments = 32
connection = "parallel"
guard = true

# RSIL STRING

[[cell]]
name = "sw_rsil_w_least"
kind = "rsil"
w = 0.5

[[cell]]
name = "sw_rsil_w_greatest"
kind = "rsil"
w = 50.0

[[cell]]
name = "sw_rsil_l_least"
kind = "rsil"
l = 0.5

[[cell]]
name = "sw_rsil_l_greatest"
kind = "rsil"
l = 200.0

[[cell]]
name = "sw_rsil_series32"
kind = "rsil"
w = 0.5
l = 0.5
segments = 32

[[cell]]
name = "sw_rsil_parallel32"
kind = "rsil"
segments = 32
connection = "parallel"
guard = true

# MIM ARRAY

[[cell]]
name = "sw_mim_least"
kind = "mim_array"
w = 2.4
l = 2.4

[[cell]]
name = "sw_mim_w_greatest"
kind = "mim_array"
w = 75.0

[[cell]]
name = "sw_mim_l_greatest"
kind = "mim_array"
l = 75.0

[[cell]]
name = "sw_mim_thin"
kind = "mim_array"
w = 2.4
l = 75.0
columns = 3

[[cell]]
name = "sw_mim_rows16"
kind = "mim_array"
w = 75.0
l = 75.0
rows = 16

# The kit's deck sums MIM.gR over every cell of a run, so the sweep's MIM stays within one
# chip's 174800 um2. The columns corner takes what the others leave.
[[cell]]
name = "sw_mim_columns16"
kind = "mim_array"
w = 75.0
l = 67.7
columns = 16

[[cell]]
name = "sw_mim_small16x16"
kind = "mim_array"
w = 2.4
l = 2.4
rows = 16
columns = 16

# INDUCTOR

[[cell]]
name = "sw_ind_w_least"
kind = "inductor"
w = 2.0

[[cell]]
name = "sw_ind_s_greatest"
kind = "inductor"
s = 20.0
d = 130.0

[[cell]]
name = "sw_ind_d_least"
kind = "inductor"
d = 50.59

[[cell]]
name = "sw_ind_turns1"
kind = "inductor"
turns = 1

[[cell]]
name = "sw_ind_turns8"
kind = "inductor"
d = 84.76
turns = 8

[[cell]]
name = "sw_ind_ring"
kind = "inductor"
w = 2.0
d = 25.84
ring = true

# w with turns and d
[[cell]]
name = "sw_ind_w2_t2"
kind = "inductor"
w = 2.0
d = 60.0

[[cell]]
name = "sw_ind_w2_t3"
kind = "inductor"
w = 2.0
d = 60.0
turns = 3

[[cell]]
name = "sw_ind_w3_t2"
kind = "inductor"
w = 3.0
d = 60.0

[[cell]]
name = "sw_ind_w3_t3"
kind = "inductor"
w = 3.0
d = 60.0
turns = 3

[[cell]]
name = "sw_ind_w4_t2"
kind = "inductor"
w = 4.0
d = 60.0

[[cell]]
name = "sw_ind_w4_t3"
kind = "inductor"
w = 4.0
d = 80.0
turns = 3

[[cell]]
name = "sw_ind_w49_t2"
kind = "inductor"
w = 4.9
d = 60.0

[[cell]]
name = "sw_ind_w49_t3"
kind = "inductor"
w = 4.9
d = 84.0
turns = 3

[[cell]]
name = "sw_ind_w4_s21_d72_t3"
kind = "inductor"
w = 4.0
s = 2.1
d = 72.0
turns = 3

[[cell]]
name = "sw_ind_w2_t8"
kind = "inductor"
w = 2.0
d = 45.53
turns = 8

[[cell]]
name = "sw_ind_w2_s20_t3"
kind = "inductor"
w = 2.0
s = 20.0
d = 210.98
turns = 3

# s on the 5 nm grid, which inductor2 draws on grid from three turns
[[cell]]
name = "sw_ind_s2105_t3"
kind = "inductor"
s = 2.105
d = 85.0
turns = 3

[[cell]]
name = "sw_ind_s211_t2"
kind = "inductor"
s = 2.11

# sets of the random draw of seed 1 that stopped off grid, with s moved onto the 0.01 um grid
[[cell]]
name = "sw_ind_random1_05"
kind = "inductor"
w = 10.3
s = 7.43
d = 183.43
turns = 1

[[cell]]
name = "sw_ind_random1_06"
kind = "inductor"
w = 14.97
s = 10.67
d = 211.76
ring = true

# keep-out near the 400 um no-fill limit
[[cell]]
name = "sw_ind_d_greatest"
kind = "inductor"
d = 315.76

[[cell]]
name = "sw_ind_t1_d_greatest"
kind = "inductor"
d = 329.98
turns = 1
ring = true

[[cell]]
name = "sw_ind_t8_d_greatest"
kind = "inductor"
d = 230.44
turns = 8

# widest track, and the most turns that it leaves within the keep-out
[[cell]]
name = "sw_ind_w_greatest"
kind = "inductor"
w = 29.99
d = 149.91
turns = 1

[[cell]]
name = "sw_ind_w26_t2"
kind = "inductor"
w = 26.0
d = 223.66

[[cell]]
name = "sw_ind_w16_t3"
kind = "inductor"
w = 16.0
d = 228.53
turns = 3

# GUARD RING
# signoff's lvs takes no cell without a device, so tests/test_sweep.py runs these through the
# kit's DRC deck and signoff/sweep.toml leaves them out

[[cell]]
name = "sw_ring_least"
kind = "guard_ring"
width = 0.5
height = 0.5
ring = 0.3

[[cell]]
name = "sw_ring_box_greatest"
kind = "guard_ring"
width = 2000.0
height = 2000.0

[[cell]]
name = "sw_ring_long"
kind = "guard_ring"
width = 2000.0
height = 0.5

[[cell]]
name = "sw_ring_tall"
kind = "guard_ring"
width = 0.5
height = 2000.0

[[cell]]
name = "sw_ring_rows20"
kind = "guard_ring"
ring = 10.0
rows = 20

[[cell]]
name = "sw_ring_rows5"
kind = "guard_ring"
ring = 1.66
rows = 5
