* tap_bias
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt tap_bias vcc bias1 bias2 tsink1 tsink2 tsink3 tsink4 trim1 trim2 trim3 trim4 gnd
* output amplifier master
xrmaster vcc master gnd rppd w=1u l=57.725u b=0
xmmaster master master gnd gnd sg13_lv_nmos w=4u l=1u ng=2
* out_amp bias
xmbias1 bias1 master gnd gnd sg13_lv_nmos w=4u l=1u ng=2
xmbias2 bias2 master gnd gnd sg13_lv_nmos w=4u l=1u ng=2
* tap trims, each with its own reference
xrtrim1 vcc trim1 gnd rppd w=1u l=115.72u b=0
xmreference1 trim1 trim1 gnd gnd sg13_lv_nmos w=2u l=1u ng=1
xmtrim1 tsink1 trim1 gnd gnd sg13_lv_nmos w=8u l=1u ng=4
xrtrim2 vcc trim2 gnd rppd w=1u l=115.72u b=0
xmreference2 trim2 trim2 gnd gnd sg13_lv_nmos w=2u l=1u ng=1
xmtrim2 tsink2 trim2 gnd gnd sg13_lv_nmos w=24u l=1u ng=12
xrtrim3 vcc trim3 gnd rppd w=1u l=115.72u b=0
xmreference3 trim3 trim3 gnd gnd sg13_lv_nmos w=2u l=1u ng=1
xmtrim3 tsink3 trim3 gnd gnd sg13_lv_nmos w=28u l=1u ng=14
xrtrim4 vcc trim4 gnd rppd w=1u l=115.72u b=0
xmreference4 trim4 trim4 gnd gnd sg13_lv_nmos w=2u l=1u ng=1
xmtrim4 tsink4 trim4 gnd gnd sg13_lv_nmos w=12u l=1u ng=6
.ends
