# A row with neither a limit nor the stretch key, which the table generator refuses.
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "access_fast"
figure = "read_fast.access_ns"
unit = "ns"
