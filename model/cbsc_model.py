"""Behavioural model of the CBSC cyclic converter, fed by transistor runs at one corner.

Sections and equations cited are those of the thesis A Comparator-Based Switched-Capacitor Pipelined
Analog-to-Digital Converter.
"""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from model.spectrum import analyse, sine_record

BOLTZMANN = 1.380649e-23

# MIM matching in the PDK's combined models, the ones signoff simulates. Each unit of
# sky130_fd_pr__cap_mim_m3_1 draws sw_mm_cmim / sqrt(area in um2) of relative error
# (libs.tech/combined/continuous/models_capacitors.spice), with sw_mm_cmim = 4.7e-3
# (continuous/models_global.spice) and sw_cap_mim_ca = 2 fF/um2 (continuous/parameters_cap_nom.spice),
# so a 100 fF unit of 50 um2 has 0.066 % of sigma. The copy in libs.tech/ngspice carries 2.8e-2 instead
# (0.40 % a unit), but signoff does not simulate that one.
MIM_MATCHING_UM = 4.7e-3
MIM_AREA_CAPACITANCE_F_PER_UM2 = 2e-15

# The worst of the bit comparators' 30 mismatch samples (block_bit_comparator, tt, schematic) is taken as
# the sigma. That overstates it: the kit's threshold matching of the nfet_01v8_lvt input pair alone gives
# about 11 mV (sw_mm_vth0 of 5.456e-3 V um over the 0.5 um2 devices, times the square root of 2), and the
# latch adds an unknown share. The redundancy absorbs either.
BIT_COMPARATOR_OFFSET_SIGMA_V = 25.1e-3

# Conversion timing and clipping
CLOCK_HZ = 1.2e6
FIRST_STROBE_DELAY_S = 0.5 / CLOCK_HZ
PRESET_LEVEL_V = 0.0
RESIDUE_SPAN_V = 0.5
FINE_RAMP_SPAN_V = (0.4, 1.4)

KINDS = ("first", "b_to_a", "a_to_b")
TRANSFERRING_PAIR = {"first": "a", "b_to_a": "b", "a_to_b": "a"}


class MeasurementError(ValueError):
    """A measurement set is missing, incomplete or out of its physical range."""


@dataclass(frozen=True)
class Transfer:
    """One kind of transfer: the capacitor ratio its gain shows, its static offset and reference steps."""

    pair: str
    ratio: float
    offset_v: float
    step_hi_v: float
    step_lo_v: float


@dataclass(frozen=True)
class Parameters:
    """Terms of the model at one corner, and the mismatch drawn on top of them."""

    corner: str
    temperature_k: float
    vcm_v: float
    vrp_v: float
    vrn_v: float
    first: Transfer
    b_to_a: Transfer
    a_to_b: Transfer
    bit_offset_hi_v: float
    bit_offset_lo_v: float
    fine_slope_v_per_s: float
    fine_slope_profile: tuple
    fixed_delay_s: float
    integrating_delay_s: float
    switch_drop_v: float
    coarse_ceiling_v: float
    comparator_noise_v: float
    beta: float
    pair_capacitance_f: float
    units_per_capacitor: int
    unit_sigma: float
    ratio_error_a: float = 0.0
    ratio_error_b: float = 0.0
    mismatch_seed: object = None
    notes: tuple = ()

    @classmethod
    def from_measurements(cls, data):
        """Model terms from one corner's measurement set (the dict of its JSON file)."""
        return _from_measurements(data)

    def with_mismatch(self, seed):
        """The same corner with capacitor-unit errors and bit-comparator offsets drawn by seed."""
        rng = np.random.default_rng([seed, 0])
        units = 1.0 + self.unit_sigma * rng.standard_normal((2, 2, self.units_per_capacitor))
        c1, c2 = units[:, 0].sum(axis=1), units[:, 1].sum(axis=1)
        ratio_error = c2 / c1 - 1.0
        offsets = BIT_COMPARATOR_OFFSET_SIGMA_V * rng.standard_normal(2)
        return dataclasses.replace(
            self,
            ratio_error_a=self.ratio_error_a + float(ratio_error[0]),
            ratio_error_b=self.ratio_error_b + float(ratio_error[1]),
            bit_offset_hi_v=self.bit_offset_hi_v + float(offsets[0]),
            bit_offset_lo_v=self.bit_offset_lo_v + float(offsets[1]),
            mismatch_seed=seed,
        )

    def ratio_error(self, pair):
        return self.ratio_error_a if pair == "a" else self.ratio_error_b


# Transfer error at vout

def fine_slope(parameters, vout):
    """Fine-ramp slope at vout, from the measured profile (held flat beyond its ends)."""
    levels, slopes = zip(*parameters.fine_slope_profile)
    return np.interp(vout, levels, slopes)


def overshoot(parameters, vout):
    """Fine overshoot held on the load pair, at the slope where the transfer ends.

    The comparator sees beta times the output slope, and its overshoot there reaches vout through 1/beta,
    so the held overshoot is the output slope times the delay (section 5.1.1, eq. 5.2, with the divider
    of eq. 5.16). The delay
    has a fixed part and an integrating part that goes as one over the square root of the slope, so
    the overshoot varies by the fixed part plus half the integrating part times the slope change
    (section 5.1.2, eqs. 5.17 and 5.21).
    """
    slope = fine_slope(parameters, vout)
    integrating = parameters.integrating_delay_s * np.sqrt(parameters.fine_slope_v_per_s / slope)
    return slope * (parameters.fixed_delay_s + integrating)


def switch_drop(parameters, vout):
    """Net drop of the switches in the fine phase, which scales with the fine current (section 5.1.2, eq. 5.30)."""
    return parameters.switch_drop_v * fine_slope(parameters, vout) / parameters.fine_slope_v_per_s


def transfer_error(parameters, vout):
    """Overshoot less switch drop, the error that leaves the held residue low (section 5.1.1, eq. 5.8)."""
    return overshoot(parameters, vout) - switch_drop(parameters, vout)


# One transfer

def transfer(parameters, kind, residue, digit):
    """Target residue of one transfer (the line), and the residue held once the fine ramp stops.

    With c = C2/C1 of the transferring pair, the line is (1 + c) r + step(d) + offset (section 5.1.1,
    eqs. 5.5 and 5.9), where the step is c times the reference's distance from vcm as measured, and both
    scale with the pair's drawn ratio error.
    """
    terms = getattr(parameters, kind)
    scale = 1.0 + parameters.ratio_error(terms.pair)
    step = np.where(digit > 0, terms.step_hi_v, np.where(digit < 0, terms.step_lo_v, 0.0))
    line = (1.0 + terms.ratio * scale) * residue + step * scale + terms.offset_v
    return line, line - transfer_error(parameters, parameters.vcm_v + line)


def decide(parameters, voltage):
    """Digit of the two bit comparators, each against its own threshold; hi wins as in the controller."""
    hi = voltage > parameters.vrp_v + parameters.bit_offset_hi_v
    lo = voltage < parameters.vrn_v + parameters.bit_offset_lo_v
    return np.where(hi, 1, np.where(lo, -1, 0))


def code_of(digits):
    """The controller's correction: D = 1024 + sum(dk * 2^(10-k)) over ten digits, code = D >> 1."""
    digits = np.asarray(digits, dtype=np.int64)
    weights = 2 ** np.arange(9, -1, -1, dtype=np.int64)
    total = 1024 + digits @ weights
    return (total >> 1) & 0x3FF


def kind_of(k):
    """Transfer k (1 to 9): pair A transfers in odd ones and pair B in even ones."""
    if k == 1:
        return "first"
    return "b_to_a" if k % 2 == 0 else "a_to_b"


# Whole conversion

def convert(parameters, vin, rng=None, vin_at_strobe=None):
    """Codes of conversions of vin. rng draws the noise; without it the conversion is noise-free.

    vin_at_strobe is the input at the first digit's strobe, half a clock after pair A samples (vin if
    not given).
    """
    return code_of(digits_of(parameters, vin, rng, vin_at_strobe))


def digits_of(parameters, vin, rng=None, vin_at_strobe=None):
    """The ten digits of each conversion, as an array of one row a conversion."""
    return _conversion(parameters, vin, rng, vin_at_strobe)[0]


def unrounded_codes(parameters, vin):
    """Noise-free D/2 before rounding, as real numbers: the tenth digit replaced by the ninth residue.

    With exact transfers the ninth residue r9 carries vin - vcm with weight 2^-9, so D/2 - d10/2 + 2 r9/V
    is 1024 (vin - 0.4 V), the input in LSB above the bottom of the range. The tenth digit rounds 2 r9/V
    to a half, so the code D >> 1 steps where this figure crosses a whole number less a quarter.
    """
    digits, residue = _conversion(parameters, vin)
    total = 1024 + digits @ (2 ** np.arange(9, -1, -1, dtype=np.int64))
    return (total - digits[:, -1]) / 2 + residue * 1024 / 2 ** 9


def _conversion(parameters, vin, rng=None, vin_at_strobe=None):
    """Digits of each conversion, and the ninth residue, relative to vcm, that decided the tenth."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    strobed = vin if vin_at_strobe is None else np.atleast_1d(np.asarray(vin_at_strobe, dtype=float))
    kt_over_c = math.sqrt(BOLTZMANN * parameters.temperature_k / parameters.pair_capacitance_f)
    comparator = parameters.comparator_noise_v / parameters.beta

    def noise(rms):
        if rng is None:
            return 0.0
        return rms * rng.standard_normal(vin.shape)

    # sampling on pair A, with its kT/C (section 5.3.2), first digit from vin (section 4.2.2)
    residue = vin - parameters.vcm_v + noise(kt_over_c)
    digits = [decide(parameters, strobed)]

    for k in range(1, 10):
        line, held = transfer(parameters, kind_of(k), residue, digits[-1])

        # comparator noise at the crossing, through 1/beta (eq. 5.16), and kT/C of the load pair at S
        held = held + noise(comparator) + noise(kt_over_c)

        # A target above the coarse ceiling never crosses: vout stays there and the status line forces
        # +1. A target below the preset level ends the transfer at once with vout at that level, which
        # is the limit of section 5.2.2 (eq. 5.39).
        timeout = parameters.vcm_v + line > parameters.coarse_ceiling_v
        below = parameters.vcm_v + line < PRESET_LEVEL_V
        residue = np.where(timeout, parameters.coarse_ceiling_v - parameters.vcm_v,
                           np.where(below, PRESET_LEVEL_V - parameters.vcm_v, held))
        # the bit comparators see vout after S, the held residue above vcm
        digits.append(np.where(timeout, 1, decide(parameters, parameters.vcm_v + residue)))

    return np.stack(digits, axis=-1), residue


# Bench functions

def seed_records(parameters, seeds, points):
    """The sine record near fs/10 and, for each mismatch seed, its codes and their figures."""
    record = sine_record(points, parameters.vcm_v, strobe_delay_s=FIRST_STROBE_DELAY_S)
    results = []
    for seed in seeds:
        drawn = parameters.with_mismatch(seed)
        codes = convert(drawn, record.vin, np.random.default_rng([seed, 1]), record.vin_at_strobe)
        figures = analyse(codes, record.cycles)
        figures["seed"] = seed
        figures["codes"] = codes
        results.append(figures)
    if not results:
        raise ValueError("no mismatch seeds given")
    return record, results


def sndr_over_seeds(parameters, seeds=range(1, 9), points=2048):
    """Worst SNDR over mismatch seeds, with that seed's SNR, SFDR and ENOB, on a sine near fs/10."""
    _, results = seed_records(parameters, seeds, points)
    worst = min(results, key=lambda figures: figures["sndr_db"])
    return {name: value for name, value in worst.items() if name != "codes"}


def staircase_codes(parameters, inputs):
    """Noise-free codes of DC inputs converted back to back, with the parameters as given.

    Every conversion starts from a fresh sample on pair A and the model keeps nothing else from the one
    before, so the order of the inputs does not matter.
    """
    return [int(code) for code in convert(parameters, inputs)]


# Measurement set

def _value(data, *path):
    node = data
    for depth, key in enumerate(path):
        if not isinstance(node, dict):
            raise MeasurementError(f"measurement set: {'.'.join(path[:depth])} is not a table")
        if key not in node:
            raise MeasurementError(f"measurement set: {'.'.join(path)} is missing")
        node = node[key]
    return node


def _number(data, *path, low=-math.inf, high=math.inf):
    value = _value(data, *path)
    name = ".".join(path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"measurement set: {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"measurement set: {name} is {value}")
    if not low <= value <= high:
        raise MeasurementError(f"measurement set: {name} = {value} lies outside {low} to {high} (SI units)")
    return float(value)


def _profile(data, low, high):
    """Fine slope against vout, from the optional profile or else from its least and largest value."""
    ramps = _value(data, "ramps")
    table = ramps.get("fine_slope_profile_v_per_s")
    if table is None:
        # In block_ramps the fine slope falls as vout rises over most of the span at every corner (the
        # PMOS drain junctions on vout grow), so without a profile it falls linearly across the span.
        start, end = FINE_RAMP_SPAN_V
        return ((start, high), (end, low))
    if not isinstance(table, dict) or len(table) < 2:
        raise MeasurementError("measurement set: ramps.fine_slope_profile_v_per_s needs two points or more")
    points = []
    for level in table:
        try:
            voltage = float(level)
        except ValueError:
            raise MeasurementError(f"measurement set: fine-slope profile level {level!r} is not a voltage") from None
        points.append((voltage, _number(data, "ramps", "fine_slope_profile_v_per_s", level, low=1e4, high=1e8)))
    return tuple(sorted(points))


def _from_measurements(data):
    if not isinstance(data, dict):
        raise MeasurementError("measurement set: not a table of figures")
    for key in ("corner", "process"):
        if not isinstance(_value(data, key), str) or not data[key]:
            raise MeasurementError(f"measurement set: {key} is {data[key]!r}")
    corner = data["corner"]

    # references and thresholds
    vcm = _number(data, "references", "vcm_v", low=0.3, high=1.5)
    vrefp = _number(data, "references", "vrefp_v", low=vcm, high=2.0)
    vrefn = _number(data, "references", "vrefn_v", low=0.0, high=vcm)
    _number(data, "references", "vth_v", low=vcm - 0.1, high=vcm + 0.1)
    # Thresholds further than 0.2 V from vcm leave the redundancy too little room.
    vrp = _number(data, "references", "vrp_v", low=vcm + 0.05, high=vcm + 0.2)
    vrn = _number(data, "references", "vrn_v", low=vcm - 0.2, high=vcm - 0.05)
    temperature = _number(data, "temp_c", low=-60, high=200) + 273.15
    _number(data, "vdd_v", low=1.0, high=2.5)

    # ramps and comparator
    slope = _number(data, "ramps", "fine_slope_v_per_s", low=1e4, high=1e8)
    slope_low = _number(data, "ramps", "fine_slope_min_v_per_s", low=1e4, high=slope)
    slope_high = _number(data, "ramps", "fine_slope_max_v_per_s", low=slope, high=1e8)
    ceiling = _number(data, "ramps", "coarse_ceiling_v", low=vcm + 0.5, high=3.0)
    coarse_delay = _number(data, "comparator", "coarse_delay_s", low=0.0, high=1e-6)
    fine_delay = _number(data, "comparator", "fine_delay_s", low=0.0, high=1e-6)
    noise = _number(data, "comparator", "input_noise_v_rms", low=0.0, high=10e-3)
    beta = _number(data, "comparator", "beta", low=0.05, high=1.0)

    # capacitors
    unit = _number(data, "core", "unit_capacitance_f", low=1e-15, high=10e-12)
    units = _number(data, "core", "units_per_capacitor", low=1, high=1024)
    if units != int(units):
        raise MeasurementError(f"measurement set: core.units_per_capacitor = {units} is not a whole number")
    units = int(units)
    # The core's own C2/C1 only checks the gains, because the residue lines come from the same core and
    # already carry it. A gain far from 1 + C2/C1 means the stage run's transfers did not follow the
    # capacitors (a clipped residue, say); the model still takes the measured lines and says so.
    core_ratio = {pair: _number(data, "core", f"c2_over_c1_{pair}", low=0.5, high=2.0) for pair in "ab"}

    # The delay at the fine crossing is split into a fixed part, the level-translation delay, taken as the
    # coarse crossing's delay (the preamp integrates only briefly on the steep coarse ramp), and the
    # integrating rest. Both are measured at the mean fine slope. The net switch drop is zero, because
    # the transferring C1's vout switch is sized to cancel the load switches' drop and no run measures
    # what is left.
    fixed = min(coarse_delay, fine_delay)
    partial = Parameters(
        corner=corner, temperature_k=temperature, vcm_v=vcm, vrp_v=vrp, vrn_v=vrn,
        first=None, b_to_a=None, a_to_b=None,
        bit_offset_hi_v=_number(data, "bit_comparator", "offset_hi_v", low=-0.2, high=0.2),
        bit_offset_lo_v=_number(data, "bit_comparator", "offset_lo_v", low=-0.2, high=0.2),
        fine_slope_v_per_s=slope, fine_slope_profile=_profile(data, slope_low, slope_high),
        fixed_delay_s=fixed, integrating_delay_s=fine_delay - fixed, switch_drop_v=0.0,
        coarse_ceiling_v=ceiling, comparator_noise_v=noise, beta=beta,
        pair_capacitance_f=2 * units * unit, units_per_capacitor=units,
        unit_sigma=MIM_MATCHING_UM / math.sqrt(unit / MIM_AREA_CAPACITANCE_F_PER_UM2),
    )

    # The measured lines already hold the transfer error at the residues where they were taken. We fit
    # a line, error = o + k r, to the model's own error over the span of those residues and take it out
    # of the measured gain and intercepts, so that the model's line less its error gives the measured
    # line back exactly while the error goes on varying with vout as the fine slope does:
    # r = (1 - k) line - o, so the line's gain is G / (1 - k) and its intercepts (b + o) / (1 - k).
    span = np.linspace(-RESIDUE_SPAN_V, RESIDUE_SPAN_V, 101)
    k, o = np.polyfit(span, transfer_error(partial, vcm + span), 1)

    lines = {}
    notes = []
    for kind in KINDS:
        gain = _number(data, "residue", kind, "gain", low=1.5, high=2.5)
        pair = TRANSFERRING_PAIR[kind]
        if abs(gain - 1.0 - core_ratio[pair]) > 0.05:
            notes.append(f"residue.{kind}.gain = {gain:.4f} differs from 1 + C2/C1 of pair {pair.upper()} "
                         f"({1.0 + core_ratio[pair]:.4f}) by more than 0.05; the model takes the measured gain")
        intercepts = {"0": _number(data, "residue", kind, "intercept_v", "0", low=-0.2, high=0.2)}
        if kind != "first":
            intercepts["1"] = _number(data, "residue", kind, "intercept_v", "1", low=-1.0, high=-0.1)
            intercepts["-1"] = _number(data, "residue", kind, "intercept_v", "-1", low=0.1, high=1.0)
        lines[kind] = (gain, intercepts)

    # The first transfer with digit +1 or -1 is not measured, so it takes its steps from the later
    # transfers of the same pair.
    def steps(intercepts):
        return ((intercepts["1"] - intercepts["0"]) / (1 - k), (intercepts["-1"] - intercepts["0"]) / (1 - k))

    transfers = {}
    for kind in KINDS:
        gain, intercepts = lines[kind]
        step_hi, step_lo = steps(lines["a_to_b"][1] if kind == "first" else intercepts)
        transfers[kind] = Transfer(pair=TRANSFERRING_PAIR[kind], ratio=float(gain / (1 - k) - 1.0),
                                   offset_v=float((intercepts["0"] + o) / (1 - k)),
                                   step_hi_v=float(step_hi), step_lo_v=float(step_lo))
    return dataclasses.replace(partial, notes=tuple(notes), **transfers)
