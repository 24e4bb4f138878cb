* Hand-written flat netlist in the form of the array's Magic extraction,
* for tests/test_extraction.py. Pair pa: 0.30 fF between the tops, Ca top
* carries 0.20 fF more than Cb top. Pair nb: 0.12 fF between the tops, Cb top
* carries 0.45 fF more. Pairs pb and na are balanced with 0.01 fF between tops.
.subckt array vdd vss vref voutp voutn
X0 xpa_ca_top xpa_ca_bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 xpa_cb_top xpa_cb_bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 xpa_ca_top p1_a vref vss sky130_fd_pr__nfet_01v8 ad=0.96 pd=4.96 as=0.96 ps=4.96 w=2 l=0.15
Cw0 xpa_ca_top xpa_cb_top 3.0e-16
Cw1 xpa_ca_top vref 2.5e-15
Cw2 xpa_cb_top vref 2.5e-15
Cw3 vss xpa_ca_top 0.80f
Cw4 vss xpa_cb_top 0.60f
Cw5 xpb_ca_top xpb_cb_top 1.0e-17
Cw6 xpb_ca_top vref 2.0e-15
Cw7 xpb_cb_top vref 2.0e-15
Cw8 xna_ca_top xna_cb_top 1.0e-17
Cw9 xna_ca_top vref 2.0e-15
Cw10 vref xna_cb_top 2.0e-15
Cw11 xnb_cb_top xnb_ca_top 1.2e-16
Cw12 xnb_ca_top vref 2.0e-15
Cw13 xnb_cb_top vref 2.0e-15
Cw14 xnb_cb_top vss 4.5e-16
Cw15 xpa_ca_bottom vss 2.4e-14
.ends array
