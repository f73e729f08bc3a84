"""A stand-in PI, its front end and a stand-in kit for the PI bench's tests, on level-1 models."""

import math
from pathlib import Path

HEADER = """* stand-in models
.param vdd=1.8
.temp 25
.model stand_n nmos level=1 vto=0.45 kp=200u
.model stand_p pmos level=1 vto=-0.45 kp=80u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_n w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_n w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__special_nfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_n w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_p w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_p w={w*1u} l={l*1u}
.ends
"""

# A master-slave flip-flop on the kit cell's ports and device names, for the code register
REGISTER = """.subckt sky130_fd_sc_hd__dfxtp_4 CLK D VGND VNB VPB VPWR Q
X0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X4 m ckb D VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X5 m ck D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X8 s ck mb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X9 s ckb mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X10 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 m VGND 2f
C1 s VGND 2f
.ends
"""

# Each mixer weighs a sine and a cosine by its code's I and Q weights, which reach it after a
# transport delay and then an RC, and each output is high while the mix exceeds its own offset
# (plus, from rest, an offset that dies away over 50 ns). The supply feeds only a 1 kohm load
# and the bias.
OFFSETS = {"d": 0.05, "e": -0.03}
LOAD_MW = 1.8 ** 2 / 1.0
BIAS_MW = 0.1 * 1.8


def mixer(tag, units, sign_i, sign_q):
    total = "+".join(f"v({units}{k})" for k in range(16))
    return f"""bn_{tag} n_{tag} vss v = ({total})/{{vdd}}
bwi_{tag} wi0_{tag} vss v = 2*(1 - 2*v({sign_i})/{{vdd}})*(16 - v(n_{tag}))/16
bwq_{tag} wq0_{tag} vss v = 2*(1 - 2*v({sign_q})/{{vdd}})*v(n_{tag})/16
rwi_{tag} wi0_{tag} wi1_{tag} 50
rwq_{tag} wq0_{tag} wq1_{tag} 50
twi_{tag} wi1_{tag} vss wi2_{tag} vss z0=50 td={{stand_delay}}
twq_{tag} wq1_{tag} vss wq2_{tag} vss z0=50 td={{stand_delay}}
rwil_{tag} wi2_{tag} vss 50
rwql_{tag} wq2_{tag} vss 50
bwib_{tag} wi4_{tag} vss v = v(wi2_{tag})
bwqb_{tag} wq4_{tag} vss v = v(wq2_{tag})
rwit_{tag} wi4_{tag} wi3_{tag} 1k
rwqt_{tag} wq4_{tag} wq3_{tag} 1k
cwit_{tag} wi3_{tag} vss {{stand_tau/1k}}
cwqt_{tag} wq3_{tag} vss {{stand_tau/1k}}
bmix_{tag} mix_{tag} vss v = v(wi3_{tag})*sin(6.283185307179586e9*time) - v(wq3_{tag})*cos(6.283185307179586e9*time) - {OFFSETS[tag]} - {{stand_start}}*exp(-time/50n)
"""


def cells(delay, tau, start=0):
    ports = ("i ib q qb ibias " + " ".join(f"dt{k}" for k in range(16)) + " dsi dsq "
             + " ".join(f"et{k}" for k in range(16)) + " esi esq clk_d clk_db clk_e clk_eb vdd vss")
    return f""".param stand_delay={delay} stand_tau={tau} stand_start={start}
.subckt pad_esd pad vdd vss
c1 pad vss 200f
.ends pad_esd
.subckt rx_term pad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vdd vss
r1 pad vdd 100
r2 pad vss 100
.ends rx_term
.subckt clk_rx pad out outb vdd vss
bout out vss v = v(vdd)/2*(1 + tanh((v(pad) - v(vdd)/2)*5))
boutb outb vss v = v(vdd)/2*(1 - tanh((v(pad) - v(vdd)/2)*5))
.ends clk_rx
.subckt pi {ports}
rbias ibias vss 5k
{mixer("d", "dt", "dsi", "dsq")}
{mixer("e", "et", "esi", "esq")}
bd clk_d vss v = v(vdd)/2*(1 + tanh(v(mix_d)/0.3))
bdb clk_db vss v = v(vdd)/2*(1 - tanh(v(mix_d)/0.3))
be clk_e vss v = v(vdd)/2*(1 + tanh(v(mix_e)/0.3))
beb clk_eb vss v = v(vdd)/2*(1 - tanh(v(mix_e)/0.3))
rload vdd vss 1k
.ends pi
"""


def weights(code):
    quadrant, units = divmod(code % 64, 16)
    if quadrant % 2:
        units = 16 - units
    sign_i = -1 if quadrant in (1, 2) else 1
    sign_q = -1 if quadrant >= 2 else 1
    return sign_i * (16 - units) / 16, sign_q * units / 16


def expected(code):
    """Each output's phase in ps (up to one offset for all) and duty in %."""
    phases, duties = {}, {}
    for mixer_tag, rising, falling, shift in (("d", "clk_d", "clk_db", 0), ("e", "clk_e", "clk_eb", 16)):
        weight_i, weight_q = weights(code + shift)
        size = math.hypot(weight_i, weight_q)
        angle = math.atan2(weight_q, weight_i)
        bend = math.asin(OFFSETS[mixer_tag] / size)
        phases[rising] = (angle + bend) / (2 * math.pi) * 1000
        phases[falling] = (angle + math.pi - bend) / (2 * math.pi) * 1000
        duties[rising] = 50 - 100 * bend / math.pi
        duties[falling] = 50 + 100 * bend / math.pi
    return phases, duties


def folded(value):
    return value - 1000 * math.floor((value + 500) / 1000)


def kit(root, register=REGISTER):
    """A stand-in kit under root, named as the kit on this machine, holding only the register."""
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sky130_fd_sc_hd.spice").write_text(f"* stand-in standard cells\n\n{register}\n")
    return Path(root)


def files(folder, delay, tau, start=0):
    """The header and the cells of a stand-in run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(HEADER)
    (folder / "cells.sp").write_text(cells(delay, tau, start))
    return folder / "header.sp", folder / "cells.sp"
