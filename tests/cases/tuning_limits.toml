# Two corners for the tuning table tests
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
