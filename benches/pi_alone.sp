* PI alone from rest: duty and period of its four outputs at one code

* The quadrature clocks come from 50 ohm sources with 50 ps edges through
* inverters of the clock receiver's output size, so this deck needs no block
* but the PI and runs on its extraction. The supplies ramp in 1 ns while the
* clocks already run. Data code 0 and edge code 16. The duty loops settle in
* about 40 ns from rest at tt and more slowly at ss, so the last ten cycles of
* 80 ns are read.

vsup vdd 0 pwl(0 0 1n {vdd})
vpi vdd_pi 0 pwl(0 0 1n {vdd})
ibias vdd bias 100u

* 1 GHz quadrature clocks, inverted by the drivers below
vsrc_i src_i 0 pulse(0 {vdd} 0.7n 50p 50p 450p 1n)
vsrc_ib src_ib 0 pulse({vdd} 0 0.7n 50p 50p 450p 1n)
vsrc_q src_q 0 pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
vsrc_qb src_qb 0 pulse({vdd} 0 0.95n 50p 50p 450p 1n)
rsrc_i src_i g_i 50
rsrc_ib src_ib g_ib 50
rsrc_q src_q g_q 50
rsrc_qb src_qb g_qb 50

* receiver output inverters
xdrv_in_i i g_i 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_ip_i i g_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_in_ib ib g_ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_ip_ib ib g_ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_in_q q g_q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_ip_q q g_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_in_qb qb g_qb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_ip_qb qb g_qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_i i 0 50f $ wire estimate
cw_ib ib 0 50f $ wire estimate
cw_q q 0 50f $ wire estimate
cw_qb qb 0 50f $ wire estimate

* data code 0: every unit on I; edge code 16: every unit on Q, I's sign flipped
xdut i ib q qb bias
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ clk_d clk_db clk_e clk_eb vdd_pi 0 pi

* slicer, demux and (clk_d only) divider clock gates
xld_d1 ld_d1 clk_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xld_d2 ld_d1 clk_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xld_db1 ld_db1 clk_db 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xld_db2 ld_db1 clk_db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xld_e1 ld_e1 clk_e 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xld_e2 ld_e1 clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xld_eb1 ld_eb1 clk_eb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xld_eb2 ld_eb1 clk_eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
cw_clk_d clk_d 0 30f $ wire estimate
cw_clk_db clk_db 0 30f $ wire estimate
cw_clk_e clk_e 0 30f $ wire estimate
cw_clk_eb clk_eb 0 30f $ wire estimate

.options klu

.control
set num_threads=1
save v(vdd) v(clk_d) v(clk_db) v(clk_e) v(clk_eb) vpi#branch
tran 2p 80n 0 10p

* the last ten cycles: a missing edge leaves a measure at -1 and fails the row
let supply = v(vdd)
let level = supply[length(supply) - 1]
let half = level/2
let from = 69.95n
let failed = 0
let duty_worst_pct = 50
let period_worst_pct = 0
foreach out d db e eb
  let t_rise1 = -1
  let t_fall1 = -1
  let t_rise10 = -1
  meas tran t_rise1 when v(clk_$out)=$&half rise=1 td=$&from
  meas tran t_fall1 when v(clk_$out)=$&half fall=1 td=t_rise1
  meas tran t_rise10 when v(clk_$out)=$&half rise=10 td=$&from
  let failed = failed + (t_rise1 lt 0) + (t_fall1 lt 0) + (t_rise10 lt 0)
  let period = (t_rise10 - t_rise1)/9
  let period = period + 1n*(period le 0)
  let duty = 100*(t_fall1 - t_rise1)/period
  let period_error = 100*abs(period/1n - 1)
  if abs(duty - 50) gt abs(duty_worst_pct - 50)
    let duty_worst_pct = duty
  end
  if period_error gt period_worst_pct
    let period_worst_pct = period_error
  end
  echo "duty_pct_clk_$out = $&duty"
end
let duty_worst_pct = duty_worst_pct*(failed eq 0)
meas tran i_pi avg vpi#branch from=70n to=80n
let power_mw = -1e3*i_pi*level
echo "measures_failed = $&failed"
echo "duty_worst_pct = $&duty_worst_pct"
echo "period_error_pct = $&period_worst_pct"
echo "power_mw = $&power_mw"
.endc

.end
