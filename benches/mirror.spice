* mirror: output current error of the reference mirror case

.param vdd=1.8
.param iin=100u
.param ratio=1
.csparam vdd={vdd}
.csparam iin={iin}
.csparam ratio={ratio}

Vsup sup 0 dc {vdd}
Iin sup din dc {iin}
Vout dout 0 dc {vdd/2}
Xdut din dout 0 0 mirror_nlvt_w4_f4_r1_l4

.control
set num_threads=1

* input alone first, then the output held at the input's drain voltage
op
let vin = v(din)
alter vout dc = $&vin
op
let vin = v(din)
let iout = -i(vout)
if (vin <= 0) | (vin >= vdd)
  echo "mirror: the input settles at $&vin V, outside the supply"
else
  let error_pct = 100 * (iout / (ratio * iin) - 1)
  echo "vin_v = $&vin"
  echo "error_pct = $&error_pct"
end
.endc
.end
