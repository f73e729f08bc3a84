Forwarded clock path: pad through clk_rx into the PI input load

* The 50 ohm source and its pulse stand in for the far-end driver after the
* channel. Everything else is the lane's own: rx_term at code 32 for both
* halves, pad_esd, and on each output the PI input stages of all sixteen wires
* plus the distribution wire. Only the i and ib inputs of the PI load are
* driven here, q and qb sit at the rails.

* The source swings +-swing about mid-supply, which gives 550 mV peak to peak
* at the pad, the amplitude left after the channel loss.
.param swing=0.55
.param vlo={vdd/2-swing} vhi={vdd/2+swing}

* supplies ramp up while the clock is already running
vterm vdd 0 pwl(0 0 1n {vdd})
vrx vddrx 0 pwl(0 0 1n {vdd})
vgnd vss 0 0

* far-end driver, 50 ohm with 50 ps edges
vsrc src 0 pulse({vlo} {vhi} 0.2n 50p 50p 450p 1n)
rsrc src pad 50

* pad and termination at the centre code
xpad pad vdd vss pad_esd
xterm pad vss vss vss vss vss vdd vss vss vss vss vss vdd vdd vss rx_term

xdut pad out outb vddrx vss clk_rx

* PI load, the real PI and fifteen dummy input stages
* Both mixers sit at code 0 (all units on the I axis), so the PI's own input
* stage switches as in the lane with q and qb parked at the rails.
ibias vdd bias dc 100u
xpi out outb vss vdd bias
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ clk_d clk_db clk_e clk_eb vdd vss pi
xdummy out outb vss vdd vdd vss pi_dummy_input m=15
cw_out out vss 150f $ wire estimate
cw_outb outb vss 150f $ wire estimate

* KLU: the PI's mixers make the matrix large and sparse
.options klu

.control
set num_threads=1
tran 1p 45n 0 2p

* figures come from the cycles between settle and stop, start-up from every cycle
let settle = 32n
let stop = 40n
let cycles = 40
let supply = v(vddrx)
let vmid = supply[length(supply)-1]/2
meas tran idd_avg avg i(vrx) from=32n to=40n > /dev/null

* mid-supply crossings, -1 where an edge is missing
let padrise = vector(cycles)*0 - 1
let orise = vector(cycles)*0 - 1
let ofall = vector(cycles)*0 - 1
let brise = vector(cycles)*0 - 1
let bfall = vector(cycles)*0 - 1
let k = 0
while k < cycles
  let n = k + 1
  let edge = -1
  meas tran edge when v(pad)=$&vmid rise=$&n > /dev/null
  let padrise[k] = edge
  let edge = -1
  meas tran edge when v(out)=$&vmid rise=$&n > /dev/null
  let orise[k] = edge
  let edge = -1
  meas tran edge when v(out)=$&vmid fall=$&n > /dev/null
  let ofall[k] = edge
  let edge = -1
  meas tran edge when v(outb)=$&vmid rise=$&n > /dev/null
  let brise[k] = edge
  let edge = -1
  meas tran edge when v(outb)=$&vmid fall=$&n > /dev/null
  let bfall[k] = edge
  let k = k + 1
end

* duty per cycle of out (side 0) and outb (side 1)
let duty = vector(2)*0
let count = vector(2)*0
let startup = 0
let side = 0
while side < 2
  if side = 0
    let rise = orise
    let fall = ofall
  else
    let rise = brise
    let fall = bfall
  end
  let k = 0
  while k < cycles - 1
    let good = 0
    if rise[k] > 0
      if rise[k+1] > 0
        let period = rise[k+1] - rise[k]
        let j = 0
        while j < cycles
          if fall[j] > rise[k]
            if fall[j] < rise[k+1]
              let high = 100*(fall[j] - rise[k])/period
              if abs(high - 50) <= 1
                if abs(period - 1n) <= 10p
                  let good = 1
                end
              end
              if rise[k] > settle and rise[k] < stop
                let duty[side] = duty[side] + high
                let count[side] = count[side] + 1
              end
            end
          end
          let j = j + 1
        end
      end
    end
    if good = 0
      if rise[k+1] > startup
        let startup = rise[k+1]
      end
    end
    let k = k + 1
  end
  let side = side + 1
end

* out edges against the opposite outb edges, and pad to out
let skew = 0
let delay = 0
let delays = 0
let k = 0
while k < cycles
  if orise[k] > settle and orise[k] < stop
    let nearest = 1
    let j = 0
    while j < cycles
      if abs(bfall[j] - orise[k]) < abs(nearest)
        let nearest = bfall[j] - orise[k]
      end
      let j = j + 1
    end
    if abs(nearest) > skew
      let skew = abs(nearest)
    end
    let latest = -1
    let j = 0
    while j < cycles
      if padrise[j] < orise[k]
        if padrise[j] > latest
          let latest = padrise[j]
        end
      end
      let j = j + 1
    end
    if latest > 0
      let delay = delay + orise[k] - latest
      let delays = delays + 1
    end
  end
  if ofall[k] > settle and ofall[k] < stop
    let nearest = 1
    let j = 0
    while j < cycles
      if abs(brise[j] - ofall[k]) < abs(nearest)
        let nearest = brise[j] - ofall[k]
      end
      let j = j + 1
    end
    if abs(nearest) > skew
      let skew = abs(nearest)
    end
  end
  let k = k + 1
end

* a bench that lost its edges reports figures that fail
if count[0] < 5 or count[1] < 5 or delays < 5
  echo "clkpath: too few settled clock cycles"
  let duty = vector(2)*0
  let count = vector(2)*0 + 1
  let skew = 1u
  let startup = 1u
  let delay = 1u
  let delays = 1
end
let duty_out = duty[0]/count[0]
let duty_outb = duty[1]/count[1]
if abs(duty_out - 50) >= abs(duty_outb - 50)
  let duty_worst = duty_out
else
  let duty_worst = duty_outb
end
let skew_ps = skew*1e12
let startup_ns = startup*1e9
let delay_ps = delay/delays*1e12
let idd_ua = -idd_avg*1e6
echo "duty_pct = $&duty_worst"
echo "duty_out_pct = $&duty_out"
echo "duty_outb_pct = $&duty_outb"
echo "skew_ps = $&skew_ps"
echo "startup_ns = $&startup_ns"
echo "delay_ps = $&delay_ps"
echo "supply_ua = $&idd_ua"
.endc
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
.end
