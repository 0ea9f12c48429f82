#!/usr/bin/env python3
"""conv: one transistor conversion of Mocza with its control in d_cosim, decimated; prints error_ppm and power_uw."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import decimate  # noqa: E402
import logic_power  # noqa: E402
import params  # noqa: E402
import run_model  # noqa: E402

PERIOD = 1 / 51.2e3
FINE = 128
DECIMATION = 64
RESET_CYCLES = 2
OUTPUTS = ([f"d_sel{i}" for i in range(63, -1, -1)]
           + ["d_hs", "d_hi", "d_rst1", "d_rst2", "d_chop"]
           + [f"d_k{i}" for i in range(5, -1, -1)] + ["d_half", "d_fbit", "d_fvalid", "d_done"])
DRIVEN = [f"sel{i}" for i in range(63, -1, -1)] + ["hs", "hi", "chop", "rst1", "rst2"]
WATCHED = ["d_ph1", "d_q", "d_fvalid", "d_fbit", "d_half", "d_chop", "d_done"] + [f"d_k{i}" for i in range(5, -1, -1)]
# The conversion's step control, and a tighter one that every decision must survive (make conv-tight).
TOLERANCES = {
    "ci": {"chgtol": "1e-14", "trtol": "7"},
    "tight": {"chgtol": "1e-15", "trtol": "1"},
}
DECISION_MV = 2.0                               # adder input that a decision must get right
HOLD_DELAY = 50e-9                              # Q settled this long after each strobe
HOLD_MARGIN = 0.1                               # of the supply, from either rail


def deck(header, netlist, vin, cycles, vvp, tolerance="ci", common_mode=0.6):
    """The conversion deck. Times follow the clock: CLK starts high (PH1) and the logic leaves reset after two cycles."""
    stop = (RESET_CYCLES + 8 + cycles + 0.5 + 0.1) * PERIOD
    start = RESET_CYCLES * PERIOD
    pins = " ".join(DRIVEN[:64])
    step = TOLERANCES[tolerance]
    return f"""* Mocza transistor conversion
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/mocza.spice"
.param vin={vin:.9g}
.param period={PERIOD:.9g}
* Trapezoidal integration damped a little toward backward Euler (xmu 0.25), with steps of at most 200 ns: pure
* trapezoidal steps rang on the kit buffers' outputs and gear-2 lost its step at clock edges ("timestep too small",
* doc/failures.md). gmin of 10 pS keeps the nodes that float in one phase from stalling the step at clock edges.
.options klu reltol=1e-3 method=trap xmu=0.25 chgtol={step['chgtol']} gmin=1e-11

* SUPPLY AND BENCH REFERENCES, EACH DECOUPLED AT THE PIN
Vdd vdd 0 {{vdd}}
Vrefp vrefp_source 0 {{vrefp}}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 1n
Vrefn vrefn_source 0 {{vrefn}}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 1n

* INPUT, COMMON MODE {common_mode:g} V, THROUGH THE SENSOR'S 1 KOHM INTO THE PIN'S 1 PF OF PAD AND ESD
* Without the pin's capacitance the sampling switches' charge met a 1 kohm node of a few tens of fF, and a conversion
* stopped as PH1 fell ("timestep too small" on vinp, doc/failures.md)
Vinp vinp_source 0 {{{common_mode:g} + vin/2}}
Rinp vinp_source vinp 1k
Cinp vinp 0 1p
Vinn vinn_source 0 {{{common_mode:g} - vin/2}}
Rinn vinn_source vinn 1k
Cinn vinn 0 1p

* CLOCK AND RESET: a clock source's 1 ns edges, through a kit buffer's 1 kohm and the clock pin's wire
Vclk clk_source 0 pulse({{vdd}} 0 {{period/2}} 1n 1n {{period/2 - 1n}} {{period}})
Rclk clk_source clk 1k
XCw_clk clk 0 cparasitic c=50f
Vrst rst_source 0 pwl(0 0 {start:.9g} 0 {start + 5e-9:.9g} {{vdd}})
Vchop chop_enable 0 0

Xdut vdd 0 vinp vinn vrefp vrefn clk
+ {pins}
+ hs hi chop rst1 rst2 ph1 q mocza

* POWER-ON STATE: the comparator's latches start decided, Q low. Without it the operating point of the symmetric
* latches is their metastable middle (Q and q_b at 0.59 V), which the first steps resolved at random and once not at
* all ("timestep too small" 6 ns after the first strobe, doc/failures.md)
.ic v(q)=0 v(xdut.xcomp.q_b)={{vdd}} v(xdut.xcomp.latch_p)={{vdd}} v(xdut.xcomp.latch_n)=0

* CONTROL IN D_COSIM
Abridge_in [rst_source chop_enable q ph1] [d_rst_n d_chop_en d_q d_ph1] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n
Acontrol [d_rst_n d_chop_en d_q d_ph1] [{" ".join(OUTPUTS)}] control
.model control d_cosim simulation="ivlng" sim_args=["./{vvp}"] delay=1n
Abridge_out [{" ".join("d_" + name for name in DRIVEN)}] [{" ".join(DRIVEN)}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} t_rise=2n t_fall=2n

.control
* ngspice lowers trtol to 1 for any XSPICE device; here they are only bridges and the logic, which hold no analog
* state, so the analog circuit keeps ngspice's default of 7 (half the time points of a conversion)
set xtrtol={step['trtol']}
save i(Vdd) i(Vrefp) i(Vrefn) v(xdut.int1p) v(xdut.int1n) v(xdut.int2p) v(xdut.int2n) v(xdut.vcm)
+ v(xdut.addp) v(xdut.addn) v(xdut.strobe) v(q)
tran 100n {stop:.9g} 0 200n
rusage all
wrdata decisions.txt v(xdut.addp)-v(xdut.addn) v(xdut.strobe) v(q)
meas tran supply_a avg i(Vdd) from={start:.9g} to={stop:.9g}
meas tran refp_a avg i(Vrefp) from={start:.9g} to={stop:.9g}
meas tran refn_a avg i(Vrefn) from={start:.9g} to={stop:.9g}
let int1_cm = (v(xdut.int1p) + v(xdut.int1n))/2 - v(xdut.vcm)
let int1_diff = v(xdut.int1p) - v(xdut.int1n)
let int2_diff = v(xdut.int2p) - v(xdut.int2n)
meas tran int1_cm_max max int1_cm from={start + 8 * PERIOD:.9g} to={stop:.9g}
meas tran int1_cm_min min int1_cm from={start + 8 * PERIOD:.9g} to={stop:.9g}
meas tran int1_cm_end find int1_cm at={stop - 0.2 * PERIOD:.9g}
meas tran int1_diff_max max int1_diff from={start + 8 * PERIOD:.9g} to={stop:.9g}
meas tran int1_diff_min min int1_diff from={start + 8 * PERIOD:.9g} to={stop:.9g}
meas tran int2_diff_max max int2_diff from={start + 8 * PERIOD:.9g} to={stop:.9g}
meas tran int2_diff_min min int2_diff from={start + 8 * PERIOD:.9g} to={stop:.9g}
eprint {" ".join(WATCHED)} > events.txt
.endc
.end
"""


def parse_events(text):
    """Rows of (time, {node: 0 or 1}) from ngspice's eprint table of the watched nodes."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or not re.fullmatch(r"[-+\d.eE]+", words[0]):
            continue
        if len(words) != len(WATCHED) + 1:
            raise ValueError(f"an event line has {len(words) - 1} values, not {len(WATCHED)}: {line.strip()}")
        values = {}
        for name, word in zip(WATCHED, words[1:]):
            if word not in ("0s", "1s"):
                raise ValueError(f"{name} is {word} at {words[0]} s: the logic drove an unknown or weak level")
            values[name] = int(word[0])
        rows.append((float(words[0]), values))
    if not rows:
        raise ValueError("the event table holds no rows")
    return rows


def record(rows, fine=FINE):
    """The record of the first whole conversion, read as each integration ends, at the next rising edge of PH1."""
    bits, coarse, half, chop, ends = [], None, None, None, 0
    previous = rows[0][1]
    for _, values in rows[1:]:
        if previous["d_ph1"] == 0 and values["d_ph1"] == 1:
            held = previous
            if held["d_fvalid"]:
                bits.append(held["d_fbit"])
                if coarse is None:
                    coarse = sum(held[f"d_k{i}"] << i for i in range(6))
                    half, chop = held["d_half"], held["d_chop"]
            if held["d_done"]:
                ends += 1
                break
        previous = values
    if coarse is None or not ends:
        raise ValueError(f"no whole conversion in the events ({len(bits)} fine bits, {ends} ends)")
    if len(bits) != fine:
        raise ValueError(f"the conversion holds {len(bits)} fine bits, not {fine}")
    return {"k": coarse, "half": half, "chop": chop, "bits": bits}


def read_waves(text):
    """Columns of wrdata's table: time, adder input, STROBE and Q, each vector with its own time column."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise ValueError(f"a waveform line has {len(words)} columns, not 6: {line.strip()}")
        time, adder, _, strobe, _, q = (float(word) for word in words)
        rows.append((time, adder, strobe, q))
    if len(rows) < 2:
        raise ValueError("the waveform table holds no samples")
    return rows


def strobes(waves, vdd):
    """Times at which STROBE rises through half the supply."""
    times = []
    for (t0, _, s0, _), (t1, _, s1, _) in zip(waves, waves[1:]):
        if s0 < vdd / 2 <= s1:
            times.append(t0 + (t1 - t0) * (vdd / 2 - s0) / (s1 - s0))
    return times


def registered(rows, after):
    """Q as the control's register takes it: its level at the first rising edge of PH1 after a time."""
    previous = None
    for time, values in rows:
        if previous is not None and time > after and previous["d_ph1"] == 0 and values["d_ph1"] == 1:
            return previous["d_q"]
        previous = values
    return None


def decisions(waves, rows, vdd):
    """Strobes decided against an adder input over DECISION_MV, and strobes after which Q leaves the rails or changes
    before the next strobe."""
    times = strobes(waves, vdd)
    if len(times) < 2:
        raise ValueError(f"the waveforms hold {len(times)} strobes")
    wrong, unheld, judged = 0, 0, 0
    for start, end in zip(times, times[1:] + [waves[-1][0]]):
        before = [adder for time, adder, _, _ in waves if time < start]
        taken = registered(rows, start)
        if before and taken is not None and abs(before[-1]) * 1e3 > DECISION_MV:
            judged += 1
            wrong += int((before[-1] > 0) != bool(taken))
        held = [q for time, _, _, q in waves if start + HOLD_DELAY <= time <= end]
        off_rail = any(HOLD_MARGIN * vdd < q < (1 - HOLD_MARGIN) * vdd for q in held)
        changed = len({q > vdd / 2 for q in held}) > 1
        unheld += int(off_rail or changed)
    return {"strobes": len(times), "judged": judged, "wrong": wrong, "unheld": unheld}


def solver(text):
    """Time points and Newton iterations from rusage."""
    found = {}
    for name, pattern in [("accepted", r"Accepted timepoints\s*=\s*(\d+)"), ("rejected", r"Rejected timepoints\s*=\s*(\d+)"),
                          ("iterations", r"Transient iterations\s*=\s*(\d+)")]:
        match = re.search(pattern, text)
        if not match:
            raise ValueError(f"ngspice printed no {name} count")
        found[name] = int(match.group(1))
    return found


def measures(text):
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", text))
    wanted = ["supply_a", "refp_a", "refn_a", "int1_cm_max", "int1_cm_min", "int1_cm_end",
              "int1_diff_max", "int1_diff_min", "int2_diff_max", "int2_diff_min"]
    if missing := [name for name in wanted if name not in found]:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in wanted}


def main():
    environment = os.environ
    try:
        header, netlist, folder = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], Path(environment["SIGNOFF_DIR"])
        fraction, vdd = float(environment["SIGNOFF_VIN_FRAC"]), float(environment["SIGNOFF_VDD"])
        span = float(environment["SIGNOFF_VREFP"]) - float(environment["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        sys.exit(f"conv: the signoff environment is incomplete: {error}")
    vin = fraction * 0.8
    tolerance = environment.get("CONV_TOLERANCE", "ci")
    if tolerance not in TOLERANCES:
        sys.exit(f"conv: CONV_TOLERANCE is {tolerance}, not one of {', '.join(TOLERANCES)}")
    try:
        common_mode = float(environment.get("CONV_INPUT_CM", "0.6"))
    except ValueError:
        sys.exit(f"conv: CONV_INPUT_CM is {environment['CONV_INPUT_CM']}, not a voltage")
    vvp = ROOT / "build" / "rtl" / f"mocza_ctrl_n{FINE}.vvp"
    built = subprocess.run(["make", "-s", "-C", str(ROOT), str(vvp.relative_to(ROOT))], capture_output=True, text=True)
    if built.returncode:
        sys.exit(f"conv: the control did not build:\n{built.stdout}{built.stderr}")
    link = folder / "control.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    (folder / "conv.sp").write_text(deck(header, netlist, vin, FINE, link.name, tolerance, common_mode))

    began, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "conv.sp"], cwd=folder, capture_output=True, text=True)
    minutes = (time.monotonic() - began) / 60
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (ended.ru_utime + ended.ru_stime - used.ru_utime - used.ru_stime) / 60
    (folder / "conv.log").write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).splitlines()
    # The Icarus shim reports when ngspice rejects a time point that the logic had already passed; the logic
    # changes only as PH1 falls, so the report is counted and printed, not taken as a failure.
    reversals = sum("time reversal" in line for line in lines)
    errors = [line for line in lines if "time reversal" not in line
              and re.search(r"(?i)^error|timestep too small|singular matrix|aborted", line)]
    if done.returncode or errors:
        sys.exit(f"conv: ngspice failed ({done.returncode}): {'; '.join(errors[:3]) or 'see conv.log'}")
    try:
        values = measures(done.stdout)
        rows = parse_events((folder / "events.txt").read_text())
        conversion = record(rows)
        checked = decisions(read_waves((folder / "decisions.txt").read_text()), rows, vdd)
        steps = solver(done.stdout)
        estimate = decimate.convert(conversion, DECIMATION, span)
        library = logic_power.read_liberty(logic_power.LIBERTY.read_text())
        logic_watts = logic_power.bound(logic_power.synthesise(logic_power.LIBERTY, folder), library, vdd)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"conv: {error}")

    # THE MODEL OF THE SAME CONVERSION: its parameters simulated here, at this corner, from the same netlist
    try:
        parameters, _ = params.extract(params.environment(), with_noise=False)
        model_estimate = run_model.estimate(parameters, fraction, fine=FINE, seed=1, folder=folder, chopped=False)
        model_failure = None
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        model_estimate, model_failure = None, str(error)

    vrefp, vrefn = float(environment["SIGNOFF_VREFP"]), float(environment["SIGNOFF_VREFN"])
    analog_watts = -(vdd * values["supply_a"] + vrefp * values["refp_a"] + vrefn * values["refn_a"])
    print(f"vin_v = {vin:.9f}")
    print(f"input_cm_v = {common_mode:.3f}")
    print(f"estimate_v = {estimate:.9f}")
    print(f"k = {conversion['k']}")
    print(f"half = {conversion['half']}")
    print(f"code = {decimate.code(estimate, span)}")
    print(f"error_ppm = {abs(estimate - vin) / (2 * span) * 1e6:.2f}")
    if model_failure is None:
        print(f"model_estimate_v = {model_estimate:.9f}")
        print(f"model_diff_ppm = {abs(model_estimate - estimate) / (2 * span) * 1e6:.2f}")
    else:
        # no figure: the row model_agreement is then not measured, which fails it
        print(f"conv: the model's conversion failed: {model_failure}", file=sys.stderr)
    print(f"power_analog_uw = {analog_watts * 1e6:.4f}")
    print(f"logic_power_uw = {logic_watts * 1e6:.4f}")
    print(f"power_uw = {(analog_watts + logic_watts) * 1e6:.4f}")
    print(f"int1_cm_mv = {max(abs(values['int1_cm_max']), abs(values['int1_cm_min'])) * 1e3:.2f}")
    print(f"int1_cm_end_mv = {values['int1_cm_end'] * 1e3:.2f}")
    print(f"int1_swing_mv = {max(abs(values['int1_diff_max']), abs(values['int1_diff_min'])) * 1e3:.2f}")
    print(f"int2_swing_mv = {max(abs(values['int2_diff_max']), abs(values['int2_diff_min'])) * 1e3:.2f}")
    print(f"strobes = {checked['strobes']}")
    print(f"decisions_judged = {checked['judged']}")
    print(f"wrong_decisions = {checked['wrong']}")
    print(f"q_hold_errors = {checked['unheld']}")
    print(f"accepted_points = {steps['accepted']}")
    print(f"rejected_points = {steps['rejected']}")
    print(f"newton_iterations = {steps['iterations']}")
    print(f"cosim_time_reversals = {reversals}")
    print(f"sim_minutes = {minutes:.2f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    (folder / "record.txt").write_text(
        f"tolerance {tolerance}\nk {conversion['k']}\nhalf {conversion['half']}\nchop {conversion['chop']}\n"
        f"bits {''.join(map(str, conversion['bits']))}\n")


if __name__ == "__main__":
    main()
