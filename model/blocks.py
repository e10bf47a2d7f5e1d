"""Block figures that the loop model takes from fresh runs at the corner"""

import numpy as np

import drivers
import measure
import spice
from spice import SimError

PUMP_CODE = (0, 1)
STEP_V = 0.010


def pump(setup, vctrl_points):
    """UP and DN current at each control voltage, and the preset's Thevenin equivalent.

    Three copies of the pump sit on forced control nodes: one with UP held on, one with DN
    held on, one with preset high. The rate bits are the logic's nominal code.
    """
    vdd = setup.vdd
    icp1, icp0 = (vdd if bit else 0 for bit in PUMP_CODE)
    points = np.array(sorted(vctrl_points), dtype=float)
    low = min(points.min(), 0.25)
    deck = f"""{setup.head('pump currents')}
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vicp1 icp1 0 {icp1}
Vicp0 icp0 0 {icp0}
Vset set 0 {low}
Vmeter_up set node_up 0
Vmeter_dn set node_dn 0
Vmeter_pre set node_pre 0
Xup hi lo lo hi icp1 icp0 lo node_up vdd 0 cp
Xdn lo hi hi lo icp1 icp0 lo node_dn vdd 0 cp
Xpre lo hi lo hi icp1 icp0 hi node_pre vdd 0 cp
.control
dc vset {low} {setup.vdd - 0.1:.4f} 0.005
rusage all
write pump.raw v(set) i(vmeter_up) i(vmeter_dn) i(vmeter_pre)
.endc
.end
"""
    result = spice.run(deck, "pump", setup.directory)
    v = result["set"]

    # A meter reads the current from set into the pump's node, so a sourcing pump reads negative
    up = -np.interp(points, v, result["i(vmeter_up)"])
    down = np.interp(points, v, result["i(vmeter_dn)"])
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimError("the pump's UP does not source or its DN does not sink current")
    preset = result["i(vmeter_pre)"]
    crossing = measure.crossings(v, preset, 0.0, "rise")
    crossing = np.concatenate((crossing, measure.crossings(v, preset, 0.0, "fall")))
    if crossing.size != 1:
        raise SimError(f"the preset current crosses zero {crossing.size} times over the window")
    v_preset = float(crossing[0])
    slope = np.gradient(preset, v)[np.argmin(np.abs(v - v_preset))]
    figures = {"up": up, "down": down, "icp": (up + down) / 2, "vctrl": points,
               "v_preset": v_preset, "r_preset": float(1 / abs(slope))}
    print(f"  pump at code {PUMP_CODE[0]}{PUMP_CODE[1]}: "
          + ", ".join(f"{p:.3f} V {i * 1e6:.2f} uA" for p, i in zip(points, figures["icp"]))
          + f"; preset {v_preset:.4f} V through {figures['r_preset'] / 1e3:.2f} kOhm")
    print("  " + result.report())
    return figures


def regulator_pole(setup, band, vctrl, tag, step=0.010):
    """Closed-loop pole of the regulator with the transistor ring running on it.

    vctrl steps up by a few millivolts, and vring, averaged over one ring period so that its
    ripple drops out, rises towards its new level. The pole is 1/(2π τ), τ the time to 63 %
    of the step, less the half period by which the average lags.
    """
    vdd = setup.vdd
    at = 1.4e-9
    stop = 3.6e-9
    deck = f"""{setup.head('regulator pole with the ring')}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 pwl(0 {vctrl:.5f} {at:.4e} {vctrl:.5f} {at + 10e-12:.4e} {vctrl + step:.5f})
Ven en 0 {vdd}
{band_sources(band, vdd)}
Xldo vctrl en vring vdd 0 ldo
Xring vring b3 b2 b1 b0 outp outn vdd 0 ring
Xload_p outp load_p vdd 0 bench_buffer
Xload_n outn load_n vdd 0 bench_buffer
Cload_p load_p 0 1f
Cload_n load_n 0 1f
{ring_kick(vctrl)}
.control
tran 1p {stop:.4e} 0 4p
rusage all
write {tag}.raw v(outp) v(vring)
.endc
.end
"""
    result = spice.run(deck, tag, setup.directory)
    t, vring, outp = result["time"], result["vring"], result["outp"]
    edges = measure.crossings(t, outp, setup.half, "rise")
    edges = edges[edges > 0.4e-9]
    if edges.size < 6:
        raise SimError(f"{tag}: the ring made {edges.size} cycles, too few to average vring")
    period = float(np.mean(np.diff(edges)))
    grid = np.arange(edges[0], t[-1], period / 20)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (vring[1:] + vring[:-1]))))
    integral = np.interp(grid, t, cumulative)
    shift = 20
    averaged = (integral[shift:] - integral[:-shift]) / period
    centres = grid[:-shift] + period / 2
    before = averaged[(centres > at - 0.5e-9) & (centres < at)]
    after = averaged[centres > stop - 0.5e-9]
    if before.size == 0 or after.size == 0:
        raise SimError(f"{tag}: no settled vring before or after the step")
    rise = float(np.mean(after) - np.mean(before))
    if rise < 0.5 * step:
        raise SimError(f"{tag}: vring moved {rise * 1e3:.2f} mV for a {step * 1e3:.0f} mV step")
    level = np.mean(before) + 0.632 * rise
    crossing = measure.crossings(centres, averaged, level, "rise")
    crossing = crossing[crossing > at]
    if crossing.size == 0:
        raise SimError(f"{tag}: vring never reached 63 % of its step")
    tau = float(crossing[0] - at)
    pole = 1 / (2 * np.pi * tau)
    print(f"  regulator with the ring in band {band} at vctrl {vctrl:.3f} V: "
          f"vring {np.mean(before):.4f} V, step {rise * 1e3:.2f} mV, tau {tau * 1e12:.0f} ps, "
          f"pole {pole / 1e6:.0f} MHz; {result.report()}")
    return pole


def detector_run(setup, lead, stop, name="detector", saves="v(ref) v(fb) v(up) v(dn)"):
    """The detector and pump from buffered ref and fb edges, fb lead later than ref."""
    vdd = setup.vdd
    deck = f"""{setup.head('detector delay')}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} 200p 10p 10p 1n 2n)
Vfbsrc fbsrc 0 pulse(0 {vdd} {200e-12 + lead:.4e} 10p 10p 1n 2n)
Xrefbuf refsrc ref vbench 0 bench_buffer
Xfbbuf fbsrc fb vbench 0 bench_buffer
Vclr clr 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 {vdd}
Vpre preset 0 0
Vctrl vctrl 0 {0.68 * vdd:.4f}
Xpfd ref fb clr up upb dn dnb wide vdd 0 pfd
Xcp up upb dn dnb icp1 icp0 preset vctrl vdd 0 cp
.ic v(xpfd.up_bar)={vdd} v(xpfd.dn_bar)={vdd} v(xpfd.up_flag_b)={vdd} v(xpfd.dn_flag_b)={vdd}
.control
tran 1p {stop:.4e} 0 1p
rusage all
write {name}.raw {saves}
.endc
.end
"""
    return spice.run(deck, name, setup.directory)


def detector_delay(setup):
    """Delay from a reference edge at the detector to UP, and the reset pulse's width on DN."""
    result = detector_run(setup, 50e-12, 700e-12)
    t = result["time"]
    half = setup.half
    ref = measure.crossings(t, result["ref"], half, "rise")
    fb = measure.crossings(t, result["fb"], half, "rise")
    up = measure.crossings(t, result["up"], half, "rise")
    dn_rise = measure.crossings(t, result["dn"], half, "rise")
    dn_fall = measure.crossings(t, result["dn"], half, "fall")
    if not (ref.size and fb.size and up.size and dn_rise.size and dn_fall.size):
        raise SimError("detector run: an edge of ref, fb, UP or DN is missing")
    delay = float(up[0] - ref[0])
    reset = float(dn_fall[0] - dn_rise[0])
    if not (0 < delay < 100e-12 and 0 < reset < 200e-12):
        raise SimError(f"detector run: delay {delay * 1e12:.1f} ps or reset {reset * 1e12:.1f} ps "
                       "is out of range")
    print(f"  detector: ref to UP {delay * 1e12:.1f} ps, DN pulse {reset * 1e12:.1f} ps "
          f"(fb {(fb[0] - ref[0]) * 1e12:.1f} ps late); {result.report()}")
    return delay, reset


def divider_run(setup, ratio_bits, name="divider", saves="v(ck) v(fb)"):
    """The divider clocked at 3.6 GHz through the bench buffer, for 2N + 3 ring cycles."""
    vdd = setup.vdd
    ratio = 8 + 4 * ratio_bits[0] + 2 * ratio_bits[1]
    period = 1 / (12 * setup.fref)
    s1, s0 = (vdd if bit else 0 for bit in ratio_bits)

    def deck(ceiling):
        return f"""{setup.head('divider delay')}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vck cksrc 0 pulse(0 {vdd} 100p 10p 10p {period / 2 - 10e-12:.4e} {period:.4e})
Xckbuf cksrc ck vbench 0 bench_buffer
Vs1 s1 0 {s1}
Vs0 s0 0 {s0}
Vrst rstb 0 pwl(0 0 50p 0 60p {vdd})
Xdiv ck s1 s0 rstb fb vdd 0 div
Xload fb fbload vdd 0 bench_buffer
.control
tran 2p {100e-12 + (2 * ratio + 3) * period:.4e} 0 {ceiling} uic
rusage all
write {name}.raw {saves}
.endc
.end
"""

    # Retry finer, since twice the wire load stops the bench's clock buffer at a 3 ps ceiling
    return spice.run_at_ceilings(deck, name, setup.directory, ("3p", "2p"))


def divider_delay(setup, ratio_bits=(0, 0)):
    """Delay from the ring clock's rising edge to the fb edge that it makes."""
    ratio = 8 + 4 * ratio_bits[0] + 2 * ratio_bits[1]
    result = divider_run(setup, ratio_bits)
    t = result["time"]
    ck = measure.crossings(t, result["ck"], setup.half, "rise")
    fb = measure.crossings(t, result["fb"], setup.half, "rise")
    fb = fb[fb > 0.3e-9]
    if fb.size < 2:
        raise SimError(f"divider run: {fb.size} fb edges after start-up")
    delays = [edge - ck[ck < edge][-1] for edge in fb if np.any(ck < edge)]
    count = int(np.count_nonzero((ck > fb[0]) & (ck <= fb[1])))
    if count != ratio:
        raise SimError(f"divider run: {count} ring cycles between fb edges, {ratio} expected")
    delay = float(np.mean(delays))
    print(f"  divider: ck to fb {delay * 1e12:.1f} ps; {result.report()}")
    return delay


def band_sources(band, vdd):
    return "\n".join(f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))


def ring_kick(level, prefix="xring."):
    """Initial conditions that start the ring with one side high and the other low."""
    values = []
    for stage in range(4):
        high = stage % 2 == 0
        values.append(f"v({prefix}p{stage})={level if high else 0:.4f} "
                      f"v({prefix}n{stage})={0 if high else level:.4f}")
    return ".ic " + " ".join(values)


def converter_cell(setup):
    """Delay of one converter cell: arrival of the high phase's edge along the chain."""
    vdd = setup.vdd
    period = 1 / (12 * setup.fref)
    first = 130e-12
    deck = f"""{setup.head('converter cell delay')}
Vdd vdd 0 pwl(0 0 10p {vdd})
Vsrc src 0 pulse(0 {vdd} {first:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})
{drivers.CONVERTER_DRIVER}
Vsel sel 0 0
Xpwc ck sel {' '.join(f'q{bit}' for bit in range(47, -1, -1))} vdd 0 pwc
.control
tran 1p {first + 1.5 * period + 40e-12:.4e} 0 2p uic
rusage all
write cell.raw v(xpwc.x) {' '.join(f'v(xpwc.d{bit})' for bit in range(48))}
.endc
.end
"""
    result = spice.run(deck, "cell", setup.directory)
    t = result["time"]
    half = setup.half
    start = measure.crossings(t, result["xpwc.x"], half, "rise")
    start = start[start > first + period / 2]
    if start.size == 0:
        raise SimError("converter run: x never rose in the second cycle")
    arrivals = []
    for bit in range(48):
        # even stages fall and odd stages rise as the edge passes
        trace = result[f"xpwc.d{bit}"]
        edges = np.sort(np.concatenate([measure.crossings(t, trace, half, "rise"),
                                        measure.crossings(t, trace, half, "fall")]))
        edges = edges[edges > start[0]]
        if edges.size == 0:
            break
        arrivals.append(edges[0] - start[0])
    if len(arrivals) < 8:
        raise SimError(f"converter run: the edge reached {len(arrivals)} cells")
    cells = np.arange(1, len(arrivals) - 1)
    cell = float(np.polyfit(cells, np.array(arrivals)[1:-1], 1)[0])
    print(f"  converter: {len(arrivals)} cells reached, {cell * 1e12:.2f} ps a cell; {result.report()}")
    return cell


def modulator_steps(setup, settle=15):
    """High time of the pin at codes 0, 63 and 32: the mean step and the offset at 32.

    The first code holds for settle periods, while the modulator's bias pump, which the input
    clocks, comes up from the power-up.
    """
    vdd = setup.vdd
    period = 1 / (12 * setup.fref)
    codes = (0, 63, 32)
    hold = 3
    start = 20e-12
    changes = [start + period * (settle + hold * index) + period / 2 + 100e-12 for index in range(len(codes))]
    sources = []
    for bit in range(6):
        points = [(0.0, codes[0] >> bit & 1)]
        for at, code in zip(changes[1:], codes[1:]):
            level = code >> bit & 1
            points += [(at, points[-1][1]), (at + 20e-12, level)]
        text = " ".join(f"{time:.5e} {level * vdd:.4f}" for time, level in points)
        sources.append(f"Vm{bit} mdrv{bit} 0 pwl({text})\nRm{bit} mdrv{bit} m{bit} 1k")
    stop = start + period * (settle + 1.5 + hold * len(codes))
    deck = f"""{setup.head('modulator steps')}
Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} {start:.4e} 20p 20p {period / 2 - 20e-12:.5e} {period:.5e})
Rsrc src ck1 500
Nd1p ck2 ck1 vdd vdd pmos_lvt l=40n nfin=4
Nd1n ck2 ck1 0 0 nmos_lvt l=40n nfin=3
Nd2p in ck2 vdd vdd pmos_lvt l=40n nfin=10
Nd2n in ck2 0 0 nmos_lvt l=40n nfin=6
Cw1 ck1 0 {{cwire}}
Cw2 ck2 0 {{cwire}}
{chr(10).join(sources)}
Xpwm in m5 m4 m3 m2 m1 m0 shaped vdd 0 pwm
Xobuf shaped clk_out vdd 0 obuf
Cload clk_out 0 {{cload}}
.ic v(shaped)=0
.control
tran 1p {stop:.5e} 0 2p
rusage all
write steps.raw v(clk_out)
.endc
.end
"""
    result = spice.run(deck, "steps", setup.directory)
    t = result["time"]
    # Take the last whole output cycle before each code ends, so that the output's own delay,
    # which can pass a period, does not matter
    rises = measure.crossings(t, result["clk_out"], setup.half, "rise")
    falls = measure.crossings(t, result["clk_out"], setup.half, "fall")
    ends = changes[1:] + [stop]
    highs = []
    for index, code in enumerate(codes):
        begin = ends[index] - (hold if index else settle) * period + 1.5 * period
        inside = rises[(rises > begin) & (rises < ends[index] - 0.2 * period)]
        if inside.size == 0:
            raise SimError(f"modulator run: no output cycle at code {code}")
        fall = falls[falls > inside[-1]][:1]
        if fall.size == 0:
            raise SimError(f"modulator run: no falling edge at code {code}")
        highs.append(float(fall[0] - inside[-1]))
    step = (highs[1] - highs[0]) / 63
    offset = highs[2] - period / 2
    if not 0 < step < 10e-12:
        raise SimError(f"modulator run: mean step {step * 1e12:.2f} ps is out of range")
    print(f"  modulator: high time {highs[0] * 1e12:.1f}, {highs[1] * 1e12:.1f}, {highs[2] * 1e12:.1f} ps "
          f"at codes 0, 63, 32; step {step * 1e12:.3f} ps, offset {offset * 1e12:.2f} ps; {result.report()}")
    return step, offset
