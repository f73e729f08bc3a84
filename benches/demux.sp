demux chain, frame enable and clk250 capture window

* Four slicers, four demux4 and rxdiv as the lane wires them. The ideal
* sources are bench only: the quadrature clock comes through 50 ohm and two
* kit inverters per phase, the pad data and the reference sit behind 50 ohm.
* The data changes every 250 ps, so every slicer, data and edge alike, takes
* a clean known bit. A seeded PRBS7 gives the symbols.

.param amp=0.02 vcm={vdd/2}

* KLU for speed, the deck has no .noise
.option klu

vsup vdd 0 {vdd}
vgnd vss 0 0

* quadrature clock, 1 GHz, clk_d source edge at 1 ns
vci ci_src 0 pulse(0 {vdd} 1.00n 40p 40p 460p 1n)
vcq cq_src 0 pulse(0 {vdd} 1.25n 40p 40p 460p 1n)
vcib cib_src 0 pulse(0 {vdd} 1.50n 40p 40p 460p 1n)
vcqb cqb_src 0 pulse(0 {vdd} 1.75n 40p 40p 460p 1n)
rci ci_src ci 50
rcq cq_src cq 50
rcib cib_src cib 50
rcqb cqb_src cqb 50
xbd clk_d ci vdd vss bench_buffer
xbe clk_e cq vdd vss bench_buffer
xbdb clk_db cib vdd vss bench_buffer
xbeb clk_eb cqb vdd vss bench_buffer
cw_clk_d clk_d 0 15f ; wire estimate
cw_clk_e clk_e 0 15f ; wire estimate
cw_clk_db clk_db 0 15f ; wire estimate
cw_clk_eb clk_eb 0 15f ; wire estimate

* pad data and reference
* Symbols of the PRBS7 x^7 + x^6 + 1 are centred 150 ps after each source
* clock edge, which covers the clock buffers and the slicer's aperture at
* every corner.
vdata pad_src 0 pwl(0 {vcm+amp} 1.505n {vcm+amp} 1.545n {vcm-amp} 1.755n {vcm-amp} 1.795n {vcm+amp}
+ 2.755n {vcm+amp} 2.795n {vcm-amp} 3.005n {vcm-amp} 3.045n {vcm+amp}
+ 3.505n {vcm+amp} 3.545n {vcm-amp} 4.255n {vcm-amp} 4.295n {vcm+amp}
+ 4.755n {vcm+amp} 4.795n {vcm-amp} 5.005n {vcm-amp} 5.045n {vcm+amp}
+ 5.255n {vcm+amp} 5.295n {vcm-amp} 5.755n {vcm-amp} 5.795n {vcm+amp}
+ 6.005n {vcm+amp} 6.045n {vcm-amp} 6.255n {vcm-amp} 6.295n {vcm+amp}
+ 7.005n {vcm+amp} 7.045n {vcm-amp} 7.255n {vcm-amp} 7.295n {vcm+amp}
+ 8.005n {vcm+amp} 8.045n {vcm-amp} 8.505n {vcm-amp} 8.545n {vcm+amp}
+ 9.005n {vcm+amp} 9.045n {vcm-amp} 9.505n {vcm-amp} 9.545n {vcm+amp}
+ 9.755n {vcm+amp} 9.795n {vcm-amp} 10.005n {vcm-amp} 10.045n {vcm+amp}
+ 10.255n {vcm+amp} 10.295n {vcm-amp} 10.505n {vcm-amp} 10.545n {vcm+amp}
+ 10.755n {vcm+amp} 10.795n {vcm-amp} 11.005n {vcm-amp} 11.045n {vcm+amp}
+ 12.755n {vcm+amp} 12.795n {vcm-amp} 14.255n {vcm-amp} 14.295n {vcm+amp}
+ 14.505n {vcm+amp} 14.545n {vcm-amp} 15.755n {vcm-amp} 15.795n {vcm+amp}
+ 16.255n {vcm+amp} 16.295n {vcm-amp} 17.255n {vcm-amp} 17.295n {vcm+amp}
+ 17.505n {vcm+amp} 17.545n {vcm-amp} 17.755n {vcm-amp} 17.795n {vcm+amp}
+ 18.005n {vcm+amp} 18.045n {vcm-amp} 18.755n {vcm-amp} 18.795n {vcm+amp}
+ 19.755n {vcm+amp} 19.795n {vcm-amp} 20.255n {vcm-amp} 20.295n {vcm+amp}
+ 20.505n {vcm+amp} 20.545n {vcm-amp} 21.255n {vcm-amp} 21.295n {vcm+amp}
+ 21.505n {vcm+amp} 21.545n {vcm-amp} 21.755n {vcm-amp} 21.795n {vcm+amp}
+ 22.255n {vcm+amp} 22.295n {vcm-amp} 22.755n {vcm-amp} 22.795n {vcm+amp}
+ 23.505n {vcm+amp} 23.545n {vcm-amp} 23.755n {vcm-amp} 23.795n {vcm+amp}
+ 24.005n {vcm+amp} 24.045n {vcm-amp} 24.255n {vcm-amp} 24.295n {vcm+amp}
+ 24.505n {vcm+amp} 24.545n {vcm-amp} 25.005n {vcm-amp} 25.045n {vcm+amp}
+ 26.255n {vcm+amp} 26.295n {vcm-amp} 26.505n {vcm-amp} 26.545n {vcm+amp}
+ 26.755n {vcm+amp} 26.795n {vcm-amp})
rdata pad_src pad 50
cw_pad pad 0 20f ; wire estimate
vref ref_src 0 {vcm}
rref ref_src vref 50

* reset from the logic
vrst rst_src 0 pwl(0 0 3n 0 3.04n {vdd})
rrst rst_src rstb 50

* slicers
xsd0 pad vref clk_d d0 d0b vdd vss slicer
xse0 pad vref clk_e e0 e0b vdd vss slicer
xsd1 pad vref clk_db d1 d1b vdd vss slicer
xse1 pad vref clk_eb e1 e1b vdd vss slicer
cw_d0 d0 0 5f ; wire estimate
cw_e0 e0 0 5f ; wire estimate
cw_d1 d1 0 5f ; wire estimate
cw_e1 e1 0 5f ; wire estimate

* divider and demux chain
xdiv clk_d rstb frame clk250 vdd vss rxdiv
xdd0 d0 clk_d frame d0q0 d0q1 d0q2 d0q3 fd0 vdd vss demux4
xde1 e1 clk_eb fd0 e1q0 e1q1 e1q2 e1q3 fe1 vdd vss demux4
xdd1 d1 clk_db fe1 d1q0 d1q1 d1q2 d1q3 fd1 vdd vss demux4
xde0 e0 clk_e fd1 e0q0 e0q1 e0q2 e0q3 fe0 vdd vss demux4
cw_frame frame 0 10f ; wire estimate
cw_fd0 fd0 0 10f ; wire estimate
cw_fe1 fe1 0 10f ; wire estimate
cw_fd1 fd1 0 10f ; wire estimate
cw_fe0 fe0 0 10f ; wire estimate

* logic inputs
* A minimum inverter and 10 fF of wire stand in for each input of the
* 250 MHz logic.
xl00 d0q0 vdd vss bench_gate
xl01 d0q1 vdd vss bench_gate
xl02 d0q2 vdd vss bench_gate
xl03 d0q3 vdd vss bench_gate
xl10 e1q0 vdd vss bench_gate
xl11 e1q1 vdd vss bench_gate
xl12 e1q2 vdd vss bench_gate
xl13 e1q3 vdd vss bench_gate
xl20 d1q0 vdd vss bench_gate
xl21 d1q1 vdd vss bench_gate
xl22 d1q2 vdd vss bench_gate
xl23 d1q3 vdd vss bench_gate
xl30 e0q0 vdd vss bench_gate
xl31 e0q1 vdd vss bench_gate
xl32 e0q2 vdd vss bench_gate
xl33 e0q3 vdd vss bench_gate
xlck clk250 vdd vss bench_gate

.subckt bench_buffer y a vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends bench_buffer

.subckt bench_gate a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
cw_a a vss 10f ; wire estimate
.ends bench_gate

.control
* Each word bit is compared with the symbol sent at the sample time that
* the bit map in demux4.sp gives, counted back from the clk250 edge that
* takes the word. The window is taken at the clk250 pin, so the logic's own
* clock insertion delay comes off the hold side. Counters live in shell
* variables, which survive reset.
set checked = 0
set wrong = 0
set setup = 1
set hold = 1
set failed = 0
set words = ( d0q0 d0q1 d0q2 d0q3 e1q0 e1q1 e1q2 e1q3 d1q0 d1q1 d1q2 d1q3 e0q0 e0q1 e0q2 e0q3 )

foreach amplitude 0.02 0.45
  alterparam amp = $amplitude
  reset
  tran 5p 27n
  let supply = v(vdd)[0]
  let thr = supply/2
  compose before values 7 6 5 4 6.25 5.25 4.25 3.25 5.5 4.5 3.5 2.5 4.75 3.75 2.75 1.75

  * instants where any word bit changes
  let points = length(time)
  let changes = 0*time[1,points-1]
  foreach node $words
    let level = v($node) gt thr
    let changes = changes + abs(level[1,points-1] - level[0,points-2])
  end
  let tchange = time[1,points-1]*(changes gt 0)

  let count = 0
  let errors = 0
  let setupmin = 1
  let holdmin = 1
  foreach capture 2 3 4 5 6
    let tc = -1
    meas tran tc when v(clk250)=thr rise=$capture from=3.5n
    if tc > 0
      let cnominal = 1n + 1n*floor((tc - 1n - 50p)/1n)
      let last = vecmax(tchange*(tchange lt tc))
      let next = vecmin(tchange*(tchange gt tc) + (tchange le tc))
      if tc - last < setupmin
        let setupmin = tc - last
      end
      if next - tc < holdmin
        let holdmin = next - tc
      end
      let bit = 0
      foreach node $words
        let tsample = cnominal - 1n*before[bit] + 150p
        let sent = -10
        let got = -10
        meas tran sent find v(pad_src) at=$&tsample
        meas tran got find v($node) at=$&tc
        if (sent lt -5) or (got lt -5)
          set failed = 1
        end
        let count = count + 1
        if (sent gt thr) ne (got gt thr)
          let errors = errors + 1
        end
        let bit = bit + 1
      end
    else
      set failed = 1
    end
  end
  let total = $checked + count
  set checked = "$&total"
  let total = $wrong + errors
  set wrong = "$&total"
  let smallest = $setup
  if setupmin < smallest
    let smallest = setupmin
  end
  set setup = "$&smallest"
  let smallest = $hold
  if holdmin < smallest
    let smallest = holdmin
  end
  set hold = "$&smallest"
end

if $failed = 0
  echo "bits_checked = $checked"
  echo "bits_wrong = $wrong"
  let window = 1e12*$setup
  echo "window_setup_ps = $&window"
  let window = 1e12*$hold
  echo "window_hold_ps = $&window"
else
  echo "demux check failed: a clk250 edge is missing"
end
.endc

.end
