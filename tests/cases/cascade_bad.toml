# edits of placemix/sizing/cascade.toml that load must refuse
# old must occur once in that file, and error is a regular expression

[[case]]
name = "missing_key"
old = "gain_db = 13\n"
new = ""
error = '\[lna\] has no gain_db'

[[case]]
name = "missing_table"
old = "[downconverter]"
new = "[mixer]"
error = "unknown tables mixer"

[[case]]
name = "missing_source"
old = 'source = "chosen for this study"'
new = ""
error = '\[tolerance\] has no source'

[[case]]
name = "missing_mode"
old = "nf_db = {demanding = 6, moderate = 10, relaxed = 18}"
new = "nf_db = {demanding = 6, moderate = 10}"
error = '\[receiver\] nf_db has no relaxed mode'

[[case]]
name = "unknown_mode"
old = "iip3_dbm = {demanding = 6.74, moderate = 3.35, relaxed = -0.87}"
new = "iip3_dbm = {demanding = 6.74, moderate = 3.35, relaxed = -0.87, idle = 0}"
error = "unknown modes idle"

[[case]]
name = "non_numeric"
old = "gain_db = 13"
new = 'gain_db = "13"'
error = "not a number"

[[case]]
name = "boolean"
old = "iip3_dbm = 9"
new = "iip3_dbm = true"
error = "not a number"

[[case]]
name = "not_a_number"
old = "nf_db = 14"
new = "nf_db = nan"
error = "not a finite number"

[[case]]
name = "infinite"
old = "iip3_dbm = 1"
new = "iip3_dbm = inf"
error = "not a finite number"

[[case]]
name = "unparsable"
old = "gain_db = 13"
new = "gain_db = = 13"
error = "not valid TOML"

[[case]]
name = "unclosed_table"
old = "[baseband]"
new = "[baseband"
error = "not valid TOML"

[[case]]
name = "negative_noise_figure"
old = "nf_db = 2\n"
new = "nf_db = -0.5\n"
error = "below 0 dB"

[[case]]
name = "negative_tolerance"
old = "iip3_db = 0.1"
new = "iip3_db = -0.1"
error = "cannot be negative"

# lna and baseband alone give 4.46 dB and -5.19 dBm in front of an ideal downconverter

[[case]]
name = "impossible_noise_figure"
old = "nf_db = {demanding = 6, moderate = 10, relaxed = 18}"
new = "nf_db = {demanding = 4, moderate = 10, relaxed = 18}"
error = "demanding mode: receiver NF 4 dB leaves no budget .* 4.46 dB"

[[case]]
name = "impossible_iip3"
old = "iip3_dbm = {demanding = -9, moderate = -12, relaxed = -16}"
new = "iip3_dbm = {demanding = -9, moderate = -12, relaxed = -5}"
error = "relaxed mode: receiver IIP3 -5 dBm leaves no budget .* -5.19 dBm"
