[[corner]]
name = "typical"
process = "tt"
hbt = "typ"
res = "typ"
cap = "typ"
vdd = 3.3
temp = 27

[[spec]]
name = "transfer_error"
figure = "transfer.error_pct"
max = 5
unit = "%"
at = {temp = [-40, 27, 125]}
about = "greatest |I4/(I1*I2/I3) - 1| over the grid"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 5
unit = "MHz"
about = "-3 dB frequency of I4"

[[spec]]
name = "bandwidth_low"
figure = "ac.bw_low_mhz"
min = 5
unit = "MHz"
stretch = true
about = "as bandwidth, at I1 = I2 = 1 uA"

[[spec]]
name = "mismatch_3sigma"
figure = "mc.error_pct"
max = 4
unit = "%"
samples = 40
statistic = "3sigma"
about = "trimmed error of each sample"
