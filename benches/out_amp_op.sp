out_amp_op: operating point of out_amp biased by tap_bias
xamp in out vcc bias1 bias2 0 out_amp
xbias vmaster bias1 bias2 tsink1 tsink2 tsink3 tsink4 trim1 trim2 trim3 trim4 0 tap_bias

* out_amp through the lead resistance; tap_bias on a supply of its own so that icc_ma is out_amp's alone
vsupply feed 0 {vdd}
rlead feed vcc 0.5
vmaster vmaster 0 {vdd}

* the taps' trim sinks held in the middle of their range, trims open
vtsink1 tsink1 0 0.95
vtsink2 tsink2 0 0.95
vtsink3 tsink3 0 0.95
vtsink4 tsink4 0 0.95

* port terminations
rin in 0 50
rout out 0 50

.control
op

* stages, references and turnarounds
let ic_stage1_ma = 1000 * (@q.xamp.xq1_1.qnpn13g2[ic] + @q.xamp.xq1_2.qnpn13g2[ic])
let ic_stage2_ma = 1000 * (@q.xamp.xq2_1.qnpn13g2[ic] + @q.xamp.xq2_2.qnpn13g2[ic])
let ic_reference1_ma = 1000 * @q.xamp.xqreference1_1.qnpn13g2[ic]
let ic_reference2_ma = 1000 * @q.xamp.xqreference2_1.qnpn13g2[ic]
let i_reference1_ma = 1000 * @n.xamp.xmmirror1.nsg13_lv_pmos[ids]
let i_reference2_ma = 1000 * @n.xamp.xmmirror2.nsg13_lv_pmos[ids]
let i_turnaround1_ma = 1000 * @n.xamp.xmdiode1.nsg13_lv_pmos[ids]
let i_turnaround2_ma = 1000 * @n.xamp.xmdiode2.nsg13_lv_pmos[ids]
let icc_ma = -1000 * i(vsupply)
let i_master_ma = -1000 * i(vmaster)
let i_trim1_ma = -1000 * i(vtsink1)
let i_trim2_ma = -1000 * i(vtsink2)
let i_trim3_ma = -1000 * i(vtsink3)
let i_trim4_ma = -1000 * i(vtsink4)
print ic_stage1_ma ic_stage2_ma ic_reference1_ma ic_reference2_ma
print i_reference1_ma i_reference2_ma i_turnaround1_ma i_turnaround2_ma
print icc_ma i_master_ma i_trim1_ma i_trim2_ma i_trim3_ma i_trim4_ma

* stage against reference, which the matched base feeds keep near 1
let stage1_over_reference = ic_stage1_ma / (2 * ic_reference1_ma)
let stage2_over_reference = ic_stage2_ma / (2 * ic_reference2_ma)
print stage1_over_reference stage2_over_reference

* headroom: drain-source voltage over saturation voltage, and the PMOS overdrive
let vov_mirror1 = v(vcc) - v(bias1) - @n.xamp.xmmirror1.nsg13_lv_pmos[vth]
let vov_mirror2 = v(vcc) - v(bias2) - @n.xamp.xmmirror2.nsg13_lv_pmos[vth]
let headroom_mirror1 = v(vcc) - v(xamp.r1) - @n.xamp.xmmirror1.nsg13_lv_pmos[vdss]
let headroom_mirror2 = v(vcc) - v(xamp.r2) - @n.xamp.xmmirror2.nsg13_lv_pmos[vdss]
let headroom_bias1 = v(bias1) - @n.xbias.xmbias1.nsg13_lv_nmos[vdss]
let headroom_bias2 = v(bias2) - @n.xbias.xmbias2.nsg13_lv_nmos[vdss]
let headroom_trim = 0.8 - @n.xbias.xmtrim3.nsg13_lv_nmos[vdss]
print vov_mirror1 vov_mirror2 headroom_mirror1 headroom_mirror2 headroom_bias1 headroom_bias2 headroom_trim
.endc
.end
