* Hand-written hierarchical netlist in the form of the array's schematic,
* for tests/test_netnames.py. One pair with its join bootstrap core.
.subckt core s d gate_drive
xmj s gate d vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
cg gate gate_drive 1f
.ends core

.subckt boot s d on
xd1 on late1 vdd vss dly
xbs s d late1
+ core
.ends boot

.subckt dly a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
.ends dly

.subckt pair vref p1
xta ca_top p1 vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xjoin ca_top cb_top p1 boot
.ends pair

.subckt array vref p1_a
xpa vref p1_a pair
.ends array
