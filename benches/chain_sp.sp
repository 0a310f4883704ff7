chain_sp: S-parameters of the schematic filter, with and without the supply lead
* written by runtap.benches.decks from runtap.design; edit those, not this file
.param lead=1
vsupply supply 0 {vdd}
rlead supply lead_end {lead ? 0.5 : 1u}
llead lead_end vcc {lead ? 1n : 1f}
* ports; trims open, at their nominal setting
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xlines rf_in tap1 tap2 tap3 tap4 out1 out2 out3 out4 combined vcc rail1 rail2 rail3 rail4 0 chain_lines
xtermination tap4 0 rterm
xwamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 rail1 rail2 rail3 rail4 sense1 sense2 sense3 sense4 0 wamp
xbias vcc bias1 bias2 sense1 sense2 sense3 sense4 trim1 trim2 trim3 trim4 0 tap_bias
xoutput combined rf_out vcc bias1 bias2 0 out_amp
.control
op
let icc_ma = -1000 * i(vsupply)
print icc_ma
sp lin 600 0.5G 300G 0
wrdata s_lead.txt s_1_1 s_1_2 s_2_1 s_2_2
sp dec 10 100meg 1G 0
wrdata s_lead_low.txt s_1_1 s_1_2 s_2_1 s_2_2
alterparam lead = 0
reset
sp lin 600 0.5G 300G 0
wrdata s_bare.txt s_1_1 s_1_2 s_2_1 s_2_2
sp dec 10 100meg 1G 0
wrdata s_bare_low.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
