zq_comparator_offset: threshold of zq_comparator on a rising and a falling input difference
.include header.spice
.include $ROOT/circuits/zq_comparator.sp

* zq_mid steps by 0.5 mV a strobe from -15 to +15 mV about ref and back, both through 200 ohm
vdd vdd 0 {vdd}
vmid mid_source 0 pwl(
+ 1.000e-11 {vdd/2-15.0e-3} 9.900e-10 {vdd/2-15.0e-3}
+ 1.010e-09 {vdd/2-14.5e-3} 1.990e-09 {vdd/2-14.5e-3}
+ 2.010e-09 {vdd/2-14.0e-3} 2.990e-09 {vdd/2-14.0e-3}
+ 3.010e-09 {vdd/2-13.5e-3} 3.990e-09 {vdd/2-13.5e-3}
+ 4.010e-09 {vdd/2-13.0e-3} 4.990e-09 {vdd/2-13.0e-3}
+ 5.010e-09 {vdd/2-12.5e-3} 5.990e-09 {vdd/2-12.5e-3}
+ 6.010e-09 {vdd/2-12.0e-3} 6.990e-09 {vdd/2-12.0e-3}
+ 7.010e-09 {vdd/2-11.5e-3} 7.990e-09 {vdd/2-11.5e-3}
+ 8.010e-09 {vdd/2-11.0e-3} 8.990e-09 {vdd/2-11.0e-3}
+ 9.010e-09 {vdd/2-10.5e-3} 9.990e-09 {vdd/2-10.5e-3}
+ 1.001e-08 {vdd/2-10.0e-3} 1.099e-08 {vdd/2-10.0e-3}
+ 1.101e-08 {vdd/2-9.5e-3} 1.199e-08 {vdd/2-9.5e-3}
+ 1.201e-08 {vdd/2-9.0e-3} 1.299e-08 {vdd/2-9.0e-3}
+ 1.301e-08 {vdd/2-8.5e-3} 1.399e-08 {vdd/2-8.5e-3}
+ 1.401e-08 {vdd/2-8.0e-3} 1.499e-08 {vdd/2-8.0e-3}
+ 1.501e-08 {vdd/2-7.5e-3} 1.599e-08 {vdd/2-7.5e-3}
+ 1.601e-08 {vdd/2-7.0e-3} 1.699e-08 {vdd/2-7.0e-3}
+ 1.701e-08 {vdd/2-6.5e-3} 1.799e-08 {vdd/2-6.5e-3}
+ 1.801e-08 {vdd/2-6.0e-3} 1.899e-08 {vdd/2-6.0e-3}
+ 1.901e-08 {vdd/2-5.5e-3} 1.999e-08 {vdd/2-5.5e-3}
+ 2.001e-08 {vdd/2-5.0e-3} 2.099e-08 {vdd/2-5.0e-3}
+ 2.101e-08 {vdd/2-4.5e-3} 2.199e-08 {vdd/2-4.5e-3}
+ 2.201e-08 {vdd/2-4.0e-3} 2.299e-08 {vdd/2-4.0e-3}
+ 2.301e-08 {vdd/2-3.5e-3} 2.399e-08 {vdd/2-3.5e-3}
+ 2.401e-08 {vdd/2-3.0e-3} 2.499e-08 {vdd/2-3.0e-3}
+ 2.501e-08 {vdd/2-2.5e-3} 2.599e-08 {vdd/2-2.5e-3}
+ 2.601e-08 {vdd/2-2.0e-3} 2.699e-08 {vdd/2-2.0e-3}
+ 2.701e-08 {vdd/2-1.5e-3} 2.799e-08 {vdd/2-1.5e-3}
+ 2.801e-08 {vdd/2-1.0e-3} 2.899e-08 {vdd/2-1.0e-3}
+ 2.901e-08 {vdd/2-0.5e-3} 2.999e-08 {vdd/2-0.5e-3}
+ 3.001e-08 {vdd/2} 3.099e-08 {vdd/2}
+ 3.101e-08 {vdd/2+0.5e-3} 3.199e-08 {vdd/2+0.5e-3}
+ 3.201e-08 {vdd/2+1.0e-3} 3.299e-08 {vdd/2+1.0e-3}
+ 3.301e-08 {vdd/2+1.5e-3} 3.399e-08 {vdd/2+1.5e-3}
+ 3.401e-08 {vdd/2+2.0e-3} 3.499e-08 {vdd/2+2.0e-3}
+ 3.501e-08 {vdd/2+2.5e-3} 3.599e-08 {vdd/2+2.5e-3}
+ 3.601e-08 {vdd/2+3.0e-3} 3.699e-08 {vdd/2+3.0e-3}
+ 3.701e-08 {vdd/2+3.5e-3} 3.799e-08 {vdd/2+3.5e-3}
+ 3.801e-08 {vdd/2+4.0e-3} 3.899e-08 {vdd/2+4.0e-3}
+ 3.901e-08 {vdd/2+4.5e-3} 3.999e-08 {vdd/2+4.5e-3}
+ 4.001e-08 {vdd/2+5.0e-3} 4.099e-08 {vdd/2+5.0e-3}
+ 4.101e-08 {vdd/2+5.5e-3} 4.199e-08 {vdd/2+5.5e-3}
+ 4.201e-08 {vdd/2+6.0e-3} 4.299e-08 {vdd/2+6.0e-3}
+ 4.301e-08 {vdd/2+6.5e-3} 4.399e-08 {vdd/2+6.5e-3}
+ 4.401e-08 {vdd/2+7.0e-3} 4.499e-08 {vdd/2+7.0e-3}
+ 4.501e-08 {vdd/2+7.5e-3} 4.599e-08 {vdd/2+7.5e-3}
+ 4.601e-08 {vdd/2+8.0e-3} 4.699e-08 {vdd/2+8.0e-3}
+ 4.701e-08 {vdd/2+8.5e-3} 4.799e-08 {vdd/2+8.5e-3}
+ 4.801e-08 {vdd/2+9.0e-3} 4.899e-08 {vdd/2+9.0e-3}
+ 4.901e-08 {vdd/2+9.5e-3} 4.999e-08 {vdd/2+9.5e-3}
+ 5.001e-08 {vdd/2+10.0e-3} 5.099e-08 {vdd/2+10.0e-3}
+ 5.101e-08 {vdd/2+10.5e-3} 5.199e-08 {vdd/2+10.5e-3}
+ 5.201e-08 {vdd/2+11.0e-3} 5.299e-08 {vdd/2+11.0e-3}
+ 5.301e-08 {vdd/2+11.5e-3} 5.399e-08 {vdd/2+11.5e-3}
+ 5.401e-08 {vdd/2+12.0e-3} 5.499e-08 {vdd/2+12.0e-3}
+ 5.501e-08 {vdd/2+12.5e-3} 5.599e-08 {vdd/2+12.5e-3}
+ 5.601e-08 {vdd/2+13.0e-3} 5.699e-08 {vdd/2+13.0e-3}
+ 5.701e-08 {vdd/2+13.5e-3} 5.799e-08 {vdd/2+13.5e-3}
+ 5.801e-08 {vdd/2+14.0e-3} 5.899e-08 {vdd/2+14.0e-3}
+ 5.901e-08 {vdd/2+14.5e-3} 5.999e-08 {vdd/2+14.5e-3}
+ 6.001e-08 {vdd/2+15.0e-3} 6.099e-08 {vdd/2+15.0e-3}
+ 6.101e-08 {vdd/2+15.0e-3} 6.199e-08 {vdd/2+15.0e-3}
+ 6.201e-08 {vdd/2+14.5e-3} 6.299e-08 {vdd/2+14.5e-3}
+ 6.301e-08 {vdd/2+14.0e-3} 6.399e-08 {vdd/2+14.0e-3}
+ 6.401e-08 {vdd/2+13.5e-3} 6.499e-08 {vdd/2+13.5e-3}
+ 6.501e-08 {vdd/2+13.0e-3} 6.599e-08 {vdd/2+13.0e-3}
+ 6.601e-08 {vdd/2+12.5e-3} 6.699e-08 {vdd/2+12.5e-3}
+ 6.701e-08 {vdd/2+12.0e-3} 6.799e-08 {vdd/2+12.0e-3}
+ 6.801e-08 {vdd/2+11.5e-3} 6.899e-08 {vdd/2+11.5e-3}
+ 6.901e-08 {vdd/2+11.0e-3} 6.999e-08 {vdd/2+11.0e-3}
+ 7.001e-08 {vdd/2+10.5e-3} 7.099e-08 {vdd/2+10.5e-3}
+ 7.101e-08 {vdd/2+10.0e-3} 7.199e-08 {vdd/2+10.0e-3}
+ 7.201e-08 {vdd/2+9.5e-3} 7.299e-08 {vdd/2+9.5e-3}
+ 7.301e-08 {vdd/2+9.0e-3} 7.399e-08 {vdd/2+9.0e-3}
+ 7.401e-08 {vdd/2+8.5e-3} 7.499e-08 {vdd/2+8.5e-3}
+ 7.501e-08 {vdd/2+8.0e-3} 7.599e-08 {vdd/2+8.0e-3}
+ 7.601e-08 {vdd/2+7.5e-3} 7.699e-08 {vdd/2+7.5e-3}
+ 7.701e-08 {vdd/2+7.0e-3} 7.799e-08 {vdd/2+7.0e-3}
+ 7.801e-08 {vdd/2+6.5e-3} 7.899e-08 {vdd/2+6.5e-3}
+ 7.901e-08 {vdd/2+6.0e-3} 7.999e-08 {vdd/2+6.0e-3}
+ 8.001e-08 {vdd/2+5.5e-3} 8.099e-08 {vdd/2+5.5e-3}
+ 8.101e-08 {vdd/2+5.0e-3} 8.199e-08 {vdd/2+5.0e-3}
+ 8.201e-08 {vdd/2+4.5e-3} 8.299e-08 {vdd/2+4.5e-3}
+ 8.301e-08 {vdd/2+4.0e-3} 8.399e-08 {vdd/2+4.0e-3}
+ 8.401e-08 {vdd/2+3.5e-3} 8.499e-08 {vdd/2+3.5e-3}
+ 8.501e-08 {vdd/2+3.0e-3} 8.599e-08 {vdd/2+3.0e-3}
+ 8.601e-08 {vdd/2+2.5e-3} 8.699e-08 {vdd/2+2.5e-3}
+ 8.701e-08 {vdd/2+2.0e-3} 8.799e-08 {vdd/2+2.0e-3}
+ 8.801e-08 {vdd/2+1.5e-3} 8.899e-08 {vdd/2+1.5e-3}
+ 8.901e-08 {vdd/2+1.0e-3} 8.999e-08 {vdd/2+1.0e-3}
+ 9.001e-08 {vdd/2+0.5e-3} 9.099e-08 {vdd/2+0.5e-3}
+ 9.101e-08 {vdd/2} 9.199e-08 {vdd/2}
+ 9.201e-08 {vdd/2-0.5e-3} 9.299e-08 {vdd/2-0.5e-3}
+ 9.301e-08 {vdd/2-1.0e-3} 9.399e-08 {vdd/2-1.0e-3}
+ 9.401e-08 {vdd/2-1.5e-3} 9.499e-08 {vdd/2-1.5e-3}
+ 9.501e-08 {vdd/2-2.0e-3} 9.599e-08 {vdd/2-2.0e-3}
+ 9.601e-08 {vdd/2-2.5e-3} 9.699e-08 {vdd/2-2.5e-3}
+ 9.701e-08 {vdd/2-3.0e-3} 9.799e-08 {vdd/2-3.0e-3}
+ 9.801e-08 {vdd/2-3.5e-3} 9.899e-08 {vdd/2-3.5e-3}
+ 9.901e-08 {vdd/2-4.0e-3} 9.999e-08 {vdd/2-4.0e-3}
+ 1.000e-07 {vdd/2-4.5e-3} 1.010e-07 {vdd/2-4.5e-3}
+ 1.010e-07 {vdd/2-5.0e-3} 1.020e-07 {vdd/2-5.0e-3}
+ 1.020e-07 {vdd/2-5.5e-3} 1.030e-07 {vdd/2-5.5e-3}
+ 1.030e-07 {vdd/2-6.0e-3} 1.040e-07 {vdd/2-6.0e-3}
+ 1.040e-07 {vdd/2-6.5e-3} 1.050e-07 {vdd/2-6.5e-3}
+ 1.050e-07 {vdd/2-7.0e-3} 1.060e-07 {vdd/2-7.0e-3}
+ 1.060e-07 {vdd/2-7.5e-3} 1.070e-07 {vdd/2-7.5e-3}
+ 1.070e-07 {vdd/2-8.0e-3} 1.080e-07 {vdd/2-8.0e-3}
+ 1.080e-07 {vdd/2-8.5e-3} 1.090e-07 {vdd/2-8.5e-3}
+ 1.090e-07 {vdd/2-9.0e-3} 1.100e-07 {vdd/2-9.0e-3}
+ 1.100e-07 {vdd/2-9.5e-3} 1.110e-07 {vdd/2-9.5e-3}
+ 1.110e-07 {vdd/2-10.0e-3} 1.120e-07 {vdd/2-10.0e-3}
+ 1.120e-07 {vdd/2-10.5e-3} 1.130e-07 {vdd/2-10.5e-3}
+ 1.130e-07 {vdd/2-11.0e-3} 1.140e-07 {vdd/2-11.0e-3}
+ 1.140e-07 {vdd/2-11.5e-3} 1.150e-07 {vdd/2-11.5e-3}
+ 1.150e-07 {vdd/2-12.0e-3} 1.160e-07 {vdd/2-12.0e-3}
+ 1.160e-07 {vdd/2-12.5e-3} 1.170e-07 {vdd/2-12.5e-3}
+ 1.170e-07 {vdd/2-13.0e-3} 1.180e-07 {vdd/2-13.0e-3}
+ 1.180e-07 {vdd/2-13.5e-3} 1.190e-07 {vdd/2-13.5e-3}
+ 1.190e-07 {vdd/2-14.0e-3} 1.200e-07 {vdd/2-14.0e-3}
+ 1.200e-07 {vdd/2-14.5e-3} 1.210e-07 {vdd/2-14.5e-3}
+ 1.210e-07 {vdd/2-15.0e-3} 1.220e-07 {vdd/2-15.0e-3})
rmid mid_source zq_mid 200
cmid zq_mid 0 1p
vref ref_source 0 {vdd/2}
rref ref_source ref 200
cref ref 0 1p

* 1 GHz strobe through 50 ohm, rising 0.6 ns into each step
vclk clk_source 0 pulse(0 {vdd} 0.6n 20p 20p 0.3n 1n)
rclk clk_source clk 50

xcomparator zq_mid ref clk up vdd 0 zq_comparator
cload up 0 0.5f

* the time step collapses at the strobe above a 2 ps largest step
.options method=gear
.control
set noaskquit
tran 1p 122n 0 2p
let supply = v(vdd)[0]
let rising = 1e6
let falling = -1e6
let step = 0
while step < 122
  let at = (step + 0.95)*1e-9
  meas tran level find v(up) at=$&at
  if step < 61
    let difference = (step - 30)*0.5
    if level > supply/2
      if difference < rising
        let rising = difference
      end
    end
  else
    let difference = (121 - step - 30)*0.5
    if level < supply/2
      if difference > falling
        let falling = difference
      end
    end
  end
  let step = step + 1
end
* first difference that turns up high on the way up, and last that holds it low on the way down
echo "zq_comparator_rising_threshold_mv = $&rising"
echo "zq_comparator_falling_threshold_mv = $&falling"
echo DONE
.endc
.end
