* rf: fT of the largest nfet_01v8_lvt RF device case

.param vdd=1.8
.param wtotal=64
.csparam vdd={vdd}
.csparam wtotal={wtotal}

Vg g 0 dc 0 ac 1
Vd d 0 dc {vdd/3}
Xdut d g 0 0 dev_nlvt_w4_f16

.control
set num_threads=1
let target = 10e-6 * wtotal

* bias search, 30 halvings of 0 to vdd
let low = 0
let high = vdd
let step = 0
while step < 30
  let vgs = (low + high) / 2
  alter vg dc = $&vgs
  op
  if -i(vd) > target
    let high = vgs
  else
    let low = vgs
  end
  let step = step + 1
end
let vgs = (low + high) / 2
alter vg dc = $&vgs
op
let bias_error = abs(-i(vd) - target) / target

* fT is f times the current gain at 1 GHz; the gain at 0.5 GHz must show
* the 20 dB per decade slope, or the extrapolation would not hold.
if bias_error > 0.001
  echo "rf: no gate voltage from 0 to vdd gives 10 uA per um, bias error $&bias_error"
else
  ac oct 1 0.5e9 1e9
  let gain = abs(i(vd) / i(vg))
  let product = gain * real(frequency)
  let slope_error = abs(product[0] / product[1] - 1)
  if slope_error > 0.03
    echo "rf: the current gain does not fall at 20 dB per decade near 1 GHz, error $&slope_error"
  else
    let ft_ghz = product[1] / 1e9
    echo "vgs_v = $&vgs"
    echo "ft_ghz = $&ft_ghz"
  end
end
.endc
.end
