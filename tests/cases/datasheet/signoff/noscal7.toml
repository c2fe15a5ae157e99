include = "signoff/limits.toml"

[[spec]]
name = "kvco_lock_low"
about = "smallest slope of f(vctrl) at the lock point"
figure = "ring.kvco_lock_min"
min = 6
unit = "GHz/V"
at = {temp = [-40, 125]}
