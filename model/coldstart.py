"""The behavioural loop: fitted ring, pump and regulator models, the real filter and the logic"""

import subprocess
from pathlib import Path

import numpy as np

import logic
import measure
from spice import ROOT, SimError

# The model top's output vector, most significant bit first
INPUTS = ["ref", "rst_n", "fb"]
OUTPUTS = (["up", "dn", "b3", "b2", "b1", "b0", "s1", "s0", "preset", "en", "flock", "dlock",
            "cal_fail"] + [f"m{bit}" for bit in range(5, -1, -1)] + ["clk75", "wide", "sel"])
SOURCES = (["model/sv/telduty_model.sv", "model/sv/pfd_model.sv", "model/sv/duty_model.sv"]
           + [f"rtl/{name}" for name in logic.RTL if name != "telduty_cosim.sv"])
RATE_BITS = {8: (0, 0), 10: (0, 1), 12: (1, 0)}
RATE_CODES = {8: 0, 10: 1, 12: 2}

# The wide threshold over the detector's reset pulse, the smaller of lag and lead, by corner
# (Phase-frequency detector note, Figures: wide_ratio)
WIDE_RATIO = {"tt": 0.575, "ss": 0.575, "ff": 0.598}

# rms UP and DN difference of the pump over its 16 threshold draws at mid-window, by corner
# (Charge pump and loop filter note, Figures: updn_sigma_pct)
UPDN_SIGMA = {"tt": 0.084, "ss": 0.070, "ff": 0.097}

# The in-lock errors applied: the static offset at this many sigma of the pump's draws, and a
# per-cycle error of the integrated jitter (Noise bench and jitter estimate note, Results:
# jitter_ps at tt), with a fixed seed
OFFSET_SIGMAS = 2.0
JITTER = 2.63e-12
PHASE_SEED = 1


def compile_model(directory, name, parameters):
    """Build the logic and its behavioural surroundings with the run's parameters."""
    if name != name.lower():
        raise SimError(f"the model image's name {name} must be lower case")
    target = Path(directory) / f"{name}.vvp"
    flags = [f"-Ptelduty_model.{key}={value}" for key, value in parameters.items()]
    command = (["iverilog", "-g2012", "-s", "telduty_model", "-o", str(target)] + flags
               + [str(ROOT / source) for source in SOURCES])
    try:
        proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimError("iverilog is not installed") from None
    if proc.returncode != 0 or not target.is_file():
        raise SimError("iverilog failed on the model:\n" + proc.stdout)
    return target


def lock_errors(corner, reset, up, down):
    """Threshold, static offset and per-cycle error that the model's detector judges, in seconds.

    The pump balances its charge in lock where fb lags by (DN - UP)/UP of the reset pulse. The
    offset takes the measured difference and adds the draws' sigma times OFFSET_SIGMAS on the
    same side.
    """
    if corner not in UPDN_SIGMA or corner not in WIDE_RATIO:
        raise SimError(f"no pump UP and DN sigma or wide ratio for corner {corner}")
    values = np.array([reset, up, down], dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise SimError(f"reset pulse {reset!r}, UP {up!r} and DN {down!r} must be positive numbers")
    if reset > 200e-12 or not 0.5 < up / down < 2:
        raise SimError(f"reset pulse {reset * 1e12:.1f} ps or UP/DN {up / down:.3f} is out of range")
    measured = (down - up) / up
    side = 1.0 if measured >= 0 else -1.0
    offset = (measured + side * OFFSET_SIGMAS * UPDN_SIGMA[corner]) * reset
    threshold = WIDE_RATIO[corner] * reset
    return {"threshold": threshold, "ratio": WIDE_RATIO[corner], "offset": offset, "jitter": JITTER,
            "measured": measured, "sigma": UPDN_SIGMA[corner], "margin": (threshold - abs(offset)) / JITTER}


# The behavioural regulator's output resistance: vring sits this times the ring's current below vctrl
REGULATOR_ROUT = 5


def vctrl_for_vring(fit, vring):
    """The model's vctrl at which its regulator, loaded by the fitted ring's current, gives vring."""
    i0, i1, i2 = fit["i_fit"]
    return vring + REGULATOR_ROUT * (i0 + i1 * vring + i2 * vring * vring)


def oscillator_line(fit, fnom, first_fb, fb_start=-1, fb_step=0.0):
    """The fitted oscillator's model card; fb_step places a time point that close after each fb edge."""
    f0, f1, f2 = fit["f_fit"]
    i0, i1, i2 = fit["i_fit"]
    scales = " ".join(f"scale{band}={value:.6g}" for band, value in enumerate(fit["scales"]))
    return (f".model ring_model ring_osc f0={f0:.6g} f1={f1:.6g} f2={f2:.6g} "
            f"i0={i0:.6g} i1={i1:.6g} i2={i2:.6g} v_low={fit['v_low']:.4f} {scales} "
            f"fnom={fnom:.6g} duty={fit['duty']:.4f} edge_time={fit['edge']:.4g} "
            f"fb_edge_time={fit['edge']:.4g} first_fb={first_fb:.6g} fb_start={fb_start:.6g}"
            + (f" fb_step={fb_step:.4g}" if fb_step > 0 else ""))


def netlist(setup, fit, figures, image, reference, start=None, title="behavioural loop"):
    """The behavioural loop, from power-up or from a given filter state; reference is a source line."""
    vdd = setup.vdd
    nets = " ".join(OUTPUTS)
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    vctrl, zero = start if start else (0.0, 0.0)
    oscillator = oscillator_line(fit, figures["fnom"], figures["first_fb"], figures.get("fb_start", -1),
                                 figures.get("fb_step", 0.0))
    return f"""* {title}
.include {setup.corner.header}
{setup.corner.cells(['lf'])}
Vdd vdd 0 {vdd}
Xlf vctrl preset vdd 0 lf
Npump up dn preset vctrl vdd 0 pump_model
.model pump_model charge_pump icp={figures['icp']:.6g} v_preset={figures['v_preset']:.5f} r_preset={figures['r_preset']:.5g}
Nreg vctrl en vring vdd 0 regulator_model
.model regulator_model regulator pole={figures['reg_pole']:.5g} rout={REGULATOR_ROUT}
Nosc vring vdd 0 b3 b2 b1 b0 s1 s0 outp outn fb ring_model
{oscillator}
Cfb fb 0 2f
{reference}
Vrst rst_n 0 pwl(0 0 50p 0 60p {vdd})
Ain [ref rst_n fb] [d_ref d_rst_n d_fb] model_in
.model model_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
Amodel [d_ref d_rst_n d_fb] [{digital}] model_top
.model model_top d_cosim simulation="ivlng" sim_args=["{image.name}"] delay={figures['delay']:.4g}
Aout [{digital}] [{nets}] model_out
.model model_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=5p t_fall=5p
Aboth [d_flock d_dlock] d_both both_gate
.model both_gate d_and rise_delay=1e-12 fall_delay=1e-12
Aboth_out [d_both] [both] model_out
.ic v(vctrl)={vctrl:.6g} v(xlf.zero)={zero:.6g}
.options method=trap"""


SAVES = ("v(vctrl) v(vring) v(fb) v(ref) v(flock) v(dlock) v(both) v(en) v(preset) v(b3) v(b2) v(b1) "
         "v(b0) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0) v(clk75) v(wide)")


def reading_errors(t, ref, fb, level, start):
    """How much later the model's detector judges fb against ref than the waveforms' crossings.

    The bridge into the co-simulation sees an edge at the first time point past its crossing,
    so each edge is read late by up to one time step. The result is, for each reference edge
    after start, the lateness of its fb edge less the lateness of the reference edge.
    """
    t = np.asarray(t, dtype=float)

    def late(v):
        edges = measure.crossings(t, v, level, "rise")
        points = np.searchsorted(t, edges, side="right")
        if np.any(points >= t.size):
            raise measure.MeasureError("an edge crosses at the last time point")
        return edges, t[points] - edges

    ref_edges, ref_late = late(ref)
    fb_edges, fb_late = late(fb)
    chosen = ref_edges >= start
    if not np.any(chosen) or fb_edges.size == 0:
        raise measure.MeasureError(f"no reference and fb edges after {start:g} s")
    nearest = np.abs(fb_edges[None, :] - ref_edges[chosen][:, None]).argmin(axis=1)
    return fb_late[nearest] - ref_late[chosen]


# Run until both flags, read from the logic, have held for hold, and at least to min_stop; give
# up at the limit. Nodes in quiet must stay low and nodes in steady keep their level over the
# hold: a quiet node that rises or a steady node that moves starts the hold again. The wait runs a
# thousandth past the hold, because the flags' interpolated rise can lie a step after the time
# point that stopped the run.
def hold_control(half, saves, tag, osdi, limit, step, max_step, hold, min_stop=0.0, quiet=(), steady=(),
                 events=12):
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    watched = list(quiet) + list(steady)
    levels = "".join(f"\n  let level{index} = {node}[length(time) - 1]" for index, node in enumerate(watched))
    levels += "".join(f"\n  if level{index} > {half}\n    let qnow = 1\n  end" for index in range(len(quiet)))
    falls = "".join(f"\n        if level{index} > {half}\n          stop when {node} < {half}\n        end"
                    for index, node in enumerate(quiet))
    moves = "".join(f"\n        stop when {node} > {half}" for node in quiet)
    moves += "".join(f"\n        if level{index} > {half}\n          stop when {node} < {half}\n        else"
                     f"\n          stop when {node} > {half}\n        end"
                     for index, node in enumerate(steady, start=len(quiet)))
    return f""".control
{loads}
save {saves}
stop when time > {max(min_stop, 1e-12):.6g}
tran {step} {limit:.6g} 0 {max_step} uic
let done = 0
let tries = 0
while done = 0
  let tries = tries + 1
  let tnow = time[length(time) - 1]
  let bnow = v(both)[length(time) - 1]
  let qnow = 0{levels}
  echo "stopped at $&tnow s with both at $&bnow V"
  delete all
  if tnow > {limit * 0.999:.6g}
    let done = 1
  else
    if bnow > {half}
      if qnow > 0
        stop when v(both) < {half}{falls}
        resume
      else
        let thold = tnow + {hold * (1 + 1e-3):.6g}
        stop when time > $&thold
        stop when v(both) < {half}{moves}
        resume
        let tend = time[length(time) - 1]
        delete all
        if tend > thold - {hold * 1e-3:.6g}
          let done = 1
        end
      end
    else
      stop when v(both) > {half}
      resume
    end
  end
  if tries > {events}
    let done = 1
  end
end
rusage all
write {tag}.raw {saves}
.endc
.end
"""


def lock_time(setup, result, hold):
    """Time at which both flags rise for the last time, provided that they then hold to the end."""
    t = result["time"]
    both = result["both"]
    rises = measure.crossings(t, both, setup.half, "rise")
    falls = measure.crossings(t, both, setup.half, "fall")
    if rises.size == 0:
        return None
    last = rises[-1]
    if falls[falls > last].size or t[-1] - last < hold:
        return None
    return float(last)


def band_at(result, times, half):
    """Band code at each time, from the logic's band outputs."""
    t = result["time"]
    bands = np.zeros(len(times), dtype=int)
    for bit in range(4):
        bands += (np.interp(times, t, result[f"b{bit}"]) > half).astype(int) << bit
    return bands


def plot(setup, result, path):
    """vctrl, band, phase error and flags of one cold start."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = result["time"]
    half = setup.half
    grid = np.linspace(t[0], t[-1], 2000)
    edges, errors = measure.phase_errors(t, result["ref"], result["fb"], half)
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4))
    axes[0].plot(t * 1e6, result["vctrl"], label="vctrl")
    axes[0].plot(t * 1e6, result["vring"], label="vring")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].step(grid * 1e6, band_at(result, grid, half), where="post")
    axes[1].set_ylabel("band")
    axes[2].plot(edges * 1e6, np.clip(errors * 1e12, -400, 400), ".", markersize=2)
    axes[2].set_ylabel("fb - ref (ps)")
    axes[3].plot(t * 1e6, result["flock"] / setup.vdd, label="flock")
    axes[3].plot(t * 1e6, result["dlock"] / setup.vdd * 0.9, label="dlock")
    axes[3].set_ylabel("flags")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="lower right")
    figure.suptitle(f"Cold start of the behavioural loop at {setup.corner.name}")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")
