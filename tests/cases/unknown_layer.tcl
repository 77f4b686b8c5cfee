rect m3 0 0 1 1
rect metal9 0 0 1 1
