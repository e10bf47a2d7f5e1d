"""Feedback divider testbench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, crossings, frequency  # noqa: E402
from model.spice import Corner, SimError, run  # noqa: E402

FIXED_GHZ = 5.5
MARGIN = 1.1
RATES = [(8, 0, 0), (10, 0, 1), (12, 1, 0)]
RESET_NS = 0.3
POWER_GHZ = 3.6


def available(corner, name):
    text = corner.netlist.read_text().lower()
    return f".subckt {name} " in text or (ROOT / "blocks" / f"{name}.sp").is_file()


def driver(period):
    """Pulse source into two inverters, the second sized as the ring's output driver.

    Every supply ramps up from zero, because the operating point of the
    flops and their keepers does not converge at ff with the supply on.
    """
    high = period / 2 - 20e-12
    return f"""Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vsrc src 0 pulse(0 {{vdd}} 50p 20p 20p {high:.4e} {period:.4e})
Rsrc src ck1 500
Nd1p ck2 ck1 vdd vdd pmos_lvt l=20n nfin=2
Nd1n ck2 ck1 0 0 nmos_lvt l=20n nfin=2
Nd2p ck ck2 vdd vdd pmos_lvt l=40n nfin=5
Nd2n ck ck2 0 0 nmos_lvt l=40n nfin=3
Cw1 ck1 0 {{cwire}}
Cw2 ck2 0 {{cwire}}
Cw3 ck 0 {{cwire}}
"""


def load():
    return """Nlp fbl fb vdd vdd pmos_lvt l=20n nfin=2
Nln fbl fb 0 0 nmos_lvt l=20n nfin=2
Cl fb 0 1f
Cw4 fbl 0 {cwire}
"""


def ring_top(corner):
    """Top band, control at vdd - 0.15 V: frequency of the ring with its regulator.

    The regulator starts from its operating point, because its bias filters
    take tens of nanoseconds to settle from a cold start, and a current
    pulse kicks the ring off its balanced operating point.
    """
    deck = f"""* ring top frequency
.include {corner.header}
{corner.cells(["ring", "ldo"])}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {{vdd-0.15}}
Xreg vctrl vdd vring vdd 0 ldo
Xring vring vdd vdd vdd vdd outp outn vdd 0 ring
Ikick xring.p0 0 pulse(0 100u 20p 10p 10p 30p 1)
Nlpp outpl outp vdd vdd pmos_lvt l=20n nfin=2
Nlpn outpl outp 0 0 nmos_lvt l=20n nfin=2
Nlnp outnl outn vdd vdd pmos_lvt l=20n nfin=2
Nlnn outnl outn 0 0 nmos_lvt l=20n nfin=2
Cw1 outpl 0 {{cwire}}
Cw2 outnl 0 {{cwire}}
.control
tran 1p 4n 0 1p
write ring_top.raw v(outp)
rusage all
.endc
.end
"""
    result = run(deck, "ring_top", corner.directory)
    print(result.report())
    t = result["time"]
    late = frequency(t, result["outp"], corner.vdd / 2, start=2.5e-9)
    later = frequency(t, result["outp"], corner.vdd / 2, start=3.2e-9)
    if abs(later / late - 1) > 0.01:
        raise MeasureError(f"ring frequency still moving: {late / 1e9:.3f} then {later / 1e9:.3f} GHz")
    return late


def schedule(period):
    """Select steps: reset, then each rate for at least three regular fb cycles."""
    ends = []
    time = RESET_NS * 1e-9 + 30 * period
    ends.append(time)
    time += 50 * period
    ends.append(time)
    time += 61 * period
    ends.append(time)
    return ends


def pwl(levels, ends, slope=20e-12):
    points = ["0 {}".format(levels[0])]
    for level, before, end in zip(levels[1:], levels[:-1], ends):
        if level != before:
            points.append(f"{end:.4e} {before} {end + slope:.4e} {level}")
    return " ".join(points)


def count_run(corner, f_test):
    period = 1 / f_test
    ends = schedule(period)
    s1 = pwl([f"{{vdd*{r[1]}}}" for r in RATES], ends)
    s0 = pwl([f"{{vdd*{r[2]}}}" for r in RATES], ends)
    reset = RESET_NS * 1e-9
    deck = f"""* divider count at the test frequency
.include {corner.header}
{corner.cells(["div"])}
{driver(period)}
Vdut vdut 0 pwl(0 0 100p {{vdd}})
Vrst rstb 0 pwl(0 0 {reset:.4e} 0 {reset + 20e-12:.4e} {{vdd}})
Vs1 s1 0 pwl({s1})
Vs0 s0 0 pwl({s0})
Xdut ck s1 s0 rstb fb vdut 0 div
{load()}
.control
tran 1p {ends[-1]:.4e} 0 1p
write count.raw v(ck) v(fb)
rusage all
.endc
.end
"""
    result = run(deck, "count", corner.directory)
    print(result.report())

    t = result["time"]
    level = corner.vdd / 2
    ck = crossings(t, result["ck"], level, "rise")
    fb = crossings(t, result["fb"], level, "rise")
    fb_fall = crossings(t, result["fb"], level, "fall")
    starts = [reset] + ends[:-1]
    counts, shortest = [], np.inf

    # count ring edges in each regular cycle
    for (rate, _, _), start, end in zip(RATES, starts, ends):
        edges = fb[(fb > start) & (fb < end)]
        if edges.size < 4:
            raise MeasureError(f"N = {rate}: only {max(edges.size - 1, 0)} regular fb cycles")
        cycles = [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(edges[:-1], edges[1:])]
        worst = max(cycles, key=lambda c: abs(c - rate))
        counts.append(worst)
        print(f"N {rate}: {len(cycles)} fb cycles of {' '.join(map(str, cycles))} ring cycles")

        # measure fb high and low times
        for a, b in zip(edges[:-1], edges[1:]):
            fall = fb_fall[(fb_fall > a) & (fb_fall < b)]
            if fall.size != 1:
                raise MeasureError(f"N = {rate}: fb cycle at {a * 1e9:.3f} ns has {fall.size} falling edges")
            shortest = min(shortest, fall[0] - a, b - fall[0])

    print(f"fb high and low times are at least {shortest / period:.2f} ring periods")
    return counts


def power_run(corner):
    """N = 12 at 3.6 GHz: divider supply power over one fb cycle, and ck to fb delay."""
    period = 1 / (POWER_GHZ * 1e9)
    reset = RESET_NS * 1e-9
    stop = reset + 32 * period
    deck = f"""* divider power and delay at 3.6 GHz
.include {corner.header}
{corner.cells(["div"])}
{driver(period)}
Vdut vdut 0 pwl(0 0 100p {{vdd}})
Vrst rstb 0 pwl(0 0 {reset:.4e} 0 {reset + 20e-12:.4e} {{vdd}})
Vs1 s1 0 {{vdd}}
Vs0 s0 0 0
Xdut ck s1 s0 rstb fb vdut 0 div
{load()}
.control
tran 1p {stop:.4e} 0 1p
write power.raw v(ck) v(fb) i(vdut)
rusage all
.endc
.end
"""
    result = run(deck, "power", corner.directory)
    print(result.report())

    t = result["time"]
    level = corner.vdd / 2
    ck = crossings(t, result["ck"], level, "rise")
    fb = crossings(t, result["fb"], level, "rise")
    if fb.size < 3:
        raise MeasureError(f"{fb.size} fb rising edges at 3.6 GHz; three are needed")

    # average over the second whole fb cycle
    first, last = fb[-2], fb[-1]
    inside = (t >= first) & (t <= last)
    current = -result["i(vdut)"][inside]
    power = corner.vdd * np.trapezoid(current, t[inside]) / (last - first)

    # take the latest ring edge before each fb edge
    delays = np.array([edge - ck[ck < edge].max() for edge in fb])
    if np.ptp(delays) > 1e-12:
        raise MeasureError(f"ck to fb delay varies by {np.ptp(delays) * 1e12:.2f} ps")
    return power, float(np.mean(delays))


def main():
    corner = Corner()
    failed = False

    # find the test frequency
    if available(corner, "ring") and available(corner, "ldo"):
        print("measuring the ring's top frequency with its regulator")
        f_top = ring_top(corner)
        f_test = MARGIN * f_top
        print("f_top_ghz is the ring's measured top frequency, band 15, control at vdd - 0.15 V")
    else:
        f_top = f_test = FIXED_GHZ * 1e9
        print("f_top_ghz is the fixed test frequency, because blocks/ring.sp or blocks/ldo.sp is missing")
    print(f"f_top_ghz = {f_top / 1e9:.4f}")
    print(f"f_test_ghz = {f_test / 1e9:.4f}")

    # count at the test frequency
    print(f"counting at {f_test / 1e9:.3f} GHz for N = 8, 10, 12")
    counts = count_run(corner, f_test)
    for count in counts:
        print(f"count = {count}")
    ok = all(count == rate for count, (rate, _, _) in zip(counts, RATES))
    print(f"count_ok = {int(ok)}")
    failed |= not ok

    # measure power and delay at 3.6 GHz
    print("measuring power and delay at 3.6 GHz, N = 12")
    power, delay = power_run(corner)
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError) as error:
        print(f"divider bench failed: {error}")
        sys.exit(1)
