# The same two corners as ktc_two_corners.toml in the other order
kind = "analog"

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 125

[[corner]]
name = "warm"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "ktc_snr"
figure = "ktc.snr_db"
min = 76
unit = "dB"
