# Inputs that a designer may type, each with the words that its refusal must hold. Written for
# tests/test_library_inputs.py; sizes are in metres as the library takes them.

[[device]]
case = "rppd w under the kit's 0.5 um"
model = "rppd"
params = {w = 0.3e-6, l = 2e-6, b = 0}
words = "rppd w of 0.3 um is out of the kit's range, at least 0.5 um"

[[device]]
case = "rppd l under the kit's 0.5 um"
model = "rppd"
params = {w = 1e-6, l = 0.3e-6, b = 0}
words = "rppd l of 0.3 um is out of the kit's range, at least 0.5 um"

[[device]]
case = "sg13_lv_nmos l under 0.13 um"
model = "sg13_lv_nmos"
params = {w = 1e-6, l = 0.1e-6, ng = 1}
words = "sg13_lv_nmos l of 0.1 um is out of the kit's range, 0.13 um to 10 um"

[[device]]
case = "npn13G2 Nx over 10"
model = "npn13G2"
params = {Nx = 11, le = 0.9e-6, we = 0.07e-6}
words = "npn13G2 Nx of 11 is out of the kit's range, 1 to 10"

[[device]]
case = "npn13G2 le other than the kit's 0.9 um"
model = "npn13G2"
params = {Nx = 1, le = 2e-6, we = 0.07e-6}
words = "npn13G2 le of 2 um is out of the kit's range, 0.9 um only"

[[device]]
case = "rppd bent"
model = "rppd"
params = {w = 1e-6, l = 2e-6, b = 1}
words = "rppd b of 1 is out of the kit's range, 0 only"

[[device]]
case = "rppd l typed in um"
model = "rppd"
params = {w = 1e-6, l = 1.66, b = 0}
words = "rppd l of 1.66 m is over 1 mm; sizes are in metres"

[[device]]
case = "cap_cmim w typed in um"
model = "cap_cmim"
params = {w = 5.75, l = 5.75e-6}
words = "cap_cmim w of 5.75 m is over 1 mm"

[[device]]
case = "cap_cmim 0.5 um by 0.5 um"
model = "cap_cmim"
params = {w = 0.5e-6, l = 0.5e-6}
words = "cap_cmim w of 0.5 um is out of the kit's range, at least 1.14 um"

[[device]]
case = "sg13_lv_nmos finger under 0.15 um"
model = "sg13_lv_nmos"
params = {w = 0.2e-6, l = 0.13e-6, ng = 2}
words = "is 0.1 um a finger, out of the kit's range, 0.15 um to 10 um"

[[pattern]]
case = "inner dummy in an npn13G2 row"
rows = ["DABBDAABD"]
words = "an inner dummy at column 5 of row 1 (DABBDAABD)"

[[pattern]]
case = "3 A and 2 B in one pair"
rows = ["DABABAD"]
words = "a matched array needs equal sides, got 3 A, 2 B"
