"""Transistor runs of the model and trim benches: block runs of osc_core and the whole circuit."""

import os
import re
import subprocess

from meas.ip import outputs
from meas.model import array_steps, cycle_frequency, period_line
from meas.wave import MeasureError, load

# block runs of osc_core at codes 0 and 63
# They start on the sine (.ic) with the bench's loop at its preset. At code 0
# the frequency falls by 0.5% over the first 5 us while the loop and the off
# bits' bottom plates settle, and then by about 0.002% a us; code 63 starts
# settled. Two windows of four cycles take 13 us at code 63 and ss_3v0_m20.
BLOCK_RECORD_S = 16e-6
BLOCK_CYCLES = 4

# whole circuit at code 32, as long as the tran bench
ENABLE_S = 12e-6
WHOLE_RECORD_S = 60e-6

BLOCK = """\
* osc_core at code {code} with its buffers, bias and common mode, for the model fit
.include {header}
.include {netlist}

.param code = {code}
.param vcm0 = {{0.452*vdd}}
vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}

* bias and common mode as in the IP, from the bench's 10 ua
iibias vdd ibias 10u
ribias ibias 0 10meg
ven en 0 {{vddl}}
xbias ibias en ib2 ib3 ibuf1 ibuf2 ivcm izcd iagc en_h en_hb dis_l vdd vddl 0 bias
rzcd izcd 0 100k
ragc iagc 0 100k
xvcm vcm vcmi atap ivcm en_h vdd 0 vcm_gen
cw_vcm vcm 0 50f
cw_vcmi vcmi 0 40f

* code bits
vc0 code0 0 {{vddl*(floor(code/1) - 2*floor(code/2))}}
vc1 code1 0 {{vddl*(floor(code/2) - 2*floor(code/4))}}
vc2 code2 0 {{vddl*(floor(code/4) - 2*floor(code/8))}}
vc3 code3 0 {{vddl*(floor(code/8) - 2*floor(code/16))}}
vc4 code4 0 {{vddl*(floor(code/16) - 2*floor(code/32))}}
vc5 code5 0 {{vddl*(floor(code/32) - 2*floor(code/64))}}

* amplitude loop in place of peak_det and agc_ota, proportional and integral
* v1 and v2 are in quadrature, so their vector length is the amplitude without
* ripple. 100 ua/v with the integral's zero near 60 khz settles within a few us
* at every code and corner, and holds 200 mv without the offset of a
* proportional loop, which would shift code 0 by tens of mv. the integral is
* held during the operating point, where its node has no dc path.
bamp amp 0 v = sqrt(v(v1,vcmi)*v(v1,vcmi) + v(v2,vcmi)*v(v2,vcmi))
bint 0 nint i = time > 0 ? 40u*(0.2 - v(amp)) : 0
cint nint 0 1p
bib1 vdd ib1 i = max(2u, min(14u, 7u + 1u*v(nint) + 100u*(0.2 - v(amp))))

xcore a b vcmi atap ib1 ib2 ib3 en_h dis_l code0 code1 code2 code3 code4 code5 vdd vddl 0 osc_core

* output buffers with the read-out loads
xbufa a v1 ibuf1 vdd 0 buf
xbufb b v2 ibuf2 vdd 0 buf
cw1 v1 0 30f
cw2 v2 0 30f
rl1 v1 vcm 10k
cl1 v1 vcm 10p
rl2 v2 vcm 10k
cl2 v2 vcm 10p

* on the sine from the start: a at its peak, b at its crossing
.ic v(a)={{vcm0 + 0.2}} v(b)={{vcm0}} v(nint)=0

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm)
tran 2n {stop:.6g} 0 5n
wrdata {name}.dat v(v1) v(v2) v(vcm)
rusage time
.endc
.end
"""

CAPS = """\
* osc_core's capacitance at a and b at every code, small signal at 1 mhz
.include {header}
.include {netlist}

.param vcm0 = {{0.452*vdd}}
vvdd vdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}

* ideal bias and common mode, because an operating point with the bias block
* takes minutes at some corners; with it, C rose by 0.55-0.71% over codes 0-16 at tt_3v3_27
iib1 vdd ib1 7u
iib2 vdd ib2 6u
iib3 vdd ib3 6u
iibuf1 vdd ibuf1 5u
iibuf2 vdd ibuf2 5u
vvcmi vcmi 0 {{vcm0}}
vvcm vcm 0 {{vcm0}}
vatap atap 0 {{vcm0+0.2}}
ven en_h 0 {{vdd}}
vdis dis_l 0 0

* code bits, each vddl times its 0 or 1
vs0 s0 0 0
bc0 code0 0 v = v(vddl)*v(s0)
vs1 s1 0 0
bc1 code1 0 v = v(vddl)*v(s1)
vs2 s2 0 0
bc2 code2 0 v = v(vddl)*v(s2)
vs3 s3 0 0
bc3 code3 0 v = v(vddl)*v(s3)
vs4 s4 0 0
bc4 code4 0 v = v(vddl)*v(s4)
vs5 s5 0 0
bc5 code5 0 v = v(vddl)*v(s5)

* a and b held at the common mode; the one driven gives its node's admittance,
* and the other, held, takes the conveyors' transfer out of it
va a vcmi dc 0 ac 0
vb b vcmi dc 0 ac 0
xcore a b vcmi atap ib1 ib2 ib3 en_h dis_l code0 code1 code2 code3 code4 code5 vdd vddl 0 osc_core
xbufa a v1 ibuf1 vdd 0 buf
xbufb b v2 ibuf2 vdd 0 buf
rl1 v1 vcm 10k
cl1 v1 vcm 10p
rl2 v2 vcm 10k
cl2 v2 vcm 10p

.control
echo "* code, capacitance in F" > caps.txt
let code = 0
while code < 64
  alter vs0 dc = floor(code/1) - 2*floor(code/2)
  alter vs1 dc = floor(code/2) - 2*floor(code/4)
  alter vs2 dc = floor(code/4) - 2*floor(code/8)
  alter vs3 dc = floor(code/8) - 2*floor(code/16)
  alter vs4 dc = floor(code/16) - 2*floor(code/32)
  alter vs5 dc = floor(code/32) - 2*floor(code/64)
  set n = "$&code"
  alter va acmag = 1
  alter vb acmag = 0
  ac lin 1 1meg 1meg
  let c = -imag(va#branch)/(2*pi*1e6)
  echo "cap_a $n $&c" >> caps.txt
  alter va acmag = 0
  alter vb acmag = 1
  ac lin 1 1meg 1meg
  let c = -imag(vb#branch)/(2*pi*1e6)
  echo "cap_b $n $&c" >> caps.txt
  let code = code + 1
end
rusage time
.endc
.end
"""

WHOLE = """\
* ishquadosc at code {code}, for the model's comparison
.include {header}
.include {netlist}
.include {root}/circuits/ishquadosc.spice

.param code = {code} next = {code} tcode = 1
.param ten = {enable:.6g}
.param aref0 = 0.2 aref1 = 0.2 tref = 1
* supplies ramp from rest and the run starts there (uic), because the
* operating point with en low does not always converge
vvdd sup 0 pwl(0 0 0.3u {{vdd}})
vvddl supl 0 pwl(0 0 0.3u {{vddl}})
.include {root}/benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(enable)
tran 2n {stop:.6g} 0 5n uic
wrdata {name}.dat v(v1) v(v2) v(vcm) v(enable)
rusage time
.endc
.end
"""

FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|\bcannot\b|\bfatal\b", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this through signoff")
    return value


def block(code):
    """A block run of osc_core at code: (name, deck, record)."""
    name = f"core{code}"
    return name, BLOCK.format(code=code, stop=BLOCK_RECORD_S, name=name, header=environment("SIGNOFF_HEADER"),
                              netlist=environment("SIGNOFF_NETLIST")), BLOCK_RECORD_S


def capacitance():
    """The small-signal run of osc_core's capacitance at every code: (name, deck, None)."""
    name = "caps"
    return name, CAPS.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST")), None


def whole(code):
    """A whole-circuit run at code from rest to WHOLE_RECORD_S: (name, deck, record)."""
    name = f"code{code}"
    return name, WHOLE.format(code=code, enable=ENABLE_S, stop=WHOLE_RECORD_S, name=name,
                              header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                              root=os.getcwd()), WHOLE_RECORD_S


def start(run):
    name, text, record = run
    folder = environment("SIGNOFF_DIR")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return name, record, process


def finish(started):
    """Waits for a run started by start(); returns its table. The run's CPU time is
    printed at once, so that a bench that fails later still shows it."""
    name, record, process = started
    folder = environment("SIGNOFF_DIR")
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"cpu_{name}_s = {usage.ru_utime + usage.ru_stime:.6g}", flush=True)

    with open(os.path.join(folder, f"{name}.log")) as log:
        failed = [line.strip() for line in log if FAILURE.search(line)]
    if process.returncode != 0 or failed:
        raise MeasureError(f"ngspice run {name} failed (exit {process.returncode}): {'; '.join(failed[:3])}")
    if record is None:
        with open(os.path.join(folder, f"{name}.txt")) as values:
            return values.read()
    table = load(os.path.join(folder, f"{name}.dat"))
    if table["time"][-1] < record - 1e-9:
        raise MeasureError(f"run {name} stopped at {1e6 * table['time'][-1]:.3f} us")
    return table


def simulate(runs):
    """Runs side by side, each a single-threaded ngspice; returns their tables by name,
    or the log of a run without a record.

    They are independent, so the bench takes as long as its longest run."""
    started = [start(run) for run in runs]
    try:
        return {run[0]: finish(run) for run in started}
    finally:
        for run in started:
            if run[2].returncode is None:
                run[2].kill()


def block_frequency(table):
    """Settled frequency of v1 in a block run."""
    time, v1, _ = outputs(table)
    return cycle_frequency(time, v1, BLOCK_CYCLES)


def fit_line(figures, tables):
    """a_s and b_s of 1/f = a_s + b_s*code from the block runs at codes 0 and 63."""
    f_low = block_frequency(tables["core0"])
    f_high = block_frequency(tables["core63"])
    a, b = period_line(f_low, f_high)
    figures["f_code0_mhz"] = 1e-6 * f_low
    figures["f_code63_mhz"] = 1e-6 * f_high
    figures["a_s"] = a
    figures["b_s"] = b
    return a, b


def write_steps(figures, text):
    """The arrays' step table from the capacitance run, written for the model; its path."""
    steps, found = array_steps(text)
    figures.update(found)
    path = os.path.join(environment("SIGNOFF_DIR"), "steps.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{step:.6f}\n" for step in steps)
    return path, steps


def icarus(sources, plusargs, name):
    """Compiles sources and runs them in Icarus; returns what the run printed."""
    folder = environment("SIGNOFF_DIR")
    binary = os.path.join(folder, f"{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary, *(f"+{key}={value}" for key, value in plusargs.items())],
                         cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise MeasureError(f"vvp failed (exit {run.returncode}): {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout
