* Hand-written flat netlist in the form of the array's Magic extraction,
* for tests/test_extraction.py. Every own net of the bootstrap cores has
* 2 fF to vss. The gate and boot_top of pair pa's cores are coupled by
* 1 fF, pa's join gate has 0.5 fF more to vref than its replica's, nb's
* replica boot_top has 0.8 fF more to vdd than its join's, and pb's two
* x nets are coupled to each other by 0.3 fF. na's join knee is coupled to
* its own mid by 0.2 fF.
.subckt array vdd vss vref
X0 xpa_xjoin_xbs_boot_bottom xpa_xjoin_xbs_boot_top sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 xpa_xjoin_xbs_boot_bottom vss 2.0f
C1 xpa_xjoin_xbs_boot_top vss 2.0f
C2 xpa_xjoin_xbs_gate vss 2.0f
C3 xpa_xjoin_xbs_x vss 2.0f
C4 xpa_xjoin_xbs_mid vss 2.0f
C5 xpa_xrep_xbs_boot_bottom vss 2.0f
C6 xpa_xrep_xbs_boot_top vss 2.0f
C7 xpa_xrep_xbs_gate vss 2.0f
C8 xpa_xrep_xbs_x vss 2.0f
C9 xpa_xrep_xbs_mid vss 2.0f
C10 xpb_xjoin_xbs_boot_bottom vss 2.0f
C11 xpb_xjoin_xbs_boot_top vss 2.0f
C12 xpb_xjoin_xbs_gate vss 2.0f
C13 xpb_xjoin_xbs_x vss 2.0f
C14 xpb_xjoin_xbs_mid vss 2.0f
C15 xpb_xrep_xbs_boot_bottom vss 2.0f
C16 xpb_xrep_xbs_boot_top vss 2.0f
C17 xpb_xrep_xbs_gate vss 2.0f
C18 xpb_xrep_xbs_x vss 2.0f
C19 xpb_xrep_xbs_mid vss 2.0f
C20 xna_xjoin_xbs_boot_bottom vss 2.0f
C21 xna_xjoin_xbs_boot_top vss 2.0f
C22 xna_xjoin_xbs_gate vss 2.0f
C23 xna_xjoin_xbs_x vss 2.0f
C24 xna_xjoin_xbs_mid vss 2.0f
C25 xna_xrep_xbs_boot_bottom vss 2.0f
C26 xna_xrep_xbs_boot_top vss 2.0f
C27 xna_xrep_xbs_gate vss 2.0f
C28 xna_xrep_xbs_x vss 2.0f
C29 xna_xrep_xbs_mid vss 2.0f
C30 xnb_xjoin_xbs_boot_bottom vss 2.0f
C31 xnb_xjoin_xbs_boot_top vss 2.0f
C32 xnb_xjoin_xbs_gate vss 2.0f
C33 xnb_xjoin_xbs_x vss 2.0f
C34 xnb_xjoin_xbs_mid vss 2.0f
C35 xnb_xrep_xbs_boot_bottom vss 2.0f
C36 xnb_xrep_xbs_boot_top vss 2.0f
C37 xnb_xrep_xbs_gate vss 2.0f
C38 xnb_xrep_xbs_x vss 2.0f
C39 xnb_xrep_xbs_mid vss 2.0f
C40 xpa_xjoin_xbs_gate xpa_xjoin_xbs_boot_top 1.0e-15
C41 xpa_xrep_xbs_gate xpa_xrep_xbs_boot_top 1.0e-15
C42 vref xpa_xjoin_xbs_gate 0.5f
C43 xnb_xrep_xbs_boot_top vdd 8.0e-16
C44 xpb_xjoin_xbs_x xpb_xrep_xbs_x 0.3f
C45 xpa_xjoin_xbs_knee vss 2.0f
C46 xpa_xrep_xbs_knee vss 2.0f
C47 xpb_xjoin_xbs_knee vss 2.0f
C48 xpb_xrep_xbs_knee vss 2.0f
C49 xna_xjoin_xbs_knee vss 2.0f
C50 xna_xrep_xbs_knee vss 2.0f
C51 xnb_xjoin_xbs_knee vss 2.0f
C52 xnb_xrep_xbs_knee vss 2.0f
C53 xna_xjoin_xbs_knee xna_xjoin_xbs_mid 0.2f
.ends array
