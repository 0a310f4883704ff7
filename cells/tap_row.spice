* tap_row
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt tap_row in1 in2 in3 in4 c1_1 c1_2 c1_3 c1_4 c2_1 c2_2 c2_3 c2_4 c3_1 c3_2 c3_3 c3_4 out1 out2 out3 out4 vb1 vb2 vb3_1 vb3_2 vb3_3 vb3_4 gnd
xdummy_left1 gnd gnd gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xdummy_right1 gnd gnd gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xdummy_left2 gnd gnd gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xdummy_right2 gnd gnd gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xdummy_left3 gnd gnd gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xdummy_right3 gnd gnd gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
* tap 1
xmim0_1 in1 b1_1 cap_cmim w=8u l=8u
xfeed1_1 b1_1 vb1 gnd rppd w=0.5u l=19.23u b=0
xq1_1_1 c1_1 b1_1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim1_1 c1_1 b2_1 cap_cmim w=8u l=8u
xfeed2_1 b2_1 vb2 gnd rppd w=0.5u l=19.23u b=0
xq2_1_1 c2_1 b2_1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim2_1 c2_1 b3_1 cap_cmim w=8u l=8u
xfeed3_1 b3_1 vb3_1 gnd rppd w=0.5u l=4.81u b=0
xq3_1_1 c3_1 b3_1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_1_2 c3_1 b3_1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_1_3 c3_1 b3_1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_1_4 c3_1 b3_1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim3_1 c3_1 out1 cap_cmim w=8u l=8u
* tap 2
xmim0_2 in2 b1_2 cap_cmim w=8u l=8u
xfeed1_2 b1_2 vb1 gnd rppd w=0.5u l=19.23u b=0
xq1_2_1 c1_2 b1_2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim1_2 c1_2 b2_2 cap_cmim w=8u l=8u
xfeed2_2 b2_2 vb2 gnd rppd w=0.5u l=19.23u b=0
xq2_2_1 c2_2 b2_2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim2_2 c2_2 b3_2 cap_cmim w=8u l=8u
xfeed3_2 b3_2 vb3_2 gnd rppd w=0.5u l=6.41u b=0
xq3_2_1 c3_2 b3_2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_2_2 c3_2 b3_2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_2_3 c3_2 b3_2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim3_2 c3_2 out2 cap_cmim w=8u l=8u
* tap 3
xmim0_3 in3 b1_3 cap_cmim w=8u l=8u
xfeed1_3 b1_3 vb1 gnd rppd w=0.5u l=19.23u b=0
xq1_3_1 c1_3 b1_3 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim1_3 c1_3 b2_3 cap_cmim w=8u l=8u
xfeed2_3 b2_3 vb2 gnd rppd w=0.5u l=19.23u b=0
xq2_3_1 c2_3 b2_3 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim2_3 c2_3 b3_3 cap_cmim w=8u l=8u
xfeed3_3 b3_3 vb3_3 gnd rppd w=0.5u l=3.845u b=0
xq3_3_1 c3_3 b3_3 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_3_2 c3_3 b3_3 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_3_3 c3_3 b3_3 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_3_4 c3_3 b3_3 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_3_5 c3_3 b3_3 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim3_3 c3_3 out3 cap_cmim w=8u l=8u
* tap 4
xmim0_4 in4 b1_4 cap_cmim w=8u l=8u
xfeed1_4 b1_4 vb1 gnd rppd w=0.5u l=19.23u b=0
xq1_4_1 c1_4 b1_4 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim1_4 c1_4 b2_4 cap_cmim w=8u l=8u
xfeed2_4 b2_4 vb2 gnd rppd w=0.5u l=19.23u b=0
xq2_4_1 c2_4 b2_4 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim2_4 c2_4 b3_4 cap_cmim w=8u l=8u
xfeed3_4 b3_4 vb3_4 gnd rppd w=0.5u l=4.81u b=0
xq3_4_1 c3_4 b3_4 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_4_2 c3_4 b3_4 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_4_3 c3_4 b3_4 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3_4_4 c3_4 b3_4 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xmim3_4 c3_4 out4 cap_cmim w=8u l=8u
.ends
