slicer resolution and offset

* The bench sources are ideal, each behind 50 ohm. The pad side (inp) is
* a PWL with 40 ps edges, the reference side (inn) sits at vdd/2. The
* clock comes from an ideal pulse through two kit inverters. Each output
* carries the input stage of a demux4 flop, built from the same devices.

.param vamp=0.02 vofs=0 vcm={vdd/2}

vsup vdd 0 {vdd}
vgnd vss 0 0

* clock, 1 GHz, first rising edge at the slicer near 1 ns
vclk clk_src 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
rclk clk_src clk_in 50
xcb1 clk_mid clk_in vdd vss bench_inverter wn=1 wp=2
xcb2 clk clk_mid vdd vss bench_inverter wn=2 wp=4

* inputs: sign flips every cycle, changing while clk is low
vpad pad_src 0 pwl(0 {vcm+vofs-vamp}
+ 1.73n {vcm+vofs-vamp} 1.77n {vcm+vofs+vamp}
+ 2.73n {vcm+vofs+vamp} 2.77n {vcm+vofs-vamp}
+ 3.73n {vcm+vofs-vamp} 3.77n {vcm+vofs+vamp}
+ 4.73n {vcm+vofs+vamp} 4.77n {vcm+vofs-vamp})
rpad pad_src inp 50
vref ref_src 0 {vcm}
rref ref_src inn 50

xdut inp inn clk out outb vdd vss slicer

xlo out clk vdd vss bench_flop_input
xlob outb clk vdd vss bench_flop_input

* inverter of the clock chain
.subckt bench_inverter y a vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inverter

* input transmission gate and master inverter of a demux4 flop
.subckt bench_flop_input d clk vdd vss
xtn d clk m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xtp d clk m vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cw_d d 0 5f ; wire estimate
.ends bench_flop_input

.control
* resolution: clk 50 % to 90 % of the swing on both outputs, worst of three
* edges (+20 mV, -20 mV, +20 mV)
tran 2p 5.5n
let supply = v(vdd)[0]
let half = supply/2
let hi = 0.9*supply
let lo = 0.1*supply
let worst = -1
let count = 0
foreach edge 2 3 4
  let tclk = -1
  let tout = -1
  let toutb = -1
  meas tran tclk when v(clk)=half rise=$edge
  if (tclk > 0)
    let tfrom = tclk
    if ($edge = 3)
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
if (count = 3)
  let resolve = worst*1e12
  echo "resolve_ps = $&resolve"
  let disturbance = abs(v(inp) - v(pad_src))*(time gt 1.5n)
  let kickback = 1000*vecmax(disturbance)
  echo "kickback_mv = $&kickback"
else
  echo "slicer did not resolve every edge"
end

* offset: bisection on a DC input, decision read after the fourth edge
* The search state lives in shell variables because every reset opens a new plot.
set threshold = "$&half"
set low = -0.06
set high = 0.06
set decided = 0
alterparam vamp=0
repeat 14
  let middle = ($low + $high)/2
  set setting = "$&middle"
  alterparam vofs = $setting
  reset
  tran 5p 4.7n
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
if $decided = 14
  let offset = 1000*($low + $high)/2
  echo "offset_mv = $&offset"
else
  echo "offset search failed"
end
.endc

.end
