"""Feedback divider testbench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import (MeasureError, charge_per_rise, crossings,  # noqa: E402
                           cycle_counts, edge_delays)
from model.ring_top import top_frequency  # noqa: E402
from model.spice import Corner, SimError, run  # noqa: E402

MARGIN = 1.1
RATES = [(8, 0, 0), (10, 0, 1), (12, 1, 0)]
RESET_NS = 0.3
POWER_GHZ = 3.6

# Fixed trapezoidal steps, 50 a ring period in the count run and 70 in the
# 3.6 GHz run: 5.6 ps steps stopped there at ff with the time step too small.
# A run that stops so is repeated once on steps two thirds as long.
COUNT_STEPS = 50
POWER_STEPS = 70


def driver(period):
    """Ring clock: a pulse source into the level shifter's last two inverters.

    Every supply ramps up from zero, because the operating point of the
    flops and their keepers does not converge at ff with the supply on.
    """
    high = period / 2 - 15e-12
    return f"""Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vsrc src 0 pulse(0 {{vdd}} 50p 15p 15p {high:.4e} {period:.4e})
Rsrc src ck1 1k
Csrc ck1 0 2f

* inverter and output driver as in the ring's level shifter
Nd1p ck2 ck1 vdd vdd pmos_lvt l=40n nfin=4
Nd1n ck2 ck1 0 0 nmos_lvt l=40n nfin=3
Nd2p ck ck2 vdd vdd pmos_lvt l=40n nfin=10
Nd2n ck ck2 0 0 nmos_lvt l=40n nfin=6
Cw2 ck2 0 {{cwire}}

* routing and the modulator's two input inverters on the ring clock
Croute ck 0 2f
Nm1p ckm1 ck vdd vdd pmos_lvt l=20n nfin=2
Nm1n ckm1 ck 0 0 nmos_lvt l=20n nfin=2
Nm2p ckm2 ck vdd vdd pmos_lvt l=20n nfin=2
Nm2n ckm2 ck 0 0 nmos_lvt l=20n nfin=2
Cw3 ckm1 0 {{cwire}}
Cw4 ckm2 0 {{cwire}}

* ammeter into the divider's clock pin
Vck ck ckdut 0
"""


def load():
    """The detector's fb input, an inverter and routing."""
    return """Nlp fbl fb vdd vdd pmos_lvt l=20n nfin=2
Nln fbl fb 0 0 nmos_lvt l=20n nfin=2
Cl fb 0 1f
Cw5 fbl 0 {cwire}
"""


def schedule(period):
    """Select steps: reset, then each rate for at least three regular fb cycles."""
    start = RESET_NS * 1e-9
    ends = []
    for cycles in (30, 42, 50):
        start += cycles * period
        ends.append(start)
    return ends


def pwl(levels, ends, slope=20e-12):
    points = ["0 {}".format(levels[0])]
    for level, before, end in zip(levels[1:], levels[:-1], ends):
        if level != before:
            points.append(f"{end:.4e} {before} {end + slope:.4e} {level}")
    return " ".join(points)


def simulate(corner, name, deck, step):
    """Run deck(step); on a time-step failure, once more on shorter steps."""
    for attempt in range(2):
        try:
            result = run(deck(step), name, corner.directory)
        except SimError as error:
            if attempt or "too small" not in str(error):
                raise
            print(f"{name}: time step too small at {step * 1e12:.2f} ps, rerun on shorter steps")
            step *= 2 / 3
            continue
        print(result.report(), flush=True)
        return result


def count_run(corner, f_test):
    period = 1 / f_test
    ends = schedule(period)
    s1 = pwl([f"{{vdd*{r[1]}}}" for r in RATES], ends)
    s0 = pwl([f"{{vdd*{r[2]}}}" for r in RATES], ends)
    reset = RESET_NS * 1e-9

    def deck(step):
        return f"""* divider count at the test frequency
.include {corner.header}
{corner.cells(["div"])}
{driver(period)}
Vdut vdut 0 pwl(0 0 100p {{vdd}})
Vrst rstb 0 pwl(0 0 {reset:.4e} 0 {reset + 20e-12:.4e} {{vdd}})
Vs1 s1 0 pwl({s1})
Vs0 s0 0 pwl({s0})
Xdut ckdut s1 s0 rstb fb vdut 0 div
{load()}
.control
tran {step:.4e} {ends[-1]:.4e} 0 {step:.4e}
write count.raw v(ck) v(fb)
rusage all
.endc
.end
"""
    result = simulate(corner, "count", deck, period / COUNT_STEPS)

    t = result["time"]
    level = corner.vdd / 2
    ck = crossings(t, result["ck"], level, "rise")
    fb = crossings(t, result["fb"], level, "rise")
    fb_fall = crossings(t, result["fb"], level, "fall")
    starts = [reset] + ends[:-1]
    worst, shortest = [], np.inf

    # count ring edges in each fb cycle inside a rate's span
    for (rate, _, _), start, end in zip(RATES, starts, ends):
        edges = fb[(fb > start) & (fb < end)]
        if edges.size < 4:
            raise MeasureError(f"N = {rate}: only {max(edges.size - 1, 0)} fb cycles")
        counts = cycle_counts(ck, edges)
        worst.append(int(max(counts, key=lambda count: abs(count - rate))))
        print(f"N {rate}: {counts.size} fb cycles of {' '.join(map(str, counts))} ring cycles")

        # measure fb high and low times
        for a, b in zip(edges[:-1], edges[1:]):
            fall = fb_fall[(fb_fall > a) & (fb_fall < b)]
            if fall.size != 1:
                raise MeasureError(f"N = {rate}: fb cycle at {a * 1e9:.3f} ns has {fall.size} falling edges")
            shortest = min(shortest, fall[0] - a, b - fall[0])

    print(f"fb high and low times are at least {shortest / period:.2f} ring periods")
    return worst


def power_run(corner):
    """N = 12 at 3.6 GHz: divider power, ck to fb delay and clock input charge."""
    period = 1 / (POWER_GHZ * 1e9)
    reset = RESET_NS * 1e-9
    stop = reset + 28 * period

    def deck(step):
        return f"""* divider power and delay at 3.6 GHz
.include {corner.header}
{corner.cells(["div"])}
{driver(period)}
Vdut vdut 0 pwl(0 0 100p {{vdd}})
Vrst rstb 0 pwl(0 0 {reset:.4e} 0 {reset + 20e-12:.4e} {{vdd}})
Vs1 s1 0 {{vdd}}
Vs0 s0 0 0
Xdut ckdut s1 s0 rstb fb vdut 0 div
{load()}
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
write power.raw v(ck) v(fb) i(vdut) i(vck)
rusage all
.endc
.end
"""
    result = simulate(corner, "power", deck, period / POWER_STEPS)

    t = result["time"]
    level = corner.vdd / 2
    ck = crossings(t, result["ck"], level, "rise")
    fb = crossings(t, result["fb"], level, "rise")
    if fb.size < 3:
        raise MeasureError(f"{fb.size} fb rising edges at 3.6 GHz; three are needed")

    # average the supply over the last whole fb cycle
    first, last = fb[-2], fb[-1]
    inside = (t >= first) & (t <= last)
    current = -result["i(vdut)"][inside]
    power = corner.vdd * np.trapezoid(current, t[inside]) / (last - first)

    # The delay must not depend on the cycle, so every fb edge is read.
    delays = edge_delays(ck, fb)
    if np.ptp(delays) > 1e-12:
        raise MeasureError(f"ck to fb delay varies by {np.ptp(delays) * 1e12:.2f} ps")

    # charge into the clock pin on each rising edge of the last fb cycle
    window = (t >= first - period) & (t <= last)
    charge = charge_per_rise(t[window], result["i(vck)"][window], result["ck"][window], level)
    return power, float(np.mean(delays)), float(np.mean(charge))


def main():
    corner = Corner()
    failed = False

    # find the test frequency
    print("measuring the ring's top frequency with its regulator", flush=True)
    f_top = top_frequency(corner)
    f_test = MARGIN * f_top
    print(f"f_top_ghz = {f_top / 1e9:.4f}")
    print(f"f_test_ghz = {f_test / 1e9:.4f}")

    # count at the test frequency
    print(f"counting at {f_test / 1e9:.3f} GHz for N = 8, 10, 12", flush=True)
    counts = count_run(corner, f_test)
    for count in counts:
        print(f"count = {count}")
    ok = all(count == rate for count, (rate, _, _) in zip(counts, RATES))
    print(f"count_ok = {int(ok)}")
    failed |= not ok

    # measure power, delay and input load at 3.6 GHz
    print("measuring power, delay and clock load at 3.6 GHz, N = 12", flush=True)
    power, delay, charge = power_run(corner)
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"ck_load_ff = {charge / corner.vdd * 1e15:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError) as error:
        print(f"divider bench failed: {error}")
        sys.exit(1)
