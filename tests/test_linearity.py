# ============================================================================
# test_linearity.py  bit weights, DNL and INL on synthetic levels
# ============================================================================

import numpy as np
import pytest

from kavringtune.linearity import (code_level, dnl_carries, dnl_measured,
                                   fit_error_lsb, inl_endpoint, inl_pairs,
                                   lsb_endpoint, weights)


LSB    = 1.172e-3
ZERO   = 0.3
BINARY = LSB * 2.0 ** np.arange(10)


def pair(bit_weights, zero=ZERO):
    bit_weights = np.asarray(bit_weights, dtype=float)
    return {"zero": zero, "onehot": list(zero + bit_weights),
            "full": zero + bit_weights.sum()}


def with_bit(bit, extra_lsb, base=BINARY):
    changed = base.copy()
    changed[bit] += extra_lsb * LSB
    return changed


def ideal_levels():
    return ZERO + LSB * np.arange(1024)


# ----------------------------------------------------------------------------
# Weights and levels
# ----------------------------------------------------------------------------

def test_weights_recover_synthetic_set():
    rng = np.random.default_rng(7)
    known = BINARY * (1 + 0.01 * rng.standard_normal(10))
    recovered = weights(ZERO, ZERO + known)
    np.testing.assert_allclose(recovered, known, rtol=0, atol=1e-15)
    assert code_level(ZERO, known, 0b1000000101) == \
        pytest.approx(ZERO + known[0] + known[2] + known[9])


def test_lsb_endpoint():
    assert lsb_endpoint(0.3, 0.3 + 1023 * LSB) == pytest.approx(LSB)
    with pytest.raises(ValueError):
        lsb_endpoint(0.3, 0.3)
    with pytest.raises(ValueError):
        lsb_endpoint(0.3 + 1023 * LSB, 0.3)


@pytest.mark.parametrize("call", [
    lambda: weights(ZERO, BINARY[:9]),
    lambda: weights(float("nan"), BINARY),
    lambda: code_level(ZERO, BINARY, 1024),
    lambda: code_level(ZERO, BINARY, -1),
    lambda: code_level(ZERO, BINARY, 3.0),
])
def test_level_inputs_checked(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# DNL at the carries
# ----------------------------------------------------------------------------

def test_ideal_weights_have_no_dnl_or_inl():
    pairs = {"a": pair(BINARY), "b": pair(BINARY)}
    dnl = dnl_carries(pairs)
    inl = inl_pairs(pairs)
    assert len(dnl["table"]) == 3 * 4
    assert abs(dnl["worst"]) < 1e-9
    assert abs(inl["worst"]) < 1e-9
    np.testing.assert_allclose(inl_endpoint(ideal_levels()), 0, atol=1e-9)


@pytest.mark.parametrize("error", [2e-4, -2e-4])
def test_radix_error_at_511(error):
    bit_weights = LSB * (2 * (1 + error)) ** np.arange(10)
    dnl = dnl_carries({"a": pair(bit_weights)})

    # MSB step less the nine lower bits, over the endpoint LSB
    lsb = sum(bit_weights) / 1023
    expected = (bit_weights[9] - sum(bit_weights[:9])) / lsb - 1
    assert dnl["table"][(511, "a", "a")] == pytest.approx(expected, rel=1e-9)
    assert dnl["table"][(511, "a", "a")] == pytest.approx(1014 * error,
                                                          rel=0.01)
    assert dnl["worst_at"] == (511, "a", "a")
    assert np.sign(dnl["worst"]) == np.sign(error)


def test_halved_weight():
    halved = BINARY.copy()
    halved[2] /= 2
    dnl = dnl_carries({"a": pair(halved)})
    expected = 3 * 1023 / 1021 - 1
    for carry in (255, 511, 767):
        assert dnl["table"][(carry, "a", "a")] == pytest.approx(expected)
    assert dnl["worst"] == pytest.approx(expected)
    assert dnl["worst_at"] == (255, "a", "a")


def test_swapped_bits():
    swapped = BINARY.copy()
    swapped[[4, 5]] = swapped[[5, 4]]
    inl = inl_pairs({"a": pair(BINARY), "b": pair(swapped)})
    assert inl["worst"] == pytest.approx(16.0)
    assert inl["worst_at"] == (16, "b")
    assert inl["per_pair"]["b"][32] == pytest.approx(-16.0)
    np.testing.assert_allclose(inl["per_pair"]["a"], 0, atol=1e-9)

    levels = ZERO + np.array([code_level(0, swapped, code)
                              for code in range(1024)])
    endpoint = inl_endpoint(levels)
    assert endpoint[16] == pytest.approx(16.0)
    assert endpoint[32] == pytest.approx(-16.0)


def test_pair_offset_shows_only_across_pairs():
    pairs = {"a": pair(BINARY, ZERO - 0.3 * LSB),
             "b": pair(BINARY, ZERO + 0.3 * LSB)}
    dnl = dnl_carries(pairs)
    for carry in (255, 511, 767):
        assert dnl["table"][(carry, "a", "a")] == pytest.approx(0, abs=1e-9)
        assert dnl["table"][(carry, "b", "b")] == pytest.approx(0, abs=1e-9)
        assert dnl["table"][(carry, "a", "b")] == pytest.approx(0.6)
        assert dnl["table"][(carry, "b", "a")] == pytest.approx(-0.6)
    assert dnl["worst"] == pytest.approx(0.6)
    assert dnl["worst_at"] == (255, "a", "b")


@pytest.mark.parametrize("extra_a, extra_b, worst, worst_at", [
    (0.4, 0.1, 0.4, (511, "a", "a")),
    (0.1, 0.4, 0.4, (511, "a", "b")),
    (-0.4, -0.1, -0.4, (511, "a", "a")),
    (-0.1, -0.4, -0.4, (511, "a", "b")),
])
def test_dnl_worst_pick(extra_a, extra_b, worst, worst_at):
    pairs = {"a": pair(with_bit(9, extra_a)), "b": pair(with_bit(9, extra_b))}
    dnl = dnl_carries(pairs)
    assert dnl["worst"] == pytest.approx(worst, abs=1e-3)
    assert dnl["worst_at"] == worst_at

    # the MSB difference between pairs shows across 767/768
    assert dnl["table"][(767, "a", "b")] == \
        pytest.approx(extra_b - extra_a, abs=1e-3)


@pytest.mark.parametrize("change", [
    lambda pairs: pairs["a"].update(zero=float("nan")),
    lambda pairs: pairs["b"]["onehot"].pop(),
    lambda pairs: pairs["a"].pop("full"),
    lambda pairs: [entry.update(full=ZERO) for entry in pairs.values()],
    lambda pairs: [entry.update(full=ZERO - 1023 * LSB)
                   for entry in pairs.values()],
])
def test_dnl_rejects_bad_levels(change):
    pairs = {"a": pair(BINARY), "b": pair(BINARY)}
    change(pairs)
    with pytest.raises(ValueError):
        dnl_carries(pairs)
    with pytest.raises(ValueError):
        inl_pairs(pairs)


def test_dnl_rejects_bad_carry():
    with pytest.raises(ValueError):
        dnl_carries({"a": pair(BINARY)}, carries=(1023,))
    with pytest.raises(ValueError):
        dnl_carries({}, carries=(511,))


# ----------------------------------------------------------------------------
# INL and fit error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("extra_a, extra_b, worst, pair_name", [
    (0.8, -1.2, -1.2, "b"),
    (-1.2, 0.8, -1.2, "a"),
    (1.2, -0.8, 1.2, "a"),
    (-0.8, 1.2, 1.2, "b"),
])
def test_inl_worst_pick(extra_a, extra_b, worst, pair_name):
    pairs = {"a": pair(with_bit(4, extra_a)), "b": pair(with_bit(4, extra_b))}
    inl = inl_pairs(pairs)
    assert inl["worst"] == pytest.approx(worst, abs=0.01)
    assert inl["worst_at"] == (16, pair_name)


def test_inl_endpoint_known_bump():
    levels = ideal_levels() * 2
    levels[300] += 0.7 * 2 * LSB
    inl = inl_endpoint(levels)
    assert inl[300] == pytest.approx(0.7)
    assert np.max(np.abs(np.delete(inl, 300))) < 1e-9
    with pytest.raises(ValueError):
        inl_endpoint(levels[:1023])
    with pytest.raises(ValueError):
        inl_endpoint(levels[::-1])


RUN_CODES = [0, 1023, 512, 511, 255, 256]


def run_levels(errors_lsb):
    return [ZERO + (code + errors_lsb.get(code, 0)) * LSB
            for code in RUN_CODES]


def test_fit_error_recovers_known_errors():
    fit = fit_error_lsb(RUN_CODES, run_levels({512: 0.3, 255: -0.45}))
    assert fit["errors"][512] == pytest.approx(0.3)
    assert fit["errors"][255] == pytest.approx(-0.45)
    assert fit["errors"][0] == pytest.approx(0, abs=1e-12)
    assert fit["worst"] == pytest.approx(-0.45)
    assert fit["worst_code"] == 255

    fit = fit_error_lsb(RUN_CODES, run_levels({512: 0.45, 255: -0.3}))
    assert fit["worst"] == pytest.approx(0.45)
    assert fit["worst_code"] == 512


@pytest.mark.parametrize("codes, levels", [
    ([1023, 512, 511], [0.9, 0.6, 0.6]),
    ([0, 512, 511], [0.3, 0.6, 0.6]),
    ([0, 1023], [0.9, 0.3]),
    ([0, 1023], [0.3, 0.3]),
    ([0, 1023, 512], [0.3, 0.9]),
    ([0, 1023, 512], [0.3, 0.9, float("nan")]),
    ([0, 1023, 512, 512], [0.3, 0.9, 0.6, 0.6]),
    ([0.0, 1023.0], [0.3, 0.9]),
])
def test_fit_error_rejects_bad_run(codes, levels):
    with pytest.raises(ValueError):
        fit_error_lsb(codes, levels)


# ----------------------------------------------------------------------------
# DNL of converted carry codes
# ----------------------------------------------------------------------------

MEASURED = (0, 255, 256, 511, 512, 767, 768, 1023)


def converted(offset_lsb=0.0, steps=None):
    """Ideal levels of the carry codes, with extra LSB added above a carry."""
    levels = {code: ZERO + (code + offset_lsb) * LSB for code in MEASURED}
    for carry, extra in (steps or {}).items():
        for code in MEASURED:
            if carry < code < 1023:
                levels[code] += extra * LSB
    return levels


def test_measured_dnl_known_answer():
    dnl = dnl_measured({"a": converted(steps={511: -0.8})})
    assert dnl["table"][(511, "a", "a")] == pytest.approx(-0.8, abs=1e-9)
    assert dnl["table"][(255, "a", "a")] == pytest.approx(0.0, abs=1e-9)
    assert dnl["worst"] == pytest.approx(-0.8, abs=1e-9)
    assert dnl["worst_at"] == (511, "a", "a")
    assert dnl["lsb"] == pytest.approx(LSB)


def test_measured_dnl_sees_pair_offset_across_pairs():
    dnl = dnl_measured({"a": converted(-0.3), "b": converted(0.3)})
    assert dnl["table"][(767, "a", "b")] == pytest.approx(0.6, abs=1e-9)
    assert dnl["table"][(767, "b", "a")] == pytest.approx(-0.6, abs=1e-9)
    assert dnl["table"][(767, "a", "a")] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step_a, step_b, worst, worst_at", [
    (0.4, 0.1, 0.4, (255, "a", "a")),
    (0.1, 0.4, 0.4, (255, "a", "b")),
    (-0.4, -0.1, -0.4, (255, "a", "a")),
    (-0.1, -0.4, -0.4, (255, "a", "b")),
])
def test_measured_dnl_worst_pick(step_a, step_b, worst, worst_at):
    dnl = dnl_measured({"a": converted(steps={255: step_a}),
                        "b": converted(steps={255: step_b})})
    assert dnl["worst"] == pytest.approx(worst, abs=1e-6)
    assert dnl["worst_at"] == worst_at


@pytest.mark.parametrize("change", [
    lambda levels: levels["a"].pop(512),
    lambda levels: levels["b"].pop(1023),
    lambda levels: levels["a"].update({767: float("nan")}),
    lambda levels: levels["a"].update({767: None}),
    lambda levels: [pair.update({1023: ZERO}) for pair in levels.values()],
])
def test_measured_dnl_rejects_bad_levels(change):
    levels = {"a": converted(), "b": converted()}
    change(levels)
    with pytest.raises(ValueError):
        dnl_measured(levels)


def test_measured_dnl_rejects_bad_carry():
    with pytest.raises(ValueError):
        dnl_measured({"a": converted()}, carries=(1023,))
    with pytest.raises(ValueError):
        dnl_measured({}, carries=(511,))
