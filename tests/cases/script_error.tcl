rect m3 0 0 1
