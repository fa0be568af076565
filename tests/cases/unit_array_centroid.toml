# unit arrays for the common-centroid check, offsets in nm
# array names a cell of cells.UNIT_ARRAY or a set below; a shift moves the lowest-left unit of a group by dx, dy (nm)
# unit_array_pmos_3x4 holds 30 units, so moving one of the 4 units of a group by d moves it d * (1/4 - 1/30)

[set.dac_nmos]
device = "nmos"
groups = {NG = 1, TAIL = 22, T1 = 6, T2 = 6, VLB = 1}
w = 4.0
l = 2.0
gate = "NG"

[[case]]
name = "as_drawn"
array = "unit_array_pmos_3x4"
passes = true
offsets = {A = [0, 0], B = [0, 0], C = [0, 0]}

[[case]]
name = "as_drawn_odd"
array = "unit_array_nmos_odd"
passes = true
offsets = {A = [0, 0], B = [0, 0]}

[[case]]
name = "within_right"
array = "unit_array_pmos_3x4"
shifts = [{group = "A", dx = 23, dy = 0}]
passes = true
offsets = {A = [4.983, 0]}

[[case]]
name = "past_right"
array = "unit_array_pmos_3x4"
shifts = [{group = "A", dx = 24, dy = 0}]
passes = false
worst = "A"
offsets = {A = [5.2, 0]}

[[case]]
name = "past_left"
array = "unit_array_pmos_3x4"
shifts = [{group = "B", dx = -24, dy = 0}]
passes = false
worst = "B"
offsets = {B = [-5.2, 0]}

[[case]]
name = "within_up"
array = "unit_array_pmos_3x4"
shifts = [{group = "C", dx = 0, dy = 23}]
passes = true
offsets = {C = [0, 4.983]}

[[case]]
name = "past_up"
array = "unit_array_pmos_3x4"
shifts = [{group = "C", dx = 0, dy = 24}]
passes = false
worst = "C"
offsets = {C = [0, 5.2]}

[[case]]
name = "past_down"
array = "unit_array_pmos_3x4"
shifts = [{group = "A", dx = 0, dy = -24}]
passes = false
worst = "A"
offsets = {A = [0, -5.2]}

[[case]]
name = "worse_second"
array = "unit_array_pmos_3x4"
shifts = [{group = "A", dx = 24, dy = 0}, {group = "B", dx = 40, dy = 0}]
passes = false
worst = "B"
offsets = {A = [3.867, 0], B = [7.867, 0]}

[[case]]
name = "worse_first"
array = "unit_array_pmos_3x4"
shifts = [{group = "A", dx = 40, dy = 0}, {group = "B", dx = 24, dy = 0}]
passes = false
worst = "A"
offsets = {A = [7.867, 0], B = [3.867, 0]}

# VLB cannot be centred, one column pitch (2.98 um) right of the centre
[[case]]
name = "allowed_offset"
array = "dac_nmos"
allow = {VLB = [2.98, 0]}
passes = true
offsets = {VLB = [2980, 0], TAIL = [0, 0]}

[[case]]
name = "allowed_offset_missing"
array = "dac_nmos"
passes = false
worst = "VLB"

[[case]]
name = "allowed_offset_within"
array = "dac_nmos"
allow = {VLB = [2.98, 0]}
shifts = [{group = "VLB", dx = 5, dy = 0}]
passes = true

[[case]]
name = "allowed_offset_past"
array = "dac_nmos"
allow = {VLB = [2.98, 0]}
shifts = [{group = "VLB", dx = 6, dy = 0}]
passes = false
worst = "VLB"
