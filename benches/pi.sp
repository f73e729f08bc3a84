* PI phase over the 64 codes, all four outputs

* The clock receiver is not in this deck. Each phase comes from a PWL source
* through 50 ohm and an inverter of the receiver's output size, and fifteen
* dummy input stages load each clock net as the other wires' PIs will. The
* slicer, demux and divider clock inputs are modelled as gate loads.
* One transient walks through the codes, 3 ns per code after 20 ns at the
* first, and each phase is taken from the first rising edges 2 ns after the
* change. Monotonicity and both step figures are the worst over clk_d, clk_db,
* clk_e and clk_eb, the wrap from code 63 to 0 included.

vsup vdd 0 {vdd}
vpi vdd_pi 0 {vdd}
ibias vdd bias 100u

* 1 GHz quadrature clocks, inverted by the driver below
* The sources start at mid-rail so that the operating point is balanced and
* the AC-coupled output stages need no settling.
vsrc_i src_i 0 pwl(0 {vdd/2} 150p {vdd/2} 200p 0 650p 0 700p {vdd} 1150p {vdd} 1200p 0) r=200p
vsrc_ib src_ib 0 pwl(0 {vdd/2} 150p {vdd/2} 200p {vdd} 650p {vdd} 700p 0 1150p 0 1200p {vdd}) r=200p
vsrc_q src_q 0 pwl(0 {vdd/2} 400p {vdd/2} 450p 0 900p 0 950p {vdd} 1400p {vdd} 1450p 0) r=450p
vsrc_qb src_qb 0 pwl(0 {vdd/2} 400p {vdd/2} 450p {vdd} 900p {vdd} 950p 0 1400p 0 1450p {vdd}) r=450p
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
xdummy i ib q qb dummy_i dummy_ib dummy_q dummy_qb vdd 0 pi_input m=15

* codes, written by the control section
vdt0 dt0 0 pwl(0 0 1n 0)
vdt1 dt1 0 pwl(0 0 1n 0)
vdt2 dt2 0 pwl(0 0 1n 0)
vdt3 dt3 0 pwl(0 0 1n 0)
vdt4 dt4 0 pwl(0 0 1n 0)
vdt5 dt5 0 pwl(0 0 1n 0)
vdt6 dt6 0 pwl(0 0 1n 0)
vdt7 dt7 0 pwl(0 0 1n 0)
vdt8 dt8 0 pwl(0 0 1n 0)
vdt9 dt9 0 pwl(0 0 1n 0)
vdt10 dt10 0 pwl(0 0 1n 0)
vdt11 dt11 0 pwl(0 0 1n 0)
vdt12 dt12 0 pwl(0 0 1n 0)
vdt13 dt13 0 pwl(0 0 1n 0)
vdt14 dt14 0 pwl(0 0 1n 0)
vdt15 dt15 0 pwl(0 0 1n 0)
vdsi dsi 0 pwl(0 0 1n 0)
vdsq dsq 0 pwl(0 0 1n 0)
vet0 et0 0 pwl(0 0 1n 0)
vet1 et1 0 pwl(0 0 1n 0)
vet2 et2 0 pwl(0 0 1n 0)
vet3 et3 0 pwl(0 0 1n 0)
vet4 et4 0 pwl(0 0 1n 0)
vet5 et5 0 pwl(0 0 1n 0)
vet6 et6 0 pwl(0 0 1n 0)
vet7 et7 0 pwl(0 0 1n 0)
vet8 et8 0 pwl(0 0 1n 0)
vet9 et9 0 pwl(0 0 1n 0)
vet10 et10 0 pwl(0 0 1n 0)
vet11 et11 0 pwl(0 0 1n 0)
vet12 et12 0 pwl(0 0 1n 0)
vet13 et13 0 pwl(0 0 1n 0)
vet14 et14 0 pwl(0 0 1n 0)
vet15 et15 0 pwl(0 0 1n 0)
vesi esi 0 pwl(0 0 1n 0)
vesq esq 0 pwl(0 0 1n 0)

xdut i ib q qb bias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq clk_d clk_db clk_e clk_eb vdd_pi 0 pi

* next stages: slicer, demux and (clk_d only) divider clock gates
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

* bypass skips the devices whose terminals have not moved, such as the code switches
.options klu bypass=1

.control
* code first + k holds from start + k hold (the first from time 0) and is read after
* settle; a bench may walk part of the codes, so that two runs share the table.
* The start lets the output duty loops settle from the operating point, and each
* code is read 2 ns after its change because at a quadrant boundary the phase
* still moves for about 2 ns while the axis that changed sign settles.
set first = 0
set count = 64
set start = 20n
set hold = 3n
set settle = 2n

save v(vdd) v(i) v(clk_d) v(clk_db) v(clk_e) v(clk_eb) vpi#branch
op
let level = v(vdd)
set vd = $&level
destroy $curplot
setplot new
set keep = $curplot

* decode: units on the Q axis and the axis signs, data code c, edge code c + 16
let codes = $first + vector($count)
let edge = codes + 16 - 64*floor((codes + 16)/64)
let quadrant = floor(codes/16)
let odd = quadrant - 2*floor(quadrant/2)
let units_d = codes - 16*quadrant + odd*(16 - 2*(codes - 16*quadrant))
let lv_dsi = $vd*((quadrant eq 1) + (quadrant eq 2))
let lv_dsq = $vd*(quadrant ge 2)
let quadrant = floor(edge/16)
let odd = quadrant - 2*floor(quadrant/2)
let units_e = edge - 16*quadrant + odd*(16 - 2*(edge - 16*quadrant))
let lv_esi = $vd*((quadrant eq 1) + (quadrant eq 2))
let lv_esq = $vd*(quadrant ge 2)
set unit = 0
while $unit < 16
  let lv_dt$unit = $vd*($unit lt units_d)
  let lv_et$unit = $vd*($unit lt units_e)
  let next = $unit + 1
  set unit = $&next
end

* PWL of a code pin: two points a change, 20 ps edges
let points = 4*$count - 2
let wave = vector(points)
let k = 1
while k < $count
  let wave[4*k - 2] = $start + $hold*k
  let wave[4*k] = $start + $hold*k + 20p
  let k = k + 1
end
foreach pin dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
  let levels = lv_$pin
  let wave[1] = levels[0]
  let k = 1
  while k < $count
    let wave[4*k - 1] = levels[k - 1]
    let wave[4*k + 1] = levels[k]
    let k = k + 1
  end
  alter v$pin pwl = wave
end

let stop = $start + $count*$hold + 0.1n
set stop = $&stop
tran 2p $stop 0 20p

* phases of the four outputs' rising edges against an i rising edge, modulo
* the period, and each output's duty
let half = $vd/2
let t_ref = -1
meas tran t_ref when v(i)=$&half rise=3
let failed = (t_ref lt 0)
* The tables live in phase_d, duty_d and so on. A name built from a shell
* variable cannot take an index ($out[k] picks a list element), so each table
* is copied to ph and dc to be indexed.
foreach out d db e eb
  let phase_$out = vector($count)
  let duty_$out = vector($count)
end
let k = 0
while k < $count
  let from = $start + $hold*k + $settle
  foreach out d db e eb
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(clk_$out)=$&half rise=1 td=$&from
    meas tran t_fall when v(clk_$out)=$&half fall=1 td=$&from
    let failed = failed + (t_rise lt 0) + (t_fall lt 0)
    let ph = phase_$out
    let dc = duty_$out
    let x = 1e12*(t_rise - t_ref)
    let ph[k] = x - 1000*floor(x/1000)
    let x = 1e12*(t_fall - t_rise)
    let dc[k] = (x - 1000*floor(x/1000))/10
    let phase_$out = ph
    let duty_$out = dc
  end
  let pd = phase_d[k]
  let pdb = phase_db[k]
  let pe = phase_e[k]
  let peb = phase_eb[k]
  let dd = duty_d[k]
  let ddb = duty_db[k]
  let de = duty_e[k]
  let deb = duty_eb[k]
  let code = $first + k
  echo "pi_table $&code $&pd $&pdb $&pe $&peb $&dd $&ddb $&de $&deb"
  let k = k + 1
end
meas tran i_pi avg vpi#branch from=$start to=$stop

echo "measures_failed = $&failed"

* steps of each output, the wrap from 63 to 0 included. A full turn must add
* up to exactly one period.
if $count = 64
  let monotonic = (failed eq 0)
  let step_min_ps = 1000
  let step_max_ps = -1000
  foreach out d db e eb
    let ph = phase_$out
    let dc = duty_$out
    let step = vector(64)
    let k = 0
    while k < 64
      let next = k + 1 - 64*(k eq 63)
      let x = ph[next] - ph[k]
      let step[k] = x - 1000*floor((x + 500)/1000)
      let k = k + 1
    end
    let turn = mean(step)*64
    let monotonic = monotonic*(vecmin(step) gt 0)*(abs(turn - 1000) lt 1)
    let smallest = vecmin(step)
    let largest = vecmax(step)
    let step_min_ps = step_min_ps*(step_min_ps le smallest) + smallest*(smallest lt step_min_ps)
    let step_max_ps = step_max_ps*(step_max_ps ge largest) + largest*(largest gt step_max_ps)
    let worst = dc[0]
    let k = 1
    while k < 64
      if abs(dc[k] - 50) gt abs(worst - 50)
        let worst = dc[k]
      end
      let k = k + 1
    end
    echo "step_min_ps_clk_$out = $&smallest"
    echo "step_max_ps_clk_$out = $&largest"
    echo "duty_pct_clk_$out = $&worst"
  end
  let power_mw = -1e3*i_pi*$vd
  echo "monotonic = $&monotonic"
  echo "step_min_ps = $&step_min_ps"
  echo "step_max_ps = $&step_max_ps"
  echo "power_mw = $&power_mw"
end
.endc
