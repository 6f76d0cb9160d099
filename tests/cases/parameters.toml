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
