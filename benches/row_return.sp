row_return: collector currents of the tap row with its emitter return measured from the layout
* written by runtap.benches.row_return from build/gds/tap_row.gds and runtap.design; edit those, not this file
* copies: plain has the emitters on ground, series a resistor each (its return with the others open),
* pin the reduced mesh to the gnd pin, metal1 the reduced mesh to the Metal1 under that pin
vsupply vcc 0 {vdd}
vbias1 vb1 0 0.87
vbias2 vb2 0 0.87
vbias3_1 vb3_1 0 0.87
vbias3_2 vb3_2 0 0.87
vbias3_3 vb3_3 0 0.87
vbias3_4 vb3_4 0 0.87
* plain
vc1_1_plain vcc c1_1_plain 0
xfeed1_1_plain b1_1_plain vb1 0 rppd w=0.5u l=19.23u b=0
xq1_1_plain_1 c1_1_plain b1_1_plain 0 0 npn13g2_ring
vc2_1_plain vcc c2_1_plain 0
xfeed2_1_plain b2_1_plain vb2 0 rppd w=0.5u l=19.23u b=0
xq2_1_plain_1 c2_1_plain b2_1_plain 0 0 npn13g2_ring
vc3_1_plain vcc c3_1_plain 0
xfeed3_1_plain b3_1_plain vb3_1 0 rppd w=0.5u l=4.81u b=0
xq3_1_plain_1 c3_1_plain b3_1_plain 0 0 npn13g2_ring
xq3_1_plain_2 c3_1_plain b3_1_plain 0 0 npn13g2_ring
xq3_1_plain_3 c3_1_plain b3_1_plain 0 0 npn13g2_ring
xq3_1_plain_4 c3_1_plain b3_1_plain 0 0 npn13g2_ring
vc1_2_plain vcc c1_2_plain 0
xfeed1_2_plain b1_2_plain vb1 0 rppd w=0.5u l=19.23u b=0
xq1_2_plain_1 c1_2_plain b1_2_plain 0 0 npn13g2_ring
vc2_2_plain vcc c2_2_plain 0
xfeed2_2_plain b2_2_plain vb2 0 rppd w=0.5u l=19.23u b=0
xq2_2_plain_1 c2_2_plain b2_2_plain 0 0 npn13g2_ring
vc3_2_plain vcc c3_2_plain 0
xfeed3_2_plain b3_2_plain vb3_2 0 rppd w=0.5u l=6.41u b=0
xq3_2_plain_1 c3_2_plain b3_2_plain 0 0 npn13g2_ring
xq3_2_plain_2 c3_2_plain b3_2_plain 0 0 npn13g2_ring
xq3_2_plain_3 c3_2_plain b3_2_plain 0 0 npn13g2_ring
vc1_3_plain vcc c1_3_plain 0
xfeed1_3_plain b1_3_plain vb1 0 rppd w=0.5u l=19.23u b=0
xq1_3_plain_1 c1_3_plain b1_3_plain 0 0 npn13g2_ring
vc2_3_plain vcc c2_3_plain 0
xfeed2_3_plain b2_3_plain vb2 0 rppd w=0.5u l=19.23u b=0
xq2_3_plain_1 c2_3_plain b2_3_plain 0 0 npn13g2_ring
vc3_3_plain vcc c3_3_plain 0
xfeed3_3_plain b3_3_plain vb3_3 0 rppd w=0.5u l=3.845u b=0
xq3_3_plain_1 c3_3_plain b3_3_plain 0 0 npn13g2_ring
xq3_3_plain_2 c3_3_plain b3_3_plain 0 0 npn13g2_ring
xq3_3_plain_3 c3_3_plain b3_3_plain 0 0 npn13g2_ring
xq3_3_plain_4 c3_3_plain b3_3_plain 0 0 npn13g2_ring
xq3_3_plain_5 c3_3_plain b3_3_plain 0 0 npn13g2_ring
vc1_4_plain vcc c1_4_plain 0
xfeed1_4_plain b1_4_plain vb1 0 rppd w=0.5u l=19.23u b=0
xq1_4_plain_1 c1_4_plain b1_4_plain 0 0 npn13g2_ring
vc2_4_plain vcc c2_4_plain 0
xfeed2_4_plain b2_4_plain vb2 0 rppd w=0.5u l=19.23u b=0
xq2_4_plain_1 c2_4_plain b2_4_plain 0 0 npn13g2_ring
vc3_4_plain vcc c3_4_plain 0
xfeed3_4_plain b3_4_plain vb3_4 0 rppd w=0.5u l=4.81u b=0
xq3_4_plain_1 c3_4_plain b3_4_plain 0 0 npn13g2_ring
xq3_4_plain_2 c3_4_plain b3_4_plain 0 0 npn13g2_ring
xq3_4_plain_3 c3_4_plain b3_4_plain 0 0 npn13g2_ring
xq3_4_plain_4 c3_4_plain b3_4_plain 0 0 npn13g2_ring
* series
vc1_1_series vcc c1_1_series 0
xfeed1_1_series b1_1_series vb1 0 rppd w=0.5u l=19.23u b=0
xq1_1_series_1 c1_1_series b1_1_series eq1_1_1_series 0 npn13g2_ring
vc2_1_series vcc c2_1_series 0
xfeed2_1_series b2_1_series vb2 0 rppd w=0.5u l=19.23u b=0
xq2_1_series_1 c2_1_series b2_1_series eq2_1_1_series 0 npn13g2_ring
vc3_1_series vcc c3_1_series 0
xfeed3_1_series b3_1_series vb3_1 0 rppd w=0.5u l=4.81u b=0
xq3_1_series_1 c3_1_series b3_1_series eq3_1_1_series 0 npn13g2_ring
xq3_1_series_2 c3_1_series b3_1_series eq3_1_2_series 0 npn13g2_ring
xq3_1_series_3 c3_1_series b3_1_series eq3_1_3_series 0 npn13g2_ring
xq3_1_series_4 c3_1_series b3_1_series eq3_1_4_series 0 npn13g2_ring
vc1_2_series vcc c1_2_series 0
xfeed1_2_series b1_2_series vb1 0 rppd w=0.5u l=19.23u b=0
xq1_2_series_1 c1_2_series b1_2_series eq1_2_1_series 0 npn13g2_ring
vc2_2_series vcc c2_2_series 0
xfeed2_2_series b2_2_series vb2 0 rppd w=0.5u l=19.23u b=0
xq2_2_series_1 c2_2_series b2_2_series eq2_2_1_series 0 npn13g2_ring
vc3_2_series vcc c3_2_series 0
xfeed3_2_series b3_2_series vb3_2 0 rppd w=0.5u l=6.41u b=0
xq3_2_series_1 c3_2_series b3_2_series eq3_2_1_series 0 npn13g2_ring
xq3_2_series_2 c3_2_series b3_2_series eq3_2_2_series 0 npn13g2_ring
xq3_2_series_3 c3_2_series b3_2_series eq3_2_3_series 0 npn13g2_ring
vc1_3_series vcc c1_3_series 0
xfeed1_3_series b1_3_series vb1 0 rppd w=0.5u l=19.23u b=0
xq1_3_series_1 c1_3_series b1_3_series eq1_3_1_series 0 npn13g2_ring
vc2_3_series vcc c2_3_series 0
xfeed2_3_series b2_3_series vb2 0 rppd w=0.5u l=19.23u b=0
xq2_3_series_1 c2_3_series b2_3_series eq2_3_1_series 0 npn13g2_ring
vc3_3_series vcc c3_3_series 0
xfeed3_3_series b3_3_series vb3_3 0 rppd w=0.5u l=3.845u b=0
xq3_3_series_1 c3_3_series b3_3_series eq3_3_1_series 0 npn13g2_ring
xq3_3_series_2 c3_3_series b3_3_series eq3_3_2_series 0 npn13g2_ring
xq3_3_series_3 c3_3_series b3_3_series eq3_3_3_series 0 npn13g2_ring
xq3_3_series_4 c3_3_series b3_3_series eq3_3_4_series 0 npn13g2_ring
xq3_3_series_5 c3_3_series b3_3_series eq3_3_5_series 0 npn13g2_ring
vc1_4_series vcc c1_4_series 0
xfeed1_4_series b1_4_series vb1 0 rppd w=0.5u l=19.23u b=0
xq1_4_series_1 c1_4_series b1_4_series eq1_4_1_series 0 npn13g2_ring
vc2_4_series vcc c2_4_series 0
xfeed2_4_series b2_4_series vb2 0 rppd w=0.5u l=19.23u b=0
xq2_4_series_1 c2_4_series b2_4_series eq2_4_1_series 0 npn13g2_ring
vc3_4_series vcc c3_4_series 0
xfeed3_4_series b3_4_series vb3_4 0 rppd w=0.5u l=4.81u b=0
xq3_4_series_1 c3_4_series b3_4_series eq3_4_1_series 0 npn13g2_ring
xq3_4_series_2 c3_4_series b3_4_series eq3_4_2_series 0 npn13g2_ring
xq3_4_series_3 c3_4_series b3_4_series eq3_4_3_series 0 npn13g2_ring
xq3_4_series_4 c3_4_series b3_4_series eq3_4_4_series 0 npn13g2_ring
rq1_1_1_series eq1_1_1_series 0 17.607
rq1_2_1_series eq1_2_1_series 0 19.9801
rq1_3_1_series eq1_3_1_series 0 21.6047
rq1_4_1_series eq1_4_1_series 0 22.4808
rq2_1_1_series eq2_1_1_series 0 18.959
rq2_2_1_series eq2_2_1_series 0 21.0641
rq2_3_1_series eq2_3_1_series 0 22.3412
rq2_4_1_series eq2_4_1_series 0 22.7906
rq3_1_1_series eq3_1_1_series 0 20.1877
rq3_1_2_series eq3_1_2_series 0 20.5638
rq3_1_3_series eq3_1_3_series 0 20.9155
rq3_1_4_series eq3_1_4_series 0 21.243
rq3_2_1_series eq3_2_1_series 0 21.9089
rq3_2_2_series eq3_2_2_series 0 22.1553
rq3_2_3_series eq3_2_3_series 0 22.3776
rq3_3_1_series eq3_3_1_series 0 22.9533
rq3_3_2_series eq3_3_2_series 0 23.0681
rq3_3_3_series eq3_3_3_series 0 23.1586
rq3_3_4_series eq3_3_4_series 0 23.2249
rq3_3_5_series eq3_3_5_series 0 23.2668
rq3_4_1_series eq3_4_1_series 0 23.285
rq3_4_2_series eq3_4_2_series 0 23.2726
rq3_4_3_series eq3_4_3_series 0 23.236
rq3_4_4_series eq3_4_4_series 0 23.1751
* pin
vc1_1_pin vcc c1_1_pin 0
xfeed1_1_pin b1_1_pin vb1 0 rppd w=0.5u l=19.23u b=0
xq1_1_pin_1 c1_1_pin b1_1_pin eq1_1_1_pin 0 npn13g2_ring
vc2_1_pin vcc c2_1_pin 0
xfeed2_1_pin b2_1_pin vb2 0 rppd w=0.5u l=19.23u b=0
xq2_1_pin_1 c2_1_pin b2_1_pin eq2_1_1_pin 0 npn13g2_ring
vc3_1_pin vcc c3_1_pin 0
xfeed3_1_pin b3_1_pin vb3_1 0 rppd w=0.5u l=4.81u b=0
xq3_1_pin_1 c3_1_pin b3_1_pin eq3_1_1_pin 0 npn13g2_ring
xq3_1_pin_2 c3_1_pin b3_1_pin eq3_1_2_pin 0 npn13g2_ring
xq3_1_pin_3 c3_1_pin b3_1_pin eq3_1_3_pin 0 npn13g2_ring
xq3_1_pin_4 c3_1_pin b3_1_pin eq3_1_4_pin 0 npn13g2_ring
vc1_2_pin vcc c1_2_pin 0
xfeed1_2_pin b1_2_pin vb1 0 rppd w=0.5u l=19.23u b=0
xq1_2_pin_1 c1_2_pin b1_2_pin eq1_2_1_pin 0 npn13g2_ring
vc2_2_pin vcc c2_2_pin 0
xfeed2_2_pin b2_2_pin vb2 0 rppd w=0.5u l=19.23u b=0
xq2_2_pin_1 c2_2_pin b2_2_pin eq2_2_1_pin 0 npn13g2_ring
vc3_2_pin vcc c3_2_pin 0
xfeed3_2_pin b3_2_pin vb3_2 0 rppd w=0.5u l=6.41u b=0
xq3_2_pin_1 c3_2_pin b3_2_pin eq3_2_1_pin 0 npn13g2_ring
xq3_2_pin_2 c3_2_pin b3_2_pin eq3_2_2_pin 0 npn13g2_ring
xq3_2_pin_3 c3_2_pin b3_2_pin eq3_2_3_pin 0 npn13g2_ring
vc1_3_pin vcc c1_3_pin 0
xfeed1_3_pin b1_3_pin vb1 0 rppd w=0.5u l=19.23u b=0
xq1_3_pin_1 c1_3_pin b1_3_pin eq1_3_1_pin 0 npn13g2_ring
vc2_3_pin vcc c2_3_pin 0
xfeed2_3_pin b2_3_pin vb2 0 rppd w=0.5u l=19.23u b=0
xq2_3_pin_1 c2_3_pin b2_3_pin eq2_3_1_pin 0 npn13g2_ring
vc3_3_pin vcc c3_3_pin 0
xfeed3_3_pin b3_3_pin vb3_3 0 rppd w=0.5u l=3.845u b=0
xq3_3_pin_1 c3_3_pin b3_3_pin eq3_3_1_pin 0 npn13g2_ring
xq3_3_pin_2 c3_3_pin b3_3_pin eq3_3_2_pin 0 npn13g2_ring
xq3_3_pin_3 c3_3_pin b3_3_pin eq3_3_3_pin 0 npn13g2_ring
xq3_3_pin_4 c3_3_pin b3_3_pin eq3_3_4_pin 0 npn13g2_ring
xq3_3_pin_5 c3_3_pin b3_3_pin eq3_3_5_pin 0 npn13g2_ring
vc1_4_pin vcc c1_4_pin 0
xfeed1_4_pin b1_4_pin vb1 0 rppd w=0.5u l=19.23u b=0
xq1_4_pin_1 c1_4_pin b1_4_pin eq1_4_1_pin 0 npn13g2_ring
vc2_4_pin vcc c2_4_pin 0
xfeed2_4_pin b2_4_pin vb2 0 rppd w=0.5u l=19.23u b=0
xq2_4_pin_1 c2_4_pin b2_4_pin eq2_4_1_pin 0 npn13g2_ring
vc3_4_pin vcc c3_4_pin 0
xfeed3_4_pin b3_4_pin vb3_4 0 rppd w=0.5u l=4.81u b=0
xq3_4_pin_1 c3_4_pin b3_4_pin eq3_4_1_pin 0 npn13g2_ring
xq3_4_pin_2 c3_4_pin b3_4_pin eq3_4_2_pin 0 npn13g2_ring
xq3_4_pin_3 c3_4_pin b3_4_pin eq3_4_3_pin 0 npn13g2_ring
xq3_4_pin_4 c3_4_pin b3_4_pin eq3_4_4_pin 0 npn13g2_ring
rq1_1_1_pin eq1_1_1_pin 0 49.9227
rq1_1_1_q1_2_1_pin eq1_1_1_pin eq1_2_1_pin 27.2076
rq1_1_1_q1_3_1_pin eq1_1_1_pin eq1_3_1_pin 61.3745
rq1_1_1_q1_4_1_pin eq1_1_1_pin eq1_4_1_pin 126.933
rq1_1_1_q2_1_1_pin eq1_1_1_pin eq2_1_1_pin 39.4058
rq1_1_1_q2_2_1_pin eq1_1_1_pin eq2_2_1_pin 89.4703
rq1_1_1_q2_3_1_pin eq1_1_1_pin eq2_3_1_pin 190.792
rq1_1_1_q2_4_1_pin eq1_1_1_pin eq2_4_1_pin 314.399
rq1_1_1_q3_1_1_pin eq1_1_1_pin eq3_1_1_pin 83.5167
rq1_1_1_q3_1_2_pin eq1_1_1_pin eq3_1_2_pin 117.754
rq1_1_1_q3_1_3_pin eq1_1_1_pin eq3_1_3_pin 163.075
rq1_1_1_q3_1_4_pin eq1_1_1_pin eq3_1_4_pin 218.277
rq1_1_1_q3_2_1_pin eq1_1_1_pin eq3_2_1_pin 419.148
rq1_1_1_q3_2_2_pin eq1_1_1_pin eq3_2_2_pin 570.047
rq1_1_1_q3_2_3_pin eq1_1_1_pin eq3_2_3_pin 738.49
rq1_1_1_q3_3_1_pin eq1_1_1_pin eq3_3_1_pin 1672.58
rq1_1_1_q3_3_2_pin eq1_1_1_pin eq3_3_2_pin 2196.36
rq1_1_1_q3_3_3_pin eq1_1_1_pin eq3_3_3_pin 2682.62
rq1_1_1_q3_3_4_pin eq1_1_1_pin eq3_3_4_pin 2946.12
rq1_1_1_q3_3_5_pin eq1_1_1_pin eq3_3_5_pin 2849.91
rq1_1_1_q3_4_1_pin eq1_1_1_pin eq3_4_1_pin 2371.73
rq1_1_1_q3_4_2_pin eq1_1_1_pin eq3_4_2_pin 1869.19
rq1_1_1_q3_4_3_pin eq1_1_1_pin eq3_4_3_pin 1390.88
rq1_1_1_q3_4_4_pin eq1_1_1_pin eq3_4_4_pin 1002.15
rq1_2_1_pin eq1_2_1_pin 0 114.523
rq1_2_1_q1_3_1_pin eq1_2_1_pin eq1_3_1_pin 23.3904
rq1_2_1_q1_4_1_pin eq1_2_1_pin eq1_4_1_pin 49.6652
rq1_2_1_q2_1_1_pin eq1_2_1_pin eq2_1_1_pin 89.4584
rq1_2_1_q2_2_1_pin eq1_2_1_pin eq2_2_1_pin 190.078
rq1_2_1_q2_3_1_pin eq1_2_1_pin eq2_3_1_pin 309.244
rq1_2_1_q2_4_1_pin eq1_2_1_pin eq2_4_1_pin 278.005
rq1_2_1_q3_1_1_pin eq1_2_1_pin eq3_1_1_pin 190.546
rq1_2_1_q3_1_2_pin eq1_2_1_pin eq3_1_2_pin 268.465
rq1_2_1_q3_1_3_pin eq1_2_1_pin eq3_1_3_pin 371.271
rq1_2_1_q3_1_4_pin eq1_2_1_pin eq3_1_4_pin 495.661
rq1_2_1_q3_2_1_pin eq1_2_1_pin eq3_2_1_pin 937.307
rq1_2_1_q3_2_2_pin eq1_2_1_pin eq3_2_2_pin 1253.27
rq1_2_1_q3_2_3_pin eq1_2_1_pin eq3_2_3_pin 1576.79
rq1_2_1_q3_3_1_pin eq1_2_1_pin eq3_3_1_pin 2770.9
rq1_2_1_q3_3_2_pin eq1_2_1_pin eq3_3_2_pin 3044.43
rq1_2_1_q3_3_3_pin eq1_2_1_pin eq3_3_3_pin 2946.52
rq1_2_1_q3_3_4_pin eq1_2_1_pin eq3_3_4_pin 2531.13
rq1_2_1_q3_3_5_pin eq1_2_1_pin eq3_3_5_pin 1988.37
rq1_2_1_q3_4_1_pin eq1_2_1_pin eq3_4_1_pin 1396.01
rq1_2_1_q3_4_2_pin eq1_2_1_pin eq3_4_2_pin 1015.25
rq1_2_1_q3_4_3_pin eq1_2_1_pin eq3_4_3_pin 722.717
rq1_2_1_q3_4_4_pin eq1_2_1_pin eq3_4_4_pin 508.909
rq1_3_1_pin eq1_3_1_pin 0 257.111
rq1_3_1_q1_4_1_pin eq1_3_1_pin eq1_4_1_pin 21.152
rq1_3_1_q2_1_1_pin eq1_3_1_pin eq2_1_1_pin 190.643
rq1_3_1_q2_2_1_pin eq1_3_1_pin eq2_2_1_pin 309.102
rq1_3_1_q2_3_1_pin eq1_3_1_pin eq2_3_1_pin 276.473
rq1_3_1_q2_4_1_pin eq1_3_1_pin eq2_4_1_pin 149.861
rq1_3_1_q3_1_1_pin eq1_3_1_pin eq3_1_1_pin 416.131
rq1_3_1_q3_1_2_pin eq1_3_1_pin eq3_1_2_pin 584.205
rq1_3_1_q3_1_3_pin eq1_3_1_pin eq3_1_3_pin 802.338
rq1_3_1_q3_1_4_pin eq1_3_1_pin eq3_1_4_pin 1057.66
rq1_3_1_q3_2_1_pin eq1_3_1_pin eq3_2_1_pin 1862.67
rq1_3_1_q3_2_2_pin eq1_3_1_pin eq3_2_2_pin 2317.11
rq1_3_1_q3_2_3_pin eq1_3_1_pin eq3_2_3_pin 2609.44
rq1_3_1_q3_3_1_pin eq1_3_1_pin eq3_3_1_pin 2559.21
rq1_3_1_q3_3_2_pin eq1_3_1_pin eq3_3_2_pin 2249.74
rq1_3_1_q3_3_3_pin eq1_3_1_pin eq3_3_3_pin 1795.6
rq1_3_1_q3_3_4_pin eq1_3_1_pin eq3_3_4_pin 1346.22
rq1_3_1_q3_3_5_pin eq1_3_1_pin eq3_3_5_pin 973.924
rq1_3_1_q3_4_1_pin eq1_3_1_pin eq3_4_1_pin 649.095
rq1_3_1_q3_4_2_pin eq1_3_1_pin eq3_4_2_pin 462.285
rq1_3_1_q3_4_3_pin eq1_3_1_pin eq3_4_3_pin 325.595
rq1_3_1_q3_4_4_pin eq1_3_1_pin eq3_4_4_pin 228.059
rq1_4_1_pin eq1_4_1_pin 0 520.205
rq1_4_1_q2_1_1_pin eq1_4_1_pin eq2_1_1_pin 313.443
rq1_4_1_q2_2_1_pin eq1_4_1_pin eq2_2_1_pin 277.689
rq1_4_1_q2_3_1_pin eq1_4_1_pin eq2_3_1_pin 149.828
rq1_4_1_q2_4_1_pin eq1_4_1_pin eq2_4_1_pin 68.1113
rq1_4_1_q3_1_1_pin eq1_4_1_pin eq3_1_1_pin 749.225
rq1_4_1_q3_1_2_pin eq1_4_1_pin eq3_1_2_pin 1037.27
rq1_4_1_q3_1_3_pin eq1_4_1_pin eq3_1_3_pin 1387.53
rq1_4_1_q3_1_4_pin eq1_4_1_pin eq3_1_4_pin 1746.85
rq1_4_1_q3_2_1_pin eq1_4_1_pin eq3_2_1_pin 2476.8
rq1_4_1_q3_2_2_pin eq1_4_1_pin eq3_2_2_pin 2602.17
rq1_4_1_q3_2_3_pin eq1_4_1_pin eq3_2_3_pin 2406.36
rq1_4_1_q3_3_1_pin eq1_4_1_pin eq3_3_1_pin 1409.49
rq1_4_1_q3_3_2_pin eq1_4_1_pin eq3_3_2_pin 1124.68
rq1_4_1_q3_3_3_pin eq1_4_1_pin eq3_3_3_pin 843.045
rq1_4_1_q3_3_4_pin eq1_4_1_pin eq3_3_4_pin 609.856
rq1_4_1_q3_3_5_pin eq1_4_1_pin eq3_3_5_pin 432.953
rq1_4_1_q3_4_1_pin eq1_4_1_pin eq3_4_1_pin 285.4
rq1_4_1_q3_4_2_pin eq1_4_1_pin eq3_4_2_pin 202.405
rq1_4_1_q3_4_3_pin eq1_4_1_pin eq3_4_3_pin 142.257
rq1_4_1_q3_4_4_pin eq1_4_1_pin eq3_4_4_pin 99.5383
rq2_1_1_pin eq2_1_1_pin 0 96.4833
rq2_1_1_q2_2_1_pin eq2_1_1_pin eq2_2_1_pin 30.0899
rq2_1_1_q2_3_1_pin eq2_1_1_pin eq2_3_1_pin 68.3206
rq2_1_1_q2_4_1_pin eq2_1_1_pin eq2_4_1_pin 145.749
rq2_1_1_q3_1_1_pin eq2_1_1_pin eq3_1_1_pin 51.6255
rq2_1_1_q3_1_2_pin eq2_1_1_pin eq3_1_2_pin 72.7939
rq2_1_1_q3_1_3_pin eq2_1_1_pin eq3_1_3_pin 100.825
rq2_1_1_q3_1_4_pin eq2_1_1_pin eq3_1_4_pin 134.989
rq2_1_1_q3_2_1_pin eq2_1_1_pin eq3_2_1_pin 259.603
rq2_1_1_q3_2_2_pin eq2_1_1_pin eq3_2_2_pin 353.663
rq2_1_1_q3_2_3_pin eq2_1_1_pin eq3_2_3_pin 459.541
rq2_1_1_q3_3_1_pin eq2_1_1_pin eq3_3_1_pin 1073.04
rq2_1_1_q3_3_2_pin eq2_1_1_pin eq3_3_2_pin 1448.14
rq2_1_1_q3_3_3_pin eq2_1_1_pin eq3_3_3_pin 1851.09
rq2_1_1_q3_3_4_pin eq2_1_1_pin eq3_3_4_pin 2168.32
rq2_1_1_q3_3_5_pin eq2_1_1_pin eq3_3_5_pin 2257.23
rq2_1_1_q3_4_1_pin eq2_1_1_pin eq3_4_1_pin 2031.04
rq2_1_1_q3_4_2_pin eq2_1_1_pin eq3_4_2_pin 1673.41
rq2_1_1_q3_4_3_pin eq2_1_1_pin eq3_4_3_pin 1279.29
rq2_1_1_q3_4_4_pin eq2_1_1_pin eq3_4_4_pin 935.49
rq2_2_1_pin eq2_2_1_pin 0 220.331
rq2_2_1_q2_3_1_pin eq2_2_1_pin eq2_3_1_pin 23.976
rq2_2_1_q2_4_1_pin eq2_2_1_pin eq2_4_1_pin 52.7969
rq2_2_1_q3_1_1_pin eq2_2_1_pin eq3_1_1_pin 118.467
rq2_2_1_q3_1_2_pin eq2_2_1_pin eq3_1_2_pin 166.948
rq2_2_1_q3_1_3_pin eq2_2_1_pin eq3_1_3_pin 230.979
rq2_2_1_q3_1_4_pin eq2_2_1_pin eq3_1_4_pin 308.613
rq2_2_1_q3_2_1_pin eq2_2_1_pin eq3_2_1_pin 586.341
rq2_2_1_q3_2_2_pin eq2_2_1_pin eq3_2_2_pin 788.039
rq2_2_1_q3_2_3_pin eq2_2_1_pin eq3_2_3_pin 1000.14
rq2_2_1_q3_3_1_pin eq2_2_1_pin eq3_3_1_pin 1881.86
rq2_2_1_q3_3_2_pin eq2_2_1_pin eq3_3_2_pin 2153.76
rq2_2_1_q3_3_3_pin eq2_2_1_pin eq3_3_3_pin 2181.14
rq2_2_1_q3_3_4_pin eq2_2_1_pin eq3_3_4_pin 1948.77
rq2_2_1_q3_3_5_pin eq2_2_1_pin eq3_3_5_pin 1573.46
rq2_2_1_q3_4_1_pin eq2_2_1_pin eq3_4_1_pin 1125.86
rq2_2_1_q3_4_2_pin eq2_2_1_pin eq3_4_2_pin 825.364
rq2_2_1_q3_4_3_pin eq2_2_1_pin eq3_4_3_pin 590.003
rq2_2_1_q3_4_4_pin eq2_2_1_pin eq3_4_4_pin 416.33
rq2_3_1_pin eq2_3_1_pin 0 483.378
rq2_3_1_q2_4_1_pin eq2_3_1_pin eq2_4_1_pin 22.2112
rq2_3_1_q3_1_1_pin eq2_3_1_pin eq3_1_1_pin 266.401
rq2_3_1_q3_1_2_pin eq2_3_1_pin eq3_1_2_pin 374.328
rq2_3_1_q3_1_3_pin eq2_3_1_pin eq3_1_3_pin 514.97
rq2_3_1_q3_1_4_pin eq2_3_1_pin eq3_1_4_pin 680.937
rq2_3_1_q3_2_1_pin eq2_3_1_pin eq3_2_1_pin 1219.46
rq2_3_1_q3_2_2_pin eq2_3_1_pin eq3_2_2_pin 1541.54
rq2_3_1_q3_2_3_pin eq2_3_1_pin eq3_2_3_pin 1776.33
rq2_3_1_q3_3_1_pin eq2_3_1_pin eq3_3_1_pin 1909.32
rq2_3_1_q3_3_2_pin eq2_3_1_pin eq3_3_2_pin 1720.1
rq2_3_1_q3_3_3_pin eq2_3_1_pin eq3_3_3_pin 1397.23
rq2_3_1_q3_3_4_pin eq2_3_1_pin eq3_3_4_pin 1058.78
rq2_3_1_q3_3_5_pin eq2_3_1_pin eq3_3_5_pin 770.458
rq2_3_1_q3_4_1_pin eq2_3_1_pin eq3_4_1_pin 515.272
rq2_3_1_q3_4_2_pin eq2_3_1_pin eq3_4_2_pin 367.47
rq2_3_1_q3_4_3_pin eq2_3_1_pin eq3_4_3_pin 258.99
rq2_3_1_q3_4_4_pin eq2_3_1_pin eq3_4_4_pin 181.467
rq2_4_1_pin eq2_4_1_pin 0 886.237
rq2_4_1_q3_1_1_pin eq2_4_1_pin eq3_1_1_pin 543.052
rq2_4_1_q3_1_2_pin eq2_4_1_pin eq3_1_2_pin 752.992
rq2_4_1_q3_1_3_pin eq2_4_1_pin eq3_1_3_pin 1010.14
rq2_4_1_q3_1_4_pin eq2_4_1_pin eq3_1_4_pin 1277.89
rq2_4_1_q3_2_1_pin eq2_4_1_pin eq3_2_1_pin 1848.97
rq2_4_1_q3_2_2_pin eq2_4_1_pin eq3_2_2_pin 1968.42
rq2_4_1_q3_2_3_pin eq2_4_1_pin eq3_2_3_pin 1844.17
rq2_4_1_q3_3_1_pin eq2_4_1_pin eq3_3_1_pin 1107.04
rq2_4_1_q3_3_2_pin eq2_4_1_pin eq3_3_2_pin 886.354
rq2_4_1_q3_3_3_pin eq2_4_1_pin eq3_3_3_pin 665.758
rq2_4_1_q3_3_4_pin eq2_4_1_pin eq3_3_4_pin 482.142
rq2_4_1_q3_3_5_pin eq2_4_1_pin eq3_3_5_pin 342.481
rq2_4_1_q3_4_1_pin eq2_4_1_pin eq3_4_1_pin 225.835
rq2_4_1_q3_4_2_pin eq2_4_1_pin eq3_4_2_pin 160.182
rq2_4_1_q3_4_3_pin eq2_4_1_pin eq3_4_3_pin 112.588
rq2_4_1_q3_4_4_pin eq2_4_1_pin eq3_4_4_pin 78.7811
rq3_1_1_pin eq3_1_1_pin 0 204.401
rq3_1_1_q3_1_2_pin eq3_1_1_pin eq3_1_2_pin 23.5691
rq3_1_1_q3_1_3_pin eq3_1_1_pin eq3_1_3_pin 32.6591
rq3_1_1_q3_1_4_pin eq3_1_1_pin eq3_1_4_pin 43.7438
rq3_1_1_q3_2_1_pin eq3_1_1_pin eq3_2_1_pin 84.3369
rq3_1_1_q3_2_2_pin eq3_1_1_pin eq3_2_2_pin 115.22
rq3_1_1_q3_2_3_pin eq3_1_1_pin eq3_2_3_pin 150.472
rq3_1_1_q3_3_1_pin eq3_1_1_pin eq3_3_1_pin 370.778
rq3_1_1_q3_3_2_pin eq3_1_1_pin eq3_3_2_pin 527.292
rq3_1_1_q3_3_3_pin eq3_1_1_pin eq3_3_3_pin 742.925
rq3_1_1_q3_3_4_pin eq3_1_1_pin eq3_3_4_pin 1027.55
rq3_1_1_q3_3_5_pin eq3_1_1_pin eq3_3_5_pin 1372.12
rq3_1_1_q3_4_1_pin eq3_1_1_pin eq3_4_1_pin 1827.68
rq3_1_1_q3_4_2_pin eq3_1_1_pin eq3_4_2_pin 2122.71
rq3_1_1_q3_4_3_pin eq3_1_1_pin eq3_4_3_pin 2187.21
rq3_1_1_q3_4_4_pin eq3_1_1_pin eq3_4_4_pin 1985.49
rq3_1_2_pin eq3_1_2_pin 0 288.211
rq3_1_2_q3_1_3_pin eq3_1_2_pin eq3_1_3_pin 25.8216
rq3_1_2_q3_1_4_pin eq3_1_2_pin eq3_1_4_pin 34.5943
rq3_1_2_q3_2_1_pin eq3_1_2_pin eq3_2_1_pin 66.7048
rq3_1_2_q3_2_2_pin eq3_1_2_pin eq3_2_2_pin 91.1437
rq3_1_2_q3_2_3_pin eq3_1_2_pin eq3_2_3_pin 119.058
rq3_1_2_q3_3_1_pin eq3_1_2_pin eq3_3_1_pin 294.144
rq3_1_2_q3_3_2_pin eq3_1_2_pin eq3_3_2_pin 419.445
rq3_1_2_q3_3_3_pin eq3_1_2_pin eq3_3_3_pin 594.208
rq3_1_2_q3_3_4_pin eq3_1_2_pin eq3_3_4_pin 830.712
rq3_1_2_q3_3_5_pin eq3_1_2_pin eq3_3_5_pin 1131.81
rq3_1_2_q3_4_1_pin eq3_1_2_pin eq3_4_1_pin 1577.4
rq3_1_2_q3_4_2_pin eq3_1_2_pin eq3_4_2_pin 1945.78
rq3_1_2_q3_4_3_pin eq3_1_2_pin eq3_4_3_pin 2165.88
rq3_1_2_q3_4_4_pin eq3_1_2_pin eq3_4_4_pin 2125.76
rq3_1_3_pin eq3_1_3_pin 0 399.185
rq3_1_3_q3_1_4_pin eq3_1_3_pin eq3_1_4_pin 25.7888
rq3_1_3_q3_2_1_pin eq3_1_3_pin eq3_2_1_pin 49.7409
rq3_1_3_q3_2_2_pin eq3_1_3_pin eq3_2_2_pin 67.9701
rq3_1_3_q3_2_3_pin eq3_1_3_pin eq3_2_3_pin 88.7993
rq3_1_3_q3_3_1_pin eq3_1_3_pin eq3_3_1_pin 219.73
rq3_1_3_q3_3_2_pin eq3_1_3_pin eq3_3_2_pin 313.837
rq3_1_3_q3_3_3_pin eq3_1_3_pin eq3_3_3_pin 446.05
rq3_1_3_q3_3_4_pin eq3_1_3_pin eq3_3_4_pin 627.646
rq3_1_3_q3_3_5_pin eq3_1_3_pin eq3_3_5_pin 865.883
rq3_1_3_q3_4_1_pin eq3_1_3_pin eq3_4_1_pin 1243.11
rq3_1_3_q3_4_2_pin eq3_1_3_pin eq3_4_2_pin 1601.02
rq3_1_3_q3_4_3_pin eq3_1_3_pin eq3_4_3_pin 1896.99
rq3_1_3_q3_4_4_pin eq3_1_3_pin eq3_4_4_pin 2002.89
rq3_1_4_pin eq3_1_4_pin 0 534.429
rq3_1_4_q3_2_1_pin eq3_1_4_pin eq3_2_1_pin 35.8801
rq3_1_4_q3_2_2_pin eq3_1_4_pin eq3_2_2_pin 49.0317
rq3_1_4_q3_2_3_pin eq3_1_4_pin eq3_2_3_pin 64.0621
rq3_1_4_q3_3_1_pin eq3_1_4_pin eq3_3_1_pin 158.652
rq3_1_4_q3_3_2_pin eq3_1_4_pin eq3_3_2_pin 226.798
rq3_1_4_q3_3_3_pin eq3_1_4_pin eq3_3_3_pin 322.914
rq3_1_4_q3_3_4_pin eq3_1_4_pin eq3_3_4_pin 455.991
rq3_1_4_q3_3_5_pin eq3_1_4_pin eq3_3_5_pin 633.441
rq3_1_4_q3_4_1_pin eq3_1_4_pin eq3_4_1_pin 924.983
rq3_1_4_q3_4_2_pin eq3_1_4_pin eq3_4_2_pin 1222.92
rq3_1_4_q3_4_3_pin eq3_1_4_pin eq3_4_3_pin 1510.17
rq3_1_4_q3_4_4_pin eq3_1_4_pin eq3_4_4_pin 1683.39
rq3_2_1_pin eq3_2_1_pin 0 1027.57
rq3_2_1_q3_2_2_pin eq3_2_1_pin eq3_2_2_pin 25.1093
rq3_2_1_q3_2_3_pin eq3_2_1_pin eq3_2_3_pin 32.8159
rq3_2_1_q3_3_1_pin eq3_2_1_pin eq3_3_1_pin 81.3284
rq3_2_1_q3_3_2_pin eq3_2_1_pin eq3_3_2_pin 116.348
rq3_2_1_q3_3_3_pin eq3_2_1_pin eq3_3_3_pin 165.908
rq3_2_1_q3_3_4_pin eq3_2_1_pin eq3_3_4_pin 235.002
rq3_2_1_q3_3_5_pin eq3_2_1_pin eq3_3_5_pin 328.434
rq3_2_1_q3_4_1_pin eq3_2_1_pin eq3_4_1_pin 486.937
rq3_2_1_q3_4_2_pin eq3_2_1_pin eq3_4_2_pin 659.691
rq3_2_1_q3_4_3_pin eq3_2_1_pin eq3_4_3_pin 848.9
rq3_2_1_q3_4_4_pin eq3_2_1_pin eq3_4_4_pin 1004.41
rq3_2_2_pin eq3_2_2_pin 0 1399.55
rq3_2_2_q3_2_3_pin eq3_2_2_pin eq3_2_3_pin 24.445
rq3_2_2_q3_3_1_pin eq3_2_2_pin eq3_3_1_pin 60.6028
rq3_2_2_q3_3_2_pin eq3_2_2_pin eq3_3_2_pin 86.7087
rq3_2_2_q3_3_3_pin eq3_2_2_pin eq3_3_3_pin 123.675
rq3_2_2_q3_3_4_pin eq3_2_2_pin eq3_3_4_pin 175.269
rq3_2_2_q3_3_5_pin eq3_2_2_pin eq3_3_5_pin 245.198
rq3_2_2_q3_4_1_pin eq3_2_2_pin eq3_4_1_pin 364.463
rq3_2_2_q3_4_2_pin eq3_2_2_pin eq3_4_2_pin 495.847
rq3_2_2_q3_4_3_pin eq3_2_2_pin eq3_4_3_pin 642.786
rq3_2_2_q3_4_4_pin eq3_2_2_pin eq3_4_4_pin 769.211
rq3_2_3_pin eq3_2_3_pin 0 1817.8
rq3_2_3_q3_3_1_pin eq3_2_3_pin eq3_3_1_pin 43.6968
rq3_2_3_q3_3_2_pin eq3_2_3_pin eq3_3_2_pin 62.5243
rq3_2_3_q3_3_3_pin eq3_2_3_pin eq3_3_3_pin 89.1919
rq3_2_3_q3_3_4_pin eq3_2_3_pin eq3_3_4_pin 126.435
rq3_2_3_q3_3_5_pin eq3_2_3_pin eq3_3_5_pin 176.977
rq3_2_3_q3_4_1_pin eq3_2_3_pin eq3_4_1_pin 263.422
rq3_2_3_q3_4_2_pin eq3_2_3_pin eq3_4_2_pin 359.201
rq3_2_3_q3_4_3_pin eq3_2_3_pin eq3_4_3_pin 467.531
rq3_2_3_q3_4_4_pin eq3_2_3_pin eq3_4_4_pin 563.022
rq3_3_1_pin eq3_3_1_pin 0 4226.43
rq3_3_1_q3_3_2_pin eq3_3_1_pin eq3_3_2_pin 26.0178
rq3_3_1_q3_3_3_pin eq3_3_1_pin eq3_3_3_pin 37.1285
rq3_3_1_q3_3_4_pin eq3_3_1_pin eq3_3_4_pin 52.6467
rq3_3_1_q3_3_5_pin eq3_3_1_pin eq3_3_5_pin 73.7327
rq3_3_1_q3_4_1_pin eq3_3_1_pin eq3_4_1_pin 109.904
rq3_3_1_q3_4_2_pin eq3_3_1_pin eq3_4_2_pin 150.218
rq3_3_1_q3_4_3_pin eq3_3_1_pin eq3_4_3_pin 196.344
rq3_3_1_q3_4_4_pin eq3_3_1_pin eq3_4_4_pin 238.015
rq3_3_2_pin eq3_3_2_pin 0 5681.45
rq3_3_2_q3_3_3_pin eq3_3_2_pin eq3_3_3_pin 28.4904
rq3_3_2_q3_3_4_pin eq3_3_2_pin eq3_3_4_pin 40.4095
rq3_3_2_q3_3_5_pin eq3_3_2_pin eq3_3_5_pin 56.5972
rq3_3_2_q3_4_1_pin eq3_3_2_pin eq3_4_1_pin 84.3734
rq3_3_2_q3_4_2_pin eq3_3_2_pin eq3_4_2_pin 115.348
rq3_3_2_q3_4_3_pin eq3_3_2_pin eq3_4_3_pin 150.826
rq3_3_2_q3_4_4_pin eq3_3_2_pin eq3_4_4_pin 182.952
rq3_3_3_pin eq3_3_3_pin 0 7213.41
rq3_3_3_q3_3_4_pin eq3_3_3_pin eq3_3_4_pin 29.6082
rq3_3_3_q3_3_5_pin eq3_3_3_pin eq3_3_5_pin 41.4811
rq3_3_3_q3_4_1_pin eq3_3_3_pin eq3_4_1_pin 61.8434
rq3_3_3_q3_4_2_pin eq3_3_3_pin eq3_4_2_pin 84.5575
rq3_3_3_q3_4_3_pin eq3_3_3_pin eq3_4_3_pin 110.59
rq3_3_3_q3_4_4_pin eq3_3_3_pin eq3_4_4_pin 134.193
rq3_3_4_pin eq3_3_4_pin 0 8365.19
rq3_3_4_q3_3_5_pin eq3_3_4_pin eq3_3_5_pin 29.642
rq3_3_4_q3_4_1_pin eq3_3_4_pin eq3_4_1_pin 44.206
rq3_3_4_q3_4_2_pin eq3_3_4_pin eq3_4_2_pin 60.4462
rq3_3_4_q3_4_3_pin eq3_3_4_pin eq3_4_3_pin 79.0649
rq3_3_4_q3_4_4_pin eq3_3_4_pin eq3_4_4_pin 95.957
rq3_3_5_pin eq3_3_5_pin 0 8603.4
rq3_3_5_q3_4_1_pin eq3_3_5_pin eq3_4_1_pin 31.1925
rq3_3_5_q3_4_2_pin eq3_3_5_pin eq3_4_2_pin 42.6536
rq3_3_5_q3_4_3_pin eq3_3_5_pin eq3_4_3_pin 55.7952
rq3_3_5_q3_4_4_pin eq3_3_5_pin eq3_4_4_pin 67.7221
rq3_4_1_pin eq3_4_1_pin 0 7635.83
rq3_4_1_q3_4_2_pin eq3_4_1_pin eq3_4_2_pin 28.0132
rq3_4_1_q3_4_3_pin eq3_4_1_pin eq3_4_3_pin 36.6544
rq3_4_1_q3_4_4_pin eq3_4_1_pin eq3_4_4_pin 44.492
rq3_4_2_pin eq3_4_2_pin 0 6239.89
rq3_4_2_q3_4_3_pin eq3_4_2_pin eq3_4_3_pin 25.9555
rq3_4_2_q3_4_4_pin eq3_4_2_pin eq3_4_4_pin 31.5133
rq3_4_3_pin eq3_4_3_pin 0 4745.85
rq3_4_3_q3_4_4_pin eq3_4_3_pin eq3_4_4_pin 22.1301
rq3_4_4_pin eq3_4_4_pin 0 3460.51
* metal1
vc1_1_metal1 vcc c1_1_metal1 0
xfeed1_1_metal1 b1_1_metal1 vb1 0 rppd w=0.5u l=19.23u b=0
xq1_1_metal1_1 c1_1_metal1 b1_1_metal1 eq1_1_1_metal1 0 npn13g2_ring
vc2_1_metal1 vcc c2_1_metal1 0
xfeed2_1_metal1 b2_1_metal1 vb2 0 rppd w=0.5u l=19.23u b=0
xq2_1_metal1_1 c2_1_metal1 b2_1_metal1 eq2_1_1_metal1 0 npn13g2_ring
vc3_1_metal1 vcc c3_1_metal1 0
xfeed3_1_metal1 b3_1_metal1 vb3_1 0 rppd w=0.5u l=4.81u b=0
xq3_1_metal1_1 c3_1_metal1 b3_1_metal1 eq3_1_1_metal1 0 npn13g2_ring
xq3_1_metal1_2 c3_1_metal1 b3_1_metal1 eq3_1_2_metal1 0 npn13g2_ring
xq3_1_metal1_3 c3_1_metal1 b3_1_metal1 eq3_1_3_metal1 0 npn13g2_ring
xq3_1_metal1_4 c3_1_metal1 b3_1_metal1 eq3_1_4_metal1 0 npn13g2_ring
vc1_2_metal1 vcc c1_2_metal1 0
xfeed1_2_metal1 b1_2_metal1 vb1 0 rppd w=0.5u l=19.23u b=0
xq1_2_metal1_1 c1_2_metal1 b1_2_metal1 eq1_2_1_metal1 0 npn13g2_ring
vc2_2_metal1 vcc c2_2_metal1 0
xfeed2_2_metal1 b2_2_metal1 vb2 0 rppd w=0.5u l=19.23u b=0
xq2_2_metal1_1 c2_2_metal1 b2_2_metal1 eq2_2_1_metal1 0 npn13g2_ring
vc3_2_metal1 vcc c3_2_metal1 0
xfeed3_2_metal1 b3_2_metal1 vb3_2 0 rppd w=0.5u l=6.41u b=0
xq3_2_metal1_1 c3_2_metal1 b3_2_metal1 eq3_2_1_metal1 0 npn13g2_ring
xq3_2_metal1_2 c3_2_metal1 b3_2_metal1 eq3_2_2_metal1 0 npn13g2_ring
xq3_2_metal1_3 c3_2_metal1 b3_2_metal1 eq3_2_3_metal1 0 npn13g2_ring
vc1_3_metal1 vcc c1_3_metal1 0
xfeed1_3_metal1 b1_3_metal1 vb1 0 rppd w=0.5u l=19.23u b=0
xq1_3_metal1_1 c1_3_metal1 b1_3_metal1 eq1_3_1_metal1 0 npn13g2_ring
vc2_3_metal1 vcc c2_3_metal1 0
xfeed2_3_metal1 b2_3_metal1 vb2 0 rppd w=0.5u l=19.23u b=0
xq2_3_metal1_1 c2_3_metal1 b2_3_metal1 eq2_3_1_metal1 0 npn13g2_ring
vc3_3_metal1 vcc c3_3_metal1 0
xfeed3_3_metal1 b3_3_metal1 vb3_3 0 rppd w=0.5u l=3.845u b=0
xq3_3_metal1_1 c3_3_metal1 b3_3_metal1 eq3_3_1_metal1 0 npn13g2_ring
xq3_3_metal1_2 c3_3_metal1 b3_3_metal1 eq3_3_2_metal1 0 npn13g2_ring
xq3_3_metal1_3 c3_3_metal1 b3_3_metal1 eq3_3_3_metal1 0 npn13g2_ring
xq3_3_metal1_4 c3_3_metal1 b3_3_metal1 eq3_3_4_metal1 0 npn13g2_ring
xq3_3_metal1_5 c3_3_metal1 b3_3_metal1 eq3_3_5_metal1 0 npn13g2_ring
vc1_4_metal1 vcc c1_4_metal1 0
xfeed1_4_metal1 b1_4_metal1 vb1 0 rppd w=0.5u l=19.23u b=0
xq1_4_metal1_1 c1_4_metal1 b1_4_metal1 eq1_4_1_metal1 0 npn13g2_ring
vc2_4_metal1 vcc c2_4_metal1 0
xfeed2_4_metal1 b2_4_metal1 vb2 0 rppd w=0.5u l=19.23u b=0
xq2_4_metal1_1 c2_4_metal1 b2_4_metal1 eq2_4_1_metal1 0 npn13g2_ring
vc3_4_metal1 vcc c3_4_metal1 0
xfeed3_4_metal1 b3_4_metal1 vb3_4 0 rppd w=0.5u l=4.81u b=0
xq3_4_metal1_1 c3_4_metal1 b3_4_metal1 eq3_4_1_metal1 0 npn13g2_ring
xq3_4_metal1_2 c3_4_metal1 b3_4_metal1 eq3_4_2_metal1 0 npn13g2_ring
xq3_4_metal1_3 c3_4_metal1 b3_4_metal1 eq3_4_3_metal1 0 npn13g2_ring
xq3_4_metal1_4 c3_4_metal1 b3_4_metal1 eq3_4_4_metal1 0 npn13g2_ring
rq1_1_1_metal1 eq1_1_1_metal1 0 7.13258
rq1_1_1_q1_2_1_metal1 eq1_1_1_metal1 eq1_2_1_metal1 46.3022
rq1_1_1_q1_3_1_metal1 eq1_1_1_metal1 eq1_3_1_metal1 104.799
rq1_1_1_q1_4_1_metal1 eq1_1_1_metal1 eq1_4_1_metal1 220.201
rq1_1_1_q2_1_1_metal1 eq1_1_1_metal1 eq2_1_1_metal1 135.396
rq1_1_1_q2_2_1_metal1 eq1_1_1_metal1 eq2_2_1_metal1 303.168
rq1_1_1_q2_3_1_metal1 eq1_1_1_metal1 eq2_3_1_metal1 605.973
rq1_1_1_q2_4_1_metal1 eq1_1_1_metal1 eq2_4_1_metal1 818.329
rq1_1_1_q3_1_1_metal1 eq1_1_1_metal1 eq3_1_1_metal1 287.249
rq1_1_1_q3_1_2_metal1 eq1_1_1_metal1 eq3_1_2_metal1 404.945
rq1_1_1_q3_1_3_metal1 eq1_1_1_metal1 eq3_1_3_metal1 560.64
rq1_1_1_q3_1_4_metal1 eq1_1_1_metal1 eq3_1_4_metal1 750.025
rq1_1_1_q3_2_1_metal1 eq1_1_1_metal1 eq3_2_1_metal1 1435.71
rq1_1_1_q3_2_2_metal1 eq1_1_1_metal1 eq3_2_2_metal1 1945.69
rq1_1_1_q3_2_3_metal1 eq1_1_1_metal1 eq3_2_3_metal1 2505.05
rq1_1_1_q3_3_1_metal1 eq1_1_1_metal1 eq3_3_1_metal1 5342.8
rq1_1_1_q3_3_2_metal1 eq1_1_1_metal1 eq3_3_2_metal1 6676.92
rq1_1_1_q3_3_3_metal1 eq1_1_1_metal1 eq3_3_3_metal1 7568.43
rq1_1_1_q3_3_4_metal1 eq1_1_1_metal1 eq3_3_4_metal1 7580.32
rq1_1_1_q3_3_5_metal1 eq1_1_1_metal1 eq3_3_5_metal1 6705.78
rq1_1_1_q3_4_1_metal1 eq1_1_1_metal1 eq3_4_1_metal1 5146.58
rq1_1_1_q3_4_2_metal1 eq1_1_1_metal1 eq3_4_2_metal1 3893.99
rq1_1_1_q3_4_3_metal1 eq1_1_1_metal1 eq3_4_3_metal1 2831.18
rq1_1_1_q3_4_4_metal1 eq1_1_1_metal1 eq3_4_4_metal1 2015.18
rq1_2_1_metal1 eq1_2_1_metal1 0 16.3622
rq1_2_1_q1_3_1_metal1 eq1_2_1_metal1 eq1_3_1_metal1 25.1196
rq1_2_1_q1_4_1_metal1 eq1_2_1_metal1 eq1_4_1_metal1 53.5326
rq1_2_1_q2_1_1_metal1 eq1_2_1_metal1 eq2_1_1_metal1 299.788
rq1_2_1_q2_2_1_metal1 eq1_2_1_metal1 eq2_2_1_metal1 547.445
rq1_2_1_q2_3_1_metal1 eq1_2_1_metal1 eq2_3_1_metal1 599.422
rq1_2_1_q2_4_1_metal1 eq1_2_1_metal1 eq2_4_1_metal1 364.532
rq1_2_1_q3_1_1_metal1 eq1_2_1_metal1 eq3_1_1_metal1 646.786
rq1_2_1_q3_1_2_metal1 eq1_2_1_metal1 eq3_1_2_metal1 909.577
rq1_2_1_q3_1_3_metal1 eq1_2_1_metal1 eq3_1_3_metal1 1253.34
rq1_2_1_q3_1_4_metal1 eq1_2_1_metal1 eq3_1_4_metal1 1662.16
rq1_2_1_q3_2_1_metal1 eq1_2_1_metal1 eq3_2_1_metal1 3025.71
rq1_2_1_q3_2_2_metal1 eq1_2_1_metal1 eq3_2_2_metal1 3887.32
rq1_2_1_q3_2_3_metal1 eq1_2_1_metal1 eq3_2_3_metal1 4588.58
rq1_2_1_q3_3_1_metal1 eq1_2_1_metal1 eq3_3_1_metal1 5498.84
rq1_2_1_q3_3_2_metal1 eq1_2_1_metal1 eq3_3_2_metal1 5120.77
rq1_2_1_q3_3_3_metal1 eq1_2_1_metal1 eq3_3_3_metal1 4264.71
rq1_2_1_q3_3_4_metal1 eq1_2_1_metal1 eq3_3_4_metal1 3282.75
rq1_2_1_q3_3_5_metal1 eq1_2_1_metal1 eq3_3_5_metal1 2409.81
rq1_2_1_q3_4_1_metal1 eq1_2_1_metal1 eq3_4_1_metal1 1620.14
rq1_2_1_q3_4_2_metal1 eq1_2_1_metal1 eq3_4_2_metal1 1157.79
rq1_2_1_q3_4_3_metal1 eq1_2_1_metal1 eq3_4_3_metal1 816.843
rq1_2_1_q3_4_4_metal1 eq1_2_1_metal1 eq3_4_4_metal1 572.631
rq1_3_1_metal1 eq1_3_1_metal1 0 36.734
rq1_3_1_q1_4_1_metal1 eq1_3_1_metal1 eq1_4_1_metal1 21.4459
rq1_3_1_q2_1_1_metal1 eq1_3_1_metal1 eq2_1_1_metal1 570.748
rq1_3_1_q2_2_1_metal1 eq1_3_1_metal1 eq2_2_1_metal1 586.355
rq1_3_1_q2_3_1_metal1 eq1_3_1_metal1 eq2_3_1_metal1 342.499
rq1_3_1_q2_4_1_metal1 eq1_3_1_metal1 eq2_4_1_metal1 158.919
rq1_3_1_q3_1_1_metal1 eq1_3_1_metal1 eq3_1_1_metal1 1326.01
rq1_3_1_q3_1_2_metal1 eq1_3_1_metal1 eq3_1_2_metal1 1844.05
rq1_3_1_q3_1_3_metal1 eq1_3_1_metal1 eq3_1_3_metal1 2487.43
rq1_3_1_q3_1_4_metal1 eq1_3_1_metal1 eq3_1_4_metal1 3176.45
rq1_3_1_q3_2_1_metal1 eq1_3_1_metal1 eq3_2_1_metal1 4787.87
rq1_3_1_q3_2_2_metal1 eq1_3_1_metal1 eq3_2_2_metal1 5242.54
rq1_3_1_q3_2_3_metal1 eq1_3_1_metal1 eq3_2_3_metal1 5055.4
rq1_3_1_q3_3_1_metal1 eq1_3_1_metal1 eq3_3_1_metal1 3215.46
rq1_3_1_q3_3_2_metal1 eq1_3_1_metal1 eq3_3_2_metal1 2596.24
rq1_3_1_q3_3_3_metal1 eq1_3_1_metal1 eq3_3_3_metal1 1960.05
rq1_3_1_q3_3_4_metal1 eq1_3_1_metal1 eq3_3_4_metal1 1423.43
rq1_3_1_q3_3_5_metal1 eq1_3_1_metal1 eq3_3_5_metal1 1012.56
rq1_3_1_q3_4_1_metal1 eq1_3_1_metal1 eq3_4_1_metal1 668.241
rq1_3_1_q3_4_2_metal1 eq1_3_1_metal1 eq3_4_2_metal1 474.124
rq1_3_1_q3_4_3_metal1 eq1_3_1_metal1 eq3_4_3_metal1 333.302
rq1_3_1_q3_4_4_metal1 eq1_3_1_metal1 eq3_4_4_metal1 233.24
rq1_4_1_metal1 eq1_4_1_metal1 0 74.3231
rq1_4_1_q2_1_1_metal1 eq1_4_1_metal1 eq2_1_1_metal1 683.148
rq1_4_1_q2_2_1_metal1 eq1_4_1_metal1 eq2_2_1_metal1 351.484
rq1_4_1_q2_3_1_metal1 eq1_4_1_metal1 eq2_3_1_metal1 157.985
rq1_4_1_q2_4_1_metal1 eq1_4_1_metal1 eq2_4_1_metal1 68.9946
rq1_4_1_q3_1_1_metal1 eq1_4_1_metal1 eq3_1_1_metal1 1924.09
rq1_4_1_q3_1_2_metal1 eq1_4_1_metal1 eq3_1_2_metal1 2590.17
rq1_4_1_q3_1_3_metal1 eq1_4_1_metal1 eq3_1_3_metal1 3296.06
rq1_4_1_q3_1_4_metal1 eq1_4_1_metal1 eq3_1_4_metal1 3835.04
rq1_4_1_q3_2_1_metal1 eq1_4_1_metal1 eq3_2_1_metal1 4138.52
rq1_4_1_q3_2_2_metal1 eq1_4_1_metal1 eq3_2_2_metal1 3769.77
rq1_4_1_q3_2_3_metal1 eq1_4_1_metal1 eq3_2_3_metal1 3087.14
rq1_4_1_q3_3_1_metal1 eq1_4_1_metal1 eq3_3_1_metal1 1492.4
rq1_4_1_q3_3_2_metal1 eq1_4_1_metal1 eq3_3_2_metal1 1163.03
rq1_4_1_q3_3_3_metal1 eq1_4_1_metal1 eq3_3_3_metal1 859.784
rq1_4_1_q3_3_4_metal1 eq1_4_1_metal1 eq3_3_4_metal1 617.353
rq1_4_1_q3_3_5_metal1 eq1_4_1_metal1 eq3_3_5_metal1 436.613
rq1_4_1_q3_4_1_metal1 eq1_4_1_metal1 eq3_4_1_metal1 287.188
rq1_4_1_q3_4_2_metal1 eq1_4_1_metal1 eq3_4_2_metal1 203.505
rq1_4_1_q3_4_3_metal1 eq1_4_1_metal1 eq3_4_3_metal1 142.97
rq1_4_1_q3_4_4_metal1 eq1_4_1_metal1 eq3_4_4_metal1 100.018
rq2_1_1_metal1 eq2_1_1_metal1 0 13.7848
rq2_1_1_q2_2_1_metal1 eq2_1_1_metal1 eq2_2_1_metal1 34.2968
rq2_1_1_q2_3_1_metal1 eq2_1_1_metal1 eq2_3_1_metal1 78.2548
rq2_1_1_q2_4_1_metal1 eq2_1_1_metal1 eq2_4_1_metal1 171.008
rq2_1_1_q3_1_1_metal1 eq2_1_1_metal1 eq3_1_1_metal1 66.7728
rq2_1_1_q3_1_2_metal1 eq2_1_1_metal1 eq3_1_2_metal1 94.1526
rq2_1_1_q3_1_3_metal1 eq2_1_1_metal1 eq3_1_3_metal1 130.409
rq2_1_1_q3_1_4_metal1 eq2_1_1_metal1 eq3_1_4_metal1 174.599
rq2_1_1_q3_2_1_metal1 eq2_1_1_metal1 eq3_2_1_metal1 335.8
rq2_1_1_q3_2_2_metal1 eq2_1_1_metal1 eq3_2_2_metal1 457.498
rq2_1_1_q3_2_3_metal1 eq2_1_1_metal1 eq3_2_3_metal1 594.535
rq2_1_1_q3_3_1_metal1 eq2_1_1_metal1 eq3_3_1_metal1 1390
rq2_1_1_q3_3_2_metal1 eq2_1_1_metal1 eq3_3_2_metal1 1878.1
rq2_1_1_q3_3_3_metal1 eq2_1_1_metal1 eq3_3_3_metal1 2405.54
rq2_1_1_q3_3_4_metal1 eq2_1_1_metal1 eq3_3_4_metal1 2826.32
rq2_1_1_q3_3_5_metal1 eq2_1_1_metal1 eq3_3_5_metal1 2953.12
rq2_1_1_q3_4_1_metal1 eq2_1_1_metal1 eq3_4_1_metal1 2668.56
rq2_1_1_q3_4_2_metal1 eq2_1_1_metal1 eq3_4_2_metal1 2204.38
rq2_1_1_q3_4_3_metal1 eq2_1_1_metal1 eq3_4_3_metal1 1687.97
rq2_1_1_q3_4_4_metal1 eq2_1_1_metal1 eq3_4_4_metal1 1235.47
rq2_2_1_metal1 eq2_2_1_metal1 0 31.4792
rq2_2_1_q2_3_1_metal1 eq2_2_1_metal1 eq2_3_1_metal1 24.4531
rq2_2_1_q2_4_1_metal1 eq2_2_1_metal1 eq2_4_1_metal1 54.0637
rq2_2_1_q3_1_1_metal1 eq2_2_1_metal1 eq3_1_1_metal1 153.445
rq2_2_1_q3_1_2_metal1 eq2_2_1_metal1 eq3_1_2_metal1 216.206
rq2_2_1_q3_1_3_metal1 eq2_2_1_metal1 eq3_1_3_metal1 299.033
rq2_2_1_q3_1_4_metal1 eq2_2_1_metal1 eq3_1_4_metal1 399.303
rq2_2_1_q3_2_1_metal1 eq2_2_1_metal1 eq3_2_1_metal1 756.009
rq2_2_1_q3_2_2_metal1 eq2_2_1_metal1 eq3_2_2_metal1 1012.2
rq2_2_1_q3_2_3_metal1 eq2_2_1_metal1 eq3_2_3_metal1 1276.33
rq2_2_1_q3_3_1_metal1 eq2_2_1_metal1 eq3_3_1_metal1 2281.39
rq2_2_1_q3_3_2_metal1 eq2_2_1_metal1 eq3_3_2_metal1 2531.15
rq2_2_1_q3_3_3_metal1 eq2_2_1_metal1 eq3_3_3_metal1 2475.55
rq2_2_1_q3_3_4_metal1 eq2_2_1_metal1 eq3_3_4_metal1 2145.34
rq2_2_1_q3_3_5_metal1 eq2_2_1_metal1 eq3_3_5_metal1 1695.41
rq2_2_1_q3_4_1_metal1 eq2_2_1_metal1 eq3_4_1_metal1 1195.16
rq2_2_1_q3_4_2_metal1 eq2_2_1_metal1 eq3_4_2_metal1 870.659
rq2_2_1_q3_4_3_metal1 eq2_2_1_metal1 eq3_4_3_metal1 620.336
rq2_2_1_q3_4_4_metal1 eq2_2_1_metal1 eq3_4_4_metal1 437.008
rq2_3_1_metal1 eq2_3_1_metal1 0 69.0615
rq2_3_1_q2_4_1_metal1 eq2_3_1_metal1 eq2_4_1_metal1 22.3115
rq2_3_1_q3_1_1_metal1 eq2_3_1_metal1 eq3_1_1_metal1 347.626
rq2_3_1_q3_1_2_metal1 eq2_3_1_metal1 eq3_1_2_metal1 487.943
rq2_3_1_q3_1_3_metal1 eq2_3_1_metal1 eq3_1_3_metal1 669.901
rq2_3_1_q3_1_4_metal1 eq2_3_1_metal1 eq3_1_4_metal1 882.526
rq2_3_1_q3_2_1_metal1 eq2_3_1_metal1 eq3_2_1_metal1 1549.01
rq2_3_1_q3_2_2_metal1 eq2_3_1_metal1 eq3_2_2_metal1 1920.83
rq2_3_1_q3_2_3_metal1 eq2_3_1_metal1 eq3_2_3_metal1 2153.62
rq2_3_1_q3_3_1_metal1 eq2_3_1_metal1 eq3_3_1_metal1 2077.58
rq2_3_1_q3_3_2_metal1 eq2_3_1_metal1 eq3_3_2_metal1 1818.82
rq2_3_1_q3_3_3_metal1 eq2_3_1_metal1 eq3_3_3_metal1 1447.49
rq2_3_1_q3_3_4_metal1 eq2_3_1_metal1 eq3_3_4_metal1 1083.36
rq2_3_1_q3_3_5_metal1 eq2_3_1_metal1 eq3_3_5_metal1 783.03
rq2_3_1_q3_4_1_metal1 eq2_3_1_metal1 eq3_4_1_metal1 521.582
rq2_3_1_q3_4_2_metal1 eq2_3_1_metal1 eq3_4_2_metal1 371.391
rq2_3_1_q3_4_3_metal1 eq2_3_1_metal1 eq3_4_3_metal1 261.549
rq2_3_1_q3_4_4_metal1 eq2_3_1_metal1 eq3_4_4_metal1 183.189
rq2_4_1_metal1 eq2_4_1_metal1 0 126.619
rq2_4_1_q3_1_1_metal1 eq2_4_1_metal1 eq3_1_1_metal1 733.643
rq2_4_1_q3_1_2_metal1 eq2_4_1_metal1 eq3_1_2_metal1 1011.36
rq2_4_1_q3_1_3_metal1 eq2_4_1_metal1 eq3_1_3_metal1 1342.27
rq2_4_1_q3_1_4_metal1 eq2_4_1_metal1 eq3_1_4_metal1 1667.85
rq2_4_1_q3_2_1_metal1 eq2_4_1_metal1 eq3_2_1_metal1 2243.74
rq2_4_1_q3_2_2_metal1 eq2_4_1_metal1 eq3_2_2_metal1 2282.3
rq2_4_1_q3_2_3_metal1 eq2_4_1_metal1 eq3_2_3_metal1 2047.26
rq2_4_1_q3_3_1_metal1 eq2_4_1_metal1 eq3_3_1_metal1 1136.14
rq2_4_1_q3_3_2_metal1 eq2_4_1_metal1 eq3_3_2_metal1 900.085
rq2_4_1_q3_3_3_metal1 eq2_4_1_metal1 eq3_3_3_metal1 671.821
rq2_4_1_q3_3_4_metal1 eq2_4_1_metal1 eq3_3_4_metal1 484.874
rq2_4_1_q3_3_5_metal1 eq2_4_1_metal1 eq3_3_5_metal1 343.819
rq2_4_1_q3_4_1_metal1 eq2_4_1_metal1 eq3_4_1_metal1 226.49
rq2_4_1_q3_4_2_metal1 eq2_4_1_metal1 eq3_4_2_metal1 160.585
rq2_4_1_q3_4_3_metal1 eq2_4_1_metal1 eq3_4_3_metal1 112.849
rq2_4_1_q3_4_4_metal1 eq2_4_1_metal1 eq3_4_4_metal1 78.9568
rq3_1_1_metal1 eq3_1_1_metal1 0 29.2034
rq3_1_1_q3_1_2_metal1 eq3_1_1_metal1 eq3_1_2_metal1 24.4156
rq3_1_1_q3_1_3_metal1 eq3_1_1_metal1 eq3_1_3_metal1 33.8326
rq3_1_1_q3_1_4_metal1 eq3_1_1_metal1 eq3_1_4_metal1 45.3163
rq3_1_1_q3_2_1_metal1 eq3_1_1_metal1 eq3_2_1_metal1 87.3772
rq3_1_1_q3_2_2_metal1 eq3_1_1_metal1 eq3_2_2_metal1 119.387
rq3_1_1_q3_2_3_metal1 eq3_1_1_metal1 eq3_2_3_metal1 155.945
rq3_1_1_q3_3_1_metal1 eq3_1_1_metal1 eq3_3_1_metal1 385.101
rq3_1_1_q3_3_2_metal1 eq3_1_1_metal1 eq3_3_2_metal1 548.89
rq3_1_1_q3_3_3_metal1 eq3_1_1_metal1 eq3_3_3_metal1 776.846
rq3_1_1_q3_3_4_metal1 eq3_1_1_metal1 eq3_3_4_metal1 1084
rq3_1_1_q3_3_5_metal1 eq3_1_1_metal1 eq3_3_5_metal1 1471.63
rq3_1_1_q3_4_1_metal1 eq3_1_1_metal1 eq3_4_1_metal1 2034.1
rq3_1_1_q3_4_2_metal1 eq3_1_1_metal1 eq3_4_2_metal1 2480.45
rq3_1_1_q3_4_3_metal1 eq3_1_1_metal1 eq3_4_3_metal1 2718.35
rq3_1_1_q3_4_4_metal1 eq3_1_1_metal1 eq3_4_4_metal1 2623.7
rq3_1_2_metal1 eq3_1_2_metal1 0 41.1775
rq3_1_2_q3_1_3_metal1 eq3_1_2_metal1 eq3_1_3_metal1 26.3338
rq3_1_2_q3_1_4_metal1 eq3_1_2_metal1 eq3_1_4_metal1 35.281
rq3_1_2_q3_2_1_metal1 eq3_1_2_metal1 eq3_2_1_metal1 68.0327
rq3_1_2_q3_2_2_metal1 eq3_1_2_metal1 eq3_2_2_metal1 92.9641
rq3_1_2_q3_2_3_metal1 eq3_1_2_metal1 eq3_2_3_metal1 121.449
rq3_1_2_q3_3_1_metal1 eq3_1_2_metal1 eq3_3_1_metal1 300.431
rq3_1_2_q3_3_2_metal1 eq3_1_2_metal1 eq3_3_2_metal1 428.968
rq3_1_2_q3_3_3_metal1 eq3_1_2_metal1 eq3_3_3_metal1 609.3
rq3_1_2_q3_3_4_metal1 eq3_1_2_metal1 eq3_3_4_metal1 856.279
rq3_1_2_q3_3_5_metal1 eq3_1_2_metal1 eq3_3_5_metal1 1178.42
rq3_1_2_q3_4_1_metal1 eq3_1_2_metal1 eq3_4_1_metal1 1681.87
rq3_1_2_q3_4_2_metal1 eq3_1_2_metal1 eq3_4_2_metal1 2147.09
rq3_1_2_q3_4_3_metal1 eq3_1_2_metal1 eq3_4_3_metal1 2510.35
rq3_1_2_q3_4_4_metal1 eq3_1_2_metal1 eq3_4_4_metal1 2607.35
rq3_1_3_metal1 eq3_1_3_metal1 0 57.0326
rq3_1_3_q3_1_4_metal1 eq3_1_3_metal1 eq3_1_4_metal1 26.0618
rq3_1_3_q3_2_1_metal1 eq3_1_3_metal1 eq3_2_1_metal1 50.2691
rq3_1_3_q3_2_2_metal1 eq3_1_3_metal1 eq3_2_2_metal1 68.6943
rq3_1_3_q3_2_3_metal1 eq3_1_3_metal1 eq3_2_3_metal1 89.751
rq3_1_3_q3_3_1_metal1 eq3_1_3_metal1 eq3_3_1_metal1 222.238
rq3_1_3_q3_3_2_metal1 eq3_1_3_metal1 eq3_3_2_metal1 317.646
rq3_1_3_q3_3_3_metal1 eq3_1_3_metal1 eq3_3_3_metal1 452.12
rq3_1_3_q3_3_4_metal1 eq3_1_3_metal1 eq3_3_4_metal1 638.038
rq3_1_3_q3_3_5_metal1 eq3_1_3_metal1 eq3_3_5_metal1 885.224
rq3_1_3_q3_4_1_metal1 eq3_1_3_metal1 eq3_4_1_metal1 1288.65
rq3_1_3_q3_4_2_metal1 eq3_1_3_metal1 eq3_4_2_metal1 1695.46
rq3_1_3_q3_4_3_metal1 eq3_1_3_metal1 eq3_4_3_metal1 2077.24
rq3_1_3_q3_4_4_metal1 eq3_1_3_metal1 eq3_4_4_metal1 2290.71
rq3_1_4_metal1 eq3_1_4_metal1 0 76.3552
rq3_1_4_q3_2_1_metal1 eq3_1_4_metal1 eq3_2_1_metal1 36.0845
rq3_1_4_q3_2_2_metal1 eq3_1_4_metal1 eq3_2_2_metal1 49.3118
rq3_1_4_q3_2_3_metal1 eq3_1_4_metal1 eq3_2_3_metal1 64.4303
rq3_1_4_q3_3_1_metal1 eq3_1_4_metal1 eq3_3_1_metal1 159.624
rq3_1_4_q3_3_2_metal1 eq3_1_4_metal1 eq3_3_2_metal1 228.275
rq3_1_4_q3_3_3_metal1 eq3_1_4_metal1 eq3_3_3_metal1 325.275
rq3_1_4_q3_3_4_metal1 eq3_1_4_metal1 eq3_3_4_metal1 460.058
rq3_1_4_q3_3_5_metal1 eq3_1_4_metal1 eq3_3_5_metal1 641.094
rq3_1_4_q3_4_1_metal1 eq3_1_4_metal1 eq3_4_1_metal1 943.516
rq3_1_4_q3_4_2_metal1 eq3_1_4_metal1 eq3_4_2_metal1 1263.06
rq3_1_4_q3_4_3_metal1 eq3_1_4_metal1 eq3_4_3_metal1 1592.33
rq3_1_4_q3_4_4_metal1 eq3_1_4_metal1 eq3_4_4_metal1 1827.55
rq3_2_1_metal1 eq3_2_1_metal1 0 146.812
rq3_2_1_q3_2_2_metal1 eq3_2_1_metal1 eq3_2_2_metal1 25.1474
rq3_2_1_q3_2_3_metal1 eq3_2_1_metal1 eq3_2_3_metal1 32.866
rq3_2_1_q3_3_1_metal1 eq3_2_1_metal1 eq3_3_1_metal1 81.4606
rq3_2_1_q3_3_2_metal1 eq3_2_1_metal1 eq3_3_2_metal1 116.549
rq3_2_1_q3_3_3_metal1 eq3_2_1_metal1 eq3_3_3_metal1 166.231
rq3_2_1_q3_3_4_metal1 eq3_2_1_metal1 eq3_3_4_metal1 235.56
rq3_2_1_q3_3_5_metal1 eq3_2_1_metal1 eq3_3_5_metal1 329.494
rq3_2_1_q3_4_1_metal1 eq3_2_1_metal1 eq3_4_1_metal1 489.57
rq3_2_1_q3_4_2_metal1 eq3_2_1_metal1 eq3_4_2_metal1 665.626
rq3_2_1_q3_4_3_metal1 eq3_2_1_metal1 eq3_4_3_metal1 861.901
rq3_2_1_q3_4_4_metal1 eq3_2_1_metal1 eq3_4_4_metal1 1029.62
rq3_2_2_metal1 eq3_2_2_metal1 0 199.958
rq3_2_2_q3_2_3_metal1 eq3_2_2_metal1 eq3_2_3_metal1 24.4653
rq3_2_2_q3_3_1_metal1 eq3_2_2_metal1 eq3_3_1_metal1 60.6566
rq3_2_2_q3_3_2_metal1 eq3_2_2_metal1 eq3_3_2_metal1 86.7907
rq3_2_2_q3_3_3_metal1 eq3_2_2_metal1 eq3_3_3_metal1 123.806
rq3_2_2_q3_3_4_metal1 eq3_2_2_metal1 eq3_3_4_metal1 175.497
rq3_2_2_q3_3_5_metal1 eq3_2_2_metal1 eq3_3_5_metal1 245.632
rq3_2_2_q3_4_1_metal1 eq3_2_2_metal1 eq3_4_1_metal1 365.543
rq3_2_2_q3_4_2_metal1 eq3_2_2_metal1 eq3_4_2_metal1 498.299
rq3_2_2_q3_4_3_metal1 eq3_2_2_metal1 eq3_4_3_metal1 648.222
rq3_2_2_q3_4_4_metal1 eq3_2_2_metal1 eq3_4_4_metal1 779.946
rq3_2_3_metal1 eq3_2_3_metal1 0 259.713
rq3_2_3_q3_3_1_metal1 eq3_2_3_metal1 eq3_3_1_metal1 43.7184
rq3_2_3_q3_3_2_metal1 eq3_2_3_metal1 eq3_3_2_metal1 62.5571
rq3_2_3_q3_3_3_metal1 eq3_2_3_metal1 eq3_3_3_metal1 89.2445
rq3_2_3_q3_3_4_metal1 eq3_2_3_metal1 eq3_3_4_metal1 126.526
rq3_2_3_q3_3_5_metal1 eq3_2_3_metal1 eq3_3_5_metal1 177.15
rq3_2_3_q3_4_1_metal1 eq3_2_3_metal1 eq3_4_1_metal1 263.856
rq3_2_3_q3_4_2_metal1 eq3_2_3_metal1 eq3_4_2_metal1 360.189
rq3_2_3_q3_4_3_metal1 eq3_2_3_metal1 eq3_4_3_metal1 469.737
rq3_2_3_q3_4_4_metal1 eq3_2_3_metal1 eq3_4_4_metal1 567.423
rq3_3_1_metal1 eq3_3_1_metal1 0 603.841
rq3_3_1_q3_3_2_metal1 eq3_3_1_metal1 eq3_3_2_metal1 26.0202
rq3_3_1_q3_3_3_metal1 eq3_3_1_metal1 eq3_3_3_metal1 37.1324
rq3_3_1_q3_3_4_metal1 eq3_3_1_metal1 eq3_3_4_metal1 52.6535
rq3_3_1_q3_3_5_metal1 eq3_3_1_metal1 eq3_3_5_metal1 73.7457
rq3_3_1_q3_4_1_metal1 eq3_3_1_metal1 eq3_4_1_metal1 109.936
rq3_3_1_q3_4_2_metal1 eq3_3_1_metal1 eq3_4_2_metal1 150.292
rq3_3_1_q3_4_3_metal1 eq3_3_1_metal1 eq3_4_3_metal1 196.51
rq3_3_1_q3_4_4_metal1 eq3_3_1_metal1 eq3_4_4_metal1 238.351
rq3_3_2_metal1 eq3_3_2_metal1 0 811.724
rq3_3_2_q3_3_3_metal1 eq3_3_2_metal1 eq3_3_3_metal1 28.4921
rq3_3_2_q3_3_4_metal1 eq3_3_2_metal1 eq3_3_4_metal1 40.4125
rq3_3_2_q3_3_5_metal1 eq3_3_2_metal1 eq3_3_5_metal1 56.6029
rq3_3_2_q3_4_1_metal1 eq3_3_2_metal1 eq3_4_1_metal1 84.3876
rq3_3_2_q3_4_2_metal1 eq3_3_2_metal1 eq3_4_2_metal1 115.381
rq3_3_2_q3_4_3_metal1 eq3_3_2_metal1 eq3_4_3_metal1 150.9
rq3_3_2_q3_4_4_metal1 eq3_3_2_metal1 eq3_4_4_metal1 183.099
rq3_3_3_metal1 eq3_3_3_metal1 0 1030.6
rq3_3_3_q3_3_4_metal1 eq3_3_3_metal1 eq3_3_4_metal1 29.6095
rq3_3_3_q3_3_5_metal1 eq3_3_3_metal1 eq3_3_5_metal1 41.4835
rq3_3_3_q3_4_1_metal1 eq3_3_3_metal1 eq3_4_1_metal1 61.8494
rq3_3_3_q3_4_2_metal1 eq3_3_3_metal1 eq3_4_2_metal1 84.5713
rq3_3_3_q3_4_3_metal1 eq3_3_3_metal1 eq3_4_3_metal1 110.621
rq3_3_3_q3_4_4_metal1 eq3_3_3_metal1 eq3_4_4_metal1 134.255
rq3_3_4_metal1 eq3_3_4_metal1 0 1195.16
rq3_3_4_q3_3_5_metal1 eq3_3_4_metal1 eq3_3_5_metal1 29.6431
rq3_3_4_q3_4_1_metal1 eq3_3_4_metal1 eq3_4_1_metal1 44.2087
rq3_3_4_q3_4_2_metal1 eq3_3_4_metal1 eq3_4_2_metal1 60.4522
rq3_3_4_q3_4_3_metal1 eq3_3_4_metal1 eq3_4_3_metal1 79.0785
rq3_3_4_q3_4_4_metal1 eq3_3_4_metal1 eq3_4_4_metal1 95.9845
rq3_3_5_metal1 eq3_3_5_metal1 0 1229.19
rq3_3_5_q3_4_1_metal1 eq3_3_5_metal1 eq3_4_1_metal1 31.1938
rq3_3_5_q3_4_2_metal1 eq3_3_5_metal1 eq3_4_2_metal1 42.6566
rq3_3_5_q3_4_3_metal1 eq3_3_5_metal1 eq3_4_3_metal1 55.8018
rq3_3_5_q3_4_4_metal1 eq3_3_5_metal1 eq3_4_4_metal1 67.7354
rq3_4_1_metal1 eq3_4_1_metal1 0 1090.95
rq3_4_1_q3_4_2_metal1 eq3_4_1_metal1 eq3_4_2_metal1 28.0146
rq3_4_1_q3_4_3_metal1 eq3_4_1_metal1 eq3_4_3_metal1 36.6576
rq3_4_1_q3_4_4_metal1 eq3_4_1_metal1 eq3_4_4_metal1 44.4985
rq3_4_2_metal1 eq3_4_2_metal1 0 891.509
rq3_4_2_q3_4_3_metal1 eq3_4_2_metal1 eq3_4_3_metal1 25.9575
rq3_4_2_q3_4_4_metal1 eq3_4_2_metal1 eq3_4_4_metal1 31.5173
rq3_4_3_metal1 eq3_4_3_metal1 0 678.051
rq3_4_3_q3_4_4_metal1 eq3_4_3_metal1 eq3_4_4_metal1 22.1326
rq3_4_4_metal1 eq3_4_4_metal1 0 494.412
.control
op
let ic1_1_plain = 1000 * i(vc1_1_plain)
let ic1_2_plain = 1000 * i(vc1_2_plain)
let ic1_3_plain = 1000 * i(vc1_3_plain)
let ic1_4_plain = 1000 * i(vc1_4_plain)
let ic2_1_plain = 1000 * i(vc2_1_plain)
let ic2_2_plain = 1000 * i(vc2_2_plain)
let ic2_3_plain = 1000 * i(vc2_3_plain)
let ic2_4_plain = 1000 * i(vc2_4_plain)
let ic3_1_plain = 1000 * i(vc3_1_plain)
let ic3_2_plain = 1000 * i(vc3_2_plain)
let ic3_3_plain = 1000 * i(vc3_3_plain)
let ic3_4_plain = 1000 * i(vc3_4_plain)
let icc_plain = ic1_1_plain + ic1_2_plain + ic1_3_plain + ic1_4_plain + ic2_1_plain + ic2_2_plain + ic2_3_plain + ic2_4_plain + ic3_1_plain + ic3_2_plain + ic3_3_plain + ic3_4_plain
print ic1_1_plain ic1_2_plain ic1_3_plain ic1_4_plain ic2_1_plain ic2_2_plain ic2_3_plain ic2_4_plain ic3_1_plain ic3_2_plain ic3_3_plain ic3_4_plain icc_plain
let ic1_1_series = 1000 * i(vc1_1_series)
let ic1_2_series = 1000 * i(vc1_2_series)
let ic1_3_series = 1000 * i(vc1_3_series)
let ic1_4_series = 1000 * i(vc1_4_series)
let ic2_1_series = 1000 * i(vc2_1_series)
let ic2_2_series = 1000 * i(vc2_2_series)
let ic2_3_series = 1000 * i(vc2_3_series)
let ic2_4_series = 1000 * i(vc2_4_series)
let ic3_1_series = 1000 * i(vc3_1_series)
let ic3_2_series = 1000 * i(vc3_2_series)
let ic3_3_series = 1000 * i(vc3_3_series)
let ic3_4_series = 1000 * i(vc3_4_series)
let icc_series = ic1_1_series + ic1_2_series + ic1_3_series + ic1_4_series + ic2_1_series + ic2_2_series + ic2_3_series + ic2_4_series + ic3_1_series + ic3_2_series + ic3_3_series + ic3_4_series
print ic1_1_series ic1_2_series ic1_3_series ic1_4_series ic2_1_series ic2_2_series ic2_3_series ic2_4_series ic3_1_series ic3_2_series ic3_3_series ic3_4_series icc_series
let ic1_1_pin = 1000 * i(vc1_1_pin)
let ic1_2_pin = 1000 * i(vc1_2_pin)
let ic1_3_pin = 1000 * i(vc1_3_pin)
let ic1_4_pin = 1000 * i(vc1_4_pin)
let ic2_1_pin = 1000 * i(vc2_1_pin)
let ic2_2_pin = 1000 * i(vc2_2_pin)
let ic2_3_pin = 1000 * i(vc2_3_pin)
let ic2_4_pin = 1000 * i(vc2_4_pin)
let ic3_1_pin = 1000 * i(vc3_1_pin)
let ic3_2_pin = 1000 * i(vc3_2_pin)
let ic3_3_pin = 1000 * i(vc3_3_pin)
let ic3_4_pin = 1000 * i(vc3_4_pin)
let icc_pin = ic1_1_pin + ic1_2_pin + ic1_3_pin + ic1_4_pin + ic2_1_pin + ic2_2_pin + ic2_3_pin + ic2_4_pin + ic3_1_pin + ic3_2_pin + ic3_3_pin + ic3_4_pin
print ic1_1_pin ic1_2_pin ic1_3_pin ic1_4_pin ic2_1_pin ic2_2_pin ic2_3_pin ic2_4_pin ic3_1_pin ic3_2_pin ic3_3_pin ic3_4_pin icc_pin
let ic1_1_metal1 = 1000 * i(vc1_1_metal1)
let ic1_2_metal1 = 1000 * i(vc1_2_metal1)
let ic1_3_metal1 = 1000 * i(vc1_3_metal1)
let ic1_4_metal1 = 1000 * i(vc1_4_metal1)
let ic2_1_metal1 = 1000 * i(vc2_1_metal1)
let ic2_2_metal1 = 1000 * i(vc2_2_metal1)
let ic2_3_metal1 = 1000 * i(vc2_3_metal1)
let ic2_4_metal1 = 1000 * i(vc2_4_metal1)
let ic3_1_metal1 = 1000 * i(vc3_1_metal1)
let ic3_2_metal1 = 1000 * i(vc3_2_metal1)
let ic3_3_metal1 = 1000 * i(vc3_3_metal1)
let ic3_4_metal1 = 1000 * i(vc3_4_metal1)
let icc_metal1 = ic1_1_metal1 + ic1_2_metal1 + ic1_3_metal1 + ic1_4_metal1 + ic2_1_metal1 + ic2_2_metal1 + ic2_3_metal1 + ic2_4_metal1 + ic3_1_metal1 + ic3_2_metal1 + ic3_3_metal1 + ic3_4_metal1
print ic1_1_metal1 ic1_2_metal1 ic1_3_metal1 ic1_4_metal1 ic2_1_metal1 ic2_2_metal1 ic2_3_metal1 ic2_4_metal1 ic3_1_metal1 ic3_2_metal1 ic3_3_metal1 ic3_4_metal1 icc_metal1
.endc
.end
