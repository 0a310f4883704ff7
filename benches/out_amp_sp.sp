out_amp_sp: S-parameters and mu of out_amp biased by tap_bias, with and without the supply lead
.param llead=0
.param rlead=0

* ports
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

* supply through the lead
vsupply feed 0 {vdd}
lsupply feed lead {llead}
rsupply lead vcc {rlead}

* amplifier and its bias, the taps' trim sinks held at 0.95 V
xamp in out vcc bias1 bias2 0 out_amp
xbias vcc bias1 bias2 tsink1 tsink2 tsink3 tsink4 trim1 trim2 trim3 trim4 0 tap_bias
vtsink1 tsink1 0 0.95
vtsink2 tsink2 0 0.95
vtsink3 tsink3 0 0.95
vtsink4 tsink4 0 0.95

.control
set leads = ( 0 1n )
set resistances = ( 0 0.5 )
set index = 1
foreach case bare lead
  sp lin 3000 100meg 300G
  let d = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - conj(s_1_1)*d) + mag(s_1_2*s_2_1))
  let s21_db = db(s_2_1)
  let s11_db = db(s_1_1)
  let s22_db = db(s_2_2)
  meas sp gain_db_$case find s21_db at=140G
  meas sp s21_105_db_$case find s21_db at=105G
  meas sp s11_worst_db_$case max s11_db from=135G to=145G
  meas sp s22_worst_db_$case max s22_db from=135G to=145G
  meas sp mu_min_$case min mu from=1G to=300G
  meas sp mu_min_hz_$case min_at mu from=1G to=300G
  meas sp mu_full_$case min mu
  meas sp mu_gain_band_$case min mu from=60G to=300G
  meas sp mu_gain_band_hz_$case min_at mu from=60G to=300G

  * 3 dB band walked out from 140 GHz, because meas when crashes ngspice 45 on an sp sweep
  let hz = real(frequency)
  let step = hz[1] - hz[0]
  let threshold = gain_db_$case - 3
  let last = length(hz) - 1
  let low = floor((140e9 - hz[0]) / step + 0.5)
  let high = low
  while low gt 0
    if s21_db[low - 1] lt threshold
      break
    end
    let low = low - 1
  end
  while high lt last
    if s21_db[high + 1] lt threshold
      break
    end
    let high = high + 1
  end
  let low_hz = hz[low]
  if low gt 0
    let low_hz = hz[low] - step * (s21_db[low] - threshold) / (s21_db[low] - s21_db[low - 1])
  end
  let high_hz = hz[high]
  if high lt last
    let high_hz = hz[high] + step * (s21_db[high] - threshold) / (s21_db[high] - s21_db[high + 1])
  end
  let bw3db_ghz_$case = (high_hz - low_hz) / 1e9
  let bw3db_low_ghz_$case = low_hz / 1e9
  let bw3db_high_ghz_$case = high_hz / 1e9
  print bw3db_ghz_$case bw3db_low_ghz_$case bw3db_high_ghz_$case

  let index = $index + 1
  set index = "$&index"
  if $index le 2
    alterparam llead = $leads[$index]
    alterparam rlead = $resistances[$index]
    reset
  end
end

* worse of the two cases; the bare run's figures stay in the first plot
let gain_db = (sp1.gain_db_bare lt gain_db_lead) * sp1.gain_db_bare + (sp1.gain_db_bare ge gain_db_lead) * gain_db_lead
let s21_105_db = (sp1.s21_105_db_bare lt s21_105_db_lead) * sp1.s21_105_db_bare + (sp1.s21_105_db_bare ge s21_105_db_lead) * s21_105_db_lead
let s11_worst_db = (sp1.s11_worst_db_bare gt s11_worst_db_lead) * sp1.s11_worst_db_bare + (sp1.s11_worst_db_bare le s11_worst_db_lead) * s11_worst_db_lead
let s22_worst_db = (sp1.s22_worst_db_bare gt s22_worst_db_lead) * sp1.s22_worst_db_bare + (sp1.s22_worst_db_bare le s22_worst_db_lead) * s22_worst_db_lead
let bw3db_ghz = (sp1.bw3db_ghz_bare lt bw3db_ghz_lead) * sp1.bw3db_ghz_bare + (sp1.bw3db_ghz_bare ge bw3db_ghz_lead) * bw3db_ghz_lead
let mu_min = (sp1.mu_min_bare lt mu_min_lead) * sp1.mu_min_bare + (sp1.mu_min_bare ge mu_min_lead) * mu_min_lead
let mu_full = (sp1.mu_full_bare lt mu_full_lead) * sp1.mu_full_bare + (sp1.mu_full_bare ge mu_full_lead) * mu_full_lead
let mu_gain_band = (sp1.mu_gain_band_bare lt mu_gain_band_lead) * sp1.mu_gain_band_bare + (sp1.mu_gain_band_bare ge mu_gain_band_lead) * mu_gain_band_lead
print gain_db s21_105_db s11_worst_db s22_worst_db bw3db_ghz mu_min mu_full mu_gain_band
.endc
.end
