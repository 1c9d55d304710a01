kind = "cells"
kit = "nokit"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"   # hot and slow
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[spec]]
name = "fmax"
figure = "divider.fmax_ghz"
min = 3.0
at = {temp = [-40, 125]}
