* two subcircuits and a top instance
.subckt first a b
r1 a b 1k
.ends first

.SUBCKT stage VDDA VSS A Y
XMPS SP VBP RPS VDDA sky130_fd_pr__pfet_01v8_lvt l=1.5 w=24
XMNS SN VBN RNS VSS sky130_fd_pr__nfet_01v8 l=4 w=4
.ENDS stage

x1 n1 0 first
