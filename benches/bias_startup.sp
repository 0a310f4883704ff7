bias_startup: supply current of the schematic filter after a 1 us ramp of vcc, with and without the supply lead
* written by runtap.benches.decks from runtap.design; edit those, not this file
.param lead=1
vsupply supply 0 pwl(0 0 1u {vdd})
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
tran 5n 20u
let icc = -i(vsupply)
wrdata startup_lead.txt icc
alterparam lead = 0
reset
tran 5n 20u
let icc = -i(vsupply)
wrdata startup_bare.txt icc
.endc
.end
