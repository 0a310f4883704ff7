chain_op: operating point of the schematic filter, with and without the supply lead
* written by runtap.benches.decks from runtap.design; edit those, not this file
.param lead=1
vsupply supply 0 {vdd}
rlead supply lead_end {lead ? 0.5 : 1u}
llead lead_end vcc {lead ? 1n : 1f}
rsource rf_in 0 50
rload rf_out 0 50
xlines rf_in tap1 tap2 tap3 tap4 out1 out2 out3 out4 combined vcc rail1 rail2 rail3 rail4 0 chain_lines
xtermination tap4 0 rterm
xwamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 rail1 rail2 rail3 rail4 sense1 sense2 sense3 sense4 0 wamp
xbias vcc bias1 bias2 sense1 sense2 sense3 sense4 trim1 trim2 trim3 trim4 0 tap_bias
xoutput combined rf_out vcc bias1 bias2 0 out_amp
.control
op
let icc = -1000 * i(vsupply)
set icc_lead = "$&icc"
let current = 1000 * (@q.xwamp.xwamp1.xq1.qnpn13g2[ic])
echo tap1_ic_ma_lead = $&current
let current = 1000 * (@q.xwamp.xwamp2.xq1.qnpn13g2[ic] + @q.xwamp.xwamp2.xq2.qnpn13g2[ic] + @q.xwamp.xwamp2.xq3.qnpn13g2[ic] + @q.xwamp.xwamp2.xq4.qnpn13g2[ic] + @q.xwamp.xwamp2.xq5.qnpn13g2[ic] + @q.xwamp.xwamp2.xq6.qnpn13g2[ic])
echo tap2_ic_ma_lead = $&current
let current = 1000 * (@q.xwamp.xwamp3.xq1.qnpn13g2[ic] + @q.xwamp.xwamp3.xq2.qnpn13g2[ic] + @q.xwamp.xwamp3.xq3.qnpn13g2[ic] + @q.xwamp.xwamp3.xq4.qnpn13g2[ic] + @q.xwamp.xwamp3.xq5.qnpn13g2[ic] + @q.xwamp.xwamp3.xq6.qnpn13g2[ic])
echo tap3_ic_ma_lead = $&current
let current = 1000 * (@q.xwamp.xwamp4.xq1.qnpn13g2[ic] + @q.xwamp.xwamp4.xq2.qnpn13g2[ic])
echo tap4_ic_ma_lead = $&current
echo icc_ma_lead = $icc_lead
alterparam lead = 0
reset
op
let icc = -1000 * i(vsupply)
set icc_bare = "$&icc"
let current = 1000 * (@q.xwamp.xwamp1.xq1.qnpn13g2[ic])
echo tap1_ic_ma_bare = $&current
let current = 1000 * (@q.xwamp.xwamp2.xq1.qnpn13g2[ic] + @q.xwamp.xwamp2.xq2.qnpn13g2[ic] + @q.xwamp.xwamp2.xq3.qnpn13g2[ic] + @q.xwamp.xwamp2.xq4.qnpn13g2[ic] + @q.xwamp.xwamp2.xq5.qnpn13g2[ic] + @q.xwamp.xwamp2.xq6.qnpn13g2[ic])
echo tap2_ic_ma_bare = $&current
let current = 1000 * (@q.xwamp.xwamp3.xq1.qnpn13g2[ic] + @q.xwamp.xwamp3.xq2.qnpn13g2[ic] + @q.xwamp.xwamp3.xq3.qnpn13g2[ic] + @q.xwamp.xwamp3.xq4.qnpn13g2[ic] + @q.xwamp.xwamp3.xq5.qnpn13g2[ic] + @q.xwamp.xwamp3.xq6.qnpn13g2[ic])
echo tap3_ic_ma_bare = $&current
let current = 1000 * (@q.xwamp.xwamp4.xq1.qnpn13g2[ic] + @q.xwamp.xwamp4.xq2.qnpn13g2[ic])
echo tap4_ic_ma_bare = $&current
echo icc_ma_bare = $icc_bare
let icc_ma = $icc_lead
if $icc_bare > $icc_lead
  let icc_ma = $icc_bare
end
echo icc_ma = $&icc_ma
.endc
.end
