# Own test input for doc/results.py: two rows in the form of signoff/meetrix.limits.toml.
[[spec]]
name = "spe_locked"
figure = "loop.spe_ps"
max = 3
unit = "ps"
about = "Static phase error after trim"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 6
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
