#!/usr/bin/env python3
"""conv: one transistor conversion of Mocza with its control in d_cosim, run as a chain of ngspice runs that restart
from checkpoints, decimated; prints error_ppm and power_uw."""

import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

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
INPUTS = ["d_rst_n", "d_chop_en", "d_q", "d_ph1"]
RECORD = ["d_hs", "d_hi", "d_rst1", "d_rst2", "d_chop"] + [f"d_k{i}" for i in range(5, -1, -1)] + [
    "d_half", "d_fbit", "d_fvalid", "d_done"]
SELECT = [f"d_sel{i}" for i in range(63, -1, -1)]
OUTPUTS = SELECT + RECORD + ["d_live"]
WATCHED = INPUTS + OUTPUTS
DRIVEN = [f"sel{i}" for i in range(63, -1, -1)] + ["hs", "hi", "chop", "rst1", "rst2"]
# nodes that a source holds, which a checkpoint leaves to their sources
SOURCE_NODES = {"vdd", "vrefp_source", "vrefn_source", "vinp_source", "vinn_source", "clk_source", "rst_source",
                "chop_enable", "mark", *DRIVEN}
WAVES = {"adder_p": "xdut.addp", "adder_n": "xdut.addn", "strobe": "xdut.strobe", "q": "q",
         "int1p": "xdut.int1p", "int1n": "xdut.int1n", "int2p": "xdut.int2p", "int2n": "xdut.int2n", "vcm": "xdut.vcm",
         "supply": "i(vdd)", "refp": "i(vrefp)", "refn": "i(vrefn)"}
# The conversion's step control, and a tighter one that every decision must survive (make conv-tight).
TOLERANCES = {
    "ci": {"chgtol": "1e-14", "trtol": "7"},
    "tight": {"chgtol": "1e-15", "trtol": "1"},
}
DECISION_MV = 2.0                               # adder input that a decision must get right
HOLD_DELAY = 50e-9                              # Q settled this long after each strobe
HOLD_MARGIN = 0.1                               # of the supply, from either rail

# CHAIN OF RUNS
# A checkpoint is taken 2 us into every PH1: Q has been taken, the reference switches are open and the control's
# state holds until PH1 falls. A restart's high control lines still dip for about 3 ns, until the control's outputs
# arrive, which moved the coarse cycles' adder inputs by up to 109 uV; holding them changed every run's steps and let
# the solver flip Q (doc/failures.md, forced restarts part the adder inputs), so they are not held.
CHECKPOINT_PHASE = 2e-6
JOIN = 20e-9                                    # a restarted run's events count from here, after the bridges' start
PASSED = 1e-6                                   # a restart that runs this far beyond a stop has passed it
ATTEMPTS = 3                                    # restarts for one stop
RESTARTS = 30                                   # restarts for one conversion
FIRST_STEPS = ["100n", "70n", "50n"]            # print steps, which set the first step of a run from time zero
# A restart's first step (a tenth of its print step) must end before the control's delay: the co-simulation first
# runs at the first accepted step, and outputs that it produced at time zero reach the nodes late after a longer one.
RESTART_STEP = "1n"
SEGMENT = 16                                    # cycles of one run at most, so that no run keeps its pivots long


class ChainError(Exception):
    pass


def conversion_stop(cycles=FINE):
    return (RESET_CYCLES + 8 + cycles + 0.5 + 0.1) * PERIOD


def checkpoint_time(number):
    return number * PERIOD + CHECKPOINT_PHASE


def checkpoints_between(begin, end):
    """Numbers of the checkpoints after begin and before end."""
    first = int(np.floor((begin - CHECKPOINT_PHASE) / PERIOD)) + 1
    numbers = []
    number = max(first, 1)
    while checkpoint_time(number) < end - 1e-12:
        if checkpoint_time(number) > begin + 1e-12:
            numbers.append(number)
        number += 1
    return numbers


def clock_pwl(begin, end):
    """CLK as seen from a run that starts at begin, in a high half: every corner of its 1 ns edges is a PWL point, and so
    a breakpoint of the run."""
    corners = []
    for number in range(int(begin // PERIOD), int(end // PERIOD) + 2):
        fall, rise = (number + 0.5) * PERIOD, (number + 1) * PERIOD
        corners += [(fall, "{vdd}"), (fall + 1e-9, 0), (rise, 0), (rise + 1e-9, "{vdd}")]
    later = [(moment - begin, level) for moment, level in corners if begin < moment <= end + PERIOD]
    return "pwl(0 {vdd} " + " ".join(f"{moment:.12g} {level}" for moment, level in later) + ")"


def shifted_pwl(points, begin):
    """A PWL source's points seen from a run that starts at begin; a constant once every corner has passed."""
    later = [(t - begin, v) for t, v in points if t > begin]
    if not later:
        return f"{points[-1][1]}"
    before = [(t, v) for t, v in points if t <= begin]
    if before:
        (t0, v0), (t1, v1) = before[-1], next((t, v) for t, v in points if t > begin)
        level = v0 if isinstance(v0, str) or v0 == v1 else v0 + (v1 - v0) * (begin - t0) / (t1 - t0)
        later.insert(0, (0.0, level))
    return "pwl(" + " ".join(f"{t:.12g} {v}" for t, v in later) + ")"


@dataclass
class Run:
    """One ngspice run of the chain: from time zero (checkpoint None) or from a checkpoint, to its end."""
    index: int
    checkpoint: int | None
    end: float
    first_step: str = FIRST_STEPS[0]

    @property
    def begin(self):
        return 0.0 if self.checkpoint is None else checkpoint_time(self.checkpoint)


def deck(header, netlist, vin, run, vvp, tolerance="ci", common_mode=0.6):
    """One run's deck. Times follow the clock: CLK starts high (PH1) and the logic leaves reset after two cycles. A
    run from a checkpoint starts every timed source at the checkpoint's phase and every free node at its voltage."""
    begin = run.begin
    phase = begin % PERIOD
    if begin and not 0 < phase < PERIOD / 2 - 1e-7:
        raise ChainError(f"a run cannot start at {begin * 1e6:.4f} us, outside the first half of a PH1")
    reset = shifted_pwl([(0.0, 0), (RESET_CYCLES * PERIOD, 0), (RESET_CYCLES * PERIOD + 5e-9, "{vdd}")], begin)
    marks = [checkpoint_time(number) - begin for number in checkpoints_between(begin, run.end)]
    step = TOLERANCES[tolerance]
    pins = " ".join(DRIVEN[:64])
    if run.checkpoint is None:
        start_state = """* POWER-ON STATE: the comparator's latches start decided, Q low. Without it the operating point of the symmetric
* latches is their metastable middle (Q and q_b at 0.59 V), which the first steps resolved at random and once not at
* all ("timestep too small" 6 ns after the first strobe, doc/failures.md)
.ic v(q)=0 v(xdut.xcomp.q_b)={vdd} v(xdut.xcomp.latch_p)={vdd} v(xdut.xcomp.latch_n)=0"""
        arguments = '"./control.vvp"'
    else:
        start_state = """* CHECKPOINT: every node that no source drives starts at its voltage there, held for the operating point
.include "checkpoint.ic\""""
        arguments = '"./control.vvp", "+replay:replay.txt"'
    mark_source = ""
    if marks:
        mark_source = ("* CHECKPOINT TIMES AS BREAKPOINTS, so that the saved values fall on them\n"
                       "Vmark mark 0 pwl(0 0 " + " ".join(f"{t:.12g} 0" for t in marks) + ")\n")
    return f"""* Mocza transistor conversion, run {run.index} from {begin:.9g} s to {run.end:.9g} s
.include "{header}"
.include "{netlist}"
.include "{ROOT}/spice/mocza.spice"
.param vin={vin:.9g}
.param period={PERIOD:.9g}
* Trapezoidal integration damped a little toward backward Euler (xmu 0.25): pure trapezoidal steps rang on the kit
* buffers' outputs and gear-2 lost its step at clock edges ("timestep too small", doc/failures.md). Steps of at most
* 1 us take a fifth fewer Newton iterations than 200 ns and moved the adder inputs at the strobes no further from a
* run at chgtol 1e-15 and trtol 1 (30 uV). gmin of 10 pS keeps the nodes that float in one phase from stalling the
* step at clock edges.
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

* CLOCK AND RESET: a clock source's 1 ns edges, through a kit buffer's 1 kohm and the clock pin's wire. The edges are
* PWL corners, each a breakpoint: a pulse source's end of edge was none in long runs, and a 1.4 ns step across the
* falling edge flipped the comparator's done latch and restarted its latch (doc/failures.md).
Vclk clk_source 0 {clock_pwl(begin, run.end)}
Rclk clk_source clk 1k
XCw_clk clk 0 cparasitic c=50f
Vrst rst_source 0 {reset}
Vchop chop_enable 0 0
{mark_source}
Xdut vdd 0 vinp vinn vrefp vrefn clk
+ {pins}
+ hs hi chop rst1 rst2 ph1 q mocza

{start_state}

* CONTROL IN D_COSIM
Abridge_in [rst_source chop_enable q ph1] [{" ".join(INPUTS)}] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n
Acontrol [{" ".join(INPUTS)}] [{" ".join(OUTPUTS)}] control
.model control d_cosim simulation="ivlng" sim_args=[{arguments}] delay=1n
Abridge_out [{" ".join("d_" + name for name in DRIVEN)}] [{" ".join(DRIVEN)}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} t_rise=2n t_fall=2n

.control
* ngspice lowers trtol to 1 for any XSPICE device; here they are only bridges and the logic, which hold no analog
* state, so the analog circuit keeps ngspice's default of 7 (half the time points of a conversion)
set xtrtol={step['trtol']}
save nointernals
tran {run.first_step} {run.end - begin:.12g} 0 1u
rusage all
set filetype=binary
write run.raw
eprint {" ".join(WATCHED)} > events.txt
.endc
.end
"""


# READING A RUN

def read_raw(path):
    """Names and values of a binary rawfile from ngspice's write: {name: column}, with voltages under their node."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = data[:marker].decode(errors="replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not variables or not points or "Variables:\n" not in header:
        raise ValueError(f"{path} has no variable or point count")
    count, length = int(variables.group(1)), int(points.group(1))
    names = []
    for line in header.split("Variables:\n", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3:
            name = words[1].lower()
            if words[2] == "voltage" and name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * length or length < 2:
        raise ValueError(f"{path} holds {len(body) // 8} values, not {count} x {length}")
    table = np.frombuffer(body, dtype="<f8", count=count * length).reshape(length, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def parse_events(text, watched=WATCHED):
    """Rows of (time, {node: 0 or 1}) from ngspice's eprint table of the watched nodes."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or not re.fullmatch(r"[-+\d.eE]+", words[0]):
            continue
        if len(words) != len(watched) + 1:
            raise ValueError(f"an event line has {len(words) - 1} values, not {len(watched)}: {line.strip()[:200]}")
        values = {}
        for name, word in zip(watched, words[1:]):
            if word not in ("0s", "1s"):
                raise ValueError(f"{name} is {word} at {words[0]} s: the logic drove an unknown or weak level")
            values[name] = int(word[0])
        rows.append((float(words[0]), values))
    if not rows:
        raise ValueError("the event table holds no rows")
    return rows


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


def outcome(log):
    """'ended', or 'stopped' for the solver's "timestep too small"; any other error of ngspice is a ChainError."""
    lines = log.splitlines()
    # The Icarus shim reports when ngspice rejects a time point that the logic had already passed; the logic changes
    # only as PH1 falls, so the report is counted, not taken as a failure.
    lines = [line for line in lines if "time reversal" not in line]
    if replayed := [line for line in lines if line.startswith("replay:")]:
        raise ChainError(f"the control's replay failed: {replayed[0]}")
    if any(re.search(r"(?i)timestep too small", line) for line in lines):
        return "stopped"
    errors = [line for line in lines if re.search(r"(?i)^error|singular matrix|aborted|fatal", line)]
    if errors:
        raise ChainError(f"ngspice failed: {'; '.join(errors[:3])}")
    return "ended"


# CHECKPOINTS

def control_word(values, names):
    return sum(values[name] << (len(names) - 1 - i) for i, name in enumerate(names))


def write_checkpoint(folder, number, voltages, state, history):
    """checkpoint_N.ic (every node that no source drives) and checkpoint_N.replay (the control's outputs there and
    every input it took up to there, for its co-simulation wrapper)."""
    lines = [f"* checkpoint {number} at {checkpoint_time(number):.12g} s"]
    lines += [f".ic v({name})={value:.17g}" for name, value in sorted(voltages.items())]
    (folder / f"checkpoint_{number}.ic").write_text("\n".join(lines) + "\n")
    words = [f"{control_word(state, SELECT[:32]):08x}", f"{control_word(state, SELECT[32:]):08x}",
             f"{control_word(state, RECORD):04x}", f"{len(history)}"] + [f"{word:x}" for word in history]
    (folder / f"checkpoint_{number}.replay").write_text(" ".join(words[:4]) + "\n" + "\n".join(words[4:]) + "\n")


def read_checkpoint(folder, number, nodes):
    """A checkpoint's .ic text and its replay: (outputs as {node: bit}, inputs). Fails on a missing or garbled file."""
    path = folder / f"checkpoint_{number}.ic"
    replay_path = folder / f"checkpoint_{number}.replay"
    try:
        text, replay = path.read_text(), replay_path.read_text()
    except OSError as error:
        raise ChainError(f"checkpoint {number} is missing: {error}") from error
    lines = text.splitlines()
    if not lines or not re.fullmatch(rf"\* checkpoint {number} at [-+\d.eE]+ s", lines[0]):
        raise ChainError(f"{path.name} does not start with its number and time")
    found = set()
    for line in lines[1:]:
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\)=([-+\d.eE]+)", line)
        if not match:
            raise ChainError(f"{path.name} has a garbled line: {line[:80]}")
        value = float(match.group(2))
        if not np.isfinite(value) or abs(value) > 10:
            raise ChainError(f"{path.name} holds {value} V on {match.group(1)}")
        found.add(match.group(1))
    if found != nodes:
        raise ChainError(f"{path.name} holds {len(found)} nodes, not the run's {len(nodes)} free nodes")
    words = replay.split()
    try:
        high, low, record, count = int(words[0], 16), int(words[1], 16), int(words[2], 16), int(words[3])
        inputs = [int(word, 16) for word in words[4:]]
    except (IndexError, ValueError) as error:
        raise ChainError(f"{replay_path.name} is garbled: {error}") from error
    if len(inputs) != count or any(not 0 <= word < 16 for word in inputs):
        raise ChainError(f"{replay_path.name} lists {len(inputs)} inputs, not {count} four-bit words")
    state = {}
    for names, word in ((SELECT[:32], high), (SELECT[32:], low), (RECORD, record)):
        for i, name in enumerate(names):
            state[name] = (word >> (len(names) - 1 - i)) & 1
    return text, state, inputs


@dataclass
class Piece:
    """The part of one run that the joined conversion keeps: its samples and events from begin to end."""
    run: Run
    waves: dict
    events: list
    prefix: list = field(default_factory=list)      # inputs replayed before the run took its pins

    def history(self, until):
        """Every input that the control took up to a time, one word (rst_n chop_en q ph1) a change."""
        taken = list(self.prefix)
        previous = taken[-1] if taken else 0
        for moment, values in self.events:
            if moment > until:
                break
            word = control_word(values, INPUTS)
            if word != previous:
                taken.append(word)
                previous = word
        return taken


def joined_events(pieces):
    rows = []
    for piece, following in zip(pieces, pieces[1:] + [None]):
        end = following.run.begin if following else np.inf
        rows += [(moment, values) for moment, values in piece.events if moment < end]
    return rows


def joined_waves(pieces):
    """The pieces' samples in one table. A restarted run's first JOIN seconds, in which the bridges start from zero and
    its held nodes are let go (the supply current of its operating point stands for that of the held nodes), are left
    out; the samples at the checkpoint, from the run before, bridge them."""
    columns = {name: [] for name in ["time", *WAVES]}
    for piece, following in zip(pieces, pieces[1:] + [None]):
        time_column = piece.waves["time"]
        keep = np.ones(len(time_column), bool)
        if following:
            keep &= time_column <= following.run.begin + 1e-15
        if piece.run.checkpoint is not None:
            keep &= time_column > piece.run.begin + JOIN
        for name in columns:
            columns[name].append(piece.waves[name][keep])
    found = {name: np.concatenate(parts) for name, parts in columns.items()}
    # steps of a few 1e-19 s before a stop vanish once the run's start is added: keep one sample a time
    keep = np.concatenate([[True], np.diff(found["time"]) > 0])
    return {name: column[keep] for name, column in found.items()}


def restart_events(rows, begin, state, replayed):
    """A restarted run's events from JOIN on, after checking that the control came back to the checkpoint's outputs,
    took its pins and sees the inputs it was replayed to; a mismatch is a ChainError."""
    before = [values for moment, values in rows if moment <= JOIN]
    after = [(moment, values) for moment, values in rows if moment > JOIN]
    if not before:
        raise ChainError("the restarted run's events start after their join time")
    settled = before[-1]
    wrong = [name for name in OUTPUTS[:-1] if settled[name] != state[name]]
    if wrong:
        raise ChainError(f"the control's outputs after the replay differ from the checkpoint's on {', '.join(wrong[:5])}")
    if not settled["d_live"]:
        raise ChainError("the control did not take its pins after the replay")
    if replayed and control_word(settled, INPUTS) != replayed[-1]:
        raise ChainError(f"the pins read {control_word(settled, INPUTS):04b} after the replay, not {replayed[-1]:04b}")
    return [(begin + JOIN, settled)] + [(begin + moment, values) for moment, values in after]


class Chain:
    """Runs a conversion as ngspice runs: each run ends SEGMENT cycles on at a checkpoint, and a stop is restarted
    from the newest checkpoint before it, or one further back each time the same stop comes again."""

    def __init__(self, folder, write_deck, stop, segment=SEGMENT, simulate=None):
        self.folder, self.write_deck, self.stop, self.segment = folder, write_deck, stop, segment
        self.simulate = simulate or self.ngspice
        self.pieces, self.runs, self.stops, self.restarts = [], [], [], 0
        self.nodes = None
        self.totals = {"accepted": 0, "rejected": 0, "iterations": 0, "reversals": 0}
        (folder / "checkpoints").mkdir(parents=True, exist_ok=True)

    def ngspice(self, run, run_folder):
        done = subprocess.run(["ngspice", "-b", "conv.sp"], cwd=run_folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (run_folder / "conv.log").write_text(log)
        return done.returncode, log

    def available(self):
        """Checkpoint numbers inside the joined history, newest last."""
        if not self.pieces:
            return []
        reached = self.pieces[-1].waves["time"][-1]
        return [number for number in range(1, int(self.stop / PERIOD) + 2)
                if (self.folder / "checkpoints" / f"checkpoint_{number}.ic").exists()
                and checkpoint_time(number) <= reached + 1e-12]

    def drop_after(self, begin):
        """Forgets the joined history and checkpoints after a restart's start."""
        self.pieces = [piece for piece in self.pieces if piece.run.begin < begin - 1e-12]
        for path in (self.folder / "checkpoints").glob("checkpoint_*"):
            number = int(re.search(r"checkpoint_(\d+)", path.name).group(1))
            if checkpoint_time(number) > begin + 1e-12:
                path.unlink()

    def execute(self, run):
        """Runs one ngspice run; returns the last time it reached and whether it stopped."""
        run_folder = self.folder / f"run_{run.index:02d}"
        run_folder.mkdir(parents=True, exist_ok=True)
        link = run_folder / "control.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(self.folder / "control.vvp")
        state, replayed = None, []
        if run.checkpoint is not None:
            text, state, replayed = read_checkpoint(self.folder / "checkpoints", run.checkpoint, self.nodes)
            (run_folder / "checkpoint.ic").write_text(text)
            (run_folder / "replay.txt").write_text(
                (self.folder / "checkpoints" / f"checkpoint_{run.checkpoint}.replay").read_text())
        (run_folder / "conv.sp").write_text(self.write_deck(run))
        status, log = self.simulate(run, run_folder)
        result = outcome(log)
        if status and result != "stopped":
            raise ChainError(f"ngspice exited with {status} in run {run.index} (see {run_folder.name}/conv.log)")
        try:
            counts = solver(log)
        except ValueError as error:
            raise ChainError(f"run {run.index}: {error} (see {run_folder.name}/conv.log)") from error
        for name in ("accepted", "rejected", "iterations"):
            self.totals[name] += counts[name]
        self.totals["reversals"] += log.count("time reversal")
        try:
            signals = read_raw(run_folder / "run.raw")
            rows = parse_events((run_folder / "events.txt").read_text())
        except (OSError, ValueError) as error:
            raise ChainError(f"run {run.index} left no readable results: {error}") from error
        finally:
            (run_folder / "run.raw").unlink(missing_ok=True)
        begin = run.begin
        moments = signals["time"] + begin
        reached = moments[-1]
        if result == "ended" and reached < run.end - 1e-9:
            raise ChainError(f"run {run.index} ended at {reached * 1e6:.3f} us, short of {run.end * 1e6:.3f} us")
        free = {name for name in signals if name != "time" and not name.startswith("i(") and "#" not in name
                and name not in SOURCE_NODES}
        if self.nodes is None:
            self.nodes = free
        elif free != self.nodes:
            raise ChainError(f"run {run.index} saved {len(free)} free nodes, not {len(self.nodes)}")
        if missing := [node for node in WAVES.values() if node not in signals]:
            raise ChainError(f"run {run.index} saved no {', '.join(missing)}")
        waves = {"time": moments, **{name: signals[node] for name, node in WAVES.items()}}
        if run.checkpoint is None:
            events, prefix = [(moment + begin, values) for moment, values in rows], []
        else:
            events, prefix = restart_events(rows, begin, state, replayed), replayed
        self.pieces.append(Piece(run, waves, events, prefix))

        # checkpoints that this run passed, from its saved values at their times (breakpoints of the run)
        joined = joined_events(self.pieces)
        for number in checkpoints_between(begin, reached + 2e-12):
            moment = checkpoint_time(number)
            index = int(np.argmin(np.abs(moments - moment)))
            if abs(moments[index] - moment) > 1e-12:
                raise ChainError(f"run {run.index} has no time point at checkpoint {number} ({moment * 1e6:.4f} us)")
            voltages = {node: float(signals[node][index]) for node in self.nodes}
            state_there = [values for t, values in joined if t <= moment][-1]
            write_checkpoint(self.folder / "checkpoints", number, voltages, state_there,
                             self.pieces[-1].history(moment))
        self.runs.append((run, result, reached, counts))
        return reached, result == "stopped"

    def restart_point(self, stop_time, attempt, previous_start, stopped_from):
        """The checkpoint for a restart: the newest before the stop, then one further back for each repeat. A run from
        the checkpoint that the stopped run began at, to the same end, would repeat it exactly, so that one is passed
        over."""
        usable = [number for number in self.available() if checkpoint_time(number) < stop_time]
        if attempt == 1:
            usable = [number for number in usable if number != stopped_from]
        else:
            usable = [number for number in usable if previous_start is not None
                      and checkpoint_time(number) < checkpoint_time(previous_start) - 1e-12]
        return usable[-1] if usable else None

    def run(self):
        index, checkpoint, first_step = 0, None, 0
        current = None                                          # the stop being restarted: [time, attempts, start]
        while True:
            begin = 0.0 if checkpoint is None else checkpoint_time(checkpoint)
            numbers = checkpoints_between(begin, self.stop)
            last = self.segment
            if current:
                # a restart runs through the stop to the checkpoint after it at least, so that its runs differ from
                # the ones that stopped
                last = max(last, len(checkpoints_between(begin, current[0])) + 1)
            end = checkpoint_time(numbers[last - 1]) if len(numbers) >= last else self.stop
            run = Run(index, checkpoint, end, FIRST_STEPS[first_step] if checkpoint is None else RESTART_STEP)
            self.drop_after(begin)
            reached, stopped = self.execute(run)
            index += 1
            if current and reached > current[0] + PASSED:
                current = None
            if not stopped:
                if end >= self.stop - 1e-12:
                    return
                checkpoint = numbers[last - 1]
                continue

            # a stop: restart from the newest checkpoint before it, or one further back if it is the same stop
            if current is None:
                current = [reached, 0, None]
                self.stops.append(reached)
            current[1] += 1
            self.restarts += 1
            if current[1] > ATTEMPTS or self.restarts > RESTARTS:
                raise ChainError(f"the conversion stopped at {', '.join(f'{t * 1e6:.3f}' for t in self.stops)} us "
                                 f"and {current[1] - 1} restarts did not pass {current[0] * 1e6:.3f} us "
                                 f"({self.restarts - 1} restarts in all)")
            checkpoint = self.restart_point(current[0], current[1], current[2], run.checkpoint)
            if checkpoint is None:
                # no checkpoint to go back to: from time zero with another first step
                first_step += 1
                if first_step >= len(FIRST_STEPS):
                    raise ChainError(f"the conversion stopped at {current[0] * 1e6:.3f} us, before any checkpoint, "
                                     f"with every first step")
            current[2] = checkpoint


# JUDGING THE JOINED CONVERSION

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


def strobes(waves, vdd):
    """Times at which STROBE rises through half the supply."""
    times, strobe = waves["time"], waves["strobe"]
    rising = np.nonzero((strobe[:-1] < vdd / 2) & (strobe[1:] >= vdd / 2))[0]
    return [float(times[i] + (times[i + 1] - times[i]) * (vdd / 2 - strobe[i]) / (strobe[i + 1] - strobe[i]))
            for i in rising]


def registered(rows, after):
    """Q as the control's register takes it: its level at the first rising edge of PH1 after a time."""
    previous = None
    for moment, values in rows:
        if previous is not None and moment > after and previous["d_ph1"] == 0 and values["d_ph1"] == 1:
            return previous["d_q"]
        previous = values
    return None


def decisions(waves, rows, vdd):
    """Strobes decided against an adder input over DECISION_MV, and strobes after which Q leaves the rails or changes
    before the next strobe."""
    times = strobes(waves, vdd)
    if len(times) < 2:
        raise ValueError(f"the waveforms hold {len(times)} strobes")
    moments, adder, q = waves["time"], waves["adder_p"] - waves["adder_n"], waves["q"]
    wrong, unheld, judged, unheld_times = 0, 0, 0, []
    for start, end in zip(times, times[1:] + [moments[-1]]):
        before = adder[moments < start]
        taken = registered(rows, start)
        if len(before) and taken is not None and abs(before[-1]) * 1e3 > DECISION_MV:
            judged += 1
            wrong += int((before[-1] > 0) != bool(taken))
        held = q[(moments >= start + HOLD_DELAY) & (moments <= end)]
        off_rail = bool(np.any((held > HOLD_MARGIN * vdd) & (held < (1 - HOLD_MARGIN) * vdd)))
        changed = len(set((held > vdd / 2).tolist())) > 1
        if off_rail or changed:
            unheld += 1
            unheld_times.append(start)
    return {"strobes": len(times), "judged": judged, "wrong": wrong, "unheld": unheld, "unheld_times": unheld_times}


def average(moments, values, begin, end):
    """Time-weighted mean of a sampled signal from begin to end."""
    inside = (moments > begin) & (moments < end)
    t = np.concatenate([[begin], moments[inside], [end]])
    v = np.concatenate([[np.interp(begin, moments, values)], values[inside], [np.interp(end, moments, values)]])
    if end <= begin or moments[0] > begin or moments[-1] < end:
        raise ValueError(f"the samples do not cover {begin * 1e6:.3f} to {end * 1e6:.3f} us")
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - begin))


def measures(waves, start, stop):
    """Supply and reference currents averaged over the conversion, and int1's and int2's excursions in the fine cycles:
    from the first fine integration to the strobe that ends the last, before the next conversion's coarse search."""
    moments = waves["time"]
    found = {name: average(moments, waves[name], start, stop) for name in ("supply", "refp", "refn")}
    fine = (moments >= start + 8 * PERIOD) & (moments <= start + (8 + FINE) * PERIOD)
    if not np.any(fine):
        raise ValueError("the samples end before the fine cycles")
    int1_cm = (waves["int1p"] + waves["int1n"]) / 2 - waves["vcm"]
    int1_diff, int2_diff = waves["int1p"] - waves["int1n"], waves["int2p"] - waves["int2n"]
    found["int1_cm_peak"] = float(np.max(np.abs(int1_cm[fine])))
    found["int1_cm_end"] = float(np.interp(stop - 0.2 * PERIOD, moments, int1_cm))
    found["int1_swing"] = float(np.max(np.abs(int1_diff[fine])))
    found["int2_swing"] = float(np.max(np.abs(int2_diff[fine])))
    return found


def main():
    global CHECKPOINT_PHASE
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
        segment = int(environment.get("CONV_SEGMENT", str(SEGMENT)))
        if segment < 1:
            raise ValueError(segment)
        # a record's other checkpoint phase (make conv-restarts): the same conversion with other breakpoints
        phase = float(environment.get("CONV_CHECKPOINT_PHASE", str(CHECKPOINT_PHASE)))
        if not 0 < phase < PERIOD / 2 - 1e-7:
            raise ValueError(phase)
    except ValueError as error:
        sys.exit(f"conv: CONV_INPUT_CM, CONV_SEGMENT or CONV_CHECKPOINT_PHASE is not a voltage, a count of cycles or a "
                 f"time inside PH1: {error}")
    CHECKPOINT_PHASE = phase
    vvp = ROOT / "build" / "rtl" / f"mocza_ctrl_n{FINE}.vvp"
    built = subprocess.run(["make", "-s", "-C", str(ROOT), str(vvp.relative_to(ROOT))], capture_output=True, text=True)
    if built.returncode:
        sys.exit(f"conv: the control did not build:\n{built.stdout}{built.stderr}")
    link = folder / "control.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    start, stop = RESET_CYCLES * PERIOD, conversion_stop()
    chain = Chain(folder, lambda run: deck(header, netlist, vin, run, link.name, tolerance, common_mode), stop, segment)
    began, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        chain.run()
    except ChainError as error:
        (folder / "chain.txt").write_text(chain_report(chain))
        sys.exit(f"conv: {error}")
    finally:
        minutes = (time.monotonic() - began) / 60
        ended = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_minutes = (ended.ru_utime + ended.ru_stime - used.ru_utime - used.ru_stime) / 60
    (folder / "chain.txt").write_text(chain_report(chain))
    try:
        rows = joined_events(chain.pieces)
        waves = joined_waves(chain.pieces)
        values = measures(waves, start, stop)
        conversion = record(rows)
        checked = decisions(waves, rows, vdd)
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
    analog_watts = -(vdd * values["supply"] + vrefp * values["refp"] + vrefn * values["refn"])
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
    print(f"int1_cm_mv = {values['int1_cm_peak'] * 1e3:.2f}")
    print(f"int1_cm_end_mv = {values['int1_cm_end'] * 1e3:.2f}")
    print(f"int1_swing_mv = {values['int1_swing'] * 1e3:.2f}")
    print(f"int2_swing_mv = {values['int2_swing'] * 1e3:.2f}")
    print(f"strobes = {checked['strobes']}")
    print(f"decisions_judged = {checked['judged']}")
    print(f"wrong_decisions = {checked['wrong']}")
    print(f"q_hold_errors = {checked['unheld']}")
    for moment in checked["unheld_times"]:
        print(f"conv: Q not held after the strobe at {moment * 1e6:.3f} us", file=sys.stderr)
    print(f"runs = {len(chain.runs)}")
    print(f"restarts = {chain.restarts}")
    for number, moment in enumerate(chain.stops, 1):
        print(f"stop_{number}_us = {moment * 1e6:.3f}")
    print(f"accepted_points = {chain.totals['accepted']}")
    print(f"rejected_points = {chain.totals['rejected']}")
    print(f"newton_iterations = {chain.totals['iterations']}")
    print(f"cosim_time_reversals = {chain.totals['reversals']}")
    print(f"sim_minutes = {minutes:.2f}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    (folder / "record.txt").write_text(
        f"tolerance {tolerance}\nsegment {segment}\ncheckpoint_phase {CHECKPOINT_PHASE:.6g}\nrestarts {chain.restarts}\n"
        f"k {conversion['k']}\n"
        f"half {conversion['half']}\nchop {conversion['chop']}\nbits {''.join(map(str, conversion['bits']))}\n"
        f"estimate {estimate:.12g}\nspan {span:.12g}\n")
    (folder / "strobes.txt").write_text(strobe_table(waves, rows, vdd))
    np.savez_compressed(folder / "waves.npz", **waves)


def strobe_table(waves, rows, vdd):
    """The adder input just before each strobe and the decision that the control took, for comparing two conversions
    strobe by strobe."""
    moments, adder = waves["time"], waves["adder_p"] - waves["adder_n"]
    lines = ["time_s adder_v decision"]
    for moment in strobes(waves, vdd):
        taken = registered(rows, moment)
        lines.append(f"{moment:.12e} {adder[moments < moment][-1]:.9e} {'-' if taken is None else taken}")
    return "\n".join(lines) + "\n"


def chain_report(chain):
    lines = ["run checkpoint begin_us end_us reached_us result accepted rejected iterations"]
    for run, result, reached, counts in chain.runs:
        lines.append(f"{run.index} {run.checkpoint if run.checkpoint is not None else '-'} {run.begin * 1e6:.4f} "
                     f"{run.end * 1e6:.4f} {reached * 1e6:.4f} {result} {counts['accepted']} {counts['rejected']} "
                     f"{counts['iterations']}")
    lines.append(f"stops_us {' '.join(f'{t * 1e6:.3f}' for t in chain.stops) or 'none'}")
    lines.append(f"restarts {chain.restarts}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()
