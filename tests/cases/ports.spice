* ports
.subckt ports a b
+ vss
.ends
