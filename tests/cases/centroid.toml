# quad layouts for the common-centroid check, offsets in nm
# shift moves one half (the lower-left one when half = 0) by dx, dy

[[case]]
name = "as_drawn"
passes = true
offsets = {Q5 = [0, 0], Q6 = [0, 0], Q7 = [0, 0], Q8 = [0, 0]}

[[case]]
name = "as_drawn_nx4"
nx = 4
passes = true
offsets = {Q5 = [0, 0], Q6 = [0, 0], Q7 = [0, 0], Q8 = [0, 0]}

[[case]]
name = "rows_alike"
arrangement = ["ABCD", "ABCD"]
passes = false
signs = {Q5 = ["-", "0"], Q6 = ["-", "0"], Q7 = ["+", "0"], Q8 = ["+", "0"]}

[[case]]
name = "rows_split"
arrangement = ["ABBA", "CDDC"]
passes = false
signs = {Q5 = ["0", "-"], Q6 = ["0", "-"], Q7 = ["0", "+"], Q8 = ["0", "+"]}

[[case]]
name = "at_limit_right"
shifts = [{device = "Q5", half = 0, dx = 10, dy = 0}]
passes = true
offsets = {Q5 = [5, 0]}

[[case]]
name = "past_limit_right"
shifts = [{device = "Q5", half = 0, dx = 12, dy = 0}]
passes = false
worst = "Q5"
offsets = {Q5 = [6, 0]}

[[case]]
name = "past_limit_left"
shifts = [{device = "Q6", half = 1, dx = -12, dy = 0}]
passes = false
worst = "Q6"
offsets = {Q6 = [-6, 0]}

[[case]]
name = "at_limit_down"
shifts = [{device = "Q7", half = 0, dx = 0, dy = -10}]
passes = true
offsets = {Q7 = [0, -5]}

[[case]]
name = "past_limit_up"
shifts = [{device = "Q8", half = 0, dx = 0, dy = 12}]
passes = false
worst = "Q8"
offsets = {Q8 = [0, 6]}

[[case]]
name = "past_limit_down"
shifts = [{device = "Q7", half = 1, dx = 0, dy = -12}]
passes = false
worst = "Q7"
offsets = {Q7 = [0, -6]}

[[case]]
name = "worse_second"
shifts = [{device = "Q5", half = 0, dx = 12, dy = 0}, {device = "Q6", half = 0, dx = 20, dy = 0}]
passes = false
worst = "Q6"

[[case]]
name = "worse_first"
shifts = [{device = "Q5", half = 0, dx = 20, dy = 0}, {device = "Q6", half = 0, dx = 12, dy = 0}]
passes = false
worst = "Q5"
