* pair: input offset of the reference pair case

.param vdd=1.8
.param itail=20u
.param span=0.025
.csparam vdd={vdd}
.csparam span={span}

* gates about vdd/3 and drains held at 2 vdd/3, as in the LDO's error amplifier
Vcm cm 0 dc {vdd/3}
Vga ga cm dc 0
Vgb gb cm dc 0
Vda da 0 dc {2*vdd/3}
Vdb db 0 dc {2*vdd/3}
Itail s 0 dc {itail}
Xdut da db ga gb s 0 pair_nlvt_w4_f32

.control
set num_threads=1

* offset search, 30 halvings of -span to span on v(ga) - v(gb)
let low = -span
let high = span
let step = 0
while step < 30
  let middle = (low + high) / 2
  let half = middle / 2
  alter vga dc = $&half
  let half = -middle / 2
  alter vgb dc = $&half
  op
  if -i(vda) > -i(vdb)
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* A search that never moved one end found no balance inside the span, and
* a pair whose currents still differ at the end does not respond to its gates.
let middle = (low + high) / 2
let half = middle / 2
alter vga dc = $&half
let half = -middle / 2
alter vgb dc = $&half
op
let total = -i(vda) - i(vdb)
let imbalance = abs(i(vda) - i(vdb)) / abs(total)
if (low <= -span) | (high >= span)
  echo "pair: no balance within the search span, low $&low high $&high"
else
  if imbalance > 1e-4
    echo "pair: the drain currents stay apart by $&imbalance of their sum"
  else
    let offset_mv = middle * 1000
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
