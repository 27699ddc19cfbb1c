"""Review 2, case 3: step count and time of the clocked offset search, and the error a coarser
bisection stop adds to a 40-sample sigma.

Numbers only: no simulation. The time per simulated ns (about 5 s for an extracted five-slice
row) and the 0.5 ns per clocked step are the plan's estimates (architecture section 6), not
measurements. Run: python3 study/review2/bisection_budget.py
"""
import math

import numpy as np

S_PER_NS = 5.0      # plan's estimate for an extracted slice_row5, one thread
NS_PER_STEP = 0.5   # one clocked test step: full-scale history sample + the test decision
TRIPS = 2           # one trip after a full-scale high sample, one after a full-scale low
BUDGET_S = 20.0     # per offset run, DC trip included (architecture section 6)
BUDGET_STEPS = 6    # clocked steps the budget line allows per run


def bisection_steps(span_mv, stop_mv):
    """Steps for bisection to shrink a bracket of width span_mv to at most stop_mv."""
    if not (span_mv > 0 and stop_mv > 0):
        raise ValueError("span and stop must be positive")
    if stop_mv >= span_mv:
        return 0
    # round first so that exact powers of two (4 mV / 0.5 mV = 8) are not pushed up by float error
    return int(math.ceil(round(math.log2(span_mv / stop_mv), 9)))


def run_seconds(steps_per_trip, trips=TRIPS, ns_per_step=NS_PER_STEP, s_per_ns=S_PER_NS):
    """Simulation time of the clocked part of one offset run, in seconds."""
    if steps_per_trip < 0 or trips < 1:
        raise ValueError("steps must be >= 0 and trips >= 1")
    return steps_per_trip * trips * ns_per_step * s_per_ns


def sigma_with_rounding(sigma_mv, stop_mv, trips_averaged=1):
    """Sigma seen when each trip is reported as the midpoint of a final bracket of width stop_mv.

    The midpoint error is uniform over +-stop/2, variance stop**2/12; averaging independent
    trips divides that variance by their number. Added in quadrature to the true sigma.
    """
    if sigma_mv < 0 or stop_mv < 0 or trips_averaged < 1:
        raise ValueError("sigma and stop must be >= 0, trips_averaged >= 1")
    return math.sqrt(sigma_mv ** 2 + stop_mv ** 2 / 12.0 / trips_averaged)


def bisect_midpoint(trip_mv, lo_mv, hi_mv, stop_mv):
    """Bisection of an ideal comparator whose trip is trip_mv; returns (midpoint, steps)."""
    if not lo_mv < trip_mv < hi_mv:
        raise ValueError("trip outside the bracket")
    steps = 0
    while hi_mv - lo_mv > stop_mv * (1 + 1e-9):
        mid = 0.5 * (lo_mv + hi_mv)
        if mid > trip_mv:
            hi_mv = mid
        else:
            lo_mv = mid
        steps += 1
    return 0.5 * (lo_mv + hi_mv), steps


def mc_sigma_ratio(sigma_mv, stop_mv, samples=40, repeats=4000, seed=1, half_span_mv=32.0):
    """Mean over repeats of (sample sigma from bisection midpoints) / (sample sigma of the truth).

    Each repeat draws `samples` offsets (normal, fixed seed) and runs one bisection per offset
    over +-half_span_mv to stop_mv. Returns (mean ratio, relative scatter of the true sample
    sigma) so the rounding effect can be set beside the 40-sample scatter.
    """
    rng = np.random.default_rng(seed)
    ratios = np.empty(repeats)
    true_sig = np.empty(repeats)
    for r in range(repeats):
        vos = rng.normal(0.0, sigma_mv, samples)
        vos = np.clip(vos, -0.99 * half_span_mv, 0.99 * half_span_mv)
        est = np.array([bisect_midpoint(v, -half_span_mv, half_span_mv, stop_mv)[0] for v in vos])
        true_sig[r] = np.std(vos, ddof=1)
        ratios[r] = np.std(est, ddof=1) / true_sig[r]
    return float(np.mean(ratios)), float(np.std(true_sig) / np.mean(true_sig))


def main():
    print("# bisection steps per trip, seconds per run (2 trips, 0.5 ns a step, 5 s/ns)")
    for half in (2.0, 32.0):
        for stop in (0.05, 0.1, 0.5):
            n = bisection_steps(2 * half, stop)
            t = run_seconds(n)
            tag = f"pm{half:g}mv_to_{stop:g}mv".replace(".", "p")
            print(f"steps_per_trip_{tag} = {n}")
            print(f"steps_per_run_{tag} = {TRIPS * n}")
            print(f"clocked_s_per_run_{tag} = {t:g}")
    print(f"budget_s_per_run = {BUDGET_S:g}")
    print(f"budget_clocked_steps_per_run = {BUDGET_STEPS}")
    print(f"budget_clocked_s_per_run = {run_seconds(BUDGET_STEPS, trips=1):g}")
    # whole Monte Carlo row: 120 runs, clocked part only
    for half, stop in ((2.0, 0.05), (2.0, 0.5), (32.0, 0.5)):
        n = bisection_steps(2 * half, stop)
        tag = f"pm{half:g}mv_to_{stop:g}mv".replace(".", "p")
        print(f"mc_row_core_min_{tag} = {120 * run_seconds(n) / 60:g}")
    print("# rounding error of a 0.5 mV stop, midpoint reported")
    for sig in (1.6, 2.0):
        for trips in (1, 2):
            s = sigma_with_rounding(sig, 0.5, trips)
            tag = f"sigma{sig:g}mv_{trips}trip".replace(".", "p")
            print(f"sigma_seen_{tag} = {s:.4f}")
            print(f"sigma_increase_pct_{tag} = {100 * (s / sig - 1):.3f}")
    scatter_40 = 1.0 / math.sqrt(2 * (40 - 1))
    print(f"sigma_scatter_40_samples_pct = {100 * scatter_40:.1f}")
    for sig in (1.6, 2.0):
        ratio, scatter = mc_sigma_ratio(sig, 0.5)
        tag = f"sigma{sig:g}mv".replace(".", "p")
        print(f"mc_sigma_ratio_{tag} = {ratio:.4f}")
        print(f"mc_true_sigma_scatter_pct_{tag} = {100 * scatter:.1f}")
    print("mc_seed = 1")


if __name__ == "__main__":
    main()
