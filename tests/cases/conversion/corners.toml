kind = "analog"

[[corner]]
name = "slow"
vdd = 1.5

[[spec]]
name = "other"
vdd = 9

[[corner]]
name = "fast"
vdd = 1.2

[[corner]]
name = "again"
vdd = 1.5
