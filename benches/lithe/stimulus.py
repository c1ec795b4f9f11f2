"""Sources, trim search and event report shared by the whole-circuit benches."""
import re

from .measure import MeasureError, falling_edges, read_wrdata, rising_edges
from .sim import ROOT, complement, control_ports

# Saved vectors of a whole-circuit run, in wrdata column order
SAVED = ["vout", "ivdd", "bgen", "s1", "s2", "g", "sel1", "sel2", "hold", "vbgf", "vbg", "guard",
         "atest", "osc"]
VECTORS = ["v(vout)", "i(vdd)", "v(xdut.h_bgen)", "v(xdut.h_s1)", "v(xdut.h_s2)",
           "v(xdut.h_g)", "v(xdut.h_sel1)", "v(xdut.h_sel2)", "v(xdut.hold)", "v(xdut.vbgf)",
           "v(xdut.vbg)", "v(xdut.guard)", "v(atest)", "v(osc)"]

# TM=01 state of the control lines, as the sequencer holds it on CLK
TRIM_STATE = {"bgen": 1, "s1": 1, "s2": 1, "g": 0, "sel1": 0, "sel2": 1, "en": 1, "oscen": 0}
# a hold with the internal timer running
TIMER_STATE = {"bgen": 0, "s1": 0, "s2": 0, "g": 1, "sel1": 0, "sel2": 0, "en": 1, "oscen": 1}

# Node 0 of the whole-circuit decks sits at the held level, GROUND above VSS, so HOLD floats
# near 0 V. Each cap_cmim has a 55 mOhm series resistor to an inner node, and at 1.2 V the
# resolution of those node voltages drains a floating 40 pF node by 0.1 to 20 mV a hold.
GROUND = 1.2

DUT = "XDUT vdd vss vddl vout atest osc " + " ".join(control_ports()) + " lithe_analog"
# With node 0 at the held level, ngspice's gmin of 1 pS pulls floating nodes towards it.
# ATEST, near VSS, then climbed about 1 V/s and HOLD rose 11 uV a hold at slow_cold. A gmin of
# 1 fS leaves both alone.
GMIN = ".options gmin=1e-15\n"
# The strips of Rs and RZ in the drawn core carry no current at the operating point and left
# the matrix singular, so every node gets a shunt of 1 fS to node 0. By calculation that
# moves a floating ATEST by 8 uV over a 75 ms run and HOLD, at node 0, not at all.
SHUNT = ".options rshunt=1e15\n"
# With the oscillator's idle latch and comparators in the netlist, the static decks' operating
# point failed at every step at 1 fS, and dynamic gmin stepping finds it at 1 pS. Every node of
# those decks is driven, so 1 pS moves VOUT by well under 1 uV.
STATIC_SHUNT = ".options rshunt=1e12\n"
SUPPLIES = (f".param ground={GROUND}\nVss vss 0 {-GROUND}\n"
            "Vdd vdd vss {vdd}\nVddl vddl vss {vddl}\n")
LOADS = "Cload vout vss 200p\nCpad atest vss 1p\n"
# ATEST with a tester on it: 10 pF and an input that draws under 5 nA
TESTER = LOADS + "Ctester atest vss 10p\nRtester atest vss 1G\n"


def driven(name, level):
    """A static VDDL-level line through 1 kOhm."""
    return f"V{name} {name}_s vss dc {level}\nR{name} {name}_s {name} 1k\n"


TRIM_BITS = 6
CODES = 1 << TRIM_BITS


def bits(code):
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def static_lines(state, vddl):
    """The control lines of state, and the trim bits decoded from the voltage of code_level, each
    with its complement, through 1 kOhm."""
    text = ""
    for line, value in state.items():
        text += driven(line, vddl * value) + driven(complement(line), vddl * (1 - value))
    text += "Bcode whole_code vss V = floor(V(code_level, vss) + 0.5)\n"
    for bit in range(TRIM_BITS):
        level = f"floor(V(whole_code, vss) / {1 << bit}) - 2 * floor(V(whole_code, vss) / {2 << bit})"
        text += (f"Btrim{bit} trim{bit}_s vss V = {vddl} * ({level})\n"
                 f"Rtrim{bit} trim{bit}_s trim{bit} 1k\n"
                 f"Btrimb{bit} trimb{bit}_s vss V = {vddl} * (1 - ({level}))\n"
                 f"Rtrimb{bit} trimb{bit}_s trimb{bit} 1k\n")
    return text


def trim_table(corner):
    """VOUT of every trim code at 27 C in the TM=01 state, by code.

    One dc sweep of the code carries each solution on to the next code. An operating point for
    each code gave the same table to six digits and took ten to twenty times as long."""
    body = (STATIC_SHUNT + SUPPLIES + LOADS + DUT + "\n" + static_lines(TRIM_STATE, corner.vddl)
            + "Vcode code_level vss 0\n")
    body += ".control\nset num_threads=1\n"
    body += f"dc vcode 0 {CODES - 1} 1\n"
    body += (f"let vo = v(vout) + {GROUND}\nlet vb = v(xdut.vbg) + {GROUND}\n"
             "let idd = -i(vdd)\nlet point = 0\n"
             f"while point < {CODES}\n"
             "  let this_vout = vo[point]\n  let this_vbg = vb[point]\n"
             "  let this_idd = idd[point]\n"
             '  echo "trim $&point $&this_vout $&this_vbg $&this_idd"\n'
             "  let point = point + 1\nend\n")
    print(f"trim search at 27 C over {CODES} codes: code, VOUT, VBG, supply current")
    body += "quit\n.endc\n"
    log = corner.run("trim", corner.deck("trim search at 27 C", body, temp=27), show=r"trim \d+ ")

    found = {}
    for code, vout, vbg, idd in re.findall(r"(?m)^trim (\d+) (\S+) (\S+) (\S+)$", log):
        if float(vbg) < 0.9:
            raise MeasureError(f"trim code {code}: the core is not running (VBG {vbg} V)")
        found[int(code)] = float(vout)
    if sorted(found) != list(range(CODES)):
        raise MeasureError(f"trim search printed {len(found)} of {CODES} codes")
    return found


def trim_search(corner):
    """The code whose VOUT lies nearest 1.200 V at 27 C in the TM=01 state."""
    found = trim_table(corner)
    return min(found, key=lambda code: abs(found[code] - 1.2))


def driver():
    """The sequencer's d_cosim driver and its model, with the verilated RTL's absolute path."""
    library = ROOT / "build/rtl/lithe_seq_cosim.so"
    if not library.exists():
        raise MeasureError(f"{library} is missing; run make rtl")
    model = f'.model lithe_seq_rtl d_cosim simulation="{library}"\n'
    return (ROOT / "benches/lithe/seq_driver.sp").read_text() + model


def run_body(corner, code, enable, stop, data, modes=((0.0, 0),), loads=LOADS, timer=False,
             interval=0):
    """Sequencer and analog part from EN, saving SAVED into data. modes lists (time, TM)
    steps, each taken with a 100 ns edge. With timer, CKSEL is high and CLK stays low, and
    interval is the RI code."""
    body = GMIN + SHUNT + SUPPLIES + loads + driver() + "\n" + DUT + "\n"
    body += ("XSEQ vddl vss clk en tm0 tm1 trim0 trim1 trim2 trim3 trim4 trim5 cksel ri0 ri1 osc "
             + " ".join(control_ports()) + " lithe_seq_drv\n")
    if timer:
        body += "Vclk clk_s vss 0\nRclk clk_s clk 1k\n"
    else:
        body += "Vclk clk_s vss pulse(0 {vddl} 0.5m 100n 100n 0.4999m 1m)\nRclk clk_s clk 1k\n"
    body += driven("cksel", corner.vddl * timer)
    for bit in range(2):
        body += driven(f"ri{bit}", corner.vddl * ((interval >> bit) & 1))
    body += f"Ven en_s vss pwl(0 0 {enable} 0 {enable + 100e-9} {{vddl}})\nRen en_s en 1k\n"
    for bit in range(2):
        points = []
        for when, mode in modes:
            level = corner.vddl * ((mode >> bit) & 1)
            if points:
                points.append(f"{when} {points[-1].split()[1]}")
            points.append(f"{when + 100e-9 if points else 0} {level}")
        body += f"Vtm{bit} tm{bit}_s vss pwl({' '.join(points)})\nRtm{bit} tm{bit}_s tm{bit} 1k\n"
    for bit, value in enumerate(bits(code)):
        body += f"Vtrim{bit} trim{bit}_s vss dc {corner.vddl * value}\nRtrim{bit} trim{bit}_s trim{bit} 1k\n"
    body += ".control\nset num_threads=1\n"
    body += "save " + " ".join(VECTORS) + "\n"
    body += f"tran 10u {stop} 0 10u\n"
    body += f"set wr_singlescale\nwrdata {data} " + " ".join(VECTORS) + "\nquit\n.endc\n"
    return body


def timer_period(corner, code, stop=4e-3):
    """The internal timer's period at the corner, from a short run of the analog part held in
    a hold with OSCEN high: the mean of its whole periods after the first rising edge."""
    body = (STATIC_SHUNT + SUPPLIES + LOADS + DUT + "\n" + static_lines(TIMER_STATE, corner.vddl)
            + f"Vcode code_level vss {code}\n")
    body += ".control\nset num_threads=1\nsave v(osc)\n"
    body += f"tran 1u {stop} 0 2u\nset wr_singlescale\nwrdata timer.dat v(osc)\nquit\n.endc\n"
    corner.run("timer", corner.deck("internal timer's period", body))
    wave = read_wrdata(corner.folder / "timer.dat", ["osc"])
    edges = rising_edges(wave["time"], wave["osc"] + GROUND, corner.vddl / 2)
    if len(edges) < 3:
        raise MeasureError(f"the internal timer gave {len(edges)} rising edges in "
                           f"{stop * 1e3:g} ms")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    print(f"timer_period_ms = {period * 1e3:.4f}")
    return period


def trimmed(corner):
    """The trim search, with the code printed as a figure."""
    code = trim_search(corner)
    print(f"trim search done at 27 C: code {code}")
    print(f"trim_code = {code}")
    return code


def simulate(corner, name, title, code, enable, stop, modes=((0.0, 0),), loads=LOADS,
             timer=False, interval=0):
    """One run from EN (see run_body), saved as NAME.dat, read back as named vectors with
    their voltages against VSS."""
    data = f"{name}.dat"
    print(f"{name}: {stop * 1e3:.1f} ms from EN at {corner.name}")
    corner.run(name, corner.deck(title, run_body(corner, code, enable=enable, stop=stop,
                                                 data=data, modes=modes, loads=loads,
                                                 timer=timer, interval=interval)))
    wave = read_wrdata(corner.folder / data, SAVED)
    for name in SAVED:
        if name != "ivdd":
            wave[name] = wave[name] + GROUND
    return wave


def print_events(wave, half, starts):
    """One line a BG_EN pulse with the switch events in order, in ms from its cycle 0."""
    time = wave["time"]
    kinds = [("g opens", falling_edges, "g"), ("s1 closes", rising_edges, "s1"),
             ("s2 closes", rising_edges, "s2"), ("s2 opens", falling_edges, "s2"),
             ("s1 opens", falling_edges, "s1"), ("g closes", rising_edges, "g"),
             ("bg_en falls", falling_edges, "bgen"), ("sel2 closes", rising_edges, "sel2"),
             ("sel2 opens", falling_edges, "sel2"), ("sel1 closes", rising_edges, "sel1"),
             ("sel1 opens", falling_edges, "sel1")]
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else time[-1]
        events = []
        for label, finder, line in kinds:
            for when in finder(time, wave[line], half):
                if start - 1e-6 <= when < stop:
                    events.append((when, label))
        events.sort()
        listed = ", ".join(f"{label} +{(when - start) * 1e3:.3f}" for when, label in events)
        print(f"bg_en pulse {number} at {start * 1e3:.3f} ms: {listed}")
