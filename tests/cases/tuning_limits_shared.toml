# Three corners, two of them at one supply and temperature
kind = "models"

[[corner]]
name = "warm"
process = "ss"
vdd = 1.1
temp = 85

[[corner]]
name = "cold"
process = "ff"
vdd = 1.3
temp = -40

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.1
temp = 85
