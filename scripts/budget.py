#!/usr/bin/env python3
"""Error budgets of the temperature reading: the trimmed error and the resolution.

Each share of the trimmed error is written as an error curve e(T) over the operating range,
put through the same two-point trim as the product (0 and 65 C), and stated at -20 and 85 C.
Systematic shares add linearly, random ones by root-sum-square. The resolution's shares are
rms noise of one conversion in C, which add by root-sum-square. Figures come from the
benches' printed output (name = value lines); a share whose bench is not built yet takes its
allowance and says so.
"""

import argparse
import math
import sys

from spicedata import figures as parse_figures

KELVIN = 273.15
LOW_C, HIGH_C = 0.0, 65.0
ENDS_C = (-20.0, 85.0)
RANGE_C = (-20.0, 85.0)
SLOT_CYCLES = 3200
SLOTS = 5
VREF = 0.3
LN4 = math.log(4.0)
BOLTZMANN_OVER_Q = 8.617333e-5
LIMIT_C = 1.5

# allowances of the architecture, section Budgets, 3 sigma after trim
ALLOWANCE_OTA_C = 0.2
ALLOWANCE_MISMATCH_C = 0.7
ALLOWANCE_RATIO_C = 0.1
QUANTIZATION_CODE_RMS = 0.41

# resolution of one conversion, C rms: the limit, the design's target under it, and each
# share's allowance. Quantization is fixed by N = 16,000 and the column's followers are the
# imager's own pixels; the OTA and the replica's followers are sized to their allowances
RESOLUTION_LIMIT_C = 0.15
RESOLUTION_TARGET_C = 0.12
RESOLUTION_ALLOWANCES_C = (
    ("quantization", "share_quantization_c", 0.064),
    ("kT/C of Cin and Cfb", "share_ktc_est_c", 0.056),
    ("OTA, thermal and flicker", "share_ota_est_c", 0.030),
    # column followers 0.054, replica followers 0.020, unit sinks 0.030, white 0.010
    ("front end, COL less REP", "share_frontend_est_c", 0.0657),
)


def codes_per_kelvin(slot_cycles=SLOT_CYCLES):
    return SLOTS * slot_cycles * BOLTZMANN_OVER_Q * LN4 / VREF


def trim_residual(curve, at_c, low_c=LOW_C, high_c=HIGH_C):
    """Error left at at_c by a two-point trim of a smooth error curve(T in C)."""
    e_low, e_high = curve(low_c), curve(high_c)
    line = e_low + (e_high - e_low) * (at_c - low_c) / (high_c - low_c)
    return curve(at_c) - line


def random_leverage(at_c, low_c=LOW_C, high_c=HIGH_C, averaged=1):
    """Multiplier of an error drawn independently at each trim point and at at_c."""
    a = (high_c - at_c) / (high_c - low_c)
    b = (at_c - low_c) / (high_c - low_c)
    return math.sqrt(1.0 + (a * a + b * b) / averaged)


def curvature_curve(span_c):
    """Parabola whose residuals from a best straight line over the range span span_c.

    The span (most positive minus most negative residual) of x^2 on [-1, 1] is 1
    both for the least-squares line and for the equal-ripple line.
    """
    low, high = RANGE_C
    centre, half = (low + high) / 2.0, (high - low) / 2.0
    return lambda t: span_c * ((t - centre) / half) ** 2


def ratio_curve(error_pct):
    """Residual 4:1 ratio error from DEM, second order in unit mismatch.

    Mismatch in weak inversion scales as 1/T, so the ratio error scales as 1/T^2
    and its share of the reading, T * error / ln 4, as 1/T.
    """
    reference_k = 27.0 + KELVIN
    error = error_pct / 100.0
    return lambda t: reference_k * reference_k * error / ((t + KELVIN) * LN4)


def shares(figures):
    """Rows of (name, kind, at -20 C, at 85 C, source)."""
    rows = []

    if "curvature_c" in figures:
        residuals = figures["curvature_c"]
        span = max(residuals) - min(residuals)
        source = "frontend bench, curvature_c"
    else:
        span = 0.6
        source = "allowance +-0.3 C (frontend bench not read)"
    curve = curvature_curve(span)
    rows.append(("curvature", "systematic", *(abs(trim_residual(curve, t)) for t in ENDS_C), source))

    rows.append(("pixel and replica mismatch", "random", ALLOWANCE_MISMATCH_C, ALLOWANCE_MISMATCH_C,
                 "allowance (the trim bench gives the spread with mismatch)"))

    if "error_pct" in figures:
        ratio = max(abs(v) for v in figures["error_pct"])
        curve = ratio_curve(ratio)
        rows.append(("ratio mismatch", "random", *(abs(trim_residual(curve, t)) for t in ENDS_C),
                     "ratio bench, error_pct"))
    else:
        rows.append(("ratio mismatch", "random", ALLOWANCE_RATIO_C, ALLOWANCE_RATIO_C,
                     "allowance (ratio bench not read)"))

    rows.append(("OTA gain", "systematic", ALLOWANCE_OTA_C, ALLOWANCE_OTA_C,
                 "allowance (the real-number model will measure it)"))

    quantization_c = 3.0 * QUANTIZATION_CODE_RMS / codes_per_kelvin()
    rows.append(("quantization", "random", *(quantization_c * random_leverage(t) for t in ENDS_C),
                 "ideal incremental quantizer, 0.41 code rms a conversion"))

    slope = figures.get("slope_uv_per_k", [None])[0]
    noise = [figures.get(name, [None])[0] for name in ("col_noise_1hz_est_nv", "rep_noise_1hz_est_nv")]
    if slope and all(value is not None for value in noise):
        # 1/f noise: the difference of two adjacent phase means has variance 4 ln2 K
        flicker_v2 = sum((value * 1e-9) ** 2 for value in noise)
        sigma_c = math.sqrt(4.0 * math.log(2.0) * flicker_v2) / (slope * 1e-6)
        source = "frontend bench, .noise estimate at 1 Hz"
        rows.append(("noise (datasheet only)", "random",
                     *(3.0 * sigma_c * random_leverage(t, averaged=16) for t in ENDS_C), source))
    else:
        rows.append(("noise (datasheet only)", "random", None, None, "not stated: frontend noise estimate not read"))
    return rows


def resolution_shares(figures):
    """Rows of (name, allowance, worst figure over the corners or None) for the resolution."""
    return [(name, allowance, max(figures[figure]) if figure in figures else None)
            for name, figure, allowance in RESOLUTION_ALLOWANCES_C]


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def total(rows, with_noise=False):
    """Sum at both ends, or None where a share it needs is not stated."""
    result = []
    for index in (2, 3):
        used = [row for row in rows if with_noise or not row[0].startswith("noise")]
        if any(row[index] is None for row in used):
            result.append(None)
            continue
        systematic = sum(row[index] for row in used if row[1] == "systematic")
        random_sq = sum(row[index] ** 2 for row in used if row[1] == "random")
        result.append(systematic + math.sqrt(random_sq))
    return result


def cell(value):
    return f"{'-':>8}" if value is None else f"{value:8.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("logs", nargs="*", help="bench output with 'name = value' lines")
    args = parser.parse_args(argv)

    text = ""
    for path in args.logs:
        with open(path, encoding="utf-8") as handle:
            text += handle.read() + "\n"
    figures = parse_figures(text)
    if args.logs and not figures:
        print("budget: no figure found in the given output", file=sys.stderr)
        return 2

    rows = shares(figures)
    print(f"{'share':<28}{'kind':<12}{'-20 C':>8}{'85 C':>8}  source")
    for name, kind, cold, hot, source in rows:
        print(f"{name:<28}{kind:<12}{cell(cold)}{cell(hot)}  {source}")
    cold, hot = total(rows)
    print(f"{'total (DC row)':<28}{'':<12}{cell(cold)}{cell(hot)}  limit {LIMIT_C} C, 3 sigma")
    cold, hot = total(rows, with_noise=True)
    print(f"{'total with noise':<28}{'':<12}{cell(cold)}{cell(hot)}  datasheet accuracy")

    print()
    print(f"{'resolution share (C rms)':<28}{'allowance':>10}{'worst':>8}")
    resolution = resolution_shares(figures)
    for name, allowance, worst in resolution:
        over = "  over its allowance" if worst is not None and worst > allowance else ""
        print(f"{name:<28}{allowance:10.4f}{cell(worst)}{over}")
    worst = [row[2] for row in resolution]
    measured = None if None in worst else root_sum_square(worst)
    print(f"{'root-sum-square':<28}{root_sum_square(row[1] for row in resolution):10.4f}{cell(measured)}"
          f"  target {RESOLUTION_TARGET_C} C, limit {RESOLUTION_LIMIT_C} C")
    if "resolution_c" in figures:
        print(f"{'resolution_c, worst corner':<28}{'':>10}{cell(max(figures['resolution_c']))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
