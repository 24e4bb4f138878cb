# ============================================================================
# test_model.py  model bench and sequencer bench measurements
# ============================================================================

import json

import numpy as np
import pytest
from conftest import load_bench

from kavringtune import linearity, spectrum


VREF    = 0.6
LSB     = 2 * VREF / 1024


model = load_bench("model")
seq = load_bench("seq_signoff")


def pair(bit_weights, zero=-VREF * 1023 / 1024):
    bit_weights = np.asarray(bit_weights, dtype=float)
    return {"zero": zero, "onehot": list(zero + bit_weights), "full": zero + bit_weights.sum()}


def ideal_weights():
    return LSB * 2.0 ** np.arange(10)


def with_bit(bit, extra_lsb):
    changed = ideal_weights()
    changed[bit] += extra_lsb * LSB
    return changed


def ideal_pairs():
    return {"a": pair(ideal_weights()), "b": pair(ideal_weights())}


def msb_error_inl(sign):
    """Bit 9 one LSB off on one pair moves the common line's code 1023 by
    half an LSB, and that pair's code 512 furthest from the line."""
    return (512 + sign) * 1023 / (1023 + sign / 2) - 512


# ----------------------------------------------------------------------------
# Charge levels
# ----------------------------------------------------------------------------

def test_ideal_pair_charges_to_plus_and_minus_vref():
    levels = ideal_pairs()["a"]
    low, high = model.charge_levels(levels["zero"], levels["onehot"])
    assert low == pytest.approx(-VREF, rel=1e-12)
    assert high == pytest.approx([VREF] * 10, rel=1e-12)


def test_heavy_bit_raises_only_its_own_level():
    levels = pair(with_bit(3, 1.0))
    low, high = model.charge_levels(levels["zero"], levels["onehot"])
    expected = [VREF] * 10
    expected[3] = VREF + LSB * 2 ** 7
    assert low == pytest.approx(-VREF, rel=1e-12)
    assert high == pytest.approx(expected, rel=1e-12)


def test_parameter_text_holds_every_key_once():
    text = model.parameter_text(ideal_pairs(), residue=0.01, noise_rms=1e-4, noise_seed=5)
    keys = [line.split()[0] for line in text.splitlines() if not line.startswith("#")]
    assert len(keys) == len(set(keys)) == 26
    values = dict(line.split() for line in text.splitlines() if not line.startswith("#"))
    assert float(values["level_high_b_9"]) == pytest.approx(VREF, rel=1e-12)
    assert float(values["residue"]) == pytest.approx(0.01)
    assert values["noise_seed"] == "5"


@pytest.mark.parametrize("options", [{"residue": 1.0}, {"residue_low": -0.1}, {"noise_rms": -1e-3}])
def test_parameter_text_refuses_out_of_range(options):
    with pytest.raises(model.BenchError):
        model.parameter_text(ideal_pairs(), **options)


def test_pair_file_missing_field_fails(tmp_path):
    broken = ideal_pairs()
    del broken["b"]["onehot"]
    path = tmp_path / "pairs.json"
    path.write_text(json.dumps({"one": broken}))
    with pytest.raises(model.BenchError):
        model.load_pairs(path, "one")
    with pytest.raises(model.BenchError):
        model.load_pairs(tmp_path / "absent.json")
    path.write_text('{"a": {"zero": ')
    with pytest.raises(model.BenchError):
        model.load_pairs(path)


# ----------------------------------------------------------------------------
# Levels file
# ----------------------------------------------------------------------------

LEVELS = "0 0 b -5.994e-01\n1 1023 a 5.994e-01\n2 512 b 5.86e-04\nend 3\n"


def test_levels_are_read_in_order():
    pairs, levels = model.read_levels(LEVELS, [0, 1023, 512])
    assert pairs == ["b", "a", "b"]
    assert levels == pytest.approx([-0.5994, 0.5994, 5.86e-4])


@pytest.mark.parametrize("text", [
    LEVELS.replace("end 3\n", ""),
    LEVELS.replace("end 3", "end 4"),
    LEVELS.replace("1 1023 a", "1 1022 a"),
    LEVELS.replace("2 512 b", "3 512 b"),
    LEVELS.replace("5.994e-01\n1", "5.99x4e-01\n1"),
    LEVELS.replace("0 0 b", "0 0 x"),
    LEVELS.replace("5.86e-04", "nan"),
    LEVELS.replace("5.86e-04", "5.86e-04 7"),
    "",
])
def test_garbled_levels_fail(text):
    with pytest.raises(model.BenchError):
        model.read_levels(text, [0, 1023, 512])


def test_ramp_takes_every_code_on_both_pairs():
    codes = model.ramp_codes()
    pairs = ["b" if n % 2 == 0 else "a" for n in range(len(codes))]
    levels = np.array(codes, dtype=float) + np.array([0.5 if p == "b" else 0.0 for p in pairs])
    by_pair = model.ramp_levels(pairs, levels)
    assert by_pair["a"] == pytest.approx(np.arange(1024))
    assert by_pair["b"] == pytest.approx(np.arange(1024) + 0.5)


def test_ramp_on_one_pair_fails():
    codes = model.ramp_codes()
    with pytest.raises(model.BenchError):
        model.ramp_levels(["a"] * len(codes), np.zeros(len(codes)))


# ----------------------------------------------------------------------------
# INL against the common line
# ----------------------------------------------------------------------------

def levels_of(pair_levels):
    zero = pair_levels["zero"]
    return zero + linearity.CODE_BITS @ linearity.weights(zero, pair_levels["onehot"])


@pytest.mark.parametrize("heavy, sign", [("a", 1.0), ("b", 1.0), ("a", -1.0), ("b", -1.0)])
def test_heavy_msb_known_answer(heavy, sign):
    pairs = ideal_pairs()
    pairs[heavy] = pair(with_bit(9, sign))
    result = model.inl_common_line({name: levels_of(levels) for name, levels in pairs.items()})
    assert result["worst"] == pytest.approx(msb_error_inl(sign), abs=1e-9)
    assert abs(result["worst"]) == pytest.approx(0.75, abs=1e-3)
    assert result["worst_at"] == (512, heavy)
    assert result["lsb"] == pytest.approx(LSB * (1 + sign * 0.5 / 1023), rel=1e-12)


def test_common_line_matches_inl_pairs():
    rng = np.random.default_rng(3)
    pairs = {name: pair(ideal_weights() * (1 + 1e-3 * rng.standard_normal(10))) for name in "ab"}
    result = model.inl_common_line({name: levels_of(levels) for name, levels in pairs.items()})
    reference = linearity.inl_pairs(pairs)
    assert result["worst"] == pytest.approx(reference["worst"], abs=1e-9)
    assert result["worst_at"] == reference["worst_at"]


@pytest.mark.parametrize("levels", [np.arange(1023.0), np.r_[np.arange(1023.0), np.nan],
                                    np.arange(1024.0)[::-1]])
def test_common_line_refuses_bad_levels(levels):
    with pytest.raises(ValueError):
        model.inl_common_line({"a": levels})


def test_misfit_of_full_code_keeps_its_sign():
    pairs = ideal_pairs()
    pairs["b"]["full"] += 1.5 * LSB
    pairs["a"]["full"] -= 0.5 * LSB
    assert model.full_code_misfit(pairs, LSB) == pytest.approx(1.5, abs=1e-9)
    pairs["a"]["full"] -= 2.0 * LSB
    assert model.full_code_misfit(pairs, LSB) == pytest.approx(-2.5, abs=1e-9)


@pytest.mark.parametrize("first, second", [(100, 300), (300, 100)])
def test_largest_spur_is_found_in_either_order(first, second):
    time = np.arange(4096)
    record = np.sin(2 * np.pi * 67 * time / 4096) + 1e-3 * np.sin(2 * np.pi * first * time / 4096) \
        + 3e-4 * np.sin(2 * np.pi * second * time / 4096)
    assert model.largest_spur_bin(record, 67) == first


# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

def figures_of(pairs, run_dir):
    return dict(model.measure(pairs, run_dir))


def test_ideal_model_is_linear_and_quantised_only(tmp_path):
    figures = figures_of(ideal_pairs(), tmp_path)
    assert figures["inl_lsb"] < 1e-6
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-9)
    tone = spectrum.sine_codes(4096, 67, 10).astype(float)
    assert figures["sfdr_db"] == pytest.approx(spectrum.sfdr_db(tone, 67), abs=1e-6)


def test_model_shows_heavy_msb(tmp_path):
    pairs = ideal_pairs()
    pairs["b"] = pair(with_bit(9, -1.0))
    figures = figures_of(pairs, tmp_path)
    assert figures["inl_signed_lsb"] == pytest.approx(msb_error_inl(-1.0), abs=1e-6)
    assert figures["inl_code"] == 512
    assert figures["inl_on_pair_b"] == 1
    assert figures["inl_pair_a_lsb"] == pytest.approx(1023 * 1023 / 1022.5 - 1023, abs=1e-6)


def test_pair_offset_sets_the_nyquist_spur(tmp_path):
    pairs = ideal_pairs()
    pairs["b"] = pair(ideal_weights(), zero=pairs["b"]["zero"] + 4 * LSB)
    figures = figures_of(pairs, tmp_path)
    assert figures["pair_offset_lsb"] == pytest.approx(4.0, abs=1e-6)
    assert figures["sfdr_spur_bin"] == 2048

    # the offset alternates over the record, so it stands at half its size
    # in the Nyquist bin after the single-sided scaling
    tone = spectrum.sine_codes(4096, 67, 10).astype(float)
    first_pair_b = np.arange(4096) % 2 == 0
    expected = spectrum.sfdr_db(tone + 4.0 * first_pair_b, 67)
    assert figures["sfdr_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("residue_low", "residue_lo"),
    lambda text: text.replace("noise_rms", "# noise_rms"),
    lambda text: text + "residue 0.0\n",
    lambda text: text.replace("level_low_b   ", "level_low_b 0.1x"),
])
def test_garbled_parameter_file_stops_the_model(tmp_path, garble):
    parameters = tmp_path / "params.txt"
    parameters.write_text(garble(model.parameter_text(ideal_pairs())))
    image = model.compile_model(tmp_path)
    with pytest.raises(model.BenchError):
        model.run_codes(image, tmp_path, parameters, [0, 1023], "garbled")


def test_bench_needs_a_work_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = tmp_path / "pairs.json"
    path.write_text(json.dumps(ideal_pairs()))
    with pytest.raises(model.BenchError):
        model.main(["--pairs", str(path)])
    with pytest.raises(SystemExit):
        model.main(["--key", "sample_1"])


# ----------------------------------------------------------------------------
# Sequencer bench output
# ----------------------------------------------------------------------------

SEQ_OUTPUT = ("FAIL 10.000 ns: conversion 1 cycle 18: feedback_b is 0, expected 1\n"
              "checked_levels = 8490\nconversions = 357\nfailures = 1\nunknown_outputs = 0\n")


def test_sequencer_figures_are_read():
    assert seq.read_figures(SEQ_OUTPUT) == {"checked_levels": 8490, "conversions": 357,
                                            "failures": 1, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    SEQ_OUTPUT.replace("unknown_outputs = 0\n", ""),
    SEQ_OUTPUT.replace("failures = 1", "failures = one"),
    SEQ_OUTPUT.replace("failures = 1", "failures = -1"),
    SEQ_OUTPUT + "failures = 0\n",
    SEQ_OUTPUT + "VCD info: dumpfile opened\n",
    "",
])
def test_garbled_sequencer_output_fails(text):
    with pytest.raises(seq.BenchError):
        seq.read_figures(text)
