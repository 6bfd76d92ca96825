* tuned: f0, Q, gain, noise, current and ring-down of the bandpass amplifier

* The sizing script's hand figures, inductance, bias and tuning range.
.include build/bandpass/hand.spice
.include spiral_lumped.spice

.param vdd=1.2
.csparam vdd={vdd}
.csparam ibset={bp_ibias}
.csparam iq_max={bp_iq_max}
.csparam vt_mid={bp_vtune_mid}
.csparam vt_cmax={bp_vtune_cmax}
.csparam vt_cmin={bp_vtune_cmin}
.csparam hand_f0={bp_hand_f0}
.csparam hand_iq={bp_hand_iq}
.csparam hand_gain={bp_hand_gain}
.csparam hand_f={bp_hand_f}

* VDD and TANKR share one source, whose current counts in idd
Vdd vdd 0 dc {vdd}
Xspiral tank vdd spiral_lumped l={bp_l}
Xdut in out tank vdd vtune iq ibias vdd 0 bandpass_amp

* 50 ohm source, noiseless so that the noise factor can take it at 290 K
Vs src 0 dc 0 ac 0
Rs src in 50 noisy=0
Cload out 0 200f

Vtune vtune 0 dc {bp_vtune_mid}
Iq 0 iq dc {bp_hand_iq}
Ibias 0 ibias dc {bp_ibias}

* AC probe current into TANK, and the kick of the ring-down
Iprobe 0 tank dc 0 ac 1 pulse(0 2m 0.5n 20p 20p 40p)

.control
set num_threads=1

* state lives in the constant plot, so define it before any analysis
let fc = 900e6
let df = 0.5e6
let qaim = 15.25
let qlow = 15
let qhigh = 15.5
let ftol = 1e6
let kt0 = 1.380649e-23 * 290
let pi = 3.141592653589793
let fmin = 600e6
let fmax = 1200e6
let vt = vt_mid
let iqset = hand_iq
let f = fc
let lo = 0
let hi = 0
let mid = 0
let blo = 0
let bmid = 0
let g = 0
let b = 0
let dbdf = 0
let q = 0
let f0 = 0
let ok = 1
let point = 0
let round = 0
let rounds = 0
let step = 0
let vop = 0
let early = 0
let late = 0
let te = 0
let tl = 0
let decay = 0
let tkick = 0.5e-9
let period = 0
let t1 = 0
let t2 = 0
let tstop = 0
let f0_end = 0
let decay_end = 0
let q_end = 0
let iq_mid = 0
let vt_found = 0
let gain = 0
let hsrc = 0
let nf = 0
let factor = 0
let idd = 0
let f0_sim_mid = 0
let f0_mid_mhz = 0
let f1 = 0
let f2 = 0
let ringq = 0
let gain_db = 0
let nf_db = 0
let idd_ma = 0
let iq_ua = 0
let f0_mhz = 0
let ring_decay = 0
let hand_f0_pct = 0
let hand_qbias_pct = 0
let hand_gain_pct = 0
let hand_f_pct = 0

* point 0 is mid tuning at 900 MHz, then the high- and low-capacitance ends
while point lt 3
  if point = 1
    let vt = vt_cmax
  end
  if point = 2
    let vt = vt_cmin
  end
  alter vtune dc = $&vt
  let round = 0
  let rounds = 2
  if point = 0
    let rounds = 3
  end
  while round lt rounds
    if point = 0
      * VTUNE for zero susceptance at fc, from the two ends of its range
      let lo = vt_cmin
      let hi = vt_cmax
      alter vtune dc = $&lo
      alter iq dc = $&iqset
      ac lin 1 $&fc $&fc
      let blo = imag(1 / v(tank))
      destroy all
      let step = 0
      while step lt 14
        let mid = (lo + hi) / 2
        alter vtune dc = $&mid
        ac lin 1 $&fc $&fc
        let bmid = imag(1 / v(tank))
        destroy all
        if (bmid gt 0) eq (blo gt 0)
          let lo = mid
        else
          let hi = mid
        end
        let step = step + 1
      end
      let vt = (lo + hi) / 2
      alter vtune dc = $&vt
      let f = fc
    else
      * f0 at this VTUNE, where the susceptance changes sign
      let lo = fmin
      let hi = fmax
      alter iq dc = $&iqset
      let step = 0
      while step lt 15
        let mid = (lo + hi) / 2
        ac lin 1 $&mid $&mid
        let bmid = imag(1 / v(tank))
        destroy all
        if bmid gt 0
          let hi = mid
        else
          let lo = mid
        end
        let step = step + 1
      end
      let f = (lo + hi) / 2
    end

    * IQ for Q of qaim at f: the conductance falls as IQ rises
    let lo = 0
    let hi = iq_max
    let step = 0
    while step lt 14
      let mid = (lo + hi) / 2
      alter iq dc = $&mid
      let f1 = f - df
      let f2 = f + df
      ac lin 3 $&f1 $&f2
      let y = 1 / v(tank)
      let g = real(y[1])
      let dbdf = (imag(y[2]) - imag(y[0])) / (2 * df)
      destroy all
      if g gt f * dbdf / (2 * qaim)
        let lo = mid
      else
        let hi = mid
      end
      let step = step + 1
    end
    let iqset = (lo + hi) / 2
    alter iq dc = $&iqset
    let round = round + 1
  end

  * f0 and Q where the susceptance crosses zero
  let f1 = f - df
  let f2 = f + df
  ac lin 3 $&f1 $&f2
  let y = 1 / v(tank)
  let dbdf = (imag(y[2]) - imag(y[0])) / (2 * df)
  let f0 = f - imag(y[1]) / dbdf
  let g = real(y[1]) + (real(y[2]) - real(y[0])) * (f0 - f) / (2 * df)
  let q = f0 * dbdf / (2 * g)
  destroy all
  let ok = (g gt 0) & (q ge qlow) & (q le qhigh) & (abs(f0 - f) lt ftol)
  if point = 0
    let ok = ok & (abs(f0 - fc) lt ftol)
  end

  if ok
    * ring-down after a kick into TANK; late over early peak, ten cycles apart
    let period = 1 / f0
    let t1 = tkick + 8 * period
    let t2 = tkick + 10 * period
    let tstop = tkick + 21 * period
    op
    let vop = v(tank)
    destroy all
    tran 20p $&tstop 0 20p
    let swing = abs(v(tank) - vop)

    * Find each peak again within a quarter period of the pick, since the
    * largest sample of a window can sit on its edge, on the flank of a
    * peak outside it; then scale the ratio to ten periods exactly.
    let w = swing * (time ge t1) * (time le t2)
    let te = vecmax(time * (w ge vecmax(w)))
    let w = swing * (time ge (te - period / 4)) * (time le (te + period / 4))
    let early = vecmax(w)
    let te = vecmax(time * (w ge early))
    let w = swing * (time ge (te + 9.75 * period)) * (time le (te + 10.25 * period))
    let late = vecmax(w)
    let tl = vecmax(time * (w ge late))
    let decay = exp(ln(late / early) * 10 * period / (tl - te))
    destroy all
  end

  if point = 0
    if ok = 0
      break
    end
    let iq_mid = iqset
    let vt_found = vt
    let ringq = 0
    if decay lt 1
      let ringq = pi * 10 / ln(1 / decay)
    end

    * gain and noise at f0, from the source at 290 K
    alter @iprobe[acmag] = 0
    alter @vs[acmag] = 1
    ac lin 1 $&f0 $&f0
    let gain = abs(v(out) / v(in))
    let hsrc = abs(v(out) / v(src))
    destroy all
    noise v(out) vs lin 1 $&f0 $&f0
    setplot noise1
    let factor = 1 + onoise_spectrum^2 / (4 * kt0 * 50 * hsrc^2)
    destroy all
    alter @vs[acmag] = 0
    alter @iprobe[acmag] = 1
    let gain_db = 20 * log10(gain)
    let nf_db = 10 * log10(factor)

    * supply current at this setting
    op
    let idd = -i(vdd) + iqset + ibset
    destroy all
    let idd_ma = idd * 1e3

    * f0 at mid tuning with IQ as found, for the hand figure
    alter vtune dc = $&vt_mid
    let lo = fmin
    let hi = fmax
    let step = 0
    while step lt 15
      let mid = (lo + hi) / 2
      ac lin 1 $&mid $&mid
      let bmid = imag(1 / v(tank))
      destroy all
      if bmid gt 0
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    let f0_sim_mid = (lo + hi) / 2
    let f0_mid_mhz = f0_sim_mid / 1e6

    let hand_f0_pct = 100 * abs(hand_f0 - f0_sim_mid) / f0_sim_mid
    let hand_qbias_pct = 100 * abs(hand_iq - iqset) / iqset
    let hand_gain_pct = 100 * abs(hand_gain - gain) / gain
    let hand_f_pct = 100 * abs(hand_f - factor) / factor
    let iq_ua = iqset * 1e6
    let f0_mhz = f0 / 1e6
    let ring_decay = decay
    echo "q = $&q"
    echo "f0_mhz = $&f0_mhz"
    echo "ring_q = $&ringq"
    echo "ring_decay = $&ring_decay"
    echo "gain_db = $&gain_db"
    echo "nf_db = $&nf_db"
    echo "idd_ma = $&idd_ma"
    echo "iq_ua = $&iq_ua"
    echo "vtune_v = $&vt_found"
    echo "f0_mid_mhz = $&f0_mid_mhz"
    echo "hand_f0_pct = $&hand_f0_pct"
    echo "hand_qbias_pct = $&hand_qbias_pct"
    echo "hand_gain_pct = $&hand_gain_pct"
    echo "hand_f_pct = $&hand_f_pct"
  else
    if ok & (decay lt 1)
      let f0_end = f0 / 1e6
      if point = 1
        echo "f0_low_mhz = $&f0_end"
      else
        echo "f0_high_mhz = $&f0_end"
      end
    end
  end
  let iqset = iq_mid
  let point = point + 1
end

if ok = 0
  if point = 0
    echo "q = 0"
  end
end
.endc
.end
