# Two corners for the crossed-corner summary's unit tests. No include, so
# only these corners and rows are read.
name = "crossed-summary-case"

[[corner]]
name    = "hot"
process = "ss"
vdd     = 1.7
temp    = 85

[[corner]]
name    = "cold"
process = "ff"
vdd     = 1.7
temp    = -40

[[spec]]
name    = "startup"

[[spec]]
name    = "wake_time"
corners = ["slow_cold"]
