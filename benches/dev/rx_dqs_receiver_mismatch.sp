dqs receiver skew and duty cycle under threshold mismatch
.include header.spice
.include $ROOT/circuits/dqs_receiver.sp
.include $ROOT/circuits/sampler.sp

.param vref_level={0.273*vdd}

Vsupply vdd 0 {vdd}
Vload vload 0 {vdd}

* dqs_t and dqs_c through 48 ohm into the 48 ohm termination, 220 mV pp differential at 0.19 V
Vdqst dqst_source 0 SIN(0.38 0.11 6g 0 0 0)
Vdqsc dqsc_source 0 SIN(0.38 0.11 6g 0 0 180)
Rdqst dqst_source dqs_t 48
Rdqsc dqsc_source dqs_c 48
Rtermt dqs_t 0 48
Rtermc dqs_c 0 48

Xreceiver dqs_t dqs_c clk_rise clk_fall vdd 0 dqs_receiver

* a sampler clock input on each output, samplers on their own supply
Vlevel level 0 {vref_level}
Xsamplerrise level level clk_rise qr qbr vload 0 sampler
Xsamplerfall level level clk_fall qf qbf vload 0 sampler

.control
let half = 0.5*@vsupply[dc]

* devices report nfin and nf only once the circuit is set up, so solve an operating point first
op

* threshold shift of sigma 15 mV for one fin and one finger, over the square root of fins times fingers
setplot const
let sigma = 15m
let count = 0
let skew_sum = 0
let skew_squares = 0
let worst_skew = 0
let worst_duty_error = 0

foreach seed 11 12 13 14 15 16 17 18 19 20
  setseed $seed
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ntailr[nfin]*@n.xreceiver.ntailr[nf])
  alter @n.xreceiver.ntailr[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninrt[nfin]*@n.xreceiver.ninrt[nf])
  alter @n.xreceiver.ninrt[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninrc[nfin]*@n.xreceiver.ninrc[nf])
  alter @n.xreceiver.ninrc[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nmirrd[nfin]*@n.xreceiver.nmirrd[nf])
  alter @n.xreceiver.nmirrd[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nmirr[nfin]*@n.xreceiver.nmirr[nf])
  alter @n.xreceiver.nmirr[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ntailf[nfin]*@n.xreceiver.ntailf[nf])
  alter @n.xreceiver.ntailf[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninfc[nfin]*@n.xreceiver.ninfc[nf])
  alter @n.xreceiver.ninfc[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninft[nfin]*@n.xreceiver.ninft[nf])
  alter @n.xreceiver.ninft[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nmirfd[nfin]*@n.xreceiver.nmirfd[nf])
  alter @n.xreceiver.nmirfd[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nmirf[nfin]*@n.xreceiver.nmirf[nf])
  alter @n.xreceiver.nmirf[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninvrp[nfin]*@n.xreceiver.ninvrp[nf])
  alter @n.xreceiver.ninvrp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninvrn[nfin]*@n.xreceiver.ninvrn[nf])
  alter @n.xreceiver.ninvrn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninvfp[nfin]*@n.xreceiver.ninvfp[nf])
  alter @n.xreceiver.ninvfp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.ninvfn[nfin]*@n.xreceiver.ninvfn[nf])
  alter @n.xreceiver.ninvfn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nxrp[nfin]*@n.xreceiver.nxrp[nf])
  alter @n.xreceiver.nxrp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nxrn[nfin]*@n.xreceiver.nxrn[nf])
  alter @n.xreceiver.nxrn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nxfp[nfin]*@n.xreceiver.nxfp[nf])
  alter @n.xreceiver.nxfp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.nxfn[nfin]*@n.xreceiver.nxfn[nf])
  alter @n.xreceiver.nxfn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.noutrp[nfin]*@n.xreceiver.noutrp[nf])
  alter @n.xreceiver.noutrp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.noutrn[nfin]*@n.xreceiver.noutrn[nf])
  alter @n.xreceiver.noutrn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.noutfp[nfin]*@n.xreceiver.noutfp[nf])
  alter @n.xreceiver.noutfp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xreceiver.noutfn[nfin]*@n.xreceiver.noutfn[nf])
  alter @n.xreceiver.noutfn[delvtrand] = $&shift

  tran 0.25p 1.4n
  let diff = v(dqs_t) - v(dqs_c)
  meas tran input_rise when diff=0 rise=1 td=0.95n
  meas tran input_fall when diff=0 fall=1 td=$&input_rise
  meas tran input_next when diff=0 rise=1 td=$&input_fall
  meas tran clk_rise_up when v(clk_rise)=$&half rise=1 td=$&input_rise
  meas tran clk_rise_down when v(clk_rise)=$&half fall=1 td=$&input_fall
  meas tran clk_fall_up when v(clk_fall)=$&half rise=1 td=$&input_fall
  meas tran clk_fall_down when v(clk_fall)=$&half fall=1 td=$&input_next
  let period = input_next - input_rise
  let skew_ps = ((clk_fall_up - input_fall) - (clk_rise_up - input_rise))*1e12
  let clk_rise_duty = (clk_rise_down - clk_rise_up)/period
  let clk_fall_duty = (clk_fall_down - clk_fall_up)/period
  echo seed $seed skew_ps = $&skew_ps clk_rise_duty = $&clk_rise_duty clk_fall_duty = $&clk_fall_duty

  let const.count = count + 1
  let const.skew_sum = skew_sum + skew_ps
  let const.skew_squares = skew_squares + skew_ps^2
  if abs(skew_ps) > worst_skew
    let const.worst_skew = abs(skew_ps)
  end
  if abs(clk_rise_duty - 0.5) > worst_duty_error
    let const.worst_duty_error = abs(clk_rise_duty - 0.5)
  end
  if abs(clk_fall_duty - 0.5) > worst_duty_error
    let const.worst_duty_error = abs(clk_fall_duty - 0.5)
  end
end

let mean_skew_ps = skew_sum/count
let sigma_skew_ps = sqrt((skew_squares - count*mean_skew_ps^2)/(count - 1))
echo samples = $&count
echo mean_skew_ps = $&mean_skew_ps
echo sigma_skew_ps = $&sigma_skew_ps
echo worst_skew_ps = $&worst_skew
echo worst_duty_error = $&worst_duty_error
echo DONE
.endc
.end
