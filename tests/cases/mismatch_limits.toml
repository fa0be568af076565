[[spec]]
name = "idd_demanding"
figure = "twotone.idd_ma"
max = 5.0
at = {mode = 3}
unit = "mA"

[[spec]]
name = "vbq_floor"
figure = "dac_op.vbq_v"
min = 2.0
at = {mode = [3]}
unit = "V"

[[spec]]
name = "no_limit"
figure = "dac_op.vbq_v"
unit = "V"
