* Second PI: phase over the 64 codes, all four outputs, fed by the clock receiver

* Each quadrature clock comes from a 50 ohm source with 50 ps edges through
* pad_esd and rx_term at the centre code into its own clk_rx, as in the lane.
* The receivers drive the PI, fifteen dummy input stages and the distribution
* wire. The slicer, demux and divider clock inputs are gate loads.
* The run starts from rest, supplies ramped while the clocks already run,
* because the PI must start with the receiver and the receiver's own settled
* state is not an operating point. The walk begins once both have settled.
* Monotonicity and both step figures are the worst over clk_d, clk_db, clk_e
* and clk_eb, the wrap from code 63 to 0 included.

* The sources swing +-swing about mid-supply, 550 mV peak to peak at the pad
.param swing=0.55
.param vlo={vdd/2-swing} vhi={vdd/2+swing}

vsup vdd 0 pwl(0 0 1n {vdd})
vrx vddrx 0 pwl(0 0 1n {vdd})
vpi vdd_pi 0 pwl(0 0 1n {vdd})
ibias vdd bias 100u

* supply level for the control section, which runs before the ramp
vlevel level 0 {vdd}
rlevel level 0 1meg

* far-end drivers, Q a quarter period after I
vsrc_i src_i 0 pulse({vlo} {vhi} 0.2n 50p 50p 450p 1n)
vsrc_q src_q 0 pulse({vlo} {vhi} 0.45n 50p 50p 450p 1n)
rsrc_i src_i pad_i 50
rsrc_q src_q pad_q 50

* pads, terminations at code 32 and receivers
xpad_i pad_i vdd 0 pad_esd
xpad_q pad_q vdd 0 pad_esd
xterm_i pad_i 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 rx_term
xterm_q pad_q 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 rx_term
xrx_i pad_i i ib vddrx 0 clk_rx
xrx_q pad_q q qb vddrx 0 clk_rx

* sixteen wires' input stages and the distribution wire. The fifteen other
* wires' PIs load the clocks through their input stages: pi_load is the PI's
* pi_input, device for device (a test holds the two alike), written here
* because the extracted PI is flat and brings no pi_input.
.subckt pi_load i ib q qb ia iab qa qab vdd vss
xn1_i i_n i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_i i_n i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_i ia i_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_i ia i_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xn1_ib ib_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_ib ib_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_ib iab ib_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_ib iab ib_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xn1_q q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_q q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_q qa q_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_q qa q_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xn1_qb qb_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1_qb qb_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_qb qab qb_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2_qb qab qb_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends pi_load

xdummy i ib q qb dummy_i dummy_ib dummy_q dummy_qb vdd 0 pi_load m=15
cw_i i 0 150f $ wire estimate
cw_ib ib 0 150f $ wire estimate
cw_q q 0 150f $ wire estimate
cw_qb qb 0 150f $ wire estimate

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
* The start lets the receivers and the PI's duty loops settle from rest: about
* 40 ns at tt on the extraction, where a 36 ns start left clk_d's first two
* steps at 1.5 and 31.1 ps, and more slowly at ss, so the static duty of each
* output at data code 0 and edge code 16 is read over the last ten cycles of
* an 80 ns start (as the PI alone settles by 70 ns at every corner).
* Each code is held for one word clock (8 ns), as the loop holds it, and read
* in its seventh nanosecond. After a code change the outputs' duty moves and
* the rising edges follow the duty loops for a few ns: on the extraction at ss
* a phase moved by up to 18 ps within the first nanosecond and drifted by up
* to 15 ps over the next five, and by under 1 ps after six. Read 2 ns after
* each change (a 3 ns hold), the extraction's tables were not monotonic while
* their settled phases were. The phase 1 ns after each change is printed as
* well (pi_early), for the size of that transient.
* A 10 ps maximum time step holds the solver's error in each edge under about
* 1 ps. At 20 ps the steps read up to 3 ps off in a pattern that repeats every
* quadrant.
set first = 0
set count = 64
set start = 80n
set hold = 8n
set settle = 6n

save v(level) v(i) v(clk_d) v(clk_db) v(clk_e) v(clk_eb) vpi#branch
op
let level = v(level)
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

let stop = $start + ($count - 1)*$hold + $settle + 1.2n
set stop = $&stop
tran 2p $stop 0 10p

* phases of the four outputs' rising edges against the first i rising edge
* after each reading starts, modulo the period, and each output's duty
* Each code has its own reference edge, so a receiver that still drifts a
* little moves the PI's input and output together and no step.
let half = $vd/2
let failed = 0

* static duty at codes 0 and 16, the last ten cycles before the first change
let from = $start - 10.05n
let duty_worst_pct = 50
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
  if abs(duty - 50) gt abs(duty_worst_pct - 50)
    let duty_worst_pct = duty
  end
  echo "duty_static_pct_clk_$out = $&duty"
end
let duty_worst_pct = duty_worst_pct*(failed eq 0)
echo "duty_worst_pct = $&duty_worst_pct"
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
  let t_ref = -1
  meas tran t_ref when v(i)=$&half rise=1 td=$&from
  let failed = failed + (t_ref lt 0)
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
  let early = $start + $hold*k + 1n
  let t_ref = -1
  meas tran t_ref when v(i)=$&half rise=1 td=$&early
  let failed = failed + (t_ref lt 0)
  foreach out d db e eb
    let t_rise = -1
    meas tran t_rise when v(clk_$out)=$&half rise=1 td=$&early
    let failed = failed + (t_rise lt 0)
    let x = 1e12*(t_rise - t_ref)
    let early_$out = x - 1000*floor(x/1000)
  end
  echo "pi_early $&code $&early_d $&early_db $&early_e $&early_eb"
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
