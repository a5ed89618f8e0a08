sampler offset under threshold mismatch
.include header.spice
.include $ROOT/circuits/sampler.sp

.param period=166.667p
.param vref_level={0.273*vdd}

Vsupply vdd 0 {vdd}

* reference through 1 kohm with bypass
Vref vref_source 0 {vref_level}
Rref vref_source vref {1k*res_scale}
Cref vref 0 {10p*cap_scale}

* dq held at vref plus the trial offset, through 48 ohm
Vdq dq_level 0 {vref_level}
Vtrial dq_source dq_level 0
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

* devices report nfin and nf only once the circuit is set up, so solve an operating point first
op

* threshold shift of sigma 15 mV for one fin and one finger, over the square root of fins times fingers
setplot const
let sigma = 15m
let low = 0
let high = 0
let step = 0
let count = 0
let total = 0
let squares = 0
let worst = 0

foreach seed 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nclkp[nfin]*@n.xsampler.nclkp[nf])
  alter @n.xsampler.nclkp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nclkn[nfin]*@n.xsampler.nclkn[nf])
  alter @n.xsampler.nclkn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.ntail[nfin]*@n.xsampler.ntail[nf])
  alter @n.xsampler.ntail[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nindq[nfin]*@n.xsampler.nindq[nf])
  alter @n.xsampler.nindq[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.ninref[nfin]*@n.xsampler.ninref[nf])
  alter @n.xsampler.ninref[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nlatp1[nfin]*@n.xsampler.nlatp1[nf])
  alter @n.xsampler.nlatp1[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nlatp2[nfin]*@n.xsampler.nlatp2[nf])
  alter @n.xsampler.nlatp2[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nlatn1[nfin]*@n.xsampler.nlatn1[nf])
  alter @n.xsampler.nlatn1[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nlatn2[nfin]*@n.xsampler.nlatn2[nf])
  alter @n.xsampler.nlatn2[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nrstp[nfin]*@n.xsampler.nrstp[nf])
  alter @n.xsampler.nrstp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nrstn[nfin]*@n.xsampler.nrstn[nf])
  alter @n.xsampler.nrstn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nrstx[nfin]*@n.xsampler.nrstx[nf])
  alter @n.xsampler.nrstx[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nrsty[nfin]*@n.xsampler.nrsty[nf])
  alter @n.xsampler.nrsty[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nxbp[nfin]*@n.xsampler.nxbp[nf])
  alter @n.xsampler.nxbp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nxbn[nfin]*@n.xsampler.nxbn[nf])
  alter @n.xsampler.nxbn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nybp[nfin]*@n.xsampler.nybp[nf])
  alter @n.xsampler.nybp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nybn[nfin]*@n.xsampler.nybn[nf])
  alter @n.xsampler.nybn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nqup[nfin]*@n.xsampler.nqup[nf])
  alter @n.xsampler.nqup[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nqdn[nfin]*@n.xsampler.nqdn[nf])
  alter @n.xsampler.nqdn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nqbup[nfin]*@n.xsampler.nqbup[nf])
  alter @n.xsampler.nqbup[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nqbdn[nfin]*@n.xsampler.nqbdn[nf])
  alter @n.xsampler.nqbdn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nkqp[nfin]*@n.xsampler.nkqp[nf])
  alter @n.xsampler.nkqp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nkqn[nfin]*@n.xsampler.nkqn[nf])
  alter @n.xsampler.nkqn[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nkqbp[nfin]*@n.xsampler.nkqbp[nf])
  alter @n.xsampler.nkqbp[delvtrand] = $&shift
  let shift = sgauss(0)*sigma/sqrt(@n.xsampler.nkqbn[nfin]*@n.xsampler.nkqbn[nf])
  alter @n.xsampler.nkqbn[delvtrand] = $&shift

  * trip point by bisection, read after the third decision
  let const.low = -40m
  let const.high = 40m
  let const.step = 0
  while step < 13
    let middle = 0.5*(low + high)
    alter vtrial dc = $&middle
    tran 0.5p 0.56n
    let qend = v(q)[length(v(q)) - 1]
    if qend > half
      let const.high = middle
    else
      let const.low = middle
    end
    let const.step = step + 1
  end
  let offset_mv = 0.5*(low + high)*1e3
  echo seed $seed offset_mv = $&offset_mv
  let const.count = count + 1
  let const.total = total + offset_mv
  let const.squares = squares + offset_mv^2
  if abs(offset_mv) > worst
    let const.worst = abs(offset_mv)
  end
end

let mean_mv = total/count
let sigma_mv = sqrt((squares - count*mean_mv^2)/(count - 1))
echo samples = $&count
echo mean_offset_mv = $&mean_mv
echo sigma_offset_mv = $&sigma_mv
echo worst_offset_mv = $&worst
echo DONE
.endc
.end
