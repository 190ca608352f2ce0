"""Types out the characterisation decks that feed the behavioural model, one corner at a time."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 488.28125e-9

# {head} is the corner's models and cells; relative includes resolve from bench/
HEAD = '''{title}
.include {header}
.include {netlist}
.include {stdcells}
'''

# One integrator frozen in its own integration phase, with every load (bench/frozen.spice).
# phase2 = 1 freezes ph2, where the first integrator integrates; phase2 = 0 freezes ph1 for
# the second. The step in the break after tdm makes the output slew by stepdm.
LOOP = '''.include {root}/circuit/modulator.spice
.include {root}/bench/frozen.spice

.param phase2={phase2} rbig=10g step{n}=1 step{other}=0 stepdm={stepdm} stepcm=0 tdm=20n tcm=1
+ period={period}

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames

* output noise first, which converged where a noise analysis after the AC sweeps did not
alter @vfrefp[acmag] = 1
noise v(y{n}p,y{n}n) vfrefp dec 10 10 1g
setplot noise1
write noise.raw
alter @vfrefp[acmag] = 0

* loop gain, voltage then current injection
alter @v{n}ip[acmag] = 0.5
alter @v{n}in[acmag] = 0.5
alter @v{n}in[acphase] = 180
ac dec 20 1k 10g
let tv = -(v(y{n}p) - v(y{n}n)) / (v(x{n}p) - v(x{n}n))
wrdata loop_v.txt tv
alter @v{n}ip[acmag] = 0
alter @v{n}in[acmag] = 0
alter @i{n}ip[acmag] = 0.5
alter @i{n}in[acmag] = 0.5
alter @i{n}in[acphase] = 180
ac dec 20 1k 10g
let ti = (i(v{n}ip) - i(v{n}in)) / (1 - (i(v{n}ip) - i(v{n}in)))
wrdata loop_i.txt ti

* feedback factor from the output to the virtual ground, on the noise grid
alter @i{n}ip[acmag] = 0
alter @i{n}in[acmag] = 0
alter @v{n}ip[acmag] = 0.5
alter @v{n}in[acmag] = 0.5
ac dec 10 10 1g
let beta = (v(fvg{n}p) - v(fvg{n}n)) / (v(x{n}p) - v(x{n}n))
wrdata beta.txt beta

* slewing: the output must move by stepdm after tdm
tran 0.25n 220n 0 0.25n
wrdata slew.txt v(y{n}p) v(y{n}n)
.endc
.end
'''

# OTA on its own with the real bias block, its input servoed so that the output difference
# follows vt; the switched-capacitor CMFB's DC relation sets the output common mode
GAIN = '''.param servo=10 span={span}
Vdd vdd 0 {{vdd}}
Xbias vdd 0 ib1 ib2 ibuf vcmi bias
Vt vt 0 0
Einp inp 0 vol = 'v(vcmi) + {{servo}} * (v(vt) - v(outp) + v(outn)) / 2'
Einn inn 0 vol = 'v(vcmi) - {{servo}} * (v(vt) - v(outp) + v(outn)) / 2'
Ecm cmc 0 vol = 'v(outp) / 2 + v(outn) / 2 - {{vcm}} + v(cmref)'
Xdut vdd 0 inp inn outp outn cmc cmref {ibias} {cell}
.dc Vt {{-span}} {{span}} {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata gain.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
'''

# StrongARM and bit latch on the clock generator's strobe, as in the comparator bench, with an
# input that climbs a staircase and comes back down; the trip points give offset and hysteresis
COMPARATOR = '''.include {root}/circuit/tgate.spice
.param period={period}
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Vclk clkraw 0 pulse(0 {{vdd}} {{period/10}} 1n 1n {{period/2-1n}} {{period}})
Xclkbuf clkraw 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
Xclk vdd 0 clk 0 0 0 0 0 q qb
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst1 rst1b rst2 rst2b hold holdb
+ sel1h sel1hb sel1l sel1lb sel1m sel1mb sel2h sel2hb sel2l sel2lb bufen bufenb bs clockgen
Xbsload bs 0 0 vddb vddb bsload sky130_fd_sc_hd__inv_1
Xl1p vcm vcm ph1d ph1db vdd 0 tgate wn=4 wp=8
Xl1n vcm vcm ph1d ph1db vdd 0 tgate wn=4 wp=8
Xl2p vcm vcm ph1d ph1db vdd 0 tgate wn=1 wp=2
Xl2n vcm vcm ph1d ph1db vdd 0 tgate wn=1 wp=2
Xcomp vdd 0 inp inn strobe q qb comparator

* staircase, half on each side
Vsp sp vcm pwl({plus})
Vsn sn vcm pwl({minus})

* second integrator's output impedance and capacitors, as in the comparator bench
XRop sp inp 0 sky130_fd_pr__res_high_po w=1 l=12
XRon sn inn 0 sky130_fd_pr__res_high_po w=1 l=12
XCip inp vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCin inn vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCsp inp vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCsn inn vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCrp inp vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCrn inn vcm sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* the comparator bench's tolerances: looser ones let the regenerating latch decide on numerical error
.options method=gear reltol=1e-4 trtol=1
.tran 0.1n {stop} 0 {{period/50}}

.control
set wr_singlescale
set wr_vecnames
save v(strobe) v(q) v(qb) v(inp) v(inn) v(ph1) v(ph2)
run
wrdata comparator.txt v(strobe) v(q) v(qb) v(inp) v(inn) v(ph1) v(ph2)
.endc
.end
'''

# each integrator capacitor on its own, driven at 1 MHz; mismatch on, with the run's seed
CAPS = '''* The kit's capacitor model draws its mismatch only with this switch on.
.param MC_MM_SWITCH=1
{instances}
.ac lin 1 1meg 1meg

.control
set wr_singlescale
set wr_vecnames
run
wrdata caps.txt {currents}
.endc
.end
'''

CAPACITOR = re.compile(r"^(XC\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", re.M)
STAIR_MV = 0.2
# output difference swept (V); each point needs gmin stepping, so the grid is coarse
SPAN = 1.4
STAIR_LEVELS = 6


def inline(text, folder=ROOT):
    """The project's own includes written out in place, as signoff does for its decks, with $ROOT set.

    d_cosim finds the controller's image through $ROOT, which only signoff's decks would expand.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = (folder / words[1].replace("$ROOT", str(ROOT))).resolve()
            if ROOT in path.parents and path.is_file():
                lines.append(inline(path.read_text(), path.parent))
                continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def head(title):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return HEAD.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       stdcells=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def loop_deck(stage):
    other = 2 if stage == 1 else 1
    return head(f"* integrator {stage} frozen in its integration phase") + inline(LOOP.format(
        root=ROOT, n=stage, other=other, phase2=1 if stage == 1 else 0, stepdm=1.0, period=PERIOD))


def gain_deck(cell):
    ibias = {"ota1": "ib1", "ota2": "ib2"}[cell]
    return head(f"* {cell} DC transfer") + GAIN.format(cell=cell, ibias=ibias, span=SPAN, step=SPAN / 7)


def staircase():
    """Differential input of each period (V): up from the bottom, then down, a step a period."""
    levels = [(k - (STAIR_LEVELS - 1) / 2) * STAIR_MV * 1e-3 for k in range(STAIR_LEVELS)]
    return [levels[0]] * 2 + levels + levels[::-1]


def comparator_deck():
    levels = staircase()
    plus, minus = [f"0 {levels[0] / 2:.6e}"], [f"0 {-levels[0] / 2:.6e}"]
    for k in range(1, len(levels)):
        start = (k + 0.25) * PERIOD
        plus.append(f"{start:.6e} {levels[k - 1] / 2:.6e} {start + 1e-9:.6e} {levels[k] / 2:.6e}")
        minus.append(f"{start:.6e} {-levels[k - 1] / 2:.6e} {start + 1e-9:.6e} {-levels[k] / 2:.6e}")
    return head("* comparator trip points") + COMPARATOR.format(
        root=ROOT, period=PERIOD, plus=" ".join(plus), minus=" ".join(minus), stop=f"{(len(levels) + 1) * PERIOD:.6e}")


def capacitors():
    """(name, w, l) of every kit capacitor in both integrators, names prefixed by the integrator."""
    found = []
    for stage in (1, 2):
        text = (ROOT / "circuit" / f"integrator{stage}.spice").read_text()
        for name, _, _, width, length in CAPACITOR.findall(text):
            found.append((f"{name[1:].lower()}_{stage}", float(width), float(length)))
    return found


def caps_deck():
    lines, currents = [], []
    for name, width, length in capacitors():
        lines.append(f"V{name} n{name} 0 dc 0 ac 1")
        lines.append(f"X{name} n{name} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
        currents.append(f"i(v{name})")
    return head("* integrator capacitors") + CAPS.format(instances="\n".join(lines), currents=" ".join(currents))
