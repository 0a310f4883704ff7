unit_vbe: base-emitter voltage of one unit at 0.75 mA with its area at 1 and at 1.1
vc c 0 1.0
vb b 0 0.87
x1 c b 0 0 npn13g2_ring

* the base voltage is stepped until the collector carries 0.75 mA, for each area
.control
foreach area 1.0 1.1
  alter @q.x1.xq1.qnpn13g2[area] = $area
  let base = 0.85
  let step = 0
  while step < 30
    alter vb dc = base
    op
    let base = base + 0.025865 * ln(0.75e-3 / (-i(vc))) * 0.7
    let step = step + 1
  end
  set vbe_$area = "$&base"
end
let shift_mv = 1000 * ($vbe_1.0 - $vbe_1.1)
let ideal_mv = 1000 * 0.025865 * ln(1.1)
let ratio = shift_mv / ideal_mv
echo shift_mv = $&shift_mv
echo ideal_mv = $&ideal_mv
echo ratio = $&ratio
.endc
.end
