# Limits of the table generator's tests.
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "access_fast"
figure = "read_fast.access_ns"
max = 10
unit = "ns"

[[spec]]
name = "mc_read"
figure = "mc_read.errors"
max = 0
unit = "reads"
samples = 3

[[spec]]
name = "supply_fast"
figure = "supply.idd_fast_ua"
stretch = true
unit = "uA"
corners = ["tt"]

[[spec]]
name = "read_0v9"
figure = "read_lp.access_ns"
max = 40
unit = "ns"
at = {vdd = 0.9}
stretch = true

[[spec]]
name = "pm_clamp_fast"
figure = "clamp_loop.pm_fast_deg"
min = 60
unit = "deg"
