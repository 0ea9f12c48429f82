#!/usr/bin/env python3
"""Parameters of Mocza's real-number model, simulated at the bench's own corner and sample.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, whose cells are the leaf blocks, and runs in the bench's
folder. Nothing is kept between benches: each call simulates again.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
PERIOD = 1 / 51.2e3
UNITS = 64

# Wire loads on each summing node in spice/dac.spice (60 fF) and spice/mocza.spice (40 fF)
TOP_PARASITIC = 100e-15
# Non-overlap gap of clkgen at tt (clkgen_gaps bench); the model waits it after PH1 falls
GAP = 24e-9


class SimulationError(RuntimeError):
    pass


def environment():
    """The signoff variables that every deck needs."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrefp": float(os.environ["SIGNOFF_VREFP"]),
            "vrefn": float(os.environ["SIGNOFF_VREFN"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the signoff environment is incomplete: {error}") from error


def run(folder, name, text):
    """Runs one deck in batch mode and returns its output; any ngspice error fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.search(r"(?i)^\s*error|timestep too small|aborted|no convergence", line)]
    if done.returncode or errors:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(errors[:3]) or 'see ' + name + '.log'}")
    return output


def values(output, names):
    """Numbers printed as 'name = value'; every name must be there, and finite."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*([\w.\[\]]+)\s*=\s*([-+\d.eE]+)\s*$", output):
        found[name.lower()] = text
    result = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"ngspice printed no {name}")
        value = float(found[name.lower()])
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        result[name] = value
    return result


def preamble(env, title, klu=True):
    return f"""* {title}
.include "{env['header']}"
.include "{env['netlist']}"
.options {'klu ' if klu else ''}gmin=1e-12
"""


# CAPACITORS AND COMPARATOR OFFSET
# One deck draws the sample: every block as the converter holds it, sources for the phases (PH1 held high), the
# comparator's inputs from a source of their own. A DC sweep of the comparator's input finds where its
# preamplifier's outputs cross, with the latch in reset, and each cap_cmim core is then read. A separate op before
# the sweep cost a second gmin-stepped solution (4 s of the deck's 15 s).

SWEEP_MV = 8.0                                  # comparator input range, each side
SWEEP_STEP_MV = 1.0


def capacitor_names():
    names = {}
    for i in range(UNITS):
        names[f"unit_p{i}"] = f"@c.xdac.xunit_p{i}.xcunit.c1[capacitance]"
        names[f"unit_n{i}"] = f"@c.xdac.xunit_n{i}.xcunit.c1[capacitance]"
    names["half_p"] = "@c.xdac.xhalf_p.xchalf.c1[capacitance]"
    names["half_n"] = "@c.xdac.xhalf_n.xchalf.c1[capacitance]"
    for part in ("int1_p1", "int1_p2", "int2_p", "int1_n1", "int1_n2", "int2_n"):
        names[f"add_{part}"] = f"@c.xdac.xcadd_{part}.c1[capacitance]"
    for i in range(1, 5):
        for half in "pn":
            names[f"cs2_{half}{i}"] = f"@c.xint2.xcs_{half}{i}.c1[capacitance]"
            names[f"ci2_{half}{i}"] = f"@c.xint2.xci_{half}{i}.c1[capacitance]"
    return names


def subcircuit(netlist, name):
    """The lines of one subcircuit of a netlist, continuation lines joined."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            if words[0].startswith("+") and lines:
                lines[-1] += " " + line.strip()[1:]
            else:
                lines.append(line.split(";")[0].strip())
    raise SimulationError(f"the netlist has no subcircuit {name}")


def int1_capacitors(netlist):
    """int1's capacitors on its summing nodes, from its schematic or its extraction: the cap_cmim instances (read after
    op) and the wire capacitances (their values), sorted by what they do for each half."""
    kit, wires = [], []
    for line in subcircuit(netlist, "int1"):
        words = line.split()
        ends = {words[1], words[2]} if len(words) > 3 else set()
        if len(words) > 3 and words[0][0] in "Xx" and words[3].lower() == "cap_cmim":
            kit.append((words[0].lower(), ends))
        elif len(words) > 3 and words[0][0] in "Cc":
            wires.append((float(words[3].replace("f", "e-15").replace("p", "e-12")), ends))
    roles = {}
    for half, other in (("p", "n"), ("n", "p")):
        summing, output = f"SUM{half.upper()}", f"OUT{half.upper()}"
        roles[f"ci_{half}"] = {"kit": [n for n, e in kit if e == {summing, output}],
                               "wire": sum(c for c, e in wires if e == {summing, output})}
        roles[f"ccm_{half}"] = {"kit": [n for n, e in kit if summing in e and e & {"cmp", "cmn"}],
                                "wire": 0.0}
        roles[f"wire_{half}"] = {"kit": [],
                                 "wire": sum(c for c, e in wires if summing in e and len(e) == 2 and output not in e)}
    if not roles["ci_p"]["kit"] or not roles["ci_n"]["kit"] or not roles["ccm_p"]["kit"]:
        raise SimulationError("int1's integrating or common-mode capacitors are not found in the netlist")
    return roles


def circuit(env):
    """The blocks as the converter holds them in PH1, with the select lines at mid-scale and the comparator on a
    source of its own."""
    low = " ".join(["sel_low"] * 32)
    high = " ".join(["sel_high"] * 32)
    return f"""
* SUPPLY, REFERENCES AND INPUT AT MID-SCALE
Vdd vdd 0 {{vdd}}
Vrefp vrefp_source 0 {{vrefp}}
Rrefp vrefp_source vrefp 100
Vrefn vrefn_source 0 {{vrefn}}
Rrefn vrefn_source vrefn 100
Vinp vinp_source 0 dc {{(vrefp + vrefn)/2}} ac 1
Rinp vinp_source vinp 1k
Vinn vinn_source 0 {{(vrefp + vrefn)/2}}
Rinn vinn_source vinn 1k

* PHASES HELD IN PH1, SELECT AT MID-SCALE
Vph1 ph1 0 {{vdd}}
Vph1b ph1b 0 0
Vph1e ph1e 0 {{vdd}}
Vph2 ph2 0 0
Vph2b ph2b 0 {{vdd}}
Vph2e ph2e 0 0
Vstrobe strobe 0 0
Vsel_high sel_high 0 {{vdd}}
Vsel_low sel_low 0 0

Xbias vdd 0 ib_int1 ib_int2 ib_comp vcm bias
Xdac vdd 0 vinp vinn vrefp vrefn vcm sump sumn
+ {low} {high}
+ sel_low sel_low sel_low ph1 ph1b ph1e ph2 ph2b ph2e int1p int1n int2p int2n addp addn dac
Xint1 vdd 0 sump sumn int1p int1n ib_int1 vcm ph1 ph1e ph2 ph2e sel_low int1
Xint2 vdd 0 int1p int1n int2p int2n ib_int2 vcm ph1 ph1e ph2 ph2e sel_high int2

* COMPARATOR ON ITS OWN INPUTS
Vcomp_p comp_p 0 dc {{vdd/2}} ac 1
Vcomp_n comp_n 0 {{vdd/2}}
Xcomp vdd 0 comp_p comp_n strobe ib_comp q comp
"""


def sample_deck(env, int1_roles, keep_solution=False):
    names = capacitor_names()
    for role, parts in int1_roles.items():
        for instance in parts["kit"]:
            names[f"{role}__{instance}"] = f"@c.xint1.{instance}.c1[capacitance]"
    prints = "\n".join(f"let {key} = {path}\necho \"{key} = $&{key}\"" for key, path in names.items())
    keep = f"wrnodev {SOLUTION}\n" if keep_solution else ""
    middle = env["vdd"] / 2
    return preamble(env, "model parameters: the sample's capacitors and comparator offset") + circuit(env) + f"""
.control
* The sweep's first point is the operating point, after which each cap_cmim core holds its draw.
dc Vcomp_p {middle - SWEEP_MV * 1e-3:.6f} {middle + SWEEP_MV * 1e-3:.6f} {SWEEP_STEP_MV * 1e-3:.6f}
{keep}{prints}
let preamp = v(xcomp.out2p) - v(xcomp.out2n)
meas dc comp_cross find v(comp_p) when preamp=0 cross=1
let comp_offset = {middle:.6f} - comp_cross
echo "comp_offset = $&comp_offset"
.endc
.end
"""


def sample(env, keep_solution=False):
    """Unit, half-unit, adder, int1 and int2 capacitors, and the comparator's offset, of this sample; with
    keep_solution, the node voltages of the sweep's last point go to SOLUTION in the bench's folder."""
    roles = int1_capacitors(Path(env["netlist"]).read_text())
    deck = sample_deck(env, roles, keep_solution)
    output = run(env["folder"], "model_sample", deck)
    wanted = re.findall(r'echo "(\w+) = ', deck)
    found = values(output, wanted)
    for role, parts in roles.items():
        found[role] = parts["wire"] + sum(found[f"{role}__{instance}"] for instance in parts["kit"])
    for key in ("unit_p0", "unit_n63", "half_p", "ci_p", "ci_n", "add_int1_p1", "cs2_p1"):
        if not 1e-14 < found[key] < 1e-11:
            raise SimulationError(f"{key} reads {found[key]} F")
    return found


# NOISE
# .noise of the same circuit held in PH1 (KLU off: it breaks .noise), integrated from NOISE_LOW, below which
# int1's auto-zero and the chopper take the noise away, to NOISE_HIGH. Noiseless observers in the bench form the
# quantities that a sample freezes, each referred to the differential input:
# - sampled: the charge on each summing node as PH1E opens, over Cs (the units' bottom plates, Ccm and the wire);
# - offset: int1's auto-zero level on Cc, the mean of its two gates less the summing node, times the noise gain
#   (Cs + Ci + Ccm + wire) / Cs of the integration;
# - bottom: one unit's bottom plate, whose kT/C the rail switches leave on every unit as PH2E opens.
# The comparator's is its input-referred noise up to NOISE_HIGH.
# Each analysis solves its own operating point, and from ngspice's start one takes about 400 Newton iterations of
# gmin stepping; the noise deck starts them from the sample deck's solution of the same circuit (its sweep's last
# point, 8 mV off at the comparator), as .nodeset, and each then takes some 25.
NOISE_LOW = 10e3
NOISE_HIGH = 10e9
SOLUTION = "model_sample_nodes.txt"


def nodesets(text):
    """.nodeset lines from the node voltages that ngspice's wrnodev writes, '.ic v(node) = value' a line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([\w.]+)\)\s*=\s*(\S+)", line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"node voltages, line {number}: '{line.strip()}' is not '.ic v(node) = value'")
        lines.append(f".nodeset v({match.group(1)}) = {value:.9g}")
    if not lines:
        raise SimulationError("the node voltages hold no node")
    return "\n".join(lines)


def observers(nominal):
    """B-source lines of the observers, from the nominal capacitances of the netlists."""
    cs = UNITS * nominal["unit"] + nominal["half"]
    lines = []
    for half in "pn":
        summing = f"v(sum{half})"
        bottoms = " + ".join(f"v(xdac.xunit_{half}{i}.bottom)" for i in range(UNITS))
        lines.append(f"Bsampled_{half} sampled_{half} 0 v = ({UNITS * nominal['unit']:.6e} * {summing} - "
                     f"{nominal['unit']:.6e} * ({bottoms}) + {nominal['ccm']:.6e} * ({summing} - v(xint1.cm{half}))"
                     f" + {nominal['wire']:.6e} * {summing}) / {cs:.6e}")
        gain = (cs + nominal["ci"] + nominal["ccm"] + nominal["wire"]) / cs
        lines.append(f"Boffset_{half} offset_{half} 0 v = {gain:.6f} * ((v(xint1.gn_{half}) + v(xint1.gp_{half}))/2"
                     f" - {summing})")
    return "\n".join(lines)


def noise_deck(env, nominal, starts=""):
    analyses = []
    for name, output in (("sampled", "v(sampled_p, sampled_n)"), ("offset", "v(offset_p, offset_n)"),
                         ("bottom", "v(xdac.xunit_p0.bottom, xdac.xunit_n0.bottom)")):
        analyses.append(f"""noise {output} Vinp dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}
let noise_{name} = onoise_total
echo "noise_{name} = $&noise_{name}\"""")
    middle = env["vdd"] / 2
    analyses.append(f"""noise v(xcomp.out2p, xcomp.out2n) Vcomp_p dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}
let noise_preamp = onoise_total
echo "noise_preamp = $&noise_preamp"
dc Vcomp_p {middle - 0.5e-3:.6f} {middle + 0.5e-3:.6f} 1e-3
let preamp = v(xcomp.out2p) - v(xcomp.out2n)
let preamp_gain = (preamp[1] - preamp[0]) / 1e-3
echo "preamp_gain = $&preamp_gain"
""")
    return (preamble(env, "model parameters: noise of the sampling network, int1 and the comparator", klu=False)
            + circuit(env) + "\n* OBSERVERS\n" + observers(nominal)
            + ("\n\n* OPERATING POINTS START FROM THE SAMPLE DECK'S\n" + starts if starts else "")
            + "\n.control\n" + "\n".join(analyses) + "\n.endc\n.end\n")


def noise(env, capacitors):
    """rms noise per integration at the differential input, and at the comparator's input."""
    nominal = {"unit": sum(capacitors[f"unit_p{i}"] for i in range(UNITS)) / UNITS,
               "half": capacitors["half_p"], "ccm": capacitors["ccm_p"], "ci": capacitors["ci_p"],
               "wire": capacitors["wire_p"] + TOP_PARASITIC}
    starts = nodesets((Path(env["folder"]) / SOLUTION).read_text())
    output = run(env["folder"], "model_noise", noise_deck(env, nominal, starts))
    found = values(output, ["noise_sampled", "noise_offset", "noise_bottom", "noise_preamp", "preamp_gain"])
    if found["preamp_gain"] < 2:
        raise SimulationError(f"the comparator's preamplifier has a gain of {found['preamp_gain']}")
    found["noise_comparator"] = found["noise_preamp"] / found["preamp_gain"]
    # int1's auto-zero level and its own noise in the integration, taken as equal; one unit's kT/C over 64 units
    found["noise_int1"] = math.sqrt(2) * found["noise_offset"]
    found["noise_transfer"] = found["noise_bottom"] / math.sqrt(UNITS)
    found["input_noise"] = math.sqrt(found["noise_sampled"] ** 2 + found["noise_int1"] ** 2
                                     + found["noise_transfer"] ** 2)
    return found


# INT1: GAIN CURVE, REACH AND SETTLING
# int1 with its bias, auto-zeroed and cleared in cycle 0, then one integration a cycle from a DAC stand-in of 64.5
# units, which asks each output for the moves of STAIR (per half, V): the first and last drive it past its reach,
# the middle ones step it across its range. The gain between two integrations is the differential output's change
# over the summing nodes' change from their auto-zero levels, taken at the mean output of the two; the outputs'
# extremes are the reach. The middle step's settling to 0.1 % gives int1's time constant.

STAIR = [-0.7, 0.45, 0.25, 0.25, 0.7]
SETTLE_STEP = 3
STAIR_RATIO = 6.45 / 3.3                        # Cs / Ci, to size the stand-in's steps
EDGE = 3e-9
START = 0.2e-6
WIDTH1 = 9.7e-6
STAIR_PERIOD = 19.53e-6


def stair_deck(env):
    vdd = env["vdd"]
    middle = vdd / 2
    steps = [-move / STAIR_RATIO for move in STAIR]
    points_p, points_n, level = [(0, middle)], [(0, middle)], 0.0
    for cycle, step in enumerate(steps, start=1):
        edge = START + WIDTH1 + cycle * STAIR_PERIOD + 35e-9
        points_p.append((edge, middle + level))
        points_n.append((edge, middle - level))
        level += step
        points_p.append((edge + EDGE, middle + level))
        points_n.append((edge + EDGE, middle - level))
    pwl_p = " ".join(f"{t:.9g} {v:.6f}" for t, v in points_p)
    pwl_n = " ".join(f"{t:.9g} {v:.6f}" for t, v in points_n)
    cycles = len(steps)
    stop = START + (cycles + 1) * STAIR_PERIOD
    measures = []
    for cycle in range(1, cycles + 1):
        az = START + WIDTH1 + cycle * STAIR_PERIOD - 20e-9
        end = START + (cycle + 1) * STAIR_PERIOD - 0.2e-6
        for node in ("sump", "sumn"):
            measures.append(f"meas tran az_{node}_{cycle} find v({node}) at={az:.9g}")
            measures.append(f"meas tran end_{node}_{cycle} find v({node}) at={end:.9g}")
        for node in ("outp", "outn"):
            measures.append(f"meas tran end_{node}_{cycle} find v({node}) at={end:.9g}")
    settle_from = START + WIDTH1 + SETTLE_STEP * STAIR_PERIOD + 35e-9
    settle_end = START + (SETTLE_STEP + 1) * STAIR_PERIOD - 0.2e-6
    settle_start = START + WIDTH1 + SETTLE_STEP * STAIR_PERIOD - 20e-9
    echoes = "\n".join(f'echo "{name} = $&{name}"' for name in (line.split()[2] for line in measures))
    return preamble(env, "model parameters: int1's gain curve, reach and settling") + f"""
Vdd vdd 0 {{vdd}}
Xbias vdd 0 ibias ib_int2 ib_comp vcm bias
Xload_int2 ib_int2 ib_int2 0 0 sg13_lv_nmos w=1.5u l=8u ng=3
Xload_comp ib_comp ib_comp 0 0 sg13_lv_nmos w=1.5u l=8u ng=3

* PHASES: the run opens in PH1; PH1 falls 5 ns after PH1E, PH2 rises after a 30 ns gap
Vph1e ph1e_source 0 pulse({{vdd}} 0 {START + WIDTH1:.9g} {EDGE} {EDGE} {STAIR_PERIOD - WIDTH1 - EDGE:.9g} {STAIR_PERIOD})
Vph1 ph1_source 0 pulse({{vdd}} 0 {START + WIDTH1 + 5e-9:.9g} {EDGE} {EDGE} {STAIR_PERIOD - WIDTH1 - EDGE - 5e-9:.9g} {STAIR_PERIOD})
Vph2 ph2_source 0 pulse(0 {{vdd}} {START + WIDTH1 + 35e-9:.9g} {EDGE} {EDGE} {STAIR_PERIOD - WIDTH1 - 70e-9:.9g} {STAIR_PERIOD})
Vrst rst_source 0 pwl(0 {{vdd}} {START + WIDTH1 + 100e-9:.9g} {{vdd}} {START + WIDTH1 + 100e-9 + EDGE:.9g} 0)
Rph1e ph1e_source ph1e 500
Rph1 ph1_source ph1 500
Rph2 ph2_source ph2 500
Rph2e ph2_source ph2e 500
Rrst rst_source rst 500

* DAC STAND-IN: 64.5 units as one kit capacitor a half
Vdac_p dac_p_source 0 pwl({pwl_p})
Vdac_n dac_n_source 0 pwl({pwl_n})
Rdac_p dac_p_source dac_p 500
Rdac_n dac_n_source dac_n 500
Xcdac_p sump dac_p cap_cmim w=65.55u l=65.55u
Xcdac_n sumn dac_n cap_cmim w=65.55u l=65.55u

* NEXT STAGES: int2 sampling 0.4 pF and adder 0.2 pF
Cload_p outp 0 0.6p
Cload_n outn 0 0.6p

Xdut vdd 0 sump sumn outp outn ibias vcm ph1 ph1e ph2 ph2e rst int1

.control
save v(outp) v(outn) v(sump) v(sumn)
tran 50n {stop:.9g} 0 500n
{chr(10).join(measures)}
meas tran settle_start_p find v(outp) at={settle_start:.9g}
meas tran settle_start_n find v(outn) at={settle_start:.9g}
meas tran settle_final_p find v(outp) at={settle_end:.9g}
meas tran settle_final_n find v(outn) at={settle_end:.9g}
let tolerance_p = 1e-3*abs(settle_final_p - settle_start_p)
let tolerance_n = 1e-3*abs(settle_final_n - settle_start_n)
let error_p = abs(v(outp) - settle_final_p) - tolerance_p
let error_n = abs(v(outn) - settle_final_n) - tolerance_n
meas tran settle_last_p when error_p=0 cross=last from={settle_from:.9g} to={settle_end:.9g}
meas tran settle_last_n when error_n=0 cross=last from={settle_from:.9g} to={settle_end:.9g}
let settle_p = settle_last_p - {settle_from:.9g}
let settle_n = settle_last_n - {settle_from:.9g}
echo "settle_p = $&settle_p"
echo "settle_n = $&settle_n"
{echoes}
.endc
.end
"""


def stair(env):
    """int1's differential gain curve, its reach and the unsettled share of a step at the strobe."""
    output = run(env["folder"], "model_stair", stair_deck(env))
    cycles = len(STAIR)
    names = ["settle_p", "settle_n"]
    for cycle in range(1, cycles + 1):
        names += [f"{kind}_{node}_{cycle}" for kind, node in
                  (("az", "sump"), ("end", "sump"), ("az", "sumn"), ("end", "sumn"), ("end", "outp"), ("end", "outn"))]
    found = values(output, names)
    level = [found[f"end_outp_{c}"] - found[f"end_outn_{c}"] for c in range(1, cycles + 1)]
    summing = [(found[f"end_sump_{c}"] - found[f"az_sump_{c}"]) - (found[f"end_sumn_{c}"] - found[f"az_sumn_{c}"])
               for c in range(1, cycles + 1)]
    curve = []
    for first in range(cycles - 1):
        moved = summing[first + 1] - summing[first]
        if moved == 0:
            raise SimulationError("the summing nodes did not move between two integrations")
        curve.append(((level[first] + level[first + 1]) / 2, abs((level[first + 1] - level[first]) / moved)))
    curve.sort()
    settle = max(found["settle_p"], found["settle_n"])
    if not 0 < settle < PERIOD / 2:
        raise SimulationError(f"int1 settles in {settle} s")
    constant = settle / math.log(1000)
    return {"gain_curve": curve, "swing1_low": min(level), "swing1_high": max(level), "settle_s": settle,
            "settle_error": math.exp(-(PERIOD / 2 - 2 * GAP) / constant)}


# MODEL PARAMETERS
ADDER_LOAD = 30e-15         # comparator input: dac.spice and mocza.spice wires of 10 fF each, and the gates
INT2_SWING = 0.9            # int2's differential reach: its inverters' trip level less 0.15 V from each rail


def extract(env, with_noise=True):
    """Every parameter of mocza_analog.sv at this corner and sample, simulated here."""
    capacitors = sample(env, keep_solution=with_noise)
    int1 = stair(env)
    noise_figures = noise(env, capacitors) if with_noise else None

    def mean(*keys):
        return sum(capacitors[key] for key in keys) / len(keys)

    weights = []
    for half in "pn":
        int1_side = capacitors[f"add_int1_{half}1"] + capacitors[f"add_int1_{half}2"]
        int2_side = capacitors[f"add_int2_{half}"]
        total = int1_side + int2_side + ADDER_LOAD
        weights.append((int1_side / total, int2_side / total))
    cs2 = sum(capacitors[f"cs2_{h}{i}"] for h in "pn" for i in range(1, 5))
    ci2 = sum(capacitors[f"ci2_{h}{i}"] for h in "pn" for i in range(1, 5))
    parameters = {
        "vrefp": env["vrefp"], "vrefn": env["vrefn"],
        "unit_p": [capacitors[f"unit_p{i}"] for i in range(UNITS)],
        "unit_n": [capacitors[f"unit_n{i}"] for i in range(UNITS)],
        "half_p": capacitors["half_p"], "half_n": capacitors["half_n"],
        "top_parasitic": TOP_PARASITIC + mean("wire_p", "wire_n"),
        "ci_p": capacitors["ci_p"], "ci_n": capacitors["ci_n"], "cm_load": mean("ccm_p", "ccm_n"),
        "gain_level": [level for level, _ in int1["gain_curve"]],
        "gain_value": [gain for _, gain in int1["gain_curve"]],
        "swing1_low": int1["swing1_low"], "swing1_high": int1["swing1_high"],
        "settle_error": int1["settle_error"],
        "gain2": cs2 / ci2, "swing2": INT2_SWING,
        "add1": (weights[0][0] + weights[1][0]) / 2, "add2": (weights[0][1] + weights[1][1]) / 2,
        "comp_offset": capacitors["comp_offset"],
        "comp_noise": noise_figures["noise_comparator"] if with_noise else 0.0,
        "input_noise": noise_figures["input_noise"] if with_noise else 0.0,
        "gap": GAP,
    }
    details = {"settle_us": int1["settle_s"] * 1e6}
    if with_noise:
        details.update({key: value for key, value in noise_figures.items()})
    return parameters, details



def extract_here(env, with_noise=True):
    """extract(), with the parameters also written to the bench's folder as model_params.json for reading later."""
    import json
    parameters, details = extract(env, with_noise)
    (env["folder"] / "model_params.json").write_text(json.dumps({"parameters": parameters, "details": details}))
    return parameters, details


def main():
    """Prints this corner's parameters as JSON: params.py [--no-noise] [FILE]."""
    import json
    arguments = [a for a in sys.argv[1:] if a != "--no-noise"]
    try:
        parameters, details = extract(environment(), with_noise="--no-noise" not in sys.argv[1:])
    except (OSError, ValueError, SimulationError) as error:
        sys.exit(f"params: {error}")
    text = json.dumps({"parameters": parameters, "details": details}, indent=1)
    if arguments:
        Path(arguments[0]).write_text(text)
    else:
        print(text)


if __name__ == "__main__":
    main()
