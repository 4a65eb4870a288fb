# ngspice decks of the characteriser

from itertools import product

from .cells import flop_async
from .corners import header

# Table indices: input slews (20 to 80 % of the CSL swing, ns) that span
# the library's own edges, and loads of one to sixteen unit inputs (fF).
# UNIT_LOAD is the A pin of csl_inv_1 at tt, rounded.
SLEWS_NS = (0.05, 0.15, 0.5, 1.5, 4.0)
UNIT_LOAD_FF = 4.3
LOADS_FF = tuple(UNIT_LOAD_FF * count for count in (1, 2, 4, 8, 16))

# Edge times: the input rises at FIRST and falls at SECOND, and each edge
# has HALF ns to settle, more than the slowest edge needs at ss, -40 C
FIRST_NS = 1.0
HALF_NS = 16.0
SECOND_NS = FIRST_NS + HALF_NS
STOP_NS = SECOND_NS + HALF_NS

# A straight ramp: its 20 to 80 % time is the slew
RAMP = 1 / 0.6

# The point at which pin capacitance is measured: the middle slew and load
MIDDLE = (2, 2)

BIAS = """vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}
vcell vcell 0 {vdd}
"""


def node(port):
    """The deck's node of a cell port"""
    return {"VDD": "vcell", "GND": "0", "SUB": "0", "VBP": "vbp"}.get(port, port.lower())


def instance(cell):
    return f"xdut {' '.join(node(port) for port in cell['ports'])} {cell['name']}\n"


def preamble(title, corner, netlists):
    text = f"* {title}\n" + header(corner)
    for path in netlists:
        text += f".include {path}\n"
    return text


def levels(corner):
    vol, voh = corner["vol"], corner["voh"]
    swing = voh - vol
    return {"vol": vol, "voh": voh, "mid": vol + 0.5 * swing, "low": vol + 0.2 * swing, "high": vol + 0.8 * swing}


def sweep(stop_ns, max_step_ps, body, figures):
    """The control section that runs every table point in one process

    Each point sets slew and load, runs the transient, the body's measures,
    and prints 'point', its indices and the figures named.
    """
    slews = " ".join(f"{value * 1e-9:g}" for value in SLEWS_NS)
    loads = " ".join(f"{value * 1e-15:g}" for value in LOADS_FF)
    printed = " ".join(f"$&{name}" for name in figures)
    return f"""
.control
set noaskquit
let slew_index = 0
foreach slew {slews}
  let load_index = 0
  foreach load {loads}
    alterparam slew = $slew
    alterparam load = $load
    reset
    tran 5p {stop_ns}n 0 {max_step_ps}p
{body}    echo point $&slew_index $&load_index {printed}
    let load_index = load_index + 1
  end
  let slew_index = slew_index + 1
end
.endc
.end
"""


def arc_deck(cell, arc, corner, netlists):
    """One input's table sweep, both edges in one run, every point in one process

    Each point prints its delays, slews, energies and settled supply
    currents on one line that begins with 'point'.
    """
    pin, output, sense, side = arc
    level = levels(corner)
    vdd = corner["vdd"]
    out = node(output)
    source = node(pin)
    text = preamble(f"{cell['name']} {pin} to {output} at {corner['name']}", corner, netlists)
    text += f".param slew=1e-10 load=1e-15\n{BIAS}"
    text += (f"vin {source} 0 pwl(0 {level['vol']} {FIRST_NS}n {level['vol']} {{{FIRST_NS}n+slew*{RAMP:.6f}}} "
             f"{level['voh']} {SECOND_NS}n {level['voh']} {{{SECOND_NS}n+slew*{RAMP:.6f}}} {level['vol']})\n")
    for other in cell["inputs"]:
        if other != pin:
            value = level["voh"] if side.get(other) else level["vol"]
            text += f"v{other.lower()} {node(other)} 0 {value}\n"
    text += instance(cell)
    text += f"cload {out} 0 {{load}}\n"

    # Output edges: the first input edge rises, the second falls
    first, second = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    begin = FIRST_NS - 0.5
    mark1 = SECOND_NS - 0.05
    mark2 = STOP_NS - 0.05
    body = f"""    meas tran in1 when v({source})={level['mid']} rise=1
    meas tran in2 when v({source})={level['mid']} fall=1
    meas tran level0 find v({out}) at={begin}n
    meas tran level1 find v({out}) at={mark1}n
    meas tran level2 find v({out}) at={mark2}n
    let swing1 = level1 - level0
    let swing2 = level2 - level1
    let mid1 = level0 + 0.5 * swing1
    let low1 = level0 + 0.2 * swing1
    let high1 = level0 + 0.8 * swing1
    let mid2 = level1 + 0.5 * swing2
    let low2 = level1 + 0.2 * swing2
    let high2 = level1 + 0.8 * swing2
    set mid1 = "$&mid1"
    set low1 = "$&low1"
    set high1 = "$&high1"
    set mid2 = "$&mid2"
    set low2 = "$&low2"
    set high2 = "$&high2"
    meas tran out1 when v({out})=$mid1 {first}=1
    meas tran out2 when v({out})=$mid2 {second}=1
    meas tran a1 when v({out})=$low1 {first}=1
    meas tran b1 when v({out})=$high1 {first}=1
    meas tran a2 when v({out})=$low2 {second}=1
    meas tran b2 when v({out})=$high2 {second}=1
    meas tran i0 find i(vcell) at={begin}n
    meas tran i1 find i(vcell) at={mark1}n
    meas tran i2 find i(vcell) at={mark2}n
    meas tran q1 integ i(vcell) from={begin}n to={mark1}n
    meas tran q2 integ i(vcell) from={mark1}n to={mark2}n
    meas tran qin1 integ i(vin) from={begin}n to={mark1}n
    meas tran qin2 integ i(vin) from={mark1}n to={mark2}n
    let delay1 = out1 - in1
    let delay2 = out2 - in2
    let slew1 = abs(b1 - a1)
    let slew2 = abs(b2 - a2)
    let energy1 = -{vdd} * (q1 - i0 * {FIRST_NS - begin}e-9 - i1 * {mark1 - FIRST_NS}e-9)
    let energy2 = -{vdd} * (q2 - i1 * {SECOND_NS - mark1}e-9 - i2 * {mark2 - SECOND_NS}e-9)
"""
    figures = ("delay1", "slew1", "delay2", "slew2", "energy1", "energy2", "i0", "i1", "i2", "qin1", "qin2")
    return text + sweep(STOP_NS, 10, body, figures)


def pin_deck(cell, pin, corner, netlists, held):
    """Charge that one input takes over a rising and a falling ramp at the middle slew

    held gives the level of every other input (0 for VOL, 1 for VOH).
    """
    level = levels(corner)
    slew = SLEWS_NS[MIDDLE[0]]
    source = node(pin)
    text = preamble(f"{cell['name']} pin {pin} at {corner['name']}", corner, netlists)
    text += BIAS
    ramp = slew * RAMP
    text += (f"vin {source} 0 pwl(0 {level['vol']} {FIRST_NS}n {level['vol']} {FIRST_NS + ramp:.6f}n "
             f"{level['voh']} {SECOND_NS}n {level['voh']} {SECOND_NS + ramp:.6f}n {level['vol']})\n")
    for other in cell["inputs"]:
        if other != pin:
            text += f"v{other.lower()} {node(other)} 0 {level['voh'] if held.get(other) else level['vol']}\n"
    text += instance(cell)
    for output in cell["pins"]:
        if cell["directions"][output] == "O":
            text += f"cload{output.lower()} {node(output)} 0 {LOADS_FF[MIDDLE[1]]}f\n"
    text += f"""
.control
set noaskquit
tran 5p {STOP_NS}n 0 10p
meas tran qin1 integ i(vin) from={FIRST_NS - 0.5}n to={SECOND_NS - 0.05}n
meas tran qin2 integ i(vin) from={SECOND_NS - 0.05}n to={STOP_NS - 0.05}n
echo charge $&qin1 $&qin2
.endc
.end
"""
    return text


def static_deck(cell, corner, netlists):
    """The cell's own supply current at every input vector, one op each"""
    level = levels(corner)
    inputs = cell["inputs"]
    text = preamble(f"{cell['name']} static current at {corner['name']}", corner, netlists)
    text += BIAS
    if cell["name"] == "csl_bias":
        # The cell under test is a second csl_bias on its own supply
        # IREF comes through its own pin, so the cell's supply meters MP_BIAS alone
        text += "irefdut vdd irefdut {iunit}\n.nodeset v(irefdut)={vdd/2} v(vbpdut)={vdd/2}\n"
        text += "xdut irefdut vcell 0 0 vbpdut csl_bias\n"
        text += "iac 0 irefdut dc 0 ac 1\n"
    else:
        for pin in inputs:
            text += f"v{pin.lower()} {node(pin)} 0 {level['vol']}\n"
        text += instance(cell)
    text += "\n.control\nset noaskquit\n"
    for vector in product((0, 1), repeat=len(inputs)):
        for pin, bit in zip(inputs, vector):
            text += f"alter v{pin.lower()} dc = {level['voh'] if bit else level['vol']}\n"
        text += "op\nlet icell = i(vcell)\n"
        text += f"echo state {''.join(str(bit) for bit in vector) or '-'} $&icell\n"
    if cell["name"] == "csl_bias":
        # IREF's capacitance at its working point, from its admittance at 100 MHz
        text += "ac lin 1 1e8 1e8\nlet admittance = 1 / v(irefdut)\n"
        text += "let iref_c = imag(admittance) / (2 * 3.14159265 * 1e8)\necho pincap IREF $&iref_c\n"
    text += ".endc\n.end\n"
    return text


# Flip-flop sequence: Q rises at the first CLK edge, falls at the second,
# rises again at the third, and RESET_B then clears it. CLK stays high for
# HIGH_NS so that the slave passes Q even after the slowest CLK ramp.
SEQUENCE_STEP_NS = 24.0
HIGH_NS = 12.0
CLK_EDGES_NS = (10.0, 34.0, 58.0)
CLEAR_NS = 76.0
SEQUENCE_STOP_NS = 100.0


def flop_figures(kind):
    """Figures that a flip-flop deck prints, by what its asynchronous pin does"""
    async_figures = (f"{kind}_delay", f"{kind}_slew") if kind else ()
    return ("rise_delay", "rise_slew", "fall_delay", "fall_slew") + async_figures + ("q0", "q1", "q2", "q3", "q4")


def flop_deck(cell, corner, netlists):
    """Clock to Q tables of a flip-flop, and its clear or preset table, every point in one process

    The CLK and asynchronous ramps share the slew of each point. Each point
    prints the clock to Q delay and slew of the rising and falling Q, and
    the delay and slew of Q falling from RESET_B or rising from SET_B.
    A set at the start leaves Q high, so D then loads 0, 1 and 0 and Q is
    low before SET_B falls. An enable is held high throughout.
    """
    pin, kind = flop_async(cell)
    level = levels(corner)
    vol, voh = level["vol"], level["voh"]
    quick = 0.1
    text = preamble(f"{cell['name']} clock and {kind or 'clock'} arcs at {corner['name']}", corner, netlists)
    text += f".param slew=1e-10 load=1e-15\n{BIAS}"
    clock = [f"0 {vol}"]

    # Without a clear or a set, a short CLK pulse with D low gives Q its first level
    early = 0 if kind else 1
    if early:
        clock += [f"1n {vol}", f"{1 + quick}n {voh}", f"3.4n {voh}", f"{3.4 + quick}n {vol}"]
    for edge in CLK_EDGES_NS:
        clock += [f"{edge}n {vol}", f"{{{edge}n+slew*{RAMP:.6f}}} {voh}",
                  f"{edge + HIGH_NS}n {voh}", f"{{{edge + HIGH_NS}n+slew*{RAMP:.6f}}} {vol}"]
    text += f"vclk clk 0 pwl({' '.join(clock)})\n"
    # D loads 1, 0, 1 at the three edges, or 0, 1, 0 after a set at the start
    first, second = (vol, voh) if kind == "preset" else (voh, vol)
    data = [f"0 {vol}", f"4n {vol}", f"{4 + quick}n {first}",
            f"{CLK_EDGES_NS[0] + HIGH_NS + 6}n {first}", f"{CLK_EDGES_NS[0] + HIGH_NS + 6 + quick}n {second}",
            f"{CLK_EDGES_NS[1] + HIGH_NS + 6}n {second}", f"{CLK_EDGES_NS[1] + HIGH_NS + 6 + quick}n {first}"]
    text += f"vd d 0 pwl({' '.join(data)})\n"
    if pin:
        name = pin.lower()
        text += (f"v{name} {name} 0 pwl(0 {vol} 2n {vol} {2 + quick}n {voh} {CLEAR_NS}n {voh} "
                 f"{{{CLEAR_NS}n+slew*{RAMP:.6f}}} {vol})\n")
    if "enable" in cell["ff"]:
        text += f"v{cell['ff']['enable'].lower()} {cell['ff']['enable'].lower()} 0 {voh}\n"
    text += instance(cell)
    text += "cload q 0 {load}\n"
    settle = [edge - 0.5 for edge in CLK_EDGES_NS] + [CLEAR_NS - 0.5, SEQUENCE_STOP_NS - 0.5]
    body = ""
    for index, moment in enumerate(settle):
        body += f"    meas tran q{index} find v(q) at={moment}n\n"

    # Edges: CLK rise to Q rise, to Q fall, and RESET_B fall to Q fall. After
    # the set at the start Q falls at the first edge and rises at the second,
    # and SET_B's fall gives its second rise.
    if kind == "preset":
        edges = [("fall", 1, "clk", "rise", 1, 0, 1), ("rise", 1, "clk", "rise", 2, 1, 2),
                 ("preset", 2, pin.lower(), "fall", 1, 3, 4)]
    else:
        edges = [("rise", 1, "clk", "rise", 1 + early, 0, 1), ("fall", 1, "clk", "rise", 2 + early, 1, 2)]
    if kind == "clear":
        edges.append(("clear", 2, pin.lower(), "fall", 1, 3, 4))
    # Q's edges are counted after the first pulse, whatever its level at power-up
    after_early = f" td={CLK_EDGES_NS[0] - 0.5}n" if early else ""
    for name, cross, source, pin_edge, pin_cross, before, after in edges:
        sense = "fall" if name in ("fall", "clear") else "rise"
        body += f"""    let swing = q{after} - q{before}
    let mid = q{before} + 0.5 * swing
    let low = q{before} + 0.2 * swing
    let high = q{before} + 0.8 * swing
    set mid = "$&mid"
    set low = "$&low"
    set high = "$&high"
    meas tran {name}_in when v({source})={level['mid']} {pin_edge}={pin_cross}
    meas tran {name}_out when v(q)=$mid {sense}={cross}{after_early}
    meas tran {name}_a when v(q)=$low {sense}={cross}{after_early}
    meas tran {name}_b when v(q)=$high {sense}={cross}{after_early}
    let {name}_delay = {name}_out - {name}_in
    let {name}_slew = abs({name}_b - {name}_a)
"""
    return text + sweep(SEQUENCE_STOP_NS, 20, body, flop_figures(kind))
