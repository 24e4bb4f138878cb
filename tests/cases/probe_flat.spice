* probe_flat.spice  the cell of probe_schematic.spice flattened, nets named
* as a layout extraction matched to that schematic names them

.subckt cell in out vss
X0 in xl_mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 xl_mid xl_x1_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xl_mid node sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X3 node xl_x2_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 node xr_mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X5 xr_mid xr_x1_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 xr_mid out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X7 out xr_x2_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 node vss sky130_fd_pr__res_generic_po w=1 l=2
R1 out vss sky130_fd_pr__res_generic_po w=1 l=2
C0 xl_mid vss 0.52f
C1 xr_x1_g vss 1f
C2 xl_x1_g vss 1f
C3 xl_x2_g vss 1f
C4 xr_x2_g vss 1f
.ends cell
