zq: driver impedance against code, 12 slices in parallel, pad held at vdd/2
.include header.spice
.include $ROOT/circuits/driver_slice.sp

* one code a step, pull-up in the first half and pull-down in the second
.param step=0.5n edge=15p
.csparam step={step}

* the time step collapses a few ps after an edge with the kit models unless trtol and
* the largest step are held down
.options trtol=1

* supplies and static inputs
vdd vdd 0 {vdd}
vpad pad 0 {vdd/2}
vsel sel 0 0
ven en 0 {vdd}
vpost post 0 0
vmain main 0 pulse(0 {vdd} 0 {edge} {edge} {step/2-edge} {step})

* binary count, the same code on both sides
vcode0 code0 0 pulse(0 {vdd} {1*step-edge/2} {edge} {edge} {1*step-edge} {2*step})
vcode1 code1 0 pulse(0 {vdd} {2*step-edge/2} {edge} {edge} {2*step-edge} {4*step})
vcode2 code2 0 pulse(0 {vdd} {4*step-edge/2} {edge} {edge} {4*step-edge} {8*step})
vcode3 code3 0 pulse(0 {vdd} {8*step-edge/2} {edge} {edge} {8*step-edge} {16*step})
vcode4 code4 0 pulse(0 {vdd} {16*step-edge/2} {edge} {edge} {16*step-edge} {32*step})
vcode5 code5 0 pulse(0 {vdd} {32*step-edge/2} {edge} {edge} {32*step-edge} {64*step})
vcode6 code6 0 pulse(0 {vdd} {64*step-edge/2} {edge} {edge} {64*step-edge} {128*step})

* the 12 slices of one line
xslice0 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice1 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice2 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice3 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice4 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice5 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice6 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice7 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice8 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice9 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice10 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice
xslice11 main post sel en code0 code1 code2 code3 code4 code5 code6 code0 code1 code2 code3 code4 code5 code6 pad vdd 0 driver_slice

.control
set noaskquit
tran 1p 64n 0 5p
let supply = v(vdd)[0]
let half = v(pad)[0]
let zpu = vector(128)
let zpd = vector(128)

* impedance at the end of each half step, and the largest change over its last 60 ps
* (code 0 is left out of the settling check)
let settle = 0
let settlecode = 0
let code = 0
while code < 128
  let tpu = (code + 0.47)*step
  let tpd = (code + 0.97)*step
  meas tran ipu find i(vpad) at=$&tpu
  meas tran ipd find i(vpad) at=$&tpd
  let tpu = (code + 0.35)*step
  let tpd = (code + 0.85)*step
  meas tran ipuearly find i(vpad) at=$&tpu
  meas tran ipdearly find i(vpad) at=$&tpd
  if code > 0
    let drift = abs(ipu - ipuearly)/abs(ipu)
    if drift > settle
      let settle = drift
      let settlecode = code
    end
    let drift = abs(ipd - ipdearly)/abs(ipd)
    if drift > settle
      let settle = drift
      let settlecode = code
    end
  end
  if abs(ipu) > 1e-9
    let zpu[code] = (supply - half)/abs(ipu)
  else
    let zpu[code] = 1e6
  end
  if abs(ipd) > 1e-9
    let zpd[code] = half/abs(ipd)
  else
    let zpd[code] = 1e6
  end
  let code = code + 1
end

* code nearest 40 ohm, its step and the reset code
let target = 40
let reset = 52
foreach side pu pd
  let z = z{$side}
  let best = 1
  let code = 1
  while code < 128
    if abs(z[code] - target) < abs(z[best] - target)
      let best = code
    end
    let code = code + 1
  end
  let low = best - 1
  let high = best + 1
  if high > 127
    let high = 127
  end
  let steplow = 100*abs(z[low] - z[best])/z[best]
  let stephigh = 100*abs(z[best] - z[high])/z[best]
  let step = steplow
  if stephigh > steplow
    let step = stephigh
  end
  let inrange = 1
  if abs(z[best] - target) > 0.02*target
    let inrange = 0
  end
  if best < 2
    let inrange = 0
  end
  if best > 125
    let inrange = 0
  end
  let reversals = 0
  let code = 2
  while code < 128
    if z[code] >= z[code - 1]
      let reversals = reversals + 1
    end
    let code = code + 1
  end
  let zbest = z[best]
  let zreset = z[reset]
  let zmax = z[127]
  let zlow = z[2]
  echo "zq_{$side}_code = $&best"
  echo "zq_{$side}_ohm = $&zbest"
  echo "zq_{$side}_step_pct = $&step"
  echo "zq_{$side}_in_range = $&inrange"
  echo "zq_{$side}_reversals = $&reversals"
  echo "zq_{$side}_reset_code = $&reset"
  echo "zq_{$side}_reset_ohm = $&zreset"
  echo "zq_{$side}_ohm_code127 = $&zmax"
  echo "zq_{$side}_ohm_code2 = $&zlow"
end
let settle_pct = 100*settle
echo "zq_settling_pct = $&settle_pct"
echo "zq_settling_code = $&settlecode"
wrdata zq_sweep.txt zpu zpd
echo DONE
.endc
.end
