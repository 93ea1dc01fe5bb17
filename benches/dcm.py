"""Duty-cycle monitor decks"""

import re

from gcsim import BenchError

T_STEP = 0.35e-9        # OUT is read at the end of CK's 0.3 ns high phase
CK_AT = 0.05e-9
CK_HIGH = 0.3e-9
SAR_MAX_STEP = 2e-12     # the latch decides a half-step input well within the trial (codes equal to 1 ps: doc/failures.md L13)
STEP_PCT = 0.3125
AVG_NODES = ["n1", "n2", "n3"]
EDGE = 10e-12


def clock_source(duty, freq, vdd):
    """An ideal clock of `duty` % at `freq`, 10 ps edges, on CLK."""
    per = 1.0 / freq
    pw = duty / 100.0 * per - EDGE  # 50 % crossings: high time = pw + (tr + tf)/2
    return f"vclk CLK 0 pulse(0 {vdd} 0 {EDGE:.4e} {EDGE:.4e} {pw:.6e} {per:.6e})"


def value(text, name):
    m = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise BenchError(f"{name} not printed")
    return float(m[-1])


def sar_control():
    """ngspice control script: 7-bit SAR in each order, one transient per trial code (unrolled)."""
    lines = ["save out vdd", "let codes = vector(2)", "let code = 0", "let trial = 0", "let bad = 0"]
    for order in (0, 1):
        lines += [f"alter vsw dc = {order}", "let const.code = 0"]
        for bit in range(6, -1, -1):
            lines.append(f"let const.trial = const.code + {2 ** bit}")
            for i in range(7):
                lines.append(f"let b{i} = floor(const.trial/{2 ** i}) - 2*floor(const.trial/{2 ** (i + 1)})")
                lines.append(f"alter vb{i} dc = $&b{i}")
            lines += [f"tran 1p {T_STEP:.4e} 0 {SAR_MAX_STEP:.0e}",
                      "let last = length(time) - 1",
                      f"if time[last] < {T_STEP - SAR_MAX_STEP:.6e}",  # within one time step (design review R5)
                      "  let const.bad = const.bad + 1",
                      "end",
                      "if v(out)[last] > v(vdd)[last]/2",
                      "  let const.code = const.trial",
                      "end"]
        lines.append(f"let const.codes[{order}] = const.code")
    lines += ["let code_a = const.codes[0]", "let code_b = const.codes[1]", "let steps_bad = const.bad",
              "print code_a code_b steps_bad"]
    return "\n".join(lines)


def read_pct(code_a, code_b):
    """The duty a pair of SAR codes reads, in %."""
    return 30.0 + ((code_a + code_b) / 2.0 + 1.0) * STEP_PCT


def sar(run, tag, clock, held, cells, title, prefix="xmon."):
    """The SAR in both comparator orders on one held sample (SAMPLE low): the averager's nodes start at
    `held` (vavg, n1..n3, V), CLK comes from the source line `clock`; returns (cA, cB)."""
    ic = " ".join([f"v(xmon.vavg)={held['vavg']:.9e}"] +
                  [f"v(xmon.xavg.{n})={held[n]:.9e}" for n in AVG_NODES])
    bits = "\n".join(f"vb{i} b{i} 0 0\nBD{i} D{i} 0 V = {{vdd}}*v(b{i})" for i in range(7))
    text = run.deck(tag, f"""* monitor phase 2: SAR, {title}
vdd VDD 0 {{vdd}}
{clock}
vsmp SAMPLE 0 0
vsw sw 0 0
BSW SWAP 0 V = {{vdd}}*v(sw)
{bits}
vck CK 0 pulse(0 {{vdd}} {CK_AT:.4e} 10p 10p {CK_HIGH:.4e} 1n)
ibc VDD VBC 10u
NMBC VBC VBC 0 0 nmos_lvt nfin=2 l=40n
xmon CLK SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CK OUT VBC VDD 0 gc_monitor
.ic {ic}
* Go straight to gmin stepping with steps of up to 20x for each trial's operating point, because a direct
* Newton solve from zero never converges on these devices. Only the output latch's start state can differ.
.options noopiter gminfactor=20
.control
{sar_control()}
.endc""", None, levels=("gc_monitor",), cells=cells)
    run.seconds[tag] = (run.seconds[tag][0], 14 * T_STEP)  # its 14 SAR transients, checked by steps_bad
    if value(text, "steps_bad") != 0:
        raise BenchError(f"{tag}: a SAR transient stopped early")
    codes = int(round(value(text, "code_a"))), int(round(value(text, "code_b")))
    print(f"# {tag} done: cA {codes[0]} cB {codes[1]}", flush=True)
    return codes
