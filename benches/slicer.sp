slicer resolution after a full-swing bit, and offset against the shared reference

* The four slicers of the lane share the pad and vref_div, each clocked by
* its own phase, so the device under test (xdut, on clk_d) sees the other
* three kick the reference. Bench sources sit behind 50 ohm and reach each
* clock pin through two kit inverters. Every output carries the input stage
* of a demux4 flop, built from the same devices.

.param vamp=0.02 vofs=0 vcm={vdd/2} vrail=1
.param vlow={(1-vrail)*(vcm+vofs)} vhigh={vrail*vdd + (1-vrail)*(vcm+vofs)}
.param c2={vcm} c3={vcm} c4={vcm} c5={vcm}

vsup vdd 0 {vdd}
vgnd vss 0 0

* clocks, 1 GHz, clk_d's first rising edge near 1 ns and the others a
* quarter period apart as the PI places them at code 0
vclk_d sd 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
vclk_e se 0 pulse(0 {vdd} 1.23n 40p 40p 460p 1n)
vclk_db sdb 0 pulse(0 {vdd} 1.48n 40p 40p 460p 1n)
vclk_eb seb 0 pulse(0 {vdd} 1.73n 40p 40p 460p 1n)
rclk_d sd gd 50
rclk_e se ge 50
rclk_db sdb gdb 50
rclk_eb seb geb 50
xcb_d clk_d gd vdd vss bench_buffer
xcb_e clk_e ge vdd vss bench_buffer
xcb_db clk_db gdb vdd vss bench_buffer
xcb_eb clk_eb geb vdd vss bench_buffer

* pad input, one bit each 500 ps, bit m centred on 1 ns + m x 500 ps
* The bit before each tested bit swings to the opposite rail:
*   bit    0     1    2     3    4     5    6     7    8
*   volts  -a    0    +a    vdd  -a    0    +a    vdd  -a
* with a = vamp. clk_d takes bits 0, 2, 4, 6 and 8, and bits 2 to 8 are
* judged, each about its own centre c2 to c5. The control section sets the
* centres to vref at those edges, because the kickback of the four slicers
* pulls vref down by a few mV in the first nanoseconds. The offset search
* sets vamp and vrail to 0 and every centre to vcm.
vpad pad_src 0 pwl(0 {vcm+vofs-vamp}
+ 1.23n {vcm+vofs-vamp} 1.27n {vlow}
+ 1.73n {vlow} 1.77n {c2+vofs+vamp}
+ 2.23n {c2+vofs+vamp} 2.27n {vhigh}
+ 2.73n {vhigh} 2.77n {c3+vofs-vamp}
+ 3.23n {c3+vofs-vamp} 3.27n {vlow}
+ 3.73n {vlow} 3.77n {c4+vofs+vamp}
+ 4.23n {c4+vofs+vamp} 4.27n {vhigh}
+ 4.73n {vhigh} 4.77n {c5+vofs-vamp})
rpad pad_src inp 50
cw_pad inp vss 20f ; wire estimate

* reference shared by the four slicers, as in the lane
xvref vref vdd vss vref_div

xdut inp vref clk_d out outb vdd vss slicer
xsdb inp vref clk_db out_db outb_db vdd vss slicer
xse inp vref clk_e out_e outb_e vdd vss slicer
xseb inp vref clk_eb out_eb outb_eb vdd vss slicer

xlo out clk_d vdd vss bench_flop_input
xlob outb clk_d vdd vss bench_flop_input
xlo_db out_db clk_db vdd vss bench_flop_input
xlo_e out_e clk_e vdd vss bench_flop_input
xlo_eb out_eb clk_eb vdd vss bench_flop_input

* two inverters, the second of the PI output driver's size
.subckt bench_buffer y a vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_y y vss 30f ; wire estimate
.ends bench_buffer

* input transmission gate and master inverter of a demux4 flop
.subckt bench_flop_input d clk vdd vss
xtn d clk m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xtp d clk m vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cw_d d 0 5f ; wire estimate
.ends bench_flop_input

.control
* centres of the judged bits from a first run
tran 5p 5.6n
let supply = v(vdd)[0]
let half = supply/2
let hi = 0.9*supply
let lo = 0.1*supply
set vcm_value = "$&half"
foreach edge 2 3 4 5
  let tclk = -1
  let centre = -1
  meas tran tclk when v(clk_d)=half rise=$edge
  meas tran centre find v(vref) at=$&tclk
  set centre_value = "$&centre"
  alterparam c$edge = $centre_value
end
reset

* resolution: clk_d at 50 % to both outputs at 90 % or 10 % of the supply on
* the right side, worst of the four judged bits
tran 2p 5.6n
let supply = v(vdd)[0]
let half = supply/2
let hi = 0.9*supply
let lo = 0.1*supply
let smallest = 1
let input_wave = v(inp) - v(vref)
let worst = -1
let count = 0
foreach edge 2 3 4 5
  let tclk = -1
  let tout = -1
  let toutb = -1
  meas tran tclk when v(clk_d)=half rise=$edge
  if (tclk > 0)
    let tfrom = tclk
    let input = 0
    meas tran input find input_wave at=$&tfrom
    if abs(input) < smallest
      let smallest = abs(input)
    end
    if ($edge = 3) | ($edge = 5)
      meas tran tout when v(out)=lo fall=1 from=$&tfrom
      meas tran toutb when v(outb)=hi rise=1 from=$&tfrom
    else
      meas tran tout when v(out)=hi rise=1 from=$&tfrom
      meas tran toutb when v(outb)=lo fall=1 from=$&tfrom
    end
    * An edge whose outputs do not both reach the right side within the
    * cycle counts as a whole clock period, so a wrong decision fails the row.
    let slowest = tclk + 1e-9
    if (tout > tclk)
      if (toutb > tclk)
        let slowest = tout
        if (toutb > slowest)
          let slowest = toutb
        end
      end
    end
    if (slowest - tclk > worst)
      let worst = slowest - tclk
    end
    let count = count + 1
  end
end
if (count = 4)
  let resolve = worst*1e12
  echo "resolve_ps = $&resolve"
  let input_mv = 1000*smallest
  echo "input_mv = $&input_mv"
  meas tran vref_top max v(vref) from=1.5n to=5.6n
  meas tran vref_bottom min v(vref) from=1.5n to=5.6n
  let vref_ripple_mv = 1000*(vref_top - vref_bottom)
  echo "vref_ripple_mv = $&vref_ripple_mv"
else
  echo "slicer did not resolve every edge"
end

* offset: bisection on a DC pad level, decision read after the fourth edge,
* against vref at that edge. The search state lives in shell variables
* because every reset opens a new plot.
set threshold = "$&half"
set low = -0.06
set high = 0.06
set decided = 0
alterparam vamp=0
alterparam vrail=0
foreach edge 2 3 4 5
  alterparam c$edge = $vcm_value
end
repeat 12
  let middle = ($low + $high)/2
  set setting = "$&middle"
  alterparam vofs = $setting
  reset
  tran 10p 4.7n
  let vdec = -10
  meas tran vdec find v(out) at=4.6n
  if vdec > -5
    let decided = $decided + 1
    set decided = "$&decided"
  end
  if vdec > $threshold
    set high = "$setting"
  else
    set low = "$setting"
  end
end
let tref = -1
let vref_at = -10
meas tran tref when v(clk_d)=$threshold rise=4
if (tref > 0)
  meas tran vref_at find v(vref) at=$&tref
end
if ($decided = 12) & (vref_at > 0)
  let trip = v(vdd)[0]/2 + ($low + $high)/2
  let offset = 1000*(trip - vref_at)
  echo "offset_mv = $&offset"
else
  echo "offset search failed"
end
.endc

.end
