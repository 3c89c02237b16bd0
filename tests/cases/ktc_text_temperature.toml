# A corner whose temperature is text
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = "27 C"

[[spec]]
name = "ktc_snr"
figure = "ktc.snr_db"
min = 76
unit = "dB"
