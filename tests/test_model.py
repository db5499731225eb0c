# ==============================================================================
# test_model.py   known answers for the converter model
# ==============================================================================

import json
import math

import numpy as np
import pytest

from isard import measure, model, modelbench, records

UNIT = 1e-15
VREF = 1.5
LSB = VREF / 1024


def ideal(**changes):
    values = dict(bit_farads=[UNIT * (1 << bit) for bit in range(9, -1, -1)] + [UNIT],
                  parasitic_farads=0.0, temp_c=27.0, vref=VREF, vcm=0.6)
    values.update(changes)
    return model.Parameters(**values)


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def test_ideal_array_gives_every_code_centre():
    codes = np.arange(1024)
    converted = model.convert(ideal(), (codes + 0.5) * LSB, noise=False)
    assert np.array_equal(converted, codes)


def test_parasitic_attenuates_but_keeps_codes():
    params = ideal(parasitic_farads=256 * UNIT)
    assert model.attenuation(params) == pytest.approx(1024 / 1280)
    codes = np.array([0, 1, 511, 512, 1023])
    assert np.array_equal(model.convert(params, (codes + 0.5) * LSB, noise=False), codes)


def test_offset_sign_and_referral():
    # a flip level of +1.2 LSB at the comparator, through alpha 0.8, reads the input 1.5 LSB low
    params = ideal(parasitic_farads=256 * UNIT, offset_v=1.2 * LSB)
    assert model.convert(params, [500.75 * LSB], noise=False)[0] == 499
    params = ideal(parasitic_farads=256 * UNIT, offset_v=-1.2 * LSB)
    assert model.convert(params, [500.25 * LSB], noise=False)[0] == 501


def test_leakage_sign():
    # a held input that rises by 2 LSB over the frame reads high in the late bits
    params = ideal(leakage_v_per_s=2 * LSB / (12 / 600e3))
    assert model.convert(params, [500.5 * LSB], noise=False)[0] > 500


def test_tracking_lag_sign():
    params = ideal(tracking_tau=[10e-9])
    held = model.sampled(params, np.array([0.75]), np.array([1e5]))
    assert held[0] == pytest.approx(0.75 - 1e-3)


def test_ktc_known_capacitance():
    params = ideal(bit_farads=[1e-12 * (1 << bit) / 1024 for bit in range(9, -1, -1)] + [1e-12 / 1024])
    assert model.ktc_input_v(params) == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=1e-6)
    doubled = ideal(bit_farads=params.bit_farads, parasitic_farads=1e-12)
    # twice the capacitance at the top plate and alpha 0.5: sqrt(2) more at the input
    assert model.ktc_input_v(doubled) == pytest.approx(math.sqrt(2) * model.ktc_input_v(params), rel=1e-6)


def test_mismatch_is_seeded_and_scaled():
    params = ideal()
    first, again = model.mismatched(params, 7), model.mismatched(params, 7)
    assert first == again
    spread = [model.mismatched(params, seed)[0] / params.bit_farads[0] - 1 for seed in range(200)]
    assert np.std(spread) == pytest.approx(model.MIM_MATCHING_UM / math.sqrt(512), rel=0.2)


# ------------------------------------------------------------------------------
# Spectrum and linearity
# ------------------------------------------------------------------------------

def test_sndr_of_known_tone():
    points, cycles = 4096, 1021
    phase = 2 * np.pi * cycles * np.arange(points) / points
    noise = np.random.default_rng(3).standard_normal(points)
    record = np.sin(phase) + 0.01 * noise
    assert model.sndr_db(record, cycles) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.3)


def test_ideal_quantizer_sndr():
    sndr, _, _ = model.simulate_sndr(ideal(), points=4096, noise=False, mismatch_seed=None)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 + 20 * math.log10(0.99), abs=0.5)


def test_harmonic_of_known_tone():
    points, cycles = 1024, 511
    phase = 2 * np.pi * cycles * np.arange(points) / points
    record = np.sin(phase) + 0.01 * np.sin(2 * phase)
    assert model.harmonic_dbc(record, cycles, 2) == pytest.approx(-40, abs=0.01)


def test_coherent_tone_near_target():
    cycles, frequency = model.coherent_tone(1024, 50e3, 25e3)
    assert cycles == 511 and frequency == pytest.approx(24951.17, abs=0.1)


def test_dnl_inl_of_one_wide_code():
    levels = np.arange(1, 11, dtype=float)
    levels[5:] += 1.0
    dnl, inl = model.dnl_inl(levels)
    # end points 10 apart over 9 steps: an LSB of 10/9
    assert dnl == pytest.approx([-0.1] * 4 + [0.8] + [-0.1] * 4)
    assert inl[5] == pytest.approx(5 * 9 / 10 + 9 / 10 - 5)


def test_falling_levels_fail():
    with pytest.raises(model.ModelError):
        model.dnl_inl([1.0, 3.0, 2.0])


# ------------------------------------------------------------------------------
# Missing or garbled parameters
# ------------------------------------------------------------------------------

def test_missing_capacitor_fails():
    with pytest.raises(model.ModelError):
        model.convert(ideal(bit_farads=[UNIT] * 10), [0.5], noise=False)


def test_garbled_parameter_fails():
    for changes in (dict(temp_c=float("nan")), dict(comparator_noise_v="0.3m"), dict(vref=-1.5)):
        with pytest.raises(model.ModelError):
            model.convert(ideal(**changes), [0.5], noise=False)


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def array_log(total, ratios):
    lines = [f"ratio_{name} = {ratio:.6e}" for name, ratio in zip(modelbench.BOTTOMS, ratios)]
    lines.append(f"top_volts = {1 / (2 * math.pi * modelbench.ARRAY_HZ * total):.6e}")
    return "\n".join(lines)


def test_array_capacitances_known():
    bits = [UNIT * (1 << bit) for bit in range(9, -1, -1)] + [UNIT]
    total = sum(bits) + 200 * UNIT
    found, parasitic = modelbench.array_capacitances(array_log(total, [bit / total for bit in bits]))
    assert found == pytest.approx(bits, rel=1e-5)
    assert parasitic == pytest.approx(200 * UNIT, rel=1e-3)


def test_array_capacitances_missing_fails():
    bits = [UNIT * (1 << bit) for bit in range(9, -1, -1)] + [UNIT]
    text = array_log(sum(bits) * 1.1, [bit / (sum(bits) * 1.1) for bit in bits])
    with pytest.raises(measure.MeasureError):
        modelbench.array_capacitances("\n".join(line for line in text.splitlines() if "ratio_b4" not in line))
    with pytest.raises(measure.MeasureError):
        modelbench.array_capacitances(text.replace("top_volts", "top_garbled"))


def test_agreement_picks_worst_in_both_orders():
    params = ideal()
    inputs = [(code + 0.5) * LSB for code in (10, 500, 900)]
    assert modelbench.agreement(params, inputs, [10, 502, 899])[0] == 2
    assert modelbench.agreement(params, inputs, [8, 500, 901])[0] == 2
    assert modelbench.agreement(params, inputs, [10, 500, 900])[0] == 0


# ------------------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------------------

def write_parameters(folder, corner, values):
    path = folder / corner / "spec" / "model" / corner
    path.mkdir(parents=True)
    (path / "model_parameters.json").write_text(values)


def test_records_read_parameters(tmp_path):
    write_parameters(tmp_path, "tt", json.dumps(ideal().__dict__))
    corners = records.load(str(tmp_path))
    assert list(corners) == ["tt"] and corners["tt"].vref == VREF


def test_records_missing_or_garbled_fail(tmp_path):
    with pytest.raises(model.ModelError):
        records.load(str(tmp_path))
    write_parameters(tmp_path, "tt", json.dumps(ideal().__dict__).replace("vref", "vrfe"))
    with pytest.raises(model.ModelError):
        records.load(str(tmp_path))


def test_noise_terms_referred_to_input():
    terms, _, _ = modelbench.noise_terms(ideal(comparator_noise_v=1e-3))
    assert terms["quantization_uv"] == pytest.approx(1e6 * LSB / math.sqrt(12))
    assert terms["comparator_uv"] == pytest.approx(1000)
    halved, _, _ = modelbench.noise_terms(ideal(comparator_noise_v=1e-3, parasitic_farads=1024 * UNIT))
    assert halved["comparator_uv"] == pytest.approx(2000)
    assert 0 < terms["mismatch_uv"] < 1e6 * LSB


def test_end_point_inl_with_missing_code():
    levels = [1.0, 2.0, 2.0, 4.0, 5.0]
    assert list(modelbench.end_point_inl(levels)) == pytest.approx([0.0, 0.0, -1.0, 0.0, 0.0])
    assert list(modelbench.end_point_inl([1.0, 2.5, 3.5, 4.0, 5.0])) == pytest.approx([0.0, 0.5, 0.5, 0.0, 0.0])


@pytest.mark.parametrize("levels", [[1.0, 3.0, 2.0, 4.0], [4.0, 3.0, 2.0, 1.0], [1.0, 2.0], [1.0, float("nan"), 3.0]])
def test_end_point_inl_falling_or_garbled_fails(levels):
    with pytest.raises(measure.MeasureError):
        modelbench.end_point_inl(levels)


def test_short_bit_keeps_noise_terms_and_lowers_sndr():
    short = ideal(bit_farads=[UNIT * (1 << bit) for bit in range(9, 2, -1)] + [2 * UNIT, 2 * UNIT, UNIT, 3 * UNIT])
    terms, _, _ = modelbench.noise_terms(short)
    clean, _, _ = model.simulate_sndr(ideal(), noise=False, mismatch_seed=None)
    faulty, _, _ = model.simulate_sndr(short, noise=False, mismatch_seed=None)
    assert terms["mismatch_uv"] > 1e6 * LSB
    assert faulty < clean - 6
