import copy
import dataclasses
import importlib.util
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import params
from model.bench import comparison
from model.convert import ideal_code
from model.cbsc_model import (FIRST_STROBE_DELAY_S, MeasurementError, Parameters, Transfer, code_of, convert,
                              decide, digits_of, sndr_over_seeds, staircase_codes, transfer, unrounded_codes)
from model.records import code_density
from model.spectrum import analyse, prime_cycles, sine_record

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 1.0 / 1024
VCM = 0.9


def measurements(name="measurements_tt.json"):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)


def nominal():
    return Parameters.from_measurements(measurements())


def ideal(gain=2.0, step=0.5, **changes):
    """Exact gain and steps, no offset, overshoot, noise or mismatch."""
    terms = {pair: Transfer(pair, gain - 1.0, 0.0, -step, step) for pair in "ab"}
    settings = dict(first=terms["a"], b_to_a=terms["b"], a_to_b=terms["a"], fixed_delay_s=0.0,
                    integrating_delay_s=0.0, comparator_noise_v=0.0, temperature_k=0.0)
    settings.update(changes)
    return dataclasses.replace(nominal(), **settings)


def ideal_quantiser(vin):
    return np.clip(np.floor(1024 * (vin - VCM + 0.5)), 0, 1023)


def ramp(points=20001):
    return np.linspace(0.45, 1.35, points)


# controller correction and over-range

def test_correction_of_known_digits():
    assert code_of([1] * 10) == 1023
    assert code_of([-1] * 10) == 0
    assert code_of([0] * 10) == 512
    assert code_of([1, -1] + [0] * 8) == 640
    assert code_of([-1, 1] + [0] * 8) == 384
    assert code_of([0] * 9 + [1]) == 512
    assert code_of([0] * 9 + [-1]) == 511


def test_known_codes_of_an_ideal_converter():
    codes = staircase_codes(ideal(), [1.3375, 0.4, 1.4, 0.9])
    assert codes == [960, 0, 1023, 512]


def test_ideal_converter_is_a_uniform_quantiser():
    vin = np.linspace(0.4, 1.4, 64 * 1024 + 1)
    codes = convert(ideal(), vin)
    edges = vin[1:][np.diff(codes) > 0]
    assert len(edges) == 1023
    assert np.diff(edges) / LSB == pytest.approx(1.0, abs=0.02)


def test_over_range_clips_monotonically():
    codes = staircase_codes(nominal(), [0.390, 0.400, 1.400, 1.410, 1.6, 0.2])
    assert codes == [0, 0, 1023, 1023, 1023, 0]
    sweep = convert(nominal(), np.linspace(0.3, 1.5, 5001))
    assert np.all(np.diff(sweep) >= 0)


def test_status_line_forces_plus_one():
    """With the hi comparator disabled, 1.41 V takes digit 1 as 0, so r1 = 1.02 V lies above the coarse
    ceiling. Every later transfer then times out and the status line gives +1: D = 1024 + 511, code 767."""
    parameters = dataclasses.replace(ideal(), bit_offset_hi_v=1.0)
    assert staircase_codes(parameters, [1.41]) == [767]


# residue lines and their split

@pytest.mark.parametrize("kind", ["first", "b_to_a", "a_to_b"])
@pytest.mark.parametrize("digit", [-1, 0, 1])
def test_model_gives_the_measured_line_back(kind, digit):
    data = measurements()
    data["comparator"]["fine_delay_s"] = 40e-9
    data["residue"][kind]["gain"] = 2.01
    data["residue"]["a_to_b"]["intercept_v"]["1"] = -0.497
    parameters = Parameters.from_measurements(data)
    lines = data["residue"]["a_to_b" if kind == "first" and digit else kind]["intercept_v"]
    start = np.linspace(-0.24, 0.24, 25) + 0.25 * digit
    _, held = transfer(parameters, kind, start, np.full_like(start, digit))
    gain, intercept = np.polyfit(start, held, 1)
    expected = lines[str(digit)] - (lines["0"] - data["residue"][kind]["intercept_v"]["0"])
    assert gain == pytest.approx(data["residue"][kind]["gain"], abs=2e-5)
    assert intercept == pytest.approx(expected, abs=2e-6)


def test_overshoot_departs_from_the_line_only_by_its_curvature():
    """A fully integrating comparator at 50 ns overshoots by 50 ns * sqrt(M m). With the slope falling
    from 0.57 to 0.33 V/us over vout from 0.5 to 1.3 V, that is 25.3, 22.5 and 19.3 mV at the ends and
    the middle, 0.21 mV off the chord in the middle and about 0.14 mV off the best line. A delay that
    did not follow the slope would leave no bow at all."""
    data = measurements()
    data["ramps"].update(fine_slope_min_v_per_s=0.3e6, fine_slope_max_v_per_s=0.6e6, fine_slope_v_per_s=0.45e6)
    data["comparator"].update(coarse_delay_s=0.0, fine_delay_s=50e-9)
    parameters = Parameters.from_measurements(data)
    start = np.linspace(-0.2, 0.2, 41)
    _, held = transfer(parameters, "b_to_a", start, np.zeros_like(start))
    departure = held - np.polyval(np.polyfit(start, held, 1), start)
    assert 100e-6 < np.abs(departure).max() < 200e-6


def test_hi_comparator_wins_when_both_fire():
    crossed = dataclasses.replace(ideal(), bit_offset_hi_v=-0.3, bit_offset_lo_v=0.3)
    assert list(decide(crossed, np.array([0.75, 0.9, 1.05]))) == [1, 1, 1]
    assert list(decide(ideal(), np.array([0.9, 1.03, 0.77]))) == [0, 1, -1]


def test_profile_sets_the_slope_where_the_transfer_ends():
    data = measurements()
    data["ramps"]["fine_slope_profile_v_per_s"] = {"0.4": 0.5e6, "1.4": 0.3e6}
    parameters = Parameters.from_measurements(data)
    assert parameters.fine_slope_profile == ((0.4, 0.5e6), (1.4, 0.3e6))


# spectrum and record

def test_prime_cycles_near_a_tenth():
    assert prime_cycles(2048) == 199
    assert prime_cycles(16384) == 1637
    assert math.gcd(prime_cycles(4096), 4096) == 1


def test_spectrum_of_a_known_signal():
    points, cycles = 4096, 409
    n = np.arange(points)
    tone = 1000 * np.sin(2 * np.pi * cycles * n / points)
    third = 1.0 * np.sin(2 * np.pi * 3 * cycles * n / points)
    white = np.random.default_rng(5).standard_normal(points)
    figures = analyse(500 + tone + third + white, cycles)
    signal = 1000 ** 2 / 2
    assert figures["sfdr_db"] == pytest.approx(10 * math.log10(signal / 0.5), abs=0.5)
    assert figures["snr_db"] == pytest.approx(10 * math.log10(signal / 1.0), abs=0.3)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(signal / 1.5), abs=0.3)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_spectrum_folds_harmonics_above_nyquist():
    points, cycles = 2048, 409
    n = np.arange(points)
    folded = (3 * cycles) % points
    folded = min(folded, points - folded)
    record = 100 * np.sin(2 * np.pi * cycles * n / points) + np.sin(2 * np.pi * folded * n / points)
    figures = analyse(record, cycles)
    assert figures["snr_db"] > 200
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)


def test_spectrum_counts_the_nyquist_bin_once():
    points, cycles = 2048, 199
    n = np.arange(points)
    record = 100 * np.sin(2 * np.pi * cycles * n / points) + (-1.0) ** n
    assert analyse(record, cycles)["sndr_db"] == pytest.approx(10 * math.log10(100 ** 2 / 2), abs=0.01)


def test_spectrum_refuses_a_bad_record():
    with pytest.raises(ValueError):
        analyse(np.zeros(2048), 199)
    with pytest.raises(ValueError):
        analyse(np.full(2048, np.nan), 199)
    with pytest.raises(ValueError):
        analyse(np.ones(2048), 1500)


def test_record_is_coherent_at_minus_half_dbfs():
    record = sine_record(2048, VCM)
    assert record.cycles == 199
    assert record.frequency_hz == pytest.approx(199 * 100e3 / 2048)
    assert (record.vin.max() - record.vin.min()) / 2 == pytest.approx(0.5 * 10 ** (-0.5 / 20), rel=1e-4)
    assert record.vin.mean() == pytest.approx(VCM, abs=1e-9)
    with pytest.raises(ValueError):
        sine_record(1024, VCM)


def test_first_digit_sees_the_input_half_a_clock_later():
    record = sine_record(2048, VCM, strobe_delay_s=FIRST_STROBE_DELAY_S)
    later = VCM + record.amplitude_v * np.sin(2 * np.pi * record.frequency_hz * (5 / 100e3 + 0.5 / 1.2e6))
    assert record.vin_at_strobe[5] == pytest.approx(later, abs=1e-12)


def test_ideal_sndr_is_that_of_an_ideal_quantiser():
    """Compared with an ideal uniform 10-bit quantiser of the same record (61.5 dB here). That one in
    turn sits near 6.02 * 10 + 1.76 - 0.5 = 61.46 dB, the figure of a full-scale sine less 0.5 dB."""
    record = sine_record(2048, VCM)
    model = analyse(convert(ideal(), record.vin), record.cycles)["sndr_db"]
    reference = analyse(ideal_quantiser(record.vin), record.cycles)["sndr_db"]
    assert model == pytest.approx(reference, abs=0.3)
    assert reference == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_gain_of_1_99_costs_the_hand_figure():
    """With a gain G = 2 (1 - e), e = 0.005, and steps of 0.5 V, the input follows from the digits as
    x = sum(0.5 dk G^-k) + ..., and the correction's error works out to e (r0 + r1 / 2 + r2 / 4 + ...).
    The r0 term is a gain, which costs nothing. For an input spread evenly over the range, r1 / 2 is
    x - 0.25 d1, whose part not along x has a variance of 0.0625 * (0.75 - 0.2344^2 / 0.0833) = 0.0057 V2.
    Later residues spread over about 0.5 V (0.052 V2), counting 1/16, 1/64 and so on: 0.0044 V2 in all.
    So the distortion is e^2 * 0.0101 = 2.5e-7 V2 against q^2 = LSB^2 / 12 = 7.9e-8 V2, and the SNDR falls by
    10 log10(1 + 3.2) = 6.2 dB. Twice the distortion power would cost 8.6 dB, half of it 4.1 dB.
    """
    record = sine_record(2048, VCM)
    exact = analyse(convert(ideal(), record.vin), record.cycles)["sndr_db"]
    low = analyse(convert(ideal(gain=1.99), record.vin), record.cycles)["sndr_db"]
    assert exact - low == pytest.approx(6.2, abs=1.0)


# each term on its own

def test_offset_of_the_first_transfer_raises_codes_by_half_of_it():
    vin = ramp()
    base = convert(ideal(), vin).mean()
    shifted = dataclasses.replace(ideal(), first=dataclasses.replace(ideal().first, offset_v=2e-3))
    assert convert(shifted, vin).mean() - base == pytest.approx(1e-3 / LSB, abs=0.1)


def test_offset_of_later_transfers_raises_codes():
    """2 mV on transfers 2 to 9 reaches the input as 2 mV * (1/4 + 1/8 + ... + 1/512) = 0.996 mV."""
    vin = ramp()
    base = convert(ideal(), vin).mean()
    later = {kind: dataclasses.replace(getattr(ideal(), kind), offset_v=2e-3) for kind in ("b_to_a", "a_to_b")}
    assert convert(dataclasses.replace(ideal(), **later), vin).mean() - base == pytest.approx(0.996e-3 / LSB, abs=0.1)


def test_overshoot_lowers_codes():
    """0.43 V/us times 12 ns leaves every residue 5.16 mV low: 5.15 mV, 5.27 LSB, at the input."""
    vin = ramp()
    base = convert(ideal(), vin).mean()
    late = dataclasses.replace(ideal(), fixed_delay_s=12e-9)
    assert convert(late, vin).mean() - base == pytest.approx(-5.27, abs=0.15)


def test_switch_drop_raises_codes():
    vin = ramp()
    base = convert(ideal(), vin).mean()
    dropped = dataclasses.replace(ideal(), switch_drop_v=2e-3)
    assert convert(dropped, vin).mean() - base == pytest.approx(2e-3 / LSB, abs=0.15)


def noise_record(parameters, seed=3):
    record = sine_record(16384, VCM)
    codes = convert(parameters, record.vin, np.random.default_rng(seed))
    return analyse(codes, record.cycles)["snr_db"]


def expected_snr(extra_power):
    record = sine_record(16384, VCM)
    quantiser = analyse(ideal_quantiser(record.vin), record.cycles)["snr_db"]
    signal = (record.amplitude_v / LSB) ** 2 / 2
    quantisation = signal / 10 ** (quantiser / 10)
    return 10 * math.log10(signal / (quantisation + extra_power / LSB ** 2))


def test_comparator_noise_reaches_the_input_through_one_over_beta():
    """136 uV over beta = 0.33 is 412 uV on each residue, and 412 / sqrt(3) = 238 uV at the input."""
    noisy = dataclasses.replace(ideal(), comparator_noise_v=136e-6, beta=0.33)
    referred = 136e-6 / 0.33 * math.sqrt(sum(4.0 ** -k for k in range(1, 10)))
    assert noise_record(noisy) == pytest.approx(expected_snr(referred ** 2), abs=0.25)
    assert noise_record(noisy) < noise_record(ideal()) - 1.0


def test_kt_over_c_of_the_pairs():
    """kT/C of 800 fF at 300 K is 72 uV, on the sample and on each residue: 72 uV * sqrt(4/3) at the input.
    Taken at 3000 K to stand out of the record's own scatter."""
    noisy = dataclasses.replace(ideal(), temperature_k=3000.0)
    sampled = math.sqrt(1.380649e-23 * 3000.0 / 800e-15)
    assert noise_record(noisy) == pytest.approx(expected_snr(sampled ** 2 * 4 / 3), abs=0.25)
    assert noise_record(noisy) < noise_record(ideal())


def test_kit_matching_of_a_unit_and_of_the_ratio():
    parameters = nominal()
    assert parameters.unit_sigma == pytest.approx(4.7e-3 / math.sqrt(50), rel=1e-6)
    errors = np.array([parameters.with_mismatch(seed).ratio_error_a for seed in range(1, 801)])
    assert errors.std() == pytest.approx(parameters.unit_sigma * math.sqrt(2 / 4), rel=0.1)


def test_capacitor_mismatch_costs_sndr():
    record = sine_record(2048, VCM)
    base = analyse(convert(ideal(), record.vin), record.cycles)["sndr_db"]
    coarse = dataclasses.replace(ideal(), unit_sigma=0.01)
    worst = min(analyse(convert(coarse.with_mismatch(seed), record.vin), record.cycles)["sndr_db"]
                for seed in range(1, 5))
    assert worst < base - 1.0


def test_mismatch_moves_gain_and_steps_of_its_own_pair():
    drawn = dataclasses.replace(ideal(), ratio_error_a=0.01)
    start = np.array([0.1])
    _, a_held = transfer(drawn, "a_to_b", start, np.array([1]))
    _, b_held = transfer(drawn, "b_to_a", start, np.array([1]))
    assert a_held[0] == pytest.approx(2.01 * 0.1 - 0.505)
    assert b_held[0] == pytest.approx(2.0 * 0.1 - 0.5)


@pytest.mark.parametrize("hi, lo", [(0.1, -0.1), (-0.1, 0.1), (0.1, 0.1), (-0.1, -0.1), (0.12, -0.12)])
def test_bit_comparator_offsets_inside_the_redundancy_cost_nothing(hi, lo):
    """The first nine digits are corrected by the ones after them, so D may differ only in its last unit,
    the tenth digit, which no transfer follows. That digit moves the code edges it decides by its offset
    over 0.5 V an LSB (the ninth residue's slope), 0.2 LSB for 100 mV."""
    vin = ramp(50001)
    weights = 2 ** np.arange(9, -1, -1)
    shifted = dataclasses.replace(ideal(), bit_offset_hi_v=hi, bit_offset_lo_v=lo)
    difference = digits_of(shifted, vin) @ weights - digits_of(ideal(), vin) @ weights
    assert np.abs(difference).max() == 1
    assert np.mean(convert(shifted, vin) != convert(ideal(), vin)) <= max(abs(hi), abs(lo)) / 0.5 * 1.05


@pytest.mark.parametrize("hi, lo", [(0.03, -0.03), (-0.03, 0.03), (0.03, 0.03)])
def test_bit_comparator_offsets_of_their_sigma_leave_the_sndr(hi, lo):
    record = sine_record(2048, VCM)
    base = analyse(convert(ideal(), record.vin), record.cycles)["sndr_db"]
    shifted = dataclasses.replace(ideal(), bit_offset_hi_v=hi, bit_offset_lo_v=lo)
    assert analyse(convert(shifted, record.vin), record.cycles)["sndr_db"] == pytest.approx(base, abs=0.1)


def test_bit_comparator_offset_beyond_the_redundancy_costs():
    record = sine_record(2048, VCM)
    base = analyse(convert(ideal(), record.vin), record.cycles)["sndr_db"]
    shifted = dataclasses.replace(ideal(), bit_offset_hi_v=0.15)
    assert analyse(convert(shifted, record.vin), record.cycles)["sndr_db"] < base - 10


# bench functions

def test_seeds_repeat_exactly():
    first = sndr_over_seeds(nominal(), seeds=range(1, 4))
    again = sndr_over_seeds(nominal(), seeds=range(1, 4))
    assert first == again
    assert nominal().with_mismatch(4) == nominal().with_mismatch(4)
    assert nominal().with_mismatch(4).ratio_error_a != nominal().with_mismatch(5).ratio_error_a


def test_worst_seed_is_picked_in_either_order():
    forward = sndr_over_seeds(nominal(), seeds=[1, 2, 3])
    backward = sndr_over_seeds(nominal(), seeds=[3, 2, 1])
    assert forward == backward
    singles = [sndr_over_seeds(nominal(), seeds=[seed])["sndr_db"] for seed in (1, 2, 3)]
    assert forward["sndr_db"] == min(singles)
    assert set(forward) == {"sndr_db", "snr_db", "sfdr_db", "enob", "seed"}


def test_nominal_sndr_is_near_the_noise_budget():
    """Quantisation (282 uV), comparator noise (238 uV) and kT/C (83 uV) give about 59 dB."""
    assert sndr_over_seeds(nominal())["sndr_db"] == pytest.approx(58.9, abs=0.7)


def test_staircase_codes_of_the_bench_inputs():
    inputs = [0.4698, 1.3448, 0.5948, 1.2198, 0.7198, 1.0948, 0.8448, 0.9698]
    codes = staircase_codes(nominal(), inputs)
    assert all(isinstance(code, int) for code in codes)
    assert np.abs(np.array(codes) - ideal_quantiser(np.array(inputs))).max() <= 1
    assert staircase_codes(nominal(), inputs) == codes


# stage run

def stage_log(path, later_digits=((-1, 1, 0, 0, 0), (-1, 1, 0, 1, 0))):
    """The stage run's log for an exact stage with a first-transfer offset of 1 mV and later offsets of
    -0.5 and +0.5 mV."""
    lines = []
    for k, vin in enumerate((0.65, 1.15, 0.85, 1.0, 0.95), 1):
        d2, d3 = later_digits[0][k - 1], later_digits[1][k - 1]
        held = 2 * (vin - VCM) + 1e-3
        held_ba = 2 * held - 0.5 * d2 - 0.5e-3
        held_ab = 2 * held_ba - 0.5 * d3 + 0.5e-3
        lines += [f"sample {k} {vin}", f"held {k} {held}", f"held_ba {k} {held_ba}", f"step_ba {k} {d2}",
                  f"held_ab {k} {held_ab}", f"step_ab {k} {d3}"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_stage_lines_of_an_exact_stage(tmp_path):
    lines = params.stage_lines(stage_log(tmp_path / "run.log"), VCM)
    assert lines["first"]["gain"] == pytest.approx(2.0, abs=1e-9)
    assert lines["first"]["intercept_v"] == pytest.approx({"0": 0.001}, abs=1e-9)
    assert lines["b_to_a"]["intercept_v"] == pytest.approx({"-1": 0.4995, "0": -0.0005, "1": -0.5005}, abs=1e-9)
    assert lines["a_to_b"]["intercept_v"]["0"] == pytest.approx(0.0005, abs=1e-9)


def test_stage_lines_fail_without_every_digit_or_a_residue(tmp_path):
    with pytest.raises(params.RecordError, match="b_to_a transfers took digits"):
        params.stage_lines(stage_log(tmp_path / "run.log", ((0,) * 5, (-1, 1, 0, 1, 0))), VCM)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith("held 5")))
    with pytest.raises(ValueError, match="5 x values for 4 y values"):
        params.stage_lines(str(tmp_path / "run.log"), VCM)


# unrounded codes of the agreement bench

def test_unrounded_code_of_an_ideal_converter_is_the_input_in_lsb():
    vin = ramp(2001)
    parameters = ideal(unit_sigma=0.0)
    assert unrounded_codes(parameters, vin) == pytest.approx(1024 * (vin - 0.4), abs=1e-6)


def test_code_steps_a_quarter_below_each_whole_unrounded_code():
    """The tenth digit rounds D, so D >> 1 reads m from m - 1/4 to m + 3/4 of the unrounded figure."""
    parameters = ideal(unit_sigma=0.0, bit_offset_hi_v=0.0, bit_offset_lo_v=0.0)
    vin = 0.4 + (700 + np.array([-0.3, -0.2, 0.0, 0.5, 0.7, 0.8])) / 1024
    assert list(convert(parameters, vin)) == [699, 700, 700, 700, 700, 701]


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_of_the_first_transfer_moves_the_unrounded_code_by_half_of_it(offset):
    parameters = ideal(unit_sigma=0.0)
    parameters = dataclasses.replace(parameters, first=dataclasses.replace(parameters.first, offset_v=offset))
    vin = np.array([0.5948, 1.2198])
    moved = unrounded_codes(parameters, vin) - 1024 * (vin - 0.4)
    assert moved == pytest.approx([offset / 2 / LSB] * 2, abs=1e-3)


def test_comparison_prints_both_codes_and_the_unrounded_one():
    text = comparison([1.3448, 0.5948], [967, 199], [966, 199], [966.7312, 199.4]).splitlines()
    assert text == ["conversion 1: vin 1.34480 V, transistors 967, model 966 (D/2 966.73)",
                    "conversion 2: vin 0.59480 V, transistors 199, model 199 (D/2 199.40)"]


# ideal code of make convert

@pytest.mark.parametrize("vin, code", [
    (0.9, 512), (0.75, 358), (0.4 + 700.2 / 1024, 700), (0.4 + 700.8 / 1024, 701), (1.3448, 967),
    (0.39, 0), (0.4, 0), (1.4, 1023), (1.41, 1023),
])
def test_ideal_code_of_known_inputs(vin, code):
    """D >> 1 of exact digits reads m from m - 1/4 to m + 3/4 LSB above 0.4 V, and clips at both ends."""
    assert ideal_code(vin) == code


def test_ideal_code_is_the_ideal_model():
    parameters = ideal(unit_sigma=0.0, bit_offset_hi_v=0.0, bit_offset_lo_v=0.0)
    vin = np.linspace(0.41, 1.39, 997)
    assert [ideal_code(v) for v in vin] == [int(code) for code in convert(parameters, vin)]


def run_convert(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "model.convert"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_convert_prints_the_code_and_the_ideal_one(tmp_path):
    (tmp_path / "run.log").write_text("sample 1 0.75000\n")
    (tmp_path / "codes.log").write_text("code 10834 357\ncode 20834 512\n")
    result = run_convert(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "code = 357\nideal_code = 358\n" in result.stdout


@pytest.mark.parametrize("run_log, codes", [
    ("", "code 10834 357\n"),
    ("sample 1 0.75\nsample 2 0.80\n", "code 10834 357\ncode 20834 400\n"),
    ("sample 1 0.75\n", "code 10834 three\n"),
    ("sample 1 0.75\n", None),
])
def test_convert_fails_on_a_missing_or_garbled_run(tmp_path, run_log, codes):
    (tmp_path / "run.log").write_text(run_log)
    if codes is not None:
        (tmp_path / "codes.log").write_text(codes)
    result = run_convert(tmp_path)
    assert result.returncode != 0
    assert "convert:" in result.stderr


# measurement sets that must fail

def test_missing_measurement_set_fails():
    with pytest.raises(MeasurementError, match="comparator.beta is missing"):
        Parameters.from_measurements(measurements("measurements_missing.json"))


def test_garbled_measurement_set_fails():
    with pytest.raises(MeasurementError, match="input_noise_v_rms"):
        Parameters.from_measurements(measurements("measurements_garbled.json"))


def test_a_gain_away_from_the_capacitor_ratio_is_noted():
    """A stage whose measured gain is not 1 + C2/C1 is still modelled from its lines, with a note."""
    data = copy.deepcopy(measurements())
    data["core"]["c2_over_c1_b"] = 1.2
    parameters = Parameters.from_measurements(data)
    assert len(parameters.notes) == 1 and "pair B" in parameters.notes[0]
    assert Parameters.from_measurements(measurements()).notes == ()


@pytest.mark.parametrize("path, value", [
    (("residue", "first", "gain"), "2.0"),
    (("residue", "b_to_a", "gain"), 200.0),
    (("residue", "a_to_b", "intercept_v", "1"), 0.5),
    (("ramps", "fine_slope_v_per_s"), 0.43),
    (("ramps", "fine_slope_min_v_per_s"), 0.5e6),
    (("comparator", "fine_delay_s"), float("nan")),
    (("references", "vrp_v"), 1.15),
    (("core", "units_per_capacitor"), 4.5),
    (("core", "c2_over_c1_b"), 5.0),
])
def test_garbled_figures_fail(path, value):
    data = copy.deepcopy(measurements())
    node = data
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    with pytest.raises(MeasurementError):
        Parameters.from_measurements(data)


def test_records_fail_on_a_garbled_set(tmp_path):
    run = tmp_path / "run"
    (run / "tt").mkdir(parents=True)
    (run / "tt" / "measurements.json").write_text(json.dumps(measurements("measurements_garbled.json")))
    out = tmp_path / "records"
    result = run_records(run, out)
    assert result.returncode != 0
    assert "SNDR" not in result.stdout
    for corner in ("tt", "ss_cold", "ff_hot"):
        for kind in ("spectrum", "linearity"):
            text = (out / f"{corner}_{kind}.txt").read_text()
            assert text.startswith("# Generated by `make model-records`")
            assert "# failed = " in text


def run_records(run, out):
    return subprocess.run([sys.executable, "-m", "model.records", str(run), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)


def test_records_of_equal_sets_and_of_missing_corners(tmp_path):
    run = tmp_path / "run"
    for bench in ("agreement", "model"):
        (run / bench / "tt").mkdir(parents=True)
        (run / bench / "tt" / "measurements.json").write_text(json.dumps(measurements()))
    result = run_records(run, tmp_path / "records")
    assert result.returncode != 0
    records = tmp_path / "records"
    text = (records / "tt_linearity.txt").read_text().splitlines()
    assert text[0].startswith("# Generated by `make model-records`")
    assert any(line.startswith("# Equal sets at") for line in text)
    assert sum(1 for line in text if not line.startswith("#")) == 1022

    # the datasheet reads both records as they are written
    datasheet = datasheet_module()
    linearity = datasheet.read_linearity(str(records / "tt_linearity.txt"))
    spectrum = datasheet.read_spectrum(str(records / "tt_spectrum.txt"))
    assert not linearity["failed"] and not spectrum["failed"]
    assert 55 < spectrum["sndr_db"] < 62
    for corner in ("ss_cold", "ff_hot"):
        assert "# failed = " in (records / f"{corner}_spectrum.txt").read_text()


def datasheet_module():
    specification = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_records_read_only_the_model_benches_sets(tmp_path):
    run = tmp_path / "run"
    (run / "model" / "tt").mkdir(parents=True)
    (run / "model" / "tt" / "measurements.json").write_text(json.dumps(measurements()))
    (run / "controller_flow" / "logs").mkdir(parents=True)
    (run / "controller_flow" / "logs" / "6_report.json").write_text(json.dumps({"corner": None}))
    result = run_records(run, tmp_path / "records")
    assert sorted(path.name for path in (tmp_path / "records").iterdir()) == sorted(
        f"{corner}_{kind}.txt" for corner in ("tt", "ss_cold", "ff_hot") for kind in ("linearity", "spectrum"))
    assert "# failed = " not in (tmp_path / "records" / "tt_spectrum.txt").read_text()
    assert result.returncode != 0


def test_records_refuse_two_different_sets_for_one_corner(tmp_path):
    run = tmp_path / "run"
    other = measurements()
    other["comparator"]["beta"] = 0.30
    for bench, data in (("agreement", measurements()), ("model", other)):
        (run / bench).mkdir(parents=True)
        (run / bench / "measurements.json").write_text(json.dumps(data))
    result = run_records(run, tmp_path / "records")
    assert result.returncode != 0
    assert "differ" in (tmp_path / "records" / "tt_spectrum.txt").read_text()


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_code_density_of_a_reference_step_error(error):
    """A first-transfer step that is 1 mV off for digit +1 moves every input above vrp (1.025 V, code 640
    or 641) by 0.5 mV, 0.512 LSB, against those below: one code there loses or gains 0.512 LSB of width
    (a step that lands mid-code shares it with its neighbour), and the INL spans 0.512 LSB."""
    parameters = ideal(unit_sigma=0.0)
    parameters = dataclasses.replace(parameters, first=dataclasses.replace(parameters.first, step_hi_v=-0.5 + error))
    density = code_density(parameters, 1)
    dnl, inl = density["dnl"], density["inl"]
    near = slice(639 - 1, 643 - 1)
    assert dnl[near].sum() == pytest.approx(-error / 2 / LSB, abs=0.02)
    assert np.abs(np.delete(dnl, range(639 - 1, 643 - 1))).max() < 0.02
    assert inl.max() - inl.min() == pytest.approx(abs(error) / 2 / LSB, abs=0.02)
    assert density["histogram"].sum() == density["samples"]


# agreement bench: the staircase and model benches' runs of the same sign-off run

from model import bench  # noqa: E402

NETLIST = """* The cells of bench {bench}
.subckt inverter a y avdd avss
xn y a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp y a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inverter
.subckt buffer a y avdd avss
x1 a m avdd avss inverter
x2 m y avdd avss inverter
.ends buffer
"""
HEADER = "* {corner}\n.lib models {corner}\n.temp 27\n.param vdd=1.8\n"


def sign_off_run(tmp_path, corner="tt", staircase=True, model=True, staircase_netlist=None, finished=True):
    """A run folder with the agreement bench's corner folder and, as asked, its siblings."""
    spec = tmp_path / "spec"
    ours = spec / "agreement" / corner
    ours.mkdir(parents=True)
    (ours / "cells.spice").write_text(NETLIST.format(bench="agreement"))
    (ours / "header.spice").write_text(HEADER.format(corner=corner))
    if staircase:
        other = spec / "staircase" / corner
        other.mkdir(parents=True)
        # signoff writes the cells in the deck's order and inlines the header into the deck
        blocks = NETLIST.format(bench="staircase").split(".ends inverter\n")
        text = staircase_netlist or (blocks[0].split("\n", 1)[0] + "\n" + blocks[1]
                                     + blocks[0].split("\n", 1)[1] + ".ends inverter\n")
        (other / "cells.spice").write_text(text)
        (other / "run.sp").write_text("* run at tt\n" + HEADER.format(corner=corner).split("\n", 1)[1]
                                      + ".include cells.spice\n.tran 10n 1u\n")
        (other / "run.log").write_text(open(os.path.join(CASES, "staircase_run.log")).read())
        (other / "codes.log").write_text(open(os.path.join(CASES, "staircase_codes.log")).read())
        (other / "post.log").write_text("code_1 = 66\nmax_error_lsb = 0.5\n" if finished else "code_1 = 66\n")
    if model:
        other = spec / "model" / corner
        other.mkdir(parents=True)
        (other / "cells.spice").write_text(NETLIST.format(bench="model"))
        (other / "header.spice").write_text(HEADER.format(corner=corner))
        params.write(measurements(), str(other / "measurements.json"))
    return str(ours), str(ours / "header.spice"), str(ours / "cells.spice")


def refuse(*arguments):
    raise AssertionError("the agreement bench simulated what its sibling runs hold")


STAIRCASE_CODES = [66, 962, 194, 836, 323, 706, 440, 578]


def test_sibling_runs_of_the_same_netlists_in_another_order_are_found(tmp_path):
    folder, header, netlist = sign_off_run(tmp_path)
    assert bench.sibling_run(folder, "staircase", header, netlist).endswith(os.path.join("staircase", "tt"))
    assert bench.sibling_run(folder, "model", header, netlist).endswith(os.path.join("model", "tt"))
    assert bench.finished_staircase(bench.sibling_run(folder, "staircase", header, netlist))[1] == STAIRCASE_CODES


@pytest.mark.parametrize("change", ["w=0.42 l=0.15", "sky130_fd_pr__pfet_01v8 w=0.84"])
def test_a_sibling_run_of_another_netlist_is_not_used(tmp_path, change):
    other = NETLIST.format(bench="staircase").replace(change, change.replace("0.", "0.5", 1))
    folder, header, netlist = sign_off_run(tmp_path, staircase_netlist=other)
    assert bench.sibling_run(folder, "staircase", header, netlist) is None


def test_a_sibling_run_of_another_corner_is_not_used(tmp_path):
    folder, header, netlist = sign_off_run(tmp_path)
    with open(header, "w") as handle:
        handle.write(HEADER.format(corner="ff_hot"))
    assert bench.sibling_run(folder, "staircase", header, netlist) is None
    assert bench.sibling_run(folder, "model", header, netlist) is None


def test_an_unfinished_staircase_run_gives_nothing_yet(tmp_path):
    folder, header, netlist = sign_off_run(tmp_path, finished=False)
    assert bench.finished_staircase(bench.sibling_run(folder, "staircase", header, netlist)) is None


def test_waiting_stops_after_its_count_of_polls():
    calls = []
    assert bench.wait_for(lambda other: calls.append(other), "run", polls=3, pause=0) is None
    assert calls == ["run"] * 3
    answers = iter([None, "found", "late"])
    assert bench.wait_for(lambda other: next(answers), "run", polls=5, pause=0) == "found"


def test_agreement_takes_the_sibling_runs(tmp_path, monkeypatch, capsys):
    folder, header, netlist = sign_off_run(tmp_path)
    monkeypatch.setattr(bench, "transistor_staircase", refuse)
    monkeypatch.setattr(bench, "measurement_set", refuse)
    bench.agreement(folder, header, netlist)
    inputs = [0.4625, 1.3375, 0.5875, 1.2125, 0.7125, 1.0875, 0.8375, 0.9625]
    model = staircase_codes(Parameters.from_measurements(measurements()), inputs)
    expected = max(abs(ours - theirs) for ours, theirs in zip(model, STAIRCASE_CODES))
    out = capsys.readouterr().out
    assert "transistor codes from the staircase bench's run" in out
    assert "measurement set from the model bench's run" in out
    assert f"max_code_difference_lsb = {expected}\n" in out
    assert os.path.exists(os.path.join(folder, "measurements.json"))


def test_agreement_simulates_what_no_sibling_run_holds(tmp_path, monkeypatch, capsys):
    folder, header, netlist = sign_off_run(tmp_path, staircase=False, model=False)
    inputs = [0.4625, 1.3375]
    monkeypatch.setattr(bench, "transistor_staircase", lambda *arguments: (inputs, [0, 1023]))
    monkeypatch.setattr(bench, "measurement_set", lambda *arguments: measurements())
    bench.agreement(folder, header, netlist)
    model = staircase_codes(Parameters.from_measurements(measurements()), inputs)
    out = capsys.readouterr().out
    assert "sibling" not in out and "staircase bench's run" not in out
    assert f"max_code_difference_lsb = {max(model[0], 1023 - model[1])}\n" in out


def test_agreement_fails_on_garbled_sibling_codes(tmp_path, monkeypatch):
    folder, header, netlist = sign_off_run(tmp_path)
    with open(os.path.join(tmp_path, "spec", "staircase", "tt", "codes.log"), "w") as handle:
        handle.write("code 10835 sixty-six\n")
    monkeypatch.setattr(bench, "transistor_staircase", refuse)
    with pytest.raises(params.RecordError):
        bench.agreement(folder, header, netlist)


def test_a_garbled_measurement_set_of_the_model_run_fails(tmp_path):
    folder, header, netlist = sign_off_run(tmp_path)
    with open(os.path.join(tmp_path, "spec", "model", "tt", "measurements.json"), "w") as handle:
        handle.write("{\"gain\": ")
    with pytest.raises(params.RecordError):
        bench.finished_measurements(bench.sibling_run(folder, "model", header, netlist))
