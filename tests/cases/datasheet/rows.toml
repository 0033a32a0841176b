[[corner]]
name    = "typical"
process = "tt"
vdd     = 0.9
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 0.81
temp    = 85

[[spec]]
name   = "gain"
figure = "conversion.gain_db"
min    = 6
unit   = "dB"

[[spec]]
name   = "nf"
figure = "noise.nf_db"
max    = 5
unit   = "dB"

[[spec]]
name    = "nf_mismatch"
figure  = "noise.nf_db"
max     = 5
unit    = "dB"
samples = 2

[[spec]]
name   = "area"
figure = "cell.area_um2"
max    = 30000
unit   = "um2"
