# Sets just past a limit, each refused naming the parameter in refuses, beside the sweep's set at it in limit

# INDUCTOR

# slits in a 30 um track would change the width the kit's LVS deck reads
[[cell]]
name = "w30_one_turn"
kind = "inductor"
w = 30.0
d = 150.0
turns = 1
refuses = "w"
limit = "sw_ind_w_greatest"

[[cell]]
name = "w30_two_turns"
kind = "inductor"
w = 30.0
d = 256.64
refuses = "w"
limit = "sw_ind_w_greatest"

# the feeds of one and two turns sit at (w + s) / 2, off the 5 nm grid for an s off 0.01 um
[[cell]]
name = "s_off_grid_two_turns"
kind = "inductor"
s = 2.105
refuses = "s"
limit = "sw_ind_s211_t2"

# sets of the random draw of seed 1 that signoff's DRC found off grid
[[cell]]
name = "random1_05"
kind = "inductor"
w = 10.3
s = 7.425
d = 183.43
turns = 1
refuses = "s"
limit = "sw_ind_random1_05"

[[cell]]
name = "random1_06"
kind = "inductor"
w = 14.97
s = 10.665
d = 211.76
ring = true
refuses = "s"
limit = "sw_ind_random1_06"

# keep-out past the 400 um no-fill size of GFil.i
[[cell]]
name = "keep_out_one_turn"
kind = "inductor"
d = 329.99
turns = 1
refuses = "d"
limit = "sw_ind_t1_d_greatest"

[[cell]]
name = "keep_out_two_turns"
kind = "inductor"
d = 315.77
refuses = "d"
limit = "sw_ind_d_greatest"

[[cell]]
name = "keep_out_eight_turns"
kind = "inductor"
d = 230.45
turns = 8
refuses = "d"
limit = "sw_ind_t8_d_greatest"

[[cell]]
name = "keep_out_four_wide_turns"
kind = "inductor"
w = 16.0
d = 228.53
turns = 4
refuses = "turns"
limit = "sw_ind_w16_t3"

# MIM ARRAY
# MIM of one array past the 174800 um2 that MIM.gR allows a chip. The set at the limit, 16 by 16
# units of 26.1 by 26.15 um, takes the whole budget, so the test draws it alone.

[[cell]]
name = "mim_greatest"
kind = "mim_array"
w = 75.0
l = 75.0
rows = 16
columns = 16
refuses = "rows"

[[cell]]
name = "mim_budget"
kind = "mim_array"
w = 26.1
l = 26.2
rows = 16
columns = 16
refuses = "rows"

[[cell]]
name = "mim_largest_unit"
kind = "mim_array"
w = 75.0
l = 75.0
rows = 16
columns = 2
refuses = "rows"
limit = "sw_mim_rows16"
