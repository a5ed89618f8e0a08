dqs receiver and both samplers capturing 12 Gb/s data
.include header.spice
.include $ROOT/circuits/dqs_receiver.sp
.include $ROOT/circuits/sampler.sp

.param vref_level={0.273*vdd}
.param swing=120m

Vsupply vdd 0 {vdd}

* dqs_t and dqs_c through 48 ohm into the 48 ohm termination, 220 mV pp differential at 0.19 V
Vdqst dqst_source 0 SIN(0.38 0.11 6g 0 0 0)
Vdqsc dqsc_source 0 SIN(0.38 0.11 6g 0 0 180)
Rdqst dqst_source dqs_t 48
Rdqsc dqsc_source dqs_c 48
Rtermt dqs_t 0 48
Rtermc dqs_c 0 48

* reference through 1 kohm with bypass
Vref vref_source 0 {vref_level}
Rref vref_source vref {1k*res_scale}
Cref vref 0 {10p*cap_scale}

* prbs7 at 12 Gb/s with 20 ps edges, each bit centred 30 ps after its dqs crossing
* to cover the receiver delay and the sampler aperture
Vdq dq_source 0 PWL(
+ 0 {vref_level-0.5*swing} 61.666p {vref_level-0.5*swing} 81.666p {vref_level+0.5*swing}
+ 228.333p {vref_level+0.5*swing} 248.333p {vref_level-0.5*swing} 311.666p {vref_level-0.5*swing}
+ 331.666p {vref_level+0.5*swing} 394.998p {vref_level+0.5*swing} 414.998p {vref_level-0.5*swing}
+ 478.332p {vref_level-0.5*swing} 498.332p {vref_level+0.5*swing} 644.997p {vref_level+0.5*swing}
+ 664.997p {vref_level-0.5*swing} 728.330p {vref_level-0.5*swing} 748.330p {vref_level+0.5*swing}
+ 1061.662p {vref_level+0.5*swing} 1081.662p {vref_level-0.5*swing} 1144.995p {vref_level-0.5*swing}
+ 1164.995p {vref_level+0.5*swing} 1311.661p {vref_level+0.5*swing} 1331.661p {vref_level-0.5*swing}
+ 1561.660p {vref_level-0.5*swing} 1581.660p {vref_level+0.5*swing} 1728.326p {vref_level+0.5*swing}
+ 1748.326p {vref_level-0.5*swing} 1811.659p {vref_level-0.5*swing} 1831.659p {vref_level+0.5*swing}
+ 1894.992p {vref_level+0.5*swing} 1914.992p {vref_level-0.5*swing} 2061.659p {vref_level-0.5*swing}
+ 2081.659p {vref_level+0.5*swing} 2144.992p {vref_level+0.5*swing} 2164.992p {vref_level-0.5*swing}
+ 2228.325p {vref_level-0.5*swing} 2248.325p {vref_level+0.5*swing} 2478.323p {vref_level+0.5*swing}
+ 2498.323p {vref_level-0.5*swing} 2561.657p {vref_level-0.5*swing} 2581.657p {vref_level+0.5*swing})
Rdq dq_source dq 48

Xreceiver dqs_t dqs_c clk_rise clk_fall vdd 0 dqs_receiver
Xsamplerrise dq vref clk_rise q_rise qb_rise vdd 0 sampler
Xsamplerfall dq vref clk_fall q_fall qb_fall vdd 0 sampler

* one inverter of kit-cell strength on each output
Nlrp lr q_rise vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nlrn lr q_rise 0 0 nmos_rvt l=20n nfin=3 nf=2
Nlrbp lrb qb_rise vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nlrbn lrb qb_rise 0 0 nmos_rvt l=20n nfin=3 nf=2
Nlfp lf q_fall vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nlfn lf q_fall 0 0 nmos_rvt l=20n nfin=3 nf=2
Nlfbp lfb qb_fall vdd vdd pmos_rvt l=20n nfin=3 nf=2
Nlfbn lfb qb_fall 0 0 nmos_rvt l=20n nfin=3 nf=2

.control
setplot const
let half = 0.5*@vsupply[dc]
let ui = 83.333p
let n = 0
let checked = 0
let errors = 0
tran 0.25p 2750p

* bit n is taken at the dqs crossing near n ui, on clk_rise for even n and clk_fall for odd n,
* and q is read 100 ps after that clock edge; the first four bits cover start-up
foreach bit 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1
  if n ge 4
    let start = n*ui - 20p
    if n - 2*floor(n/2) eq 0
      meas tran edge when v(clk_rise)=$&half rise=1 td=$&start
      let read = edge + 100p
      meas tran level find v(q_rise) at=$&read
    else
      meas tran edge when v(clk_fall)=$&half rise=1 td=$&start
      let read = edge + 100p
      meas tran level find v(q_fall) at=$&read
    end
    let taken = level gt half
    let const.checked = checked + 1
    if taken ne $bit
      let const.errors = errors + 1
      echo bit $&n expected $bit read $&taken
    end
  end
  let const.n = n + 1
end
echo bits_checked = $&checked
echo bit_errors = $&errors
echo DONE
.endc
.end
