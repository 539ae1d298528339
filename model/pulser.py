"""Pulser levels and edges"""

import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp

NS = 1e-9
PULSE_SPACING = 2.5e-6
PERIOD_LEAD = 100 * NS
GROUND_DELAY = 30 * NS
GROUND_STROBE = 40 * NS
PEAK_TAIL = 10 * NS
# Junction capacitance on OUT changes near VDD; blend the two values over this span
BLEND = 0.1


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Switch:
    """A switch's current on a grid of its drain and gate voltages."""

    drain: np.ndarray
    gate: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.drain = np.asarray(self.drain, float)
        self.gate = np.asarray(self.gate, float)
        self.current = np.asarray(self.current, float)
        if self.current.shape != (len(self.drain), len(self.gate)):
            raise ModelError(f"switch table is {self.current.shape}, not {len(self.drain)} by {len(self.gate)}")
        for name, axis in (("drain", self.drain), ("gate", self.gate)):
            if len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise ModelError(f"switch table's {name} voltages do not increase")
        if not np.all(np.isfinite(self.current)):
            raise ModelError("switch table holds a value that is not finite")

    def covers(self, drain, gate):
        return self.drain[0] <= min(drain) and max(drain) <= self.drain[-1] and self.gate[0] <= min(gate) and max(gate) <= self.gate[-1]

    def __call__(self, drain, gate):
        # Interpolate bilinearly, holding the edge values outside the grid
        drain = min(max(drain, self.drain[0]), self.drain[-1])
        gate = min(max(gate, self.gate[0]), self.gate[-1])
        row = min(max(int(np.searchsorted(self.drain, drain)) - 1, 0), len(self.drain) - 2)
        column = min(max(int(np.searchsorted(self.gate, gate)) - 1, 0), len(self.gate) - 2)
        x = (drain - self.drain[row]) / (self.drain[row + 1] - self.drain[row])
        y = (gate - self.gate[column]) / (self.gate[column + 1] - self.gate[column])
        block = self.current[row:row + 2, column:column + 2]
        return float((1 - x) * ((1 - y) * block[0, 0] + y * block[0, 1]) + x * ((1 - y) * block[1, 0] + y * block[1, 1]))

    def scaled(self, factor):
        return Switch(self.drain, self.gate, self.current * factor)

    def as_dict(self):
        return {"drain": self.drain.tolist(), "gate": self.gate.tolist(), "current": self.current.tolist()}


@dataclasses.dataclass
class Edge:
    """A gate transition: its 50 % crossing after the pin edge and its 10 to 90 % time."""

    delay: float
    width: float


# Gate edges, each after the pin edge named second
EDGES = {
    "gpab_on": "i1 rise", "gpab_off": "i2 rise", "g1_off": "i2 rise", "g2b_on": "i2 rise",
    "g2b_off": "i3 rise", "g1_on": "i3 rise", "g3_on": "i3 rise", "g3_off": "i3 fall",
    "setoff_off": "i2 rise",
}


@dataclasses.dataclass
class Load:
    """The transducer: static capacitance and motional arm."""

    c_static: float = 2e-12
    r_motional: float = 2e3
    l_motional: float = 0.92e-3
    c_motional: float = 0.4e-12


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner.

    Switch tables: the chain and M2 against source-drain and source-gate
    voltage from VDD, M1 and the stack against CB or OUT and gate voltage to
    VSS, and the keeper (MPK through MPb once SETOFF has put GPB on CT)
    against OUT and CB. ctop_low and ctop_high are the parasitic load on OUT
    (the transducer apart) below and above VDD.
    """

    vdd: float
    cf: float
    ctop_low: float
    ctop_high: float
    c_wiring: float
    cbot: float
    latch_charge: float
    leak: float
    chain: Switch
    m1: Switch
    m2: Switch
    stack: Switch
    keeper: Switch
    edges: dict
    drive_energy: float = 0.0
    idle_power: float = 0.0
    divider_k: float = 0.075
    tap_injection: float = 0.0
    refs_injection: float = 0.0
    noise: float = 0.0
    leak_conductance: float = 0.0

    def check(self, vdd):
        """Refuse parameters that are garbled or do not reach the asked supply."""
        for name in ("cf", "ctop_low", "ctop_high", "cbot"):
            value = getattr(self, name)
            if not (math.isfinite(value) and 0 < value < 1e-9):
                raise ModelError(f"{name} = {value!r} F is not a capacitance of this circuit")
        for name in ("c_wiring", "latch_charge", "drive_energy", "idle_power", "noise", "leak_conductance"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} = {value!r} is negative or not finite")
        if not math.isfinite(self.leak):
            raise ModelError(f"leak = {self.leak!r} is not finite")
        if not (math.isfinite(self.divider_k) and 0 < self.divider_k < 1):
            raise ModelError(f"divider_k = {self.divider_k!r} is not a divider ratio")
        missing = sorted(set(EDGES) - set(self.edges))
        if missing:
            raise ModelError(f"no gate edge {', '.join(missing)}")
        for name, edge in self.edges.items():
            if not (0 <= edge.delay < 100 * NS and 0 < edge.width < 20 * NS):
                raise ModelError(f"gate edge {name} ({edge.delay / NS:.3g} ns, {edge.width / NS:.3g} ns wide) is out of range")
        if not (0 < vdd <= 5.5):
            raise ModelError(f"VDD = {vdd!r} V is outside the supply range")
        needs = {
            "chain": ((0, vdd), (0, vdd)),
            "m2": ((0, vdd), (0, vdd)),
            "m1": ((0, vdd), (0, vdd)),
            "stack": ((0, 2 * vdd), (0, vdd)),
            "keeper": ((0, 2 * vdd), (0, vdd)),
        }
        for name, (drain, gate) in needs.items():
            if not getattr(self, name).covers(drain, gate):
                raise ModelError(f"the {name} table does not cover {drain} V at the drain and {gate} V at the gate")
        if self.stack(vdd, vdd) <= 0 or self.m1(vdd, vdd) <= 0 or self.chain(vdd, vdd) <= 0 or self.m2(vdd, vdd) <= 0:
            raise ModelError("a switch table carries no current fully on")

    def on_resistance(self, name, volts=0.1):
        """Resistance of a fully on switch at a small drain voltage, in ohm."""
        table = getattr(self, name)
        return volts / table(volts, self.vdd)

    def as_dict(self):
        fields = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        for name in ("chain", "m1", "m2", "stack", "keeper"):
            fields[name] = fields[name].as_dict()
        fields["edges"] = {name: dataclasses.asdict(edge) for name, edge in self.edges.items()}
        return fields

    @classmethod
    def from_dict(cls, fields):
        fields = dict(fields)
        try:
            for name in ("chain", "m1", "m2", "stack", "keeper"):
                fields[name] = Switch(**fields[name])
            fields["edges"] = {name: Edge(**edge) for name, edge in fields["edges"].items()}
            return cls(**fields)
        except (TypeError, KeyError) as problem:
            raise ModelError(f"garbled parameters: {problem}") from None


@dataclasses.dataclass
class Pulse:
    """Pin timing of one pulse, in seconds from the start of I1."""

    start: float
    t1: float
    t2: float
    t3: float = 30 * NS

    @property
    def lift(self):
        return self.start + self.t1

    @property
    def ground(self):
        return self.start + self.t1 + self.t2


class Gate:
    """A gate waveform from rail to rail through linear edges."""

    def __init__(self, rest, other):
        self.rest, self.other, self.ramps = rest, other, []

    def add(self, centre, width, to_other):
        # A linear edge of 10 to 90 % width lasts width / 0.8 rail to rail
        span = width / 0.8
        self.ramps.append((centre - span / 2, centre + span / 2, to_other))

    def corners(self):
        return [time for ramp in self.ramps for time in ramp[:2]]

    def __call__(self, time):
        level = self.rest
        for begin, end, to_other in self.ramps:
            if time <= begin:
                break
            start, stop = (self.rest, self.other) if to_other else (self.other, self.rest)
            level = stop if time >= end else start + (stop - start) * (time - begin) / (end - begin)
        return level


class Circuit:
    """The core's nodes OUT and CB, the transducer's motional arm and the charge from VDD."""

    def __init__(self, parameters, vdd, pulses, load=None):
        parameters.check(vdd)
        self.p, self.vdd, self.pulses, self.load = parameters, vdd, pulses, load or Load()
        for pulse in pulses:
            if min(pulse.t1, pulse.t2, pulse.t3) <= 0:
                raise ModelError("every phase needs a positive width")
        edges = parameters.edges
        self.gpab = Gate(vdd, 0.0)
        self.g1 = Gate(vdd, 0.0)
        self.g2b = Gate(vdd, 0.0)
        self.g3 = Gate(0.0, vdd)
        self.chain_windows, self.doubled_windows, self.keeper_windows = [], [], []
        for pulse in pulses:
            pins = {"i1 rise": pulse.start, "i2 rise": pulse.lift, "i3 rise": pulse.ground, "i3 fall": pulse.ground + pulse.t3}

            def centre(name):
                return pins[EDGES[name]] + edges[name].delay

            self.gpab.add(centre("gpab_on"), edges["gpab_on"].width, True)
            self.gpab.add(centre("gpab_off"), edges["gpab_off"].width, False)
            self.g1.add(centre("g1_off"), edges["g1_off"].width, True)
            self.g1.add(centre("g1_on"), edges["g1_on"].width, False)
            self.g2b.add(centre("g2b_on"), edges["g2b_on"].width, True)
            self.g2b.add(centre("g2b_off"), edges["g2b_off"].width, False)
            self.g3.add(centre("g3_on"), edges["g3_on"].width, True)
            self.g3.add(centre("g3_off"), edges["g3_off"].width, False)
            self.chain_windows.append((self.gpab.ramps[-2][0], self.gpab.ramps[-1][1]))
            self.doubled_windows.append((self.g2b.ramps[-2][0], self.g2b.ramps[-1][0]))
            self.keeper_windows.append((centre("setoff_off"), self.g2b.ramps[-1][0]))
        for gate in (self.gpab, self.g1, self.g2b, self.g3):
            if any(later[0] < earlier[1] for earlier, later in zip(gate.ramps, gate.ramps[1:])):
                raise ModelError("a phase is shorter than its gate edges")

    def c_out(self, v_out):
        """Everything on OUT but Cf."""
        share = min(max((v_out - self.vdd) / BLEND + 0.5, 0.0), 1.0)
        parasitic = self.p.ctop_low + share * (self.p.ctop_high - self.p.ctop_low)
        return self.load.c_static + self.p.c_wiring + parasitic

    @staticmethod
    def inside(time, windows):
        return any(begin <= time <= end for begin, end in windows)

    def derivatives(self, time, state):
        v_out, v_cb, i_arm, v_arm, _ = state
        p, vdd, load = self.p, self.vdd, self.load

        # Switch currents
        i_chain = p.chain(vdd - v_out, vdd - self.gpab(time)) if self.inside(time, self.chain_windows) else 0.0
        i_m1 = p.m1(v_cb, self.g1(time))
        i_m2 = p.m2(vdd - v_cb, vdd - self.g2b(time))
        i_stack = p.stack(v_out, self.g3(time))
        # MPb conducts from the held MID while OUT lies a threshold below it
        i_keeper = max(p.keeper(v_out, v_cb), 0.0) if self.inside(time, self.keeper_windows) else 0.0

        # Latch charge and leakage through the doubled phase
        # NW's and GPB's resistors lead from OUT's side back to VDD, so the
        # leakage falls as the level droops.
        doubled = self.inside(time, self.doubled_windows)
        latch = p.latch_charge / vdd if doubled else 0.0
        leak = max(p.leak + p.leak_conductance * (v_out - vdd), 0.0) if doubled else 0.0

        # Charge balance at OUT and CB
        c_out, cf = self.c_out(v_out), p.cf
        matrix = ((c_out + cf, -(cf - latch)), (-cf, cf + p.cbot))
        into_out = i_chain + i_keeper - i_stack - i_arm - leak
        into_cb = i_m2 - i_m1
        determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
        dv_out = (into_out * matrix[1][1] - matrix[0][1] * into_cb) / determinant
        dv_cb = (matrix[0][0] * into_cb - matrix[1][0] * into_out) / determinant

        # Motional arm
        di_arm = (v_out - load.r_motional * i_arm - v_arm) / load.l_motional
        dv_arm = i_arm / load.c_motional
        return (dv_out, dv_cb, di_arm, dv_arm, i_chain + i_keeper + i_m2)

    def run(self, stop, step=0.02 * NS, state=None):
        """Integrate from 0 to stop, one piece between gate corners at a time."""
        corners = sorted({0.0, stop, *(time for gate in (self.gpab, self.g1, self.g2b, self.g3) for time in gate.corners() if 0 < time < stop)})
        state = np.zeros(5) if state is None else np.asarray(state, float)
        times, values = [np.array([0.0])], [state[:, None]]
        for begin, end in zip(corners, corners[1:]):
            busy = any(begin < pulse.ground + pulse.t3 + 60 * NS and end > pulse.start - 5 * NS for pulse in self.pulses)
            grid = np.arange(begin, end, step if busy else 1 * NS)[1:]
            grid = np.append(grid[grid < end - step / 10], end)
            solution = solve_ivp(self.derivatives, (begin, end), state, method="LSODA", t_eval=grid,
                                 rtol=1e-6, atol=(1e-6, 1e-6, 1e-12, 1e-6, 1e-18), max_step=(0.2 * NS if busy else 5 * NS))
            if not solution.success:
                raise ModelError(f"integration failed between {begin / NS:.2f} and {end / NS:.2f} ns: {solution.message}")
            times.append(solution.t)
            values.append(solution.y)
            state = solution.y[:, -1]
        return Waveform(np.concatenate(times), np.concatenate(values, axis=1))


@dataclasses.dataclass
class Waveform:
    time: np.ndarray
    values: np.ndarray

    @property
    def out(self):
        return self.values[0]

    @property
    def cb(self):
        return self.values[1]

    @property
    def charge(self):
        return self.values[4]

    def at(self, when, wave=None):
        return float(np.interp(when, self.time, self.out if wave is None else wave))

    def first_reach(self, level, start, stop, above):
        inside = (self.time >= start) & (self.time <= stop)
        times, values = self.time[inside], self.out[inside]
        reached = values >= level if above else values <= level
        if not reached.any():
            return None
        index = int(np.argmax(reached))
        if index == 0:
            return float(times[0])
        before, after = values[index - 1], values[index]
        return float(times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before))


def measure(circuit, waveform, pulse, window):
    """Levels, edges and energy of one pulse, as the pulse bench takes them."""
    vdd = circuit.vdd
    level = waveform.at(pulse.lift)
    inside = (waveform.time >= pulse.lift) & (waveform.time <= pulse.ground + PEAK_TAIL)
    peak = float(waveform.out[inside].max())
    peak_time = float(waveform.time[inside][np.argmax(waveform.out[inside])])

    # Time the doubling step
    low = waveform.first_reach(level + 0.1 * (peak - level), pulse.lift, peak_time, True)
    high = waveform.first_reach(level + 0.9 * (peak - level), pulse.lift, peak_time, True)
    step = None if low is None or high is None else high - low

    # Time the fall from the peak
    bottom = waveform.first_reach(0.1 * peak, peak_time, pulse.ground + pulse.t3 + 100 * NS, False)
    fall = None
    if bottom is not None:
        top = waveform.first_reach(0.9 * peak, peak_time, bottom, False)
        fall = None if top is None else bottom - top

    # Take the energy over the window
    begin, end = window
    charge = waveform.at(end, waveform.charge) - waveform.at(begin, waveform.charge)
    energy = vdd * charge + circuit.p.drive_energy + circuit.p.idle_power * (end - begin)

    return {
        "supply": level / vdd,
        "peak": peak / vdd,
        "doubled": waveform.at(pulse.ground) / vdd,
        "ground": waveform.at(pulse.ground + GROUND_DELAY) / vdd,
        "ground_strobe": waveform.at(pulse.ground + GROUND_STROBE) / vdd,
        "step": step,
        "fall": fall,
        "cb_under": -float(waveform.cb[(waveform.time >= pulse.ground) & (waveform.time <= pulse.ground + pulse.t3 + 60 * NS)].min()),
        "energy": energy,
    }


def reference(parameters, vdd=None, t1=30 * NS, t2=30 * NS, load=None, count=3):
    """The pulse bench's three pulses: the least peak, slowest edges and largest energy."""
    vdd = parameters.vdd if vdd is None else vdd
    pulses = [Pulse(number * PULSE_SPACING, t1, t2) for number in range(count)]
    circuit = Circuit(parameters, vdd, pulses, load)
    stop = pulses[-1].ground + pulses[-1].t3 + 200 * NS
    waveform = circuit.run(stop)
    results = []
    for number, pulse in enumerate(pulses):
        begin = max(pulse.start - PERIOD_LEAD, 0.0)
        end = pulses[number + 1].start - PERIOD_LEAD if number + 1 < len(pulses) else stop
        results.append(measure(circuit, waveform, pulse, (begin, end)))
    for key in ("step", "fall"):
        if any(result[key] is None for result in results):
            raise ModelError(f"the model's {key} has no crossing")
    return {
        "peak": min(result["peak"] for result in results),
        "supply": min(result["supply"] for result in results),
        "doubled": min(result["doubled"] for result in results),
        "ground": max(result["ground"] for result in results),
        "step": max(result["step"] for result in results),
        "fall": max(result["fall"] for result in results),
        "cb_under": max(result["cb_under"] for result in results),
        "energy": max(result["energy"] for result in results),
    }, waveform


def levels(parameters, vdd, t1, t2, load=None, t3=100 * NS):
    """One pulse from rest: the levels that the bench judges and the screen strobes.

    The ground phase is held past the ground strobe, as the sequencer holds it.
    """
    pulse = Pulse(0.0, t1, t2, t3)
    circuit = Circuit(parameters, vdd, [pulse], load)
    stop = pulse.ground + GROUND_STROBE + 2 * NS
    waveform = circuit.run(stop, step=0.05 * NS)
    return measure(circuit, waveform, pulse, (0.0, stop))


def charge_sharing(vdd, cf, ctop, level=None):
    """Ideal doubled level: Cf charged to level, its bottom plate lifted by VDD."""
    level = vdd if level is None else level
    return level + vdd * cf / (cf + ctop)
