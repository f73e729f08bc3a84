"""Slicer sampling instant and resolution at one corner."""

from benches.pi_table import check_log, figures, include_lines, run_ngspice

# data edge at the pad, its swing about vdd/2 and 0-100 % time close to the lane's
SWING_V = 0.6
EDGE_PS = 80.0
SEARCH_PS = (-100.0, 156.0)
STEPS = 9
STEP_PS = 10.0
AMPLITUDE_V = 0.02

NAMES = ("instant_rise_ps", "instant_fall_ps", "resolve_ps")


def build_deck(header, cells, vdd):
    """One slicer on clk_d with its demux and the divider, from vref_div.

    The clock reaches the slicer through an inverter of the PI output
    driver's size. The first part moves a data edge against the clock's
    first rising edge and bisects for the latest edge that the slicer still
    takes, rising and falling. The second judges +-20 mV, each right after a
    bit at the opposite rail and a decision of the other sign.
    """
    low, high = SEARCH_PS
    vcm = vdd / 2
    swing = SWING_V / 2
    small = AMPLITUDE_V
    # Bits of 500 ps are centred on 1, 1.5, 2 ... ns. The slicer takes the even
    # ones, and each odd one sits at the rail opposite the next even one.
    pattern = [(0.0, vcm - small), (1.23e-9, vcm - small), (1.27e-9, 0.0), (1.73e-9, 0.0),
               (1.77e-9, vcm + small), (2.23e-9, vcm + small), (2.27e-9, vdd), (2.73e-9, vdd),
               (2.77e-9, vcm - small)]
    pattern = " ".join(f"{value:.6g}" for point in pattern for value in point)
    return f"""Slicer sampling instant and resolution
{include_lines(header, cells)}

vsup vdd 0 {vdd}
vgnd vss 0 0

* clock, first rising edge near 1 ns
vclk sclk 0 pulse(0 {vdd} 0.93n 40p 40p 460p 1n)
rclk sclk gclk 50
xcp1 cmid gclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn1 cmid gclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2 clk_d cmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2 clk_d cmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pad, its waveform set by the control section for each run
vpad psrc 0 pwl(0 {vcm} 1n {vcm})
rpad psrc pad 50
cw_pad pad vss 20f ; wire estimate

xvref vref vdd vss vref_div
xdut pad vref clk_d d0 d0b vdd vss slicer
cw_d0 d0 vss 5f ; wire estimate
xmd0 d0 clk_d frame q0 q1 q2 q3 fen1 vdd vss demux4
xdiv clk_d vss frame clk250 vdd vss rxdiv

.control
set half = {vdd / 2}
foreach direction 1 -1
  set low = {low}
  set high = {high}
  repeat {STEPS}
    let middle = ($low + $high)/2
    set setting = "$&middle"
    let wave = vector(6)
    let wave[1] = {vcm} - $direction*{swing}
    let wave[2] = 1n + ($setting - {EDGE_PS / 2})*1p
    let wave[3] = wave[1]
    let wave[4] = 1n + ($setting + {EDGE_PS / 2})*1p
    let wave[5] = {vcm} + $direction*{swing}
    alter vpad pwl = wave
    tran {STEP_PS}p 1.6n
    let tclk = -1
    let vdec = -10
    meas tran tclk when v(clk_d)=$half rise=1
    meas tran vdec find v(d0) at=1.45n
    if (vdec - $half)*$direction > 0
      set low = "$setting"
    else
      set high = "$setting"
    end
  end
  let tcross = -1
  let level = v(vref)[0]
  if $direction > 0
    meas tran tcross when v(pad)=$&level rise=1
  else
    meas tran tcross when v(pad)=$&level fall=1
  end
  let instant = 1e12*(tcross - tclk) + ($low + $high)/2 - $setting
  if ($low = {low}) | ($high = {high}) | (tcross < 0) | (tclk < 0)
    echo "the data edge search did not close on the sampling instant"
  else
    if $direction > 0
      echo "instant_rise_ps = $&instant"
    else
      echo "instant_fall_ps = $&instant"
    end
  end
end

* resolution: clk_d at 50 % to both outputs at 90 % or 10 % of the supply,
* each judged bit centred on vref at its edge as a first run finds it
compose wave values {pattern}
alter vpad pwl = wave
tran 5p 3.6n
foreach edge 2 3
  let tclk = -1
  let centre = -1
  meas tran tclk when v(clk_d)=$half rise=$edge
  meas tran centre find v(vref) at=$&tclk
  set centre$edge = "$&centre"
end
compose wave values {pattern}
let wave[9] = $centre2 + {small}
let wave[11] = $centre2 + {small}
let wave[17] = $centre3 - {small}
alter vpad pwl = wave
tran 5p 3.6n
let worst = -1
foreach edge 2 3
  let tclk = -1
  let tout = -1
  let toutb = -1
  meas tran tclk when v(clk_d)=$half rise=$edge
  let tfrom = tclk
  if $edge = 2
    meas tran tout when v(d0)={0.9 * vdd} rise=1 from=$&tfrom
    meas tran toutb when v(d0b)={0.1 * vdd} fall=1 from=$&tfrom
  else
    meas tran tout when v(d0)={0.1 * vdd} fall=1 from=$&tfrom
    meas tran toutb when v(d0b)={0.9 * vdd} rise=1 from=$&tfrom
  end
  let slowest = tout*(tout ge toutb) + toutb*(toutb gt tout)
  if slowest - tclk > worst
    let worst = slowest - tclk
  end
end
let resolve = 1e12*worst
echo "resolve_ps = $&resolve"
.endc
.end
"""


def parse(text):
    check_log(text)
    found = figures(text, NAMES)
    found["instant_ps"] = 0.5 * (found["instant_rise_ps"] + found["instant_fall_ps"])
    return found


def slicer_timing(header, cells, folder, vdd):
    """The slicer's sampling instant after its clock's 50 % point, and its resolution.

    instant_rise_ps and instant_fall_ps are the latest time after the clock's
    50 % point at which a rising or falling data edge (its crossing of vref at
    the pad) is still taken, instant_ps their mean. resolve_ps is clock 50 %
    to both outputs at 90 % or 10 % for +-20 mV, worst polarity.
    """
    text = run_ngspice(build_deck(header, cells, vdd), folder, "slicer_timing")
    return parse(text)
