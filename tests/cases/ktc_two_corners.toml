# Two corners and the kT/C row, for the sizing tests
kind = "analog"

[[corner]]
name = "warm"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 125

[[spec]]
name = "ktc_snr"
figure = "ktc.snr_db"
min = 76
unit = "dB"
