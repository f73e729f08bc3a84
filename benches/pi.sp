* PI phase table, settling and delay, from rest behind the clock receivers

* The sources swing +-swing about mid-supply, 550 mV peak to peak at the pad
.param swing=0.55
.param vlo={vdd/2-swing} vhi={vdd/2+swing}

* supplies, ramped from rest while the clocks already run
vsup vdd 0 pwl(0 0 1n {vdd})
vrx vddrx 0 pwl(0 0 1n {vdd})
vpi vdd_pi 0 pwl(0 0 1n {vdd})

* The bias ramps with the supplies and is drawn from the PI's own supply, so
* power_mw counts it.
ibias vdd_pi bias pwl(0 0 1n 100u)

* supply level for the control section, which reads it before the ramp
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

* the other fifteen wires' PI inputs, on the clock supply as in the lane, and the
* distribution wire
xdummy i ib q qb vddrx 0 pi_dummy_input m=15
cw_i i 0 150f
cw_ib ib 0 150f
cw_q q 0 150f
cw_qb qb 0 150f

* Another wire's PI input stage, the load of the fifteen other PIs on the
* shared clock. It copies the PI's pi_front (a test holds the two alike), with
* the two mixers' inverter gates on its outputs as capacitors. It holds only
* inverters, so a copy draws no static current on the clock supply. It is
* written here because the netlist of the cells keeps only what pi
* instantiates, and the drawn PI will be extracted flat.
.subckt pi_dummy_input i ib q qb vdd vss
xn_i ia i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_i ia i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
xn_ib iab ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_ib iab ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
xn_q qa q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_q qa q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
xn_qb qab qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; load the receiver was sized for
xp_qb qab qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load the receiver was sized for
cw_ia ia vss 10f $ wire estimate
cw_iab iab vss 10f $ wire estimate
cw_qa qa vss 10f $ wire estimate
cw_qab qab vss 10f $ wire estimate
cg_ia ia vss 6f $ two mixer inverter gates, estimate
cg_iab iab vss 6f $ two mixer inverter gates, estimate
cg_qa qa vss 6f $ two mixer inverter gates, estimate
cg_qab qab vss 6f $ two mixer inverter gates, estimate
.ends pi_dummy_input

* codes, written by the control section
vdt0 dt0 0 0
vdt1 dt1 0 0
vdt2 dt2 0 0
vdt3 dt3 0 0
vdt4 dt4 0 0
vdt5 dt5 0 0
vdt6 dt6 0 0
vdt7 dt7 0 0
vdt8 dt8 0 0
vdt9 dt9 0 0
vdt10 dt10 0 0
vdt11 dt11 0 0
vdt12 dt12 0 0
vdt13 dt13 0 0
vdt14 dt14 0 0
vdt15 dt15 0 0
vdsi dsi 0 0
vdsq dsq 0 0
vet0 et0 0 0
vet1 et1 0 0
vet2 et2 0 0
vet3 et3 0 0
vet4 et4 0 0
vet5 et5 0 0
vet6 et6 0 0
vet7 et7 0 0
vet8 et8 0 0
vet9 et9 0 0
vet10 et10 0 0
vet11 et11 0 0
vet12 et12 0 0
vet13 et13 0 0
vet14 et14 0 0
vet15 et15 0 0
vesi esi 0 0
vesq esq 0 0

xpi i ib q qb bias dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq
+ et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
+ clk_d clk_db clk_e clk_eb vdd_pi 0 pi

* next stages and the clock wires
xslicer_d clk_d vdd 0 pi_next_slicer
xslicer_db clk_db vdd 0 pi_next_slicer
xslicer_e clk_e vdd 0 pi_next_slicer
xslicer_eb clk_eb vdd 0 pi_next_slicer
xdemux_d clk_d vdd 0 pi_next_demux
xdemux_db clk_db vdd 0 pi_next_demux
xdemux_e clk_e vdd 0 pi_next_demux
xdemux_eb clk_eb vdd 0 pi_next_demux
xdivider clk_d vdd 0 pi_next_divider
cw_clk_d clk_d 0 30f
cw_clk_db clk_db 0 30f
cw_clk_e clk_e 0 30f
cw_clk_eb clk_eb 0 30f

* Copies of the devices that each clock drives in the slicer, the demux and
* the divider (a test holds them equal to the blocks). The slicer's tail drain
* is tied to vss, where the pair pulls it while the clock is high, and its
* precharge drains to vdd, where they sit while the clock is low, so every
* device has its channel in the state that the clock edge finds it in.
.subckt pi_next_slicer clk vdd vss
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrop vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xron vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrmp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrmn vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends pi_next_slicer

* The inverters' outputs keep only their wire, so they swing rail to rail as
* in the blocks and the clock still carries their Miller charge.
.subckt pi_next_demux clk vdd vss
xckn_p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn_n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ckn ckn vss 4f
.ends pi_next_demux

.subckt pi_next_divider clk vdd vss
xckn_p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn_n ckn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pi_next_divider

.options klu

.control
* Schedule. Code 0 is held through the start, while the receivers and the PI
* come up from rest. The start is long because the PI's AC-coupled converter
* comes up with a time constant of up to 15 ns: 30 ns left its first
* schematic 12.9 ps off at tt and 140 ps at ss. The walk then steps up through codes 1 to 63 and back to
* 0, each held 2 ns, and each table row is read on the first edges at least
* 1 ns after its change. The settling pass steps down from 63 to 0, each code
* held 3 ns so that it has edges 1 and 2 ns after its change. Codes 48, 32,
* 16 and 0, where the mixers flip an axis sign, are held 12 ns there for the
* duty over ten whole cycles, from the first rising edge 1 ns after the
* change to the eleventh.
set start = 80n
set walk = 2n
set hold = 3n
set long = 12n

* The settled phase of a code is its rising edge 2 to 3 ns after its change
* in the settling pass. In a long hold the last edge must lie within
* settle_tol of it, or nothing of the settling is printed. settle_ps is the
* largest distance between the edge 1 ns after a change and the settled
* phase, over all four outputs and every change, up in the walk and down in
* the settling pass. t_pi_ps is the mean, over the settling pass's changes
* and all four outputs, of the time from the code pins' mid-point to the
* first rising edge within 2 ps of the settled phase.
set settle_tol = 0.5
set near = 2

* Code 0's phase at the end of the start and at the end of its long hold in
* the settling pass must agree within start_tol, or the walk began before the
* PI had settled from rest and nothing of the table is printed.
set start_tol = 1

save v(level) v(i) v(clk_d) v(clk_db) v(clk_e) v(clk_eb) vpi#branch
op
let level = v(level)
set vd = $&level
destroy $curplot

* codes and change times: the start, 64 changes up, 64 changes down
let seq = vector(129)
let seq = seq - 64*floor(seq/64)
let k = 65
while k < 129
  let seq[k] = 128 - k
  let k = k + 1
end
let at = vector(129)*0
let k = 1
while k < 66
  let at[k] = $start + $walk*(k - 1)
  let k = k + 1
end
while k < 129
  let previous = seq[k - 1]
  let at[k] = at[k - 1] + $hold + ($long - $hold)*((previous - 16*floor(previous/16)) eq 0)
  let k = k + 1
end
let stop = at[128] + $long + 0.1n
set stop = $&stop

* decode: units on the Q axis and the axis signs, data code c, edge code c + 16
let edge = seq + 16 - 64*floor((seq + 16)/64)
let quadrant = floor(seq/16)
let odd = quadrant - 2*floor(quadrant/2)
let units_d = seq - 16*quadrant + odd*(16 - 2*(seq - 16*quadrant))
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

* PWL of a code pin: up with the supplies, then 20 ps edges at each change
let wave = vector(516)*0
let wave[2] = 1n
let k = 1
while k < 129
  let wave[4*k] = at[k]
  let wave[4*k + 2] = at[k] + 20p
  let k = k + 1
end
foreach pin dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15 dsi dsq et0 et1 et2 et3 et4 et5 et6 et7 et8 et9 et10 et11 et12 et13 et14 et15 esi esq
  let levels = lv_$pin
  let wave[3] = levels[0]
  let k = 1
  while k < 129
    let wave[4*k + 1] = levels[k - 1]
    let wave[4*k + 3] = levels[k]
    let k = k + 1
  end
  alter v$pin pwl = wave
end

tran 10p $stop 0 10p

let half = $vd/2

* Edges are found in two steps. A measure keeps only seven digits, so an
* absolute time near 400 ns loses everything under 0.1 ps, and one whose
* crossing lies in the first time step after its td is misplaced by up to a
* step. Each edge is found first on its own, and then its time against
* another edge is measured with both td set 25 ps before them. A measure that
* fails leaves its old value, so each starts from one no result can have.

* walk: each output's first rising edge in the window against the first i
* rising edge in it, and its first falling edge in it against the rising one,
* both folded into one 1000 ps period. The window is the nanosecond that ends
* at the next change. The start's last nanosecond gives code 0 for the check
* of the start, and its table row comes after the wrap from 63.
* A name built from a shell variable cannot take an index, so each table is
* copied to ph and dc to be written.
let failed_walk = 0
foreach out d db e eb
  let phase_$out = vector(64)
  let duty_$out = vector(64)
end
let k = 0
while k < 65
  let code = seq[k]
  let from = at[k] + 10p + 1n
  if k = 0
    let from = at[1] + 10p - 1n
  end
  let t_ref = -1
  meas tran t_ref when v(i)=$&half rise=1 td=$&from > /dev/null
  let failed_walk = failed_walk + (t_ref lt 0)
  let td_ref = t_ref - 25p
  foreach out d db e eb
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(clk_$out)=$&half rise=1 td=$&from > /dev/null
    meas tran t_fall when v(clk_$out)=$&half fall=1 td=$&from > /dev/null
    let td_rise = t_rise - 25p
    let td_fall = t_fall - 25p
    let lag = 1
    let high = 1
    meas tran lag trig v(i) val=$&half rise=1 td=$&td_ref targ v(clk_$out) val=$&half rise=1 td=$&td_rise > /dev/null
    meas tran high trig v(clk_$out) val=$&half rise=1 td=$&td_rise targ v(clk_$out) val=$&half fall=1 td=$&td_fall > /dev/null
    let failed_walk = failed_walk + (t_rise lt 0) + (t_fall lt 0) + (abs(lag) ge 1n) + (abs(high) ge 1n)
    if k = 0
      let start_$out = 1e12*lag - 1000*floor(1e9*lag)
    else
      let ph = phase_$out
      let dc = duty_$out
      let ph[code] = 1e12*lag - 1000*floor(1e9*lag)
      let dc[code] = (1e12*high - 1000*floor(1e9*high))/10
      let phase_$out = ph
      let duty_$out = dc
    end
  end
  if k > 0
    let pd = phase_d[code]
    let pdb = phase_db[code]
    let pe = phase_e[code]
    let peb = phase_eb[code]
    let dd = duty_d[code]
    let ddb = duty_db[code]
    let de = duty_e[code]
    let deb = duty_eb[code]
    echo "pi_table $&code $&pd $&pdb $&pe $&peb $&dd $&ddb $&de $&deb"
  end
  let k = k + 1
end

* settling pass: the second rising edge after each change and the first ones
* at least 0, 1 and 2 ns after it, as phases against i and as delays from
* the change. A phase that moves earlier can bring an edge within 1 ns of the
* one before, so the delay looks at the first two edges in turn and only then
* at the settled one.
let failed_settle = 0
let moved = 0
let settle_ps = 0
let delay_sum = 0
let failed_ten = 0
let start_drift_ps = 0
foreach out d db e eb
  let ten_worst_$out = 50
end
let j = 0
while j < 64
  let k = 65 + j
  let code = seq[k]
  let t_change = at[k] + 10p
  foreach out d db e eb
    let edge_$out = vector(4)
    let time_$out = vector(4)
  end
  let n = 0
  while n < 4
    let from = t_change + (n - 1)*1n
    let count = 1
    if n = 0
      let from = t_change
      let count = 2
    end
    let t_ref = -1
    meas tran t_ref when v(i)=$&half rise=1 td=$&from > /dev/null
    let failed_settle = failed_settle + (t_ref lt 0)
    let td_ref = t_ref - 25p
    foreach out d db e eb
      let t_rise = -1
      meas tran t_rise when v(clk_$out)=$&half rise=$&count td=$&from > /dev/null
      let td_rise = t_rise - 25p
      let lag = 1
      let delay = 1
      meas tran lag trig v(i) val=$&half rise=1 td=$&td_ref targ v(clk_$out) val=$&half rise=1 td=$&td_rise > /dev/null
      meas tran delay trig at=$&t_change targ v(clk_$out) val=$&half rise=1 td=$&td_rise > /dev/null
      let failed_settle = failed_settle + (t_rise lt 0) + (abs(lag) ge 3n) + (abs(delay) ge 1u)
      let ph = edge_$out
      let tm = time_$out
      let ph[n] = 1e12*lag - 1000*floor(1e9*lag)
      let tm[n] = 1e12*delay
      let edge_$out = ph
      let time_$out = tm
    end
    let n = n + 1
  end

  * distances from the settled phase, folded into +-500 ps, of the edge 1 ns
  * after this change down and of the walk's reading after the change up
  foreach out d db e eb
    let ph = edge_$out
    let tm = time_$out
    let x = ph - ph[3]
    let x = x - 1000*floor((x + 500)/1000)
    let walked = phase_$out
    let up = walked[code] - ph[3]
    let up = up - 1000*floor((up + 500)/1000)
    let settle_ps = settle_ps + (abs(x[2]) - settle_ps)*(abs(x[2]) gt settle_ps)
    let settle_ps = settle_ps + (abs(up) - settle_ps)*(abs(up) gt settle_ps)
    let delay = tm[3]
    if abs(x[0]) le $near
      let delay = tm[0]
    end
    if abs(x[1]) le $near
      let delay = tm[1]
    end
    let delay_sum = delay_sum + delay
    let up_$out = up
    let down_$out = x[2]
    let delay_$out = delay
    let settled_$out = ph[3]
  end
  echo "pi_settle $&code $&up_d $&up_db $&up_e $&up_eb $&down_d $&down_db $&down_e $&down_eb $&settled_d $&settled_db $&settled_e $&settled_eb"
  echo "pi_delay $&code $&delay_d $&delay_db $&delay_e $&delay_eb"

  * ten whole cycles, and the long hold's last edge against the settled phase
  if (code - 16*floor(code/16)) = 0
    let from = t_change + 1n
    let late = at[k] + $long - 1n
    let t_ref = -1
    meas tran t_ref when v(i)=$&half rise=1 td=$&late > /dev/null
    let failed_settle = failed_settle + (t_ref lt 0)
    let td_ref = t_ref - 25p
    foreach out d db e eb
      let t_rise = -1
      meas tran t_rise when v(clk_$out)=$&half rise=1 td=$&from > /dev/null
      let failed_ten = failed_ten + (t_rise lt 0)
      let td_rise = t_rise - 25p
      let period = 1
      meas tran period trig v(clk_$out) val=$&half rise=1 td=$&td_rise targ v(clk_$out) val=$&half rise=11 td=$&td_rise > /dev/null
      let failed_ten = failed_ten + (abs(period) ge 11n)
      let high = 0
      let m = 1
      while m le 10
        let cycle = 1
        meas tran cycle trig v(clk_$out) val=$&half rise=$&m td=$&td_rise targ v(clk_$out) val=$&half fall=$&m td=$&td_rise > /dev/null
        let failed_ten = failed_ten + (abs(cycle) ge 1n)
        let high = high + cycle
        let m = m + 1
      end
      let ten_$out = 100*high/period
      let worst = ten_worst_$out
      let ten_worst_$out = worst + (ten_$out - worst)*(abs(ten_$out - 50) gt abs(worst - 50))

      let t_rise = -1
      meas tran t_rise when v(clk_$out)=$&half rise=1 td=$&late > /dev/null
      let td_rise = t_rise - 25p
      let lag = 1
      meas tran lag trig v(i) val=$&half rise=1 td=$&td_ref targ v(clk_$out) val=$&half rise=1 td=$&td_rise > /dev/null
      let failed_settle = failed_settle + (t_rise lt 0) + (abs(lag) ge 1n)
      let x = 1e12*lag - settled_$out
      let x = x - 1000*floor((x + 500)/1000)
      let moved = moved + (abs(x) gt $settle_tol)
      if code = 0
        let x = start_$out - 1e12*lag
        let x = x - 1000*floor((x + 500)/1000)
        let start_drift_ps = start_drift_ps + (abs(x) - start_drift_ps)*(abs(x) gt start_drift_ps)
      end
    end
    echo "pi_ten $&code $&ten_d $&ten_db $&ten_e $&ten_eb"
  end
  let j = j + 1
end

* power over the walk, 2 ns at every code
let from = at[1]
let to = at[65]
let i_pi = 1
meas tran i_pi avg vpi#branch from=$&from to=$&to > /dev/null
let failed_power = (i_pi ge 0)
let failed = failed_walk + failed_settle + failed_ten + failed_power
echo "measures_failed = $&failed"

* steps of each output with the wrap from 63 to 0, which must add up to exactly
* one turn
let table = (failed_walk eq 0)
if failed_walk > 0
  echo "pi: $&failed_walk edges of the walk are missing, so it prints no table figures"
end
if failed_settle = 0
  echo "start_drift_ps = $&start_drift_ps"
  if start_drift_ps gt $start_tol
    echo "pi: code 0 moved by $&start_drift_ps ps between the start and the settling pass, so the PI had not settled from rest and it prints no table figures"
    let table = 0
  end
else
  echo "pi: the settling pass cannot check the start, so it prints no table figures"
  let table = 0
end
if table
  let monotonic = 1
  let step_min_ps = 1000
  let step_max_ps = -1000
  let duty_pct = 50
  foreach out d db e eb
    let ph = phase_$out
    let dc = duty_$out
    let step = vector(64)
    let k = 0
    while k < 64
      let x = ph[k + 1 - 64*(k eq 63)] - ph[k]
      let step[k] = x - 1000*floor((x + 500)/1000)
      let k = k + 1
    end
    let monotonic = monotonic*(vecmin(step) gt 0)*(abs(mean(step)*64 - 1000) lt 1)
    let smallest = vecmin(step)
    let largest = vecmax(step)
    let step_min_ps = step_min_ps + (smallest - step_min_ps)*(smallest lt step_min_ps)
    let step_max_ps = step_max_ps + (largest - step_max_ps)*(largest gt step_max_ps)
    let worst = dc[0]
    let k = 1
    while k < 64
      let worst = worst + (dc[k] - worst)*(abs(dc[k] - 50) gt abs(worst - 50))
      let k = k + 1
    end
    let duty_pct = duty_pct + (worst - duty_pct)*(abs(worst - 50) gt abs(duty_pct - 50))
    echo "step_min_ps_clk_$out = $&smallest"
    echo "step_max_ps_clk_$out = $&largest"
    echo "duty_pct_clk_$out = $&worst"
  end
  echo "monotonic = $&monotonic"
  echo "step_min_ps = $&step_min_ps"
  echo "step_max_ps = $&step_max_ps"
  echo "duty_pct = $&duty_pct"
end

if failed_ten = 0
  let duty_ten_pct = 50
  foreach out d db e eb
    let worst = ten_worst_$out
    let duty_ten_pct = duty_ten_pct + (worst - duty_ten_pct)*(abs(worst - 50) gt abs(duty_ten_pct - 50))
    echo "duty_ten_pct_clk_$out = $&worst"
  end
  echo "duty_ten_pct = $&duty_ten_pct"
else
  echo "pi: $&failed_ten edges of the ten-cycle duty are missing, so it prints no ten-cycle duty"
end

* The distances after each step up come from the walk, so they too need a
* start that had settled. Where a long hold's last edge still moved, the edge
* 2 ns after a change is no settled phase, so settle_ps is withheld; t_pi_ps is
* still printed, measured to that edge, for the loop's delay.
if failed_settle = 0
  echo "unsettled_holds = $&moved"
  if start_drift_ps le $start_tol
    let t_pi_ps = delay_sum/256
    echo "t_pi_ps = $&t_pi_ps"
    if moved = 0
      echo "settle_ps = $&settle_ps"
    else
      echo "pi: $&moved settled phases still moved by over $settle_tol ps, so it prints no settle_ps"
    end
  else
    echo "pi: the walk began before the PI had settled from rest, so it prints no settling figures"
  end
else
  echo "pi: $&failed_settle edges of the settling pass are missing, so it prints no settling figures"
end

if failed_power = 0
  let power_mw = -1e3*i_pi*$vd
  echo "power_mw = $&power_mw"
end
.endc
.end
