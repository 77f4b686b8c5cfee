# plates: bottom on metal3, top on metal4 through the cap contact
rect m3 -0.2 -0.2 5.2 5.2
rect mimcap 0 0 5 5
rect mimcc 0.2 0.2 4.8 4.8
rect m4 0.12 0.12 4.88 4.88

pin bottom m3 -0.2 -0.2 5.2 0.4
pin top m4 2 2 3 3
