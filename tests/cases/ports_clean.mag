magic
tech sky130A
<< metal1 >>
rect 0 0 100 100
<< metal2 >>
rect 200 0 300 100
<< labels >>
rlabel metal1 0 0 100 100 0 a
port 1 nsew
rlabel metal2 200 0 300 100 0 b
port 2 nsew
rlabel metal1 0 0 100 100 0 vss
port 3 nsew
<< end >>
