# Parameter sets just inside and just past each limit of the primitive generators.
# refused: a part of the error message; accepted cases have none.

[[npn]]
name = "one_unit_group"
groups = {A = 1, B = 2}
rows = 1
accepted = true

[[npn]]
name = "zero_unit_group"
groups = {A = 0, B = 2}
rows = 1
refused = "at least 1"

[[npn]]
name = "two_odd_groups"
groups = {A = 1, B = 3}
rows = 1
refused = "cannot all be centred"

[[npn]]
name = "rows_do_not_divide"
groups = {A = 2, B = 2}
rows = 3
refused = "do not fill"

[[npn]]
name = "odd_group_without_centre_site"
groups = {A = 1, B = 5}
rows = 2
refused = "cannot all be centred"

[[npn]]
name = "no_groups"
groups = {}
rows = 1
refused = "no groups"

[[npn]]
name = "zero_rows"
groups = {A = 2}
rows = 0
refused = "rows must be at least 1"

[[npn]]
name = "bad_group_name"
groups = {"A-1" = 2}
rows = 1
refused = "not a plain identifier"

[[npn]]
name = "unknown_kit"
groups = {A = 2}
rows = 1
kit = "nokit"
refused = "unknown kit 'nokit'"

[[rppd]]
name = "minimum_width"
units = 1
w_um = 0.5
l_um = 0.5
accepted = true

[[rppd]]
name = "width_under_minimum"
units = 4
w_um = 0.49
l_um = 6.7
refused = "under the kit's 0.5 um"

[[rppd]]
name = "length_under_minimum"
units = 4
w_um = 2.0
l_um = 0.49
refused = "under the kit's 0.5 um"

[[rppd]]
name = "zero_units"
units = 0
w_um = 2.0
l_um = 6.7
refused = "at least 1"

[[rppd]]
name = "unknown_kit"
units = 4
w_um = 2.0
l_um = 6.7
kit = "nokit"
refused = "unknown kit 'nokit'"

[[ring]]
name = "substrate_at_every_minimum"
ring = "substrate"
device = "nmos"
w_um = 0.15
l_um = 0.13
space_x_um = 0.34
space_y_um = 0.34
width_um = 0.42
accepted = true

[[ring]]
name = "well_at_every_minimum"
ring = "well"
device = "pmos"
w_um = 0.15
l_um = 0.13
space_x_um = 0.21
space_y_um = 0.21
width_um = 0.42
accepted = true

[[ring]]
name = "rppd_at_its_minimum"
ring = "substrate"
device = "rppd"
w_um = 0.5
l_um = 0.5
accepted = true

[[ring]]
name = "unknown_ring_kind"
ring = "deep"
device = "nmos"
w_um = 1.0
l_um = 0.5
refused = "unknown ring kind 'deep'"

[[ring]]
name = "unknown_device"
ring = "substrate"
device = "npn13G2"
w_um = 1.0
l_um = 0.5
refused = "unknown device 'npn13G2'"

[[ring]]
name = "pmos_in_substrate_ring"
ring = "substrate"
device = "pmos"
w_um = 1.0
l_um = 0.5
refused = "pmos belongs in a well ring"

[[ring]]
name = "nmos_in_well_ring"
ring = "well"
device = "nmos"
w_um = 1.0
l_um = 0.5
refused = "nmos belongs in a substrate ring"

[[ring]]
name = "rppd_in_well_ring"
ring = "well"
device = "rppd"
w_um = 1.0
l_um = 10.0
refused = "rppd belongs in a substrate ring"

[[ring]]
name = "finger_under_minimum"
ring = "substrate"
device = "nmos"
w_um = 0.14
l_um = 0.5
refused = "finger width 0.14 um is under the kit's 0.15 um"

[[ring]]
name = "split_finger_under_minimum"
ring = "well"
device = "pmos"
w_um = 0.29
l_um = 0.5
fingers = 2
refused = "finger width 0.145 um is under the kit's 0.15 um"

[[ring]]
name = "mos_length_under_minimum"
ring = "well"
device = "pmos"
w_um = 1.0
l_um = 0.12
refused = "length 0.12 um is under the kit's 0.13 um"

[[ring]]
name = "rppd_width_under_minimum"
ring = "substrate"
device = "rppd"
w_um = 0.49
l_um = 10.0
refused = "width 0.49 um is under the kit's 0.5 um"

[[ring]]
name = "rppd_length_under_minimum"
ring = "substrate"
device = "rppd"
w_um = 1.0
l_um = 0.49
refused = "length 0.49 um is under the kit's 0.5 um"

[[ring]]
name = "zero_fingers"
ring = "substrate"
device = "nmos"
w_um = 1.0
l_um = 0.5
fingers = 0
refused = "0 fingers"

[[ring]]
name = "split_rppd"
ring = "substrate"
device = "rppd"
w_um = 1.0
l_um = 10.0
fingers = 2
refused = "rppd exactly 1"

[[ring]]
name = "finger_off_grid"
ring = "substrate"
device = "nmos"
w_um = 0.305
l_um = 0.5
refused = "not a multiple of 10 nm"

[[ring]]
name = "wall_under_minimum"
ring = "substrate"
device = "nmos"
w_um = 1.0
l_um = 0.5
width_um = 0.415
refused = "ring width 0.415 um is under the minimum 0.42 um"

[[ring]]
name = "substrate_space_x_under_minimum"
ring = "substrate"
device = "nmos"
w_um = 1.0
l_um = 0.5
space_x_um = 0.335
refused = "space 0.335 um in x to the substrate ring is under the minimum 0.34 um"

[[ring]]
name = "substrate_space_y_under_minimum"
ring = "substrate"
device = "rppd"
w_um = 1.0
l_um = 10.0
space_y_um = 0.335
refused = "in y to the substrate ring is under the minimum 0.34 um"

[[ring]]
name = "well_space_under_minimum"
ring = "well"
device = "pmos"
w_um = 1.0
l_um = 0.5
space_x_um = 0.205
refused = "space 0.205 um in x to the well ring is under the minimum 0.21 um"

[[ring]]
name = "well_space_in_substrate_ring"
ring = "substrate"
device = "nmos"
w_um = 1.0
l_um = 0.5
space_y_um = 0.21
refused = "under the minimum 0.34 um"

[[ring]]
name = "unknown_kit"
ring = "substrate"
device = "nmos"
w_um = 1.0
l_um = 0.5
kit = "nokit"
refused = "unknown kit 'nokit'"

# MOS mirrors and pairs: units of an even finger count in common-centroid rows

[[mirror]]
name = "least_finger_and_length"
groups = {M = 1, A = 2}
w_um = 0.3
l_um = 0.13
fingers = 2
accepted = true

[[mirror]]
name = "finger_under_minimum"
groups = {M = 1, A = 2}
w_um = 0.28
l_um = 1.0
fingers = 2
refused = "pmos finger width 0.14 um is under the kit's 0.15 um"

[[mirror]]
name = "length_under_minimum"
groups = {M = 1, A = 2}
w_um = 4.0
l_um = 0.12
fingers = 2
refused = "pmos length 0.12 um is under the kit's 0.13 um"

[[mirror]]
name = "finger_off_the_grid"
groups = {M = 1, A = 2}
w_um = 0.31
l_um = 1.0
fingers = 2
refused = "finger width 0.155 um is not a multiple of 10 nm"

[[mirror]]
name = "odd_fingers"
groups = {M = 1, A = 2}
w_um = 3.0
l_um = 1.0
fingers = 3
refused = "3 fingers, a unit needs an even number"

[[mirror]]
name = "no_fingers"
groups = {M = 1, A = 2}
w_um = 3.0
l_um = 1.0
fingers = 0
refused = "0 fingers, a unit needs an even number"

[[mirror]]
name = "nmos_mirror"
device = "nmos"
groups = {M = 1, A = 2}
w_um = 4.0
l_um = 1.0
fingers = 2
refused = "a mirror is drawn in pmos, not nmos"

[[mirror]]
name = "two_odd_groups"
groups = {M = 1, A = 3}
w_um = 4.0
l_um = 1.0
fingers = 2
refused = "cannot all be centred"

[[mirror]]
name = "group_name_with_a_dash"
groups = {M = 1, "A-1" = 2}
w_um = 4.0
l_um = 1.0
fingers = 2
refused = "not a plain identifier"

[[mirror]]
name = "unknown_kit"
groups = {M = 1, A = 2}
w_um = 4.0
l_um = 1.0
fingers = 2
kit = "nokit"
refused = "unknown kit 'nokit'"

[[pair]]
name = "two_rows_of_two"
device = "nmos"
groups = {A = 2, B = 2}
w_um = 2.0
l_um = 1.0
fingers = 2
rows = 2
accepted = true

[[pair]]
name = "one_row"
device = "nmos"
groups = {A = 2, B = 2}
w_um = 2.0
l_um = 1.0
fingers = 2
rows = 1
refused = "needs at least 2 rows"

[[pair]]
name = "halves_unequal_a_larger"
device = "pmos"
groups = {A = 4, B = 2}
w_um = 2.0
l_um = 1.0
fingers = 2
rows = 2
refused = "halves A and B of equal unit counts"

[[pair]]
name = "halves_unequal_b_larger"
device = "pmos"
groups = {A = 2, B = 4}
w_um = 2.0
l_um = 1.0
fingers = 2
rows = 2
refused = "halves A and B of equal unit counts"

[[pair]]
name = "third_group"
device = "nmos"
groups = {A = 2, B = 2, C = 2}
w_um = 2.0
l_um = 1.0
fingers = 2
rows = 2
refused = "halves A and B"

[[pair]]
name = "unknown_device"
device = "npn13G2"
groups = {A = 2, B = 2}
w_um = 2.0
l_um = 1.0
fingers = 2
rows = 2
refused = "unknown device 'npn13G2'"

[[pair]]
name = "nmos_finger_under_minimum"
device = "nmos"
groups = {A = 2, B = 2}
w_um = 0.28
l_um = 1.0
fingers = 2
rows = 2
refused = "nmos finger width 0.14 um is under the kit's 0.15 um"

[[trim]]
name = "two_bits"
base = 1
bits = 2
unit_w_um = 0.5
unit_l_um = 0.5
switch_fingers = 2
switch_finger_um = [0.15, 0.15]
accepted = true

[[trim]]
name = "one_bit"
base = 4
bits = 1
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [1.0]
refused = "1 bits, a trim ladder needs at least 2"

[[trim]]
name = "no_base"
base = 0
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0, 1.0]
refused = "a base of 0 units"

[[trim]]
name = "unit_under_minimum"
base = 10
bits = 3
unit_w_um = 0.49
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0, 1.0]
refused = "ladder unit 0.49 by 6.7 um is under the kit's 0.5 by 0.5 um"

[[trim]]
name = "odd_switch_fingers"
base = 10
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 7
switch_finger_um = [4.0, 2.0, 1.0]
refused = "7 switch fingers"

[[trim]]
name = "width_missing_for_a_bit"
base = 10
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0]
refused = "2 switch widths for 3 bits"

[[trim]]
name = "switch_finger_under_minimum"
base = 10
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0, 0.14]
refused = "nmos finger width 0.14 um is under the kit's 0.15 um"

[[trim]]
name = "switch_length_under_minimum"
base = 10
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0, 1.0]
switch_l_um = 0.12
refused = "nmos length 0.12 um is under the kit's 0.13 um"

[[trim]]
name = "columns_too_few"
base = 10
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0, 1.0]
columns = 2
refused = "2 columns, a 3-bit ladder needs an even number of at least 4"

[[trim]]
name = "columns_odd"
base = 10
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0, 1.0]
columns = 5
refused = "5 columns"

[[trim]]
name = "unknown_kit"
base = 10
bits = 3
unit_w_um = 2.0
unit_l_um = 6.7
switch_fingers = 8
switch_finger_um = [4.0, 2.0, 1.0]
kit = "nokit"
refused = "unknown kit 'nokit'"
