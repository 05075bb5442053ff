# ----------------------------------------------------------------------------
# limits.toml  small limits for the worst-of table
# ----------------------------------------------------------------------------
[[spec]]
name = "s21"
min = 12
unit = "dB"

[[spec]]
name = "nf"
max = 3.5
unit = "dB"
stretch = true

[[spec]]
name = "ip1db"
min = -22
unit = "dBm"

[[spec]]
name = "power"
max = 9.6
unit = "mW"
