# the plates of mim_unit, with the top plate strapped down to the bottom plate
rect m3 -0.2 -0.2 5.2 5.2
rect mimcap 0 0 5 5
rect mimcc 0.2 0.2 4.8 4.8
rect m4 0.12 0.12 4.88 4.88

# strap outside the cap edge
rect m3 5.2 2.1 5.9 2.9
rect m4 4.88 2.1 5.9 2.9
rect via3 5.42 2.34 5.74 2.66

pin vss m3 -0.2 -0.2 5.2 0.4
