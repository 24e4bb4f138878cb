* probe_schematic.spice  two-level cell for the probe-name tests

.subckt leaf a b vss
xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm b g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cg g vss 1f
.ends leaf

.subckt branch in out vss
x1 in mid vss leaf
x2 mid out vss
+ leaf
rload out vss 1k
.ends branch

.subckt cell in out vss
xl in node vss branch
xr node out vss branch
.ends cell
