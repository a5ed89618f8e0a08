sampler at 6 GHz
.include header.spice
.include $ROOT/circuits/sampler.sp

.param period=166.667p
.param vref_level={0.273*vdd}
.param trip=0
.param od=0

Vsupply vdd 0 {vdd}

* reference through 1 kohm with bypass
Vref vref_source 0 {vref_level}
Rref vref_source vref {1k*res_scale}
Cref vref 0 {10p*cap_scale}

* dq alternates around the trip point, changing in the middle of reset
Vdq dq_source 0 PULSE({vref_level+trip+od} {vref_level+trip-od} 215p 10p 10p {period-10p} {2*period}) AC 1
Rdq dq_source dq 48

* clock edges of 15 ps through two inverters of kit-cell strength
Vclk clk_source 0 PULSE(0 {vdd} 85p 15p 15p {period/2-15p} {period})
Nd1p clk_mid clk_source vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nd1n clk_mid clk_source 0 0 nmos_rvt l=20n nfin=3 nf=2
Nd2p clk clk_mid vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nd2n clk clk_mid 0 0 nmos_rvt l=20n nfin=3 nf=2

Xsampler dq vref clk q qb vdd 0 sampler

* one inverter of kit-cell strength on each output
Nlqp lq q vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nlqn lq q 0 0 nmos_rvt l=20n nfin=3 nf=2
Nlqbp lqb qb vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nlqbn lqb qb 0 0 nmos_rvt l=20n nfin=3 nf=2

.control
let half = 0.5*@vsupply[dc]

* input capacitance with clk low, the state in which dq settles
ac lin 3 1g 10g
let cin = imag((v(dq_source) - v(dq))/48)/(2*pi*frequency)
let cin_ff = cin[1]*1e15
echo cin_reset_ff = $&cin_ff

* trip point by bisection on a constant dq, read after the third decision
setplot const
let low = -20m
let high = 20m
let step = 0
let offset = 0
let centre = 0
while step < 14
  let middle = 0.5*(low + high)
  alterparam trip = $&middle
  reset
  tran 0.5p 0.56n
  let qend = v(q)[length(v(q)) - 1]
  if qend > half
    let const.high = middle
  else
    let const.low = middle
  end
  let const.step = step + 1
end
let const.offset = 0.5*(low + high)
let offset_mv = const.offset*1e3
echo offset_mv = $&offset_mv

* clk-to-q against overdrive around vref, then around the trip point
foreach reference 0 1
  let const.centre = $reference*offset
  alterparam trip = $&centre
  let centre_mv = centre*1e3
  echo overdrive about a centre $&centre_mv mV from vref
  foreach overdrive 1m 3m 10m 30m 100m
    alterparam od = $overdrive
    reset
    tran 0.25p 1.2n
    meas tran clk_second when v(clk)=$&half rise=2
    meas tran clk_third when v(clk)=$&half rise=3
    meas tran clk_fourth when v(clk)=$&half rise=4
    let read_second = clk_second + 100p
    let read_third = clk_third + 100p
    let read_fourth = clk_fourth + 100p
    meas tran q_second find v(q) at=$&read_second
    meas tran q_third find v(q) at=$&read_third
    meas tran q_fourth find v(q) at=$&read_fourth
    meas tran dq_before find v(dq) at=430p
    meas tran dq_peak max v(dq) from=430p to=480p
    meas tran dq_dip min v(dq) from=430p to=480p
    let kick_up = (dq_peak - dq_before)*1e3
    let kick_down = (dq_dip - dq_before)*1e3
    if q_second < half & q_third > half & q_fourth < half
      meas tran tcq_rise trig v(clk) val=$&half rise=1 td=400p targ v(q) val=$&half rise=1 td=400p
      meas tran tcq_fall trig v(clk) val=$&half rise=1 td=566p targ v(q) val=$&half fall=1 td=566p
      let tcq_rise_ps = tcq_rise*1e12
      let tcq_fall_ps = tcq_fall*1e12
      echo overdrive $overdrive tcq_rise_ps = $&tcq_rise_ps tcq_fall_ps = $&tcq_fall_ps kick_up_mv = $&kick_up kick_down_mv = $&kick_down
    else
      echo overdrive $overdrive decision wrong or later than 100 ps
    end
  end
end

* supply current over six periods with q toggling
meas tran idd avg i(vsupply) from=200p to=1.2n
let idd_ua = -idd*1e6
echo idd_ua = $&idd_ua
echo DONE
.endc
.end
