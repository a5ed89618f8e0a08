tx_divider: clock_divider through a ring stop, state held with ph0 low
.include header.spice
.include $ROOT/circuits/clock_divider.sp

vdd vdd 0 pwl(0 0 100p {vdd})

* five ph0 periods from 1 ns, ph0 held low from 2.5 ns to 5 ns, then four more periods
vph0 ph0_src 0 pwl(0 0 0.9925n 0 1.0075n {vdd} 1.1592n {vdd} 1.1742n 0 1.3258n 0 1.3408n {vdd} 1.4925n {vdd} 1.5075n 0 1.6592n 0 1.6742n {vdd} 1.8258n {vdd} 1.8408n 0 1.9925n 0 2.0075n {vdd} 2.1592n {vdd} 2.1742n 0 2.3258n 0 2.3408n {vdd} 2.4925n {vdd} 2.5075n 0 4.9925n 0 5.0075n {vdd} 5.1592n {vdd} 5.1742n 0 5.3258n 0 5.3408n {vdd} 5.4925n {vdd} 5.5075n 0 5.6592n 0 5.6742n {vdd} 5.8258n {vdd} 5.8408n 0 5.9925n 0 6.0075n {vdd} 6.1592n {vdd} 6.1742n 0)
rph0 ph0_src ph0 100
vrst rst_src 0 pwl(0 {vdd} 700p {vdd} 715p 0)
rrst rst_src rst 1k

xdiv ph0 rst clk_div2 vdd 0 clock_divider

* stand-in for 8 register clocks and the 2:1 stage
cload clk_div2 0 {5f*cap_scale}

.options trtol=1

.control
set noaskquit
tran 0.5p 6.5n 0 2p uic
let half = v(vdd)[length(time)-1]/2
* clk_div2 low after reset, high after the fifth ph0 edge and through the stop, low after the sixth
meas tran before find v(clk_div2) at=950p
meas tran stopped find v(clk_div2) at=4n
meas tran resumed find v(clk_div2) at=5.15n
meas tran rises trig at=0.9n targ v(clk_div2) val=half rise=1
let state_before = 0
let state_stopped = 0
let state_resumed = 0
if before > half
  let state_before = 1
end
if stopped > half
  let state_stopped = 1
end
if resumed > half
  let state_resumed = 1
end
let held = 0
if state_before = 0 & state_stopped = 1 & state_resumed = 0
  let held = 1
end
let delay_ps = 1e12*(rises - 0.1n)
echo "divider_high_before_first_edge = $&state_before"
echo "divider_high_while_stopped = $&state_stopped"
echo "divider_high_after_restart = $&state_resumed"
echo "divider_state_held = $&held"
echo "divider_delay_ps = $&delay_ps"
echo DONE
.endc
.end
