* gallery
* written by runtap.cells.netlist from runtap.cells.gallery; edit that, not this file
.subckt cmim_r2_c2_u5 a b gnd
xc1 a b cap_cmim w=5u l=5u
xc2 a b cap_cmim w=5u l=5u
xc3 a b cap_cmim w=5u l=5u
xc4 a b cap_cmim w=5u l=5u
.ends
.subckt cmim_r3_c3_u3 a b gnd
xc1 a b cap_cmim w=3u l=3u
xc2 a b cap_cmim w=3u l=3u
xc3 a b cap_cmim w=3u l=3u
xc4 a b cap_cmim w=3u l=3u
xc5 a b cap_cmim w=3u l=3u
xc6 a b cap_cmim w=3u l=3u
xc7 a b cap_cmim w=3u l=3u
xc8 a b cap_cmim w=3u l=3u
xc9 a b cap_cmim w=3u l=3u
.ends
.subckt rterm_r50 a gnd
xr1 a gnd gnd rppd w=6.8u l=1u b=0
.ends
.subckt rterm_r25 a gnd
xr1 a gnd gnd rppd w=6.8u l=1u b=0
xr2 a gnd gnd rppd w=6.8u l=1u b=0
.ends
.subckt riso_r100 a b gnd
xr1 a b gnd rppd w=3.39u l=1u b=0
.ends
.subckt wilkinson_z50_f140_riso a b gnd
xr1 a b gnd rppd w=3.39u l=1u b=0
.ends
.subckt wilkinson_z50_f140 p1 p2 p3 gnd
xisolation p3 p2 gnd wilkinson_z50_f140_riso
.ends
.subckt wilkinson_z50_f105_riso a b gnd
xr1 a b gnd rppd w=3.39u l=1u b=0
.ends
.subckt wilkinson_z50_f105 p1 p2 p3 gnd
xisolation p3 p2 gnd wilkinson_z50_f105_riso
.ends
.subckt gallery ms1 ms2 ms3 ms4 ms5 ms6 mn1 mn2 ca1_a ca1_b ca2_a ca2_b rt1_a rt2_a ri1_a ri1_b wk1 wk2 c b e gnd
xq1 c b e gnd npn13G2 Nx=1 le=0.9u we=0.07u
xca1 ca1_a ca1_b gnd cmim_r2_c2_u5
xca2 ca2_a ca2_b gnd cmim_r3_c3_u3
xrt1 rt1_a gnd rterm_r50
xrt2 rt2_a gnd rterm_r25
xri1 ri1_a ri1_b gnd riso_r100
xwk1 wk1 wk1 wk1 gnd wilkinson_z50_f140
xwk2 wk2 wk2 wk2 gnd wilkinson_z50_f105
.ends
