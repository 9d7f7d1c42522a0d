import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
FREQUENCY = 10e6
SEGMENTS = 15
SOURCE_RESISTANCE = 50.0  # ohm a side

# PIN GROUPS
# g0 enables segment 1, g1 segments 2 and 3, g2 segments 4 to 7, g3 segments 8 to 15
GROUPS = ((1,), (2, 3), (4, 5, 6, 7), tuple(range(8, 16)))


def segments_on(code):
    return [segment for bit, group in enumerate(GROUPS) if code >> bit & 1 for segment in group]


# BLOCK PARAMETERS
# Noise densities are in the differential output current of the block (i_xp - i_xn) with
# xp and xn held at AC ground, in A^2/Hz at 10 MHz. Admittances are one side's, at 10 MHz.
@dataclass(frozen=True)
class Segment:
    transconductance: float     # (i_xp - i_xn) / (v_inp - v_inn), S
    thermal: float              # input pair channel noise
    flicker: float              # input pair flicker noise
    rest: float                 # nfet cascodes, tail and gate driver
    units: float                # load units, their degeneration and pfet cascodes
    admittance: complex         # output admittance while on
    off_admittance: complex     # output admittance while off
    input_capacitance: float    # one input's gate capacitance, F
    current: float              # one side's tail current less its load unit's, A


@dataclass(frozen=True)
class Load:
    current: float              # one trim source's current at this code, A
    admittance: complex         # one trim source with its Miller branch
    half_resistance: float      # one half of R_L, ohm
    sources: float              # both trim sources and their Miller resistors


@dataclass(frozen=True)
class Keepers:
    admittance: complex
    noise: float
    current: float


@dataclass(frozen=True)
class OutputStage:
    gain: complex               # differential, into the limiting-amplifier stand-in
    noise: float                # referred to its own differential input, V^2/Hz
    admittance: complex         # one input's


@dataclass(frozen=True)
class Gate:
    sheet: float                # poly, ohm per square
    contact: float              # one poly contact, ohm
    width: float                # finger width, um
    length: float               # um
    fingers: int
    contacted_ends: int         # 1 or 2

    def resistance(self):
        """Effective series gate resistance of one device.

        A distributed RC line driven from one end looks like a third of its resistance, and
        from both ends like a twelfth.
        """
        share = {1: 3.0, 2: 12.0}[self.contacted_ends]
        finger = self.sheet * self.width / self.length / share + self.contact / self.contacted_ends
        return finger / self.fingers


@dataclass(frozen=True)
class Circuit:
    temperature: float          # K
    segment: Segment
    loads: dict                 # code to Load, 0 to 15
    keepers: Keepers
    output: OutputStage
    gate: Gate


# EQUATIONS
def thermal_voltage(temperature, resistance):
    """4kTR, V^2/Hz."""
    return 4 * BOLTZMANN * temperature * resistance


def core_impedance(circuit, code, conducting=None):
    """One side's impedance at xp: R_L half, trim source, the segments that are on, keepers
    with every segment off, and the output stage's input. conducting is the number of
    segments on (code's own).

    The keepers' admittance is read in mute, so it already holds fifteen off segments, and
    each segment that is on swaps its off admittance for its on admittance.
    """
    count = len(segments_on(code)) if conducting is None else conducting
    load = circuit.loads[code]
    segment = circuit.segment
    admittance = (1 / load.half_resistance + load.admittance + count * (segment.admittance - segment.off_admittance)
                  + circuit.keepers.admittance + circuit.output.admittance)
    return 1 / admittance


def input_division(circuit, source_resistance):
    """Source resistance against the gate capacitance of all fifteen pairs, which conduct at
    every code, so this term does not grow with N."""
    capacitance = SEGMENTS * circuit.segment.input_capacitance
    return 1 + 2j * math.pi * FREQUENCY * source_resistance * capacitance


def noise_terms(circuit, code, source_resistance=SOURCE_RESISTANCE, source_noise=False):
    """Input-referred differential noise of each group of devices, V^2/Hz at 10 MHz.

    Every term but the source's and the gate's is a noise current at xp and xn, referred
    back through the transconductance of the N pairs that are on, or a voltage at the output
    stage's input, referred back through the core's gain. Both are then seen through the
    division of the source resistance and the input capacitance.
    """
    n = len(segments_on(code))
    if n == 0:
        raise ValueError("no segment is on in mute")
    segment = circuit.segment
    load = circuit.loads[code]
    kelvin = circuit.temperature
    transconductance = n * segment.transconductance
    core_gain = transconductance * abs(core_impedance(circuit, code))
    division = abs(input_division(circuit, source_resistance)) ** 2

    currents = {
        "input pairs": n * segment.thermal,
        "flicker": n * segment.flicker,
        "cascodes and tails": n * segment.rest,
        "load units": n * segment.units,
        "keepers": circuit.keepers.noise,
        "trim sources": load.sources,
        "load resistors": 2 * thermal_voltage(kelvin, 1 / load.half_resistance),
    }
    terms = {name: division * density / transconductance ** 2 for name, density in currents.items()}
    terms["output stage"] = division * circuit.output.noise / core_gain ** 2
    terms["gate resistance"] = 2 * thermal_voltage(kelvin, circuit.gate.resistance() / n)
    terms["source"] = 2 * thermal_voltage(kelvin, source_resistance) if source_noise else 0.0
    return terms


def input_noise(circuit, code, source_resistance=SOURCE_RESISTANCE, source_noise=False):
    """Input-referred noise density, V/rtHz."""
    return math.sqrt(sum(noise_terms(circuit, code, source_resistance, source_noise).values()))


def noise_drop_db(circuit, source_resistance=SOURCE_RESISTANCE):
    """Noise at one segment against fifteen, the source's own noise included."""
    one = input_noise(circuit, 1, source_resistance, source_noise=True)
    full = input_noise(circuit, 15, source_resistance, source_noise=True)
    return 20 * math.log10(one / full)


def gain(circuit, code, transconductances=None, source_resistance=SOURCE_RESISTANCE):
    """Differential voltage gain at 10 MHz from the source to outp - outn.

    transconductances gives each segment's own, by segment number, for mismatch draws;
    by default every segment has the block's.
    """
    on = segments_on(code)
    if transconductances is None:
        total = len(on) * circuit.segment.transconductance
    else:
        total = sum(transconductances[segment] for segment in on)
    return (total * core_impedance(circuit, code) * circuit.output.gain
            / input_division(circuit, source_resistance))


def step_deviations(circuit, transconductances=None):
    """Each code's deviation from the 20 log10(N) law anchored at fifteen segments, dB."""
    full = abs(gain(circuit, 15, transconductances))
    deviations = {}
    for code in range(1, 16):
        law = 20 * math.log10(len(segments_on(code)) / SEGMENTS)
        deviations[code] = abs(20 * math.log10(abs(gain(circuit, code, transconductances)) / full) - law)
    return deviations


def step_error_db(circuit, transconductances=None):
    return max(step_deviations(circuit, transconductances).values())


def noise_error_db(model_density, transistor_density):
    """Magnitude of the difference between two noise densities, dB."""
    if not (model_density > 0 and transistor_density > 0):
        raise ValueError("noise densities must be positive")
    return abs(20 * math.log10(model_density / transistor_density))


def doubling_gain_db(circuit, code, source_resistance=SOURCE_RESISTANCE, source_noise=True):
    """How much the noise falls from N segments to 2N, dB."""
    n = len(segments_on(code))
    doubled = next(c for c in range(16) if len(segments_on(c)) == 2 * n)
    low = input_noise(circuit, code, source_resistance, source_noise)
    high = input_noise(circuit, doubled, source_resistance, source_noise)
    return 20 * math.log10(low / high)

