kind = "cells"
kit = "nokit"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
