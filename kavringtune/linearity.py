# ============================================================================
# linearity.py  bit weights, DNL and INL of the 10-bit DAC
# ============================================================================

from collections.abc import Mapping

import numpy as np

from kavringtune.waveform import finite_scalar


BITS        = 10
FULL_CODE   = 2 ** BITS - 1
CODES       = np.arange(FULL_CODE + 1)
CODE_BITS   = (CODES[:, None] >> np.arange(BITS)) & 1
CARRIES     = (255, 511, 767)
PAIR_FIELDS = ("zero", "onehot", "full")
TIE_LSB     = 1e-9


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _code(code):
    if isinstance(code, (bool, np.bool_)) \
            or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code must be an integer, not {code!r}")
    if not 0 <= code <= FULL_CODE:
        raise ValueError(f"code {code} outside 0 .. {FULL_CODE}")
    return int(code)


def _bit_values(values, name):
    array = np.asarray(values, dtype=float)
    if array.shape != (BITS,):
        raise ValueError(f"{name} must hold {BITS} values, not shape "
                         f"{array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _positive_lsb(level_zero, level_full):
    lsb = (level_full - level_zero) / FULL_CODE
    if not np.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"full scale from {level_zero:g} to {level_full:g} "
                         "is zero or reversed")
    return lsb


def _pair_set(pairs):
    if not isinstance(pairs, Mapping) or not pairs:
        raise ValueError("pairs must be a non-empty dict of pair levels")
    checked = {}
    for name, pair in pairs.items():
        if not isinstance(pair, Mapping):
            raise ValueError(f"pair {name!r} must be a dict of levels")
        missing = [field for field in PAIR_FIELDS if field not in pair]
        if missing:
            raise ValueError(f"pair {name!r} lacks {', '.join(missing)}")
        zero = finite_scalar(pair["zero"], f"pair {name!r} zero level")
        full = finite_scalar(pair["full"], f"pair {name!r} full level")
        onehot = _bit_values(pair["onehot"], f"pair {name!r} one-hot levels")
        checked[name] = (zero, onehot - zero, full)
    return checked


def _endpoint_set(pairs):
    if not isinstance(pairs, Mapping) or not pairs:
        raise ValueError("pairs must be a non-empty dict of pair levels")
    checked = {}
    for name, pair in pairs.items():
        if not isinstance(pair, Mapping) or "zero" not in pair or "full" not in pair:
            raise ValueError(f"pair {name!r} must give its zero and full levels")
        checked[name] = (finite_scalar(pair["zero"], f"pair {name!r} zero level"), None,
                         finite_scalar(pair["full"], f"pair {name!r} full level"))
    return checked


def _common_line(checked):
    zero = np.mean([entry[0] for entry in checked.values()])
    full = np.mean([entry[2] for entry in checked.values()])
    return zero, _positive_lsb(zero, full)


def _signed_worst(values):
    values = np.asarray(values, dtype=float)
    magnitude = np.abs(values)

    # ties within rounding noise go to the first entry, so that the reported
    # location does not depend on the last bit of a sum
    index = int(np.flatnonzero(magnitude >= magnitude.max() - TIE_LSB)[0])
    return float(values[index]), index


# ----------------------------------------------------------------------------
# Weights and levels
# ----------------------------------------------------------------------------

def weights(level_zero, onehot_levels):
    """Bit weights, LSB first, from code 0 and the one-hot codes."""
    level_zero = finite_scalar(level_zero, "level_zero")
    return _bit_values(onehot_levels, "onehot_levels") - level_zero


def code_level(level_zero, weights, code):
    """Level of a code built from the zero level and the bit weights."""
    level_zero = finite_scalar(level_zero, "level_zero")
    weights = _bit_values(weights, "weights")
    code = _code(code)
    return float(level_zero + np.dot(CODE_BITS[code], weights))


def lsb_endpoint(level_zero, level_full):
    """LSB of the line through codes 0 and 1023."""
    level_zero = finite_scalar(level_zero, "level_zero")
    level_full = finite_scalar(level_full, "level_full")
    return float(_positive_lsb(level_zero, level_full))


# ----------------------------------------------------------------------------
# DNL at the major carries
# ----------------------------------------------------------------------------

def dnl_carries(pairs, carries=CARRIES):
    """DNL across each carry for every ordered pair combination."""
    checked = _pair_set(pairs)
    carries = _carry_list(carries)
    _, lsb = _common_line(checked)

    levels = {name: {code: code_level(zero, bit_weights, code)
                     for carry in carries for code in (carry, carry + 1)}
              for name, (zero, bit_weights, _) in checked.items()}
    return _carry_dnl(levels, carries, lsb)


def dnl_measured(levels, carries=CARRIES):
    """DNL across each carry from converted codes, every ordered pair
    combination.

    levels maps each pair to its converted codes and their levels, and must
    hold codes 0 and 1023 and both codes of every carry. The LSB is that of
    the common endpoint line of all pairs.
    """
    carries = _carry_list(carries)
    needed = sorted({0, FULL_CODE, *carries, *(carry + 1 for carry in carries)})
    checked = _code_levels(levels, needed)
    _, lsb = _common_line({name: (pair[0], None, pair[FULL_CODE])
                           for name, pair in checked.items()})
    return _carry_dnl(checked, carries, lsb)


def _carry_list(carries):
    carries = [_code(carry) for carry in carries]
    if not carries:
        raise ValueError("no carry given")
    if any(carry == FULL_CODE for carry in carries):
        raise ValueError(f"carry {FULL_CODE} has no next code")
    return carries


def _carry_dnl(levels, carries, lsb):
    table = {}
    for carry in carries:
        for low_name, low in levels.items():
            for high_name, high in levels.items():
                table[(carry, low_name, high_name)] = float(
                    (high[carry + 1] - low[carry]) / lsb - 1)

    keys = list(table)
    worst, index = _signed_worst([table[key] for key in keys])
    return {"worst": worst, "worst_at": keys[index], "table": table, "lsb": float(lsb)}


def _code_levels(levels, needed):
    if not isinstance(levels, Mapping) or not levels:
        raise ValueError("levels must be a non-empty dict of pairs")
    checked = {}
    for name, pair in levels.items():
        if not isinstance(pair, Mapping):
            raise ValueError(f"pair {name!r} must map codes to levels")
        missing = [code for code in needed if code not in pair]
        if missing:
            raise ValueError(f"pair {name!r} lacks codes {missing}")
        checked[name] = {code: finite_scalar(pair[code], f"pair {name!r} code {code}")
                         for code in needed}
    return checked


# ----------------------------------------------------------------------------
# Repeatability of code 0
# ----------------------------------------------------------------------------

def first_conversion(pairs, repeats):
    """Worst change of a pair's code-0 level between two conversions.

    pairs holds each pair's first conversion of code 0 as "zero" and its
    code 1023 as "full", and repeats each pair's later code-0 level. The
    change is in LSB of the common endpoint line and keeps its sign
    (repeat - first).
    """
    checked = _endpoint_set(pairs)
    if not isinstance(repeats, Mapping) or set(repeats) != set(checked):
        raise ValueError(f"repeats must give a level for exactly the pairs {sorted(checked)}")
    _, lsb = _common_line(checked)

    names = list(checked)
    changes = [(finite_scalar(repeats[name], f"pair {name!r} repeat") - checked[name][0]) / lsb
               for name in names]
    worst, index = _signed_worst(changes)
    return {"worst": worst, "worst_at": names[index]}


# ----------------------------------------------------------------------------
# INL and fit error
# ----------------------------------------------------------------------------

def inl_endpoint(levels):
    """INL in LSB of 1024 levels against the line through codes 0 and 1023."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (FULL_CODE + 1,):
        raise ValueError(f"levels must hold {FULL_CODE + 1} values, not "
                         f"shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold a non-finite value")
    lsb = _positive_lsb(levels[0], levels[-1])
    return (levels - levels[0]) / lsb - CODES


def inl_pairs(pairs):
    """INL of every pair over all codes against one common endpoint line."""
    checked = _pair_set(pairs)
    zero, lsb = _common_line(checked)

    per_pair = {}
    for name, (pair_zero, pair_weights, _) in checked.items():
        levels = pair_zero + CODE_BITS @ pair_weights
        per_pair[name] = (levels - zero) / lsb - CODES

    names = list(per_pair)
    stacked = np.stack([per_pair[name] for name in names])
    worst, index = _signed_worst(stacked.ravel())
    pair_index, code = divmod(index, FULL_CODE + 1)
    return {"worst": worst, "worst_at": (int(code), names[pair_index]),
            "per_pair": per_pair}


def fit_error_lsb(codes, levels):
    """Error in LSB of each run code against the 0 to 1023 line."""
    code_array = np.asarray(codes)
    if code_array.ndim != 1 or code_array.dtype.kind not in "iu":
        raise ValueError("codes must be a one-dimensional list of integers")
    codes = [_code(code) for code in code_array.tolist()]
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(codes),):
        raise ValueError(f"{len(codes)} codes but levels of shape "
                         f"{levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold a non-finite value")
    if len(set(codes)) != len(codes):
        raise ValueError("codes repeat")
    if 0 not in codes or FULL_CODE not in codes:
        raise ValueError(f"codes must include 0 and {FULL_CODE}")

    by_code = dict(zip(codes, levels))
    lsb = _positive_lsb(by_code[0], by_code[FULL_CODE])
    errors = {code: float((level - by_code[0]) / lsb - code)
              for code, level in by_code.items()}

    worst, index = _signed_worst([errors[code] for code in codes])
    return {"worst": worst, "worst_code": codes[index], "errors": errors}
