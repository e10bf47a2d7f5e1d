"""Phase-frequency detector testbench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cp as pump_bench  # noqa: E402
from model.measure import MeasureError, crossings, first_pulse, high_time  # noqa: E402
from model.ring_top import top_frequency  # noqa: E402
from model.spice import Corner, SimError, run, time_step_collapsed  # noqa: E402

MARGIN = 1.1
LOWEST_N = 8
FAST = 1.03
EDGE = 20e-12
SMALL, LARGE, FAR, HOLD = 8e-12, 35e-12, 300e-12, 35e-12
ERRORS = [-FAR, -LARGE, -SMALL, 0.0, SMALL, LARGE, FAR]
LOW, HIGH, STEPS = 2e-12, 45e-12, 6

# Integrated jitter of the noise bench at tt, rms (signoff sim signoff/telduty.toml noise
# --corner tt on 289abc8). The bench takes it as a fixed figure, because the noise bench
# runs at tt only and costs about 5 CPU minutes.
NOISE_JITTER_PS = 2.63

# Integration. The timing runs take fixed 3 ps trapezoidal steps: against
# 1 ps they read pulse widths 0.5 ps long and delays 0.2 ps long (tt). The
# long runs only read logic levels and take 5 ps gear steps, because 5 ps
# trapezoidal steps stopped at ff with the time step too small. A run that
# stops so is repeated once on 3 ps gear steps.
TIMING = ("method=trap", 3e-12)
LONG = ("method=gear vntol=1e-3", 5e-12)
FALLBACK = ("method=gear", 3e-12)

PROBES = ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(wide)",
          "v(xpfd.clear_pulse)"]


def circuit(dn_set=False):
    """Drivers for ref, fb and clr, the detector, and its loads.

    The detector starts reset, or with DN set when dn_set is true.
    """
    dn_bar = "0" if dn_set else "{vdd}"
    return f"""* reference, feedback and clr through the kit's inverters
Rref ref_source ref_pin 1k
Cref ref_pin 0 2f
Rfb fb_source fb_pin 1k
Cfb fb_pin 0 2f
Rclr clr_source clr_pin 1k
Cclr clr_pin 0 2f
Nref_1p ref_1 ref_pin vdd vdd pmos_lvt l=20n nfin=2
Nref_1n ref_1 ref_pin 0 0 nmos_lvt l=20n nfin=2
Nref_2p ref ref_1 vdd vdd pmos_lvt l=20n nfin=2
Nref_2n ref ref_1 0 0 nmos_lvt l=20n nfin=2
Nfb_1p fb_1 fb_pin vdd vdd pmos_lvt l=20n nfin=2
Nfb_1n fb_1 fb_pin 0 0 nmos_lvt l=20n nfin=2
Nfb_2p fb fb_1 vdd vdd pmos_lvt l=20n nfin=2
Nfb_2n fb fb_1 0 0 nmos_lvt l=20n nfin=2
Nclr_1p clr_1 clr_pin vdd vdd pmos_lvt l=20n nfin=2
Nclr_1n clr_1 clr_pin 0 0 nmos_lvt l=20n nfin=2
Nclr_2p clr clr_1 vdd vdd pmos_lvt l=20n nfin=2
Nclr_2n clr clr_1 0 0 nmos_lvt l=20n nfin=2
Cref_1 ref_1 0 0.15f
Cfb_1 fb_1 0 0.15f
Cclr_1 clr_1 0 0.15f

* detector and its loads: the charge pump at code 1, a logic input on wide
Vdd vdd 0 {{vdd}}
xpfd ref fb clr up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb rate1 rate0 preset vctrl vdd 0 cp
Vrate1 rate1 0 0
Vrate0 rate0 0 {{vdd}}
Vpreset preset 0 0
* vctrl held mid-window
Rctrl vctrl vctrl_source 100
Cctrl vctrl 0 1p
Vctrl vctrl_source 0 {{(vdd+0.1)/2}}
Nlogic_p wide_seen wide vdd vdd pmos_lvt l=20n nfin=2
Nlogic_n wide_seen wide 0 0 nmos_lvt l=20n nfin=2
Clogic wide_seen 0 0.5f

* start state of the flops and the cleared flags
.ic v(xpfd.up_bar)={{vdd}} v(xpfd.dn_bar)={dn_bar} v(xpfd.up_flag_b)={{vdd}} v(xpfd.dn_flag_b)={{vdd}}
"""


def pwl(name, points):
    """A PWL source from (time, level) pairs, levels as fractions of vdd."""
    lines = [f"V{name} {name}_source 0 pwl("]
    for time, level in points:
        lines.append(f"+ {time:.6e} {{vdd*{level:g}}}")
    lines.append("+ )")
    return "\n".join(lines)


def pulses(name, starts, width):
    """Rising edges at starts, each high for width, with 20 ps ramps."""
    points = [(0.0, 0), (1e-12, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, 1), (start + width, 1), (start + width + EDGE, 0)]
    return pwl(name, points)


def toggles(name, edges):
    """A level that starts low and changes at each edge."""
    points, level = [(0.0, 0)], 0
    for edge in edges:
        points += [(edge, level), (edge + EDGE, 1 - level)]
        level = 1 - level
    return pwl(name, points)


def start_point(corner):
    """Node voltages of the reset detector with every input low.

    Each later run takes them as nodesets, so that its operating point
    converges at once instead of through a second of gmin stepping.
    """
    sources = "\n".join(pulses(name, [], 0) for name in ("ref", "fb", "clr"))
    result = simulate(corner, "start", sources, 2e-12, TIMING, probes="all")
    nodes = {}
    for name, values in result.vectors.items():
        if name == "time" or "#" in name or "(" in name:
            continue
        nodes[name] = float(values[0])
    if "xpfd.up_bar" not in nodes:
        raise SimError("the start run holds no detector nodes")
    return nodes


def simulate(corner, name, sources, stop, settings, start=None, probes=None, dn_set=False):
    """Run the detector with its sources; on a time-step failure, once more on finer steps."""
    nodeset = ""
    if start:
        nodeset = ".nodeset\n" + "\n".join(f"+ v({node})={value:.6g}" for node, value in start.items())
    for attempt in (settings, FALLBACK):
        options, step = attempt
        deck = f"""* detector {name}
.include {corner.header}
{corner.cells(["pfd", "cp"])}
{sources}
{circuit(dn_set)}
{nodeset}
.options {options}
.control
tran {step:.3e} {stop:.6e} 0 {step:.3e}
write {name}.raw {probes or " ".join(PROBES)}
rusage all
.endc
.end
"""
        try:
            result = run(deck, name, corner.directory)
        except SimError:
            if attempt is FALLBACK or not time_step_collapsed(name, corner.directory):
                raise
            print(f"{name}: time step too small, rerun on {FALLBACK[1] * 1e12:.0f} ps steps")
            continue
        print(result.report(), flush=True)
        return result


def level_at(result, name, at):
    t = result["time"]
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"{name} read at {at * 1e9:.3f} ns falls outside the run")
    return float(np.interp(at, t, result[name]))


def phase_cases(corner, period, nodes):
    """One edge pair for each phase error, then a read of wide, a clr edge and a read of the clear.

    Each pair starts 0.25 ns after the previous read. Wide is read 0.3 ns after
    the later edge, or 0.55 reference periods after the first edge in the hold
    case, as the logic reads it. The clr edges rise and fall in turn.
    """
    starts, reads, ref_edges, fb_edges, clr_edges = [], [], [], [], []
    start = 0.2e-9
    for error in ERRORS:
        first = start
        ref, fb = (first, first + error) if error >= 0 else (first - error, first)
        read = first + abs(error) + 0.3e-9
        if error == HOLD:
            read = first + 0.55 * period
        starts.append(first)
        reads.append(read)
        ref_edges.append(ref)
        fb_edges.append(fb)
        clr_edges.append(read + 0.05e-9)
        start = read + 0.25e-9
    sources = "\n".join([pulses("ref", ref_edges, 0.2e-9), pulses("fb", fb_edges, 0.2e-9),
                         toggles("clr", clr_edges)])
    result = simulate(corner, "cases", sources, start, TIMING, nodes)

    t = result["time"]
    level = corner.vdd / 2
    ends = starts[1:] + [t[-1]]
    cases = []
    for error, first, read, end in zip(ERRORS, starts, reads, ends):
        window = (first - 0.05e-9, end - 0.05e-9)
        case = {"error": error}
        case["ref"] = first_pulse(t, result["ref"], level, *window)[0]
        case["fb"] = first_pulse(t, result["fb"], level, *window)[0]
        case["up"] = first_pulse(t, result["up"], level, *window)
        case["dn"] = first_pulse(t, result["dn"], level, *window)
        case["upb"] = first_pulse(t, result["upb"], level, *window, high=False)
        case["dnb"] = first_pulse(t, result["dnb"], level, *window, high=False)
        case["clear"] = first_pulse(t, result["xpfd.clear_pulse"], level, read, read + 0.2e-9)
        case["wide"] = level_at(result, "wide", read) > level
        case["cleared"] = level_at(result, "wide", read + 0.2e-9) < level
        up, dn = np.diff(case["up"])[0], np.diff(case["dn"])[0]
        print(f"case {error * 1e12:+.0f} ps: UP {up * 1e12:.2f} ps, DN {dn * 1e12:.2f} ps, "
              f"wide {int(case['wide'])}, cleared {int(case['cleared'])}")
        cases.append(case)
    return cases


def case_figures(cases):
    by_error = {case["error"]: case for case in cases}
    width = {name: [np.diff(case[name])[0] for case in cases] for name in ("up", "dn")}
    skews = []
    for case in cases:
        for out, inverse in (("up", "upb"), ("dn", "dnb")):
            skews += [abs(case[inverse][0] - case[out][0]), abs(case[inverse][1] - case[out][1])]
    return {
        "min_pulse_ps": min(width["up"] + width["dn"]) * 1e12,
        "reset_pulse_ps": np.diff(by_error[0.0]["up"])[0] * 1e12,
        "skew_ps": max(skews) * 1e12,
        "wide_clear_ok": int(not any(case["wide"] for case in cases if abs(case["error"]) <= SMALL)),
        "wide_set_ok": int(all(case["wide"] for case in cases if abs(case["error"]) >= LARGE)),
        "clr_ok": int(all(case["cleared"] for case in cases)),
        "clear_pulse_ps": min(np.diff(case["clear"])[0] for case in cases) * 1e12,
        "delay_ps": max(by_error[FAR]["up"][0] - by_error[FAR]["ref"],
                        by_error[-FAR]["dn"][0] - by_error[-FAR]["fb"]) * 1e12,
        "updn_mismatch_ps": (np.diff(by_error[0.0]["dn"])[0] - np.diff(by_error[0.0]["up"])[0]) * 1e12,
    }


def thresholds(corner, nodes, cases):
    """Bisect the phase error that sets wide, with feedback late and then early in each run.

    The phase cases bracket each threshold: between 8 and 35 ps when the 8 ps
    case leaves wide clear and the 35 ps case sets it. The flag is up 0.16 ns
    after the edges at ss, and it is read 0.3 ns after them. A clr edge at
    0.37 ns clears it before the second pair at 0.47 ns.
    """
    level = corner.vdd / 2
    seen = {case["error"]: case["wide"] for case in cases}
    brackets = {}
    for side, sign in (("lag", 1), ("lead", -1)):
        if seen[sign * SMALL]:
            brackets[side] = [LOW, SMALL]
        elif not seen[sign * LARGE]:
            brackets[side] = [LARGE, HIGH]
        else:
            brackets[side] = [SMALL, LARGE]
    for step in range(STEPS):
        lag = sum(brackets["lag"]) / 2
        lead = sum(brackets["lead"]) / 2
        ref_edges = [0.05e-9, 0.47e-9 + lead]
        fb_edges = [0.05e-9 + lag, 0.47e-9]
        sources = "\n".join([pulses("ref", ref_edges, 0.2e-9), pulses("fb", fb_edges, 0.2e-9),
                             toggles("clr", [0.37e-9])])
        result = simulate(corner, f"threshold{step}", sources, 0.78e-9, TIMING, nodes)
        for side, middle, read in (("lag", lag, 0.35e-9), ("lead", lead, 0.77e-9)):
            set_ = level_at(result, "wide", read) > level
            brackets[side][1 if set_ else 0] = middle
            print(f"{side} {middle * 1e12:.2f} ps: wide {int(set_)}")
    return {side: sum(bracket) / 2 for side, bracket in brackets.items()}


def net_drive(corner, result, start, stop):
    t = result["time"]
    level = corner.vdd / 2
    return high_time(t, result["dn"], level, start, stop) - high_time(t, result["up"], level, start, stop)


def reference_edges(corner, result, count):
    edges = crossings(result["time"], result["ref"], corner.vdd / 2, "rise")
    if edges.size < count:
        raise MeasureError(f"{edges.size} reference edges; {count} are needed")
    return edges


def fast_feedback(corner, period, nodes):
    """Feedback 3 % fast for one window of four reference cycles.

    The run starts with DN set by a feedback edge 3.19 ns ahead of the first
    reference edge, as in a long run 33 cycles after the phases met, so the
    cycle slip falls inside the window. DN must outlast UP in every cycle,
    and wide must be set 0.3 ns after the window's last reference edge.
    """
    first = 0.2e-9
    refs = [first + k * period for k in range(4)]
    stop = refs[-1] + 0.35e-9
    fbs = list(np.arange(first - 3.19e-9 + period / FAST, stop, period / FAST))
    sources = "\n".join([pulses("ref", refs, period / 2), pulses("fb", fbs, period / FAST / 2),
                         toggles("clr", [])])
    result = simulate(corner, "fast", sources, stop, LONG, nodes, dn_set=True)
    edges = reference_edges(corner, result, 4)
    ok = True
    for k in range(3):
        drive = net_drive(corner, result, edges[k], edges[k + 1])
        print(f"reference cycle {k}: DN minus UP {drive * 1e12:.1f} ps")
        ok &= drive > 0
    wide = level_at(result, "wide", edges[3] + 0.3e-9) > corner.vdd / 2
    print(f"wide after the window: {int(wide)}")
    return ok and wide


def fastest_feedback(corner, period, fb_max, nodes):
    """Feedback at fb_max, clr each reference cycle.

    DN must outlast UP in every reference cycle after the first two, and wide
    must be set at each read after them.
    """
    first = 0.2e-9
    refs = [first + k * period for k in range(5)]
    stop = refs[-1] + 0.05e-9
    fbs = list(np.arange(first, stop, 1 / fb_max))
    sources = "\n".join([pulses("ref", refs, period / 2), pulses("fb", fbs, 0.5 / fb_max),
                         toggles("clr", [ref + 0.6 * period for ref in refs[:-1]])])
    result = simulate(corner, "fbmax", sources, stop, LONG, nodes)
    edges = reference_edges(corner, result, 5)
    fb = crossings(result["time"], result["fb"], corner.vdd / 2, "rise")
    ok = True
    for k in (2, 3):
        drive = net_drive(corner, result, edges[k], edges[k + 1])
        count = int(np.sum((fb >= edges[k]) & (fb < edges[k + 1])))
        wide = level_at(result, "wide", edges[k] + 0.55 * period) > corner.vdd / 2
        print(f"reference cycle {k}: {count} fb edges, DN minus UP {drive * 1e12:.1f} ps, wide {int(wide)}")
        ok &= drive > 0 and wide
    return ok


def _figure(value, name, positive=True):
    value = float(value)
    if not np.isfinite(value) or value < 0 or (positive and value == 0):
        raise MeasureError(f"{name} is {value:g}, which the lock margin cannot use")
    return value


def lock_error(updn_sigma_pct, reset_pulse_ps, jitter_ps):
    """Static offset and sigma of the phase error in lock, both in ps.

    The offset is the pump's UP and DN difference over the reset pulse, and the
    random part is the loop's integrated jitter.
    """
    updn = _figure(updn_sigma_pct, "the UP and DN sigma", positive=False)
    pulse = _figure(reset_pulse_ps, "the reset pulse")
    jitter = _figure(jitter_ps, "the jitter", positive=False)
    offset = updn / 100 * pulse
    sigma = float(np.hypot(offset, jitter))
    if sigma == 0:
        raise MeasureError("the in-lock phase error has no spread")
    return offset, sigma


def margin_sigma(lag_ps, lead_ps, sigma_ps):
    """The smaller wide threshold in units of the in-lock error's sigma."""
    lag = _figure(lag_ps, "the lag threshold")
    lead = _figure(lead_ps, "the lead threshold")
    return min(lag, lead) / _figure(sigma_ps, "the in-lock sigma")


def wide_ratio(lag_ps, lead_ps, reset_pulse_ps):
    """The smaller wide threshold over the reset pulse."""
    lag = _figure(lag_ps, "the lag threshold")
    lead = _figure(lead_ps, "the lead threshold")
    return min(lag, lead) / _figure(reset_pulse_ps, "the reset pulse")


def main():
    corner = Corner()
    period = 1 / corner.params["fref"]

    # find the fastest feedback
    print("measuring the ring's top frequency with its regulator", flush=True)
    f_top = top_frequency(corner)
    fb_max = MARGIN * f_top / LOWEST_N
    print(f"f_top_ghz = {f_top / 1e9:.4f}")
    print(f"fb_max_ghz = {fb_max / 1e9:.4f}")

    # operating point for the nodesets
    print("solving the reset detector's operating point", flush=True)
    nodes = start_point(corner)

    # fixed phase errors
    print("running the phase cases", flush=True)
    cases = phase_cases(corner, period, nodes)
    values = case_figures(cases)

    # wide thresholds
    print("searching the wide thresholds", flush=True)
    found = thresholds(corner, nodes, cases)
    values["wide_lag_ps"] = found["lag"] * 1e12
    values["wide_lead_ps"] = found["lead"] * 1e12

    # feedback 3 % fast
    print("running feedback 3 % fast", flush=True)
    values["wide_fast_ok"] = int(fast_feedback(corner, period, nodes))

    # feedback at the highest rate
    print(f"running feedback at {fb_max / 1e9:.3f} GHz", flush=True)
    values["fb_max_ok"] = int(fastest_feedback(corner, period, fb_max, nodes))

    # pump mismatch under threshold draws
    print(f"pump threshold draws: {pump_bench.DRAWS} fixed-seed draws, as in the charge pump bench", flush=True)
    draws, _ = pump_bench.run_draws(corner, corner.directory)
    up, down = pump_bench.draw_currents(draws)
    values["updn_sigma_pct"] = pump_bench.updn_sigma_pct(up[1:], down[1:])

    # lock margin
    offset, sigma = lock_error(values["updn_sigma_pct"], values["reset_pulse_ps"], NOISE_JITTER_PS)
    print(f"in-lock error: offset {offset:.3f} ps rms from the pump, jitter {NOISE_JITTER_PS:.2f} ps rms "
          "from the noise bench at tt (fixed)")
    values["lock_offset_ps"] = offset
    values["jitter_ps"] = NOISE_JITTER_PS
    values["lock_sigma_ps"] = sigma
    values["margin_sigma"] = margin_sigma(values["wide_lag_ps"], values["wide_lead_ps"], sigma)
    values["wide_ratio"] = wide_ratio(values["wide_lag_ps"], values["wide_lead_ps"], values["reset_pulse_ps"])

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0 if all(value == 1 for name, value in values.items() if name.endswith("_ok")) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError, pump_bench.BenchError, KeyError) as error:
        print(f"pfd bench failed: {error}")
        sys.exit(1)
