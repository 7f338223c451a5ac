* a subcircuit cut off before its end
.subckt stage a b
r1 a b 1k
