chain_noise: noise figure of the schematic filter at 140 GHz from a 50 ohm source, with and without the supply lead
* written by runtap.benches.decks from runtap.design; edit those, not this file
.param lead=1
vsupply supply 0 {vdd}
rlead supply lead_end {lead ? 0.5 : 1u}
llead lead_end vcc {lead ? 1n : 1f}
vin source 0 dc 0 ac 1
rsource source rf_in 50
* the load is the next stage, so its noise is left out
rload rf_out 0 50 noisy=0
xlines rf_in tap1 tap2 tap3 tap4 out1 out2 out3 out4 combined vcc rail1 rail2 rail3 rail4 0 chain_lines
xtermination tap4 0 rterm
xwamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 rail1 rail2 rail3 rail4 sense1 sense2 sense3 sense4 0 wamp
xbias vcc bias1 bias2 sense1 sense2 sense3 sense4 trim1 trim2 trim3 trim4 0 tap_bias
xoutput combined rf_out vcc bias1 bias2 0 out_amp
* the source resistor runs at the bench's 27 C; the noise figure refers to 290 K
.control
noise v(rf_out) vin lin 1 140G 140G
let added = inoise_spectrum^2 - 4 * 1.380649e-23 * 300.15 * 50
let figure = 10 * log10(1 + added / (4 * 1.380649e-23 * 290 * 50))
set lead_value = "$&figure"
alterparam lead = 0
reset
noise v(rf_out) vin lin 1 140G 140G
let added = inoise_spectrum^2 - 4 * 1.380649e-23 * 300.15 * 50
let figure = 10 * log10(1 + added / (4 * 1.380649e-23 * 290 * 50))
set bare_value = "$&figure"
let nf_lead_db = $lead_value
let nf_bare_db = $bare_value
let nf_db = nf_bare_db
if nf_lead_db > nf_bare_db
  let nf_db = nf_lead_db
end
echo nf_lead_db = $&nf_lead_db
echo nf_bare_db = $&nf_bare_db
echo nf_db = $&nf_db
.endc
.end
