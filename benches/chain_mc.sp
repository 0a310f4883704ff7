chain_mc: image rejection of the schematic filter in one mismatch sample, trims nominal
* written by runtap.benches.decks from runtap.design; edit those, not this file
.param lead=1
vsupply supply 0 {vdd}
rlead supply lead_end {lead ? 0.5 : 1u}
llead lead_end vcc {lead ? 1n : 1f}
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xlines rf_in tap1 tap2 tap3 tap4 out1 out2 out3 out4 combined vcc rail1 rail2 rail3 rail4 0 chain_lines
xtermination tap4 0 rterm
xwamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 rail1 rail2 rail3 rail4 sense1 sense2 sense3 sense4 0 wamp
xbias vcc bias1 bias2 sense1 sense2 sense3 sense4 trim1 trim2 trim3 trim4 0 tap_bias
xoutput combined rf_out vcc bias1 bias2 0 out_amp
* 105 and 140 GHz are the sweep's ends; a tap's weight is the transfer from its tap to its
* combiner port, and its phase is taken after turning it back by the tap's centre, so that a
* weight near 180 degrees cannot wrap; the report refuses a phase more than 90 degrees off centre
.control
sp lin 36 105G 140G 0
let rejection = db(s_2_1[35]) - db(s_2_1[0])
set lead_value = "$&rejection"
ac lin 36 105G 140G
let weight = v(out1)[0] / v(tap1)[0]
let weight_db = db(weight)
let centre = -150 * pi / 180
let turned = weight * (cos(centre) - j(sin(centre)))
let weight_deg = 180 / pi * (centre + ph(turned))
echo weight1_db = $&weight_db
echo weight1_deg = $&weight_deg
let weight = v(out2)[0] / v(tap2)[0]
let weight_db = db(weight)
let centre = -170 * pi / 180
let turned = weight * (cos(centre) - j(sin(centre)))
let weight_deg = 180 / pi * (centre + ph(turned))
echo weight2_db = $&weight_db
echo weight2_deg = $&weight_deg
let weight = v(out3)[0] / v(tap3)[0]
let weight_db = db(weight)
let centre = -162 * pi / 180
let turned = weight * (cos(centre) - j(sin(centre)))
let weight_deg = 180 / pi * (centre + ph(turned))
echo weight3_db = $&weight_db
echo weight3_deg = $&weight_deg
let weight = v(out4)[0] / v(tap4)[0]
let weight_db = db(weight)
let centre = 165 * pi / 180
let turned = weight * (cos(centre) - j(sin(centre)))
let weight_deg = 180 / pi * (centre + ph(turned))
echo weight4_db = $&weight_db
echo weight4_deg = $&weight_deg
alterparam lead = 0
reset
sp lin 36 105G 140G 0
let rejection_bare_db = db(s_2_1[35]) - db(s_2_1[0])
let rejection_lead_db = $lead_value
let rejection_db = rejection_bare_db
if rejection_lead_db < rejection_bare_db
  let rejection_db = rejection_lead_db
end
echo rejection_lead_db = $&rejection_lead_db
echo rejection_bare_db = $&rejection_bare_db
echo rejection_db = $&rejection_db
.endc
.end
