"""The logic as ngspice sees it: the compiled RTL in d_cosim, with its bridges"""

import subprocess
from pathlib import Path

from spice import ROOT, SimError

RTL = ["telduty_cosim.sv", "telduty_logic.sv", "regs.sv", "seq.sv", "band_search.sv", "fb_count.sv",
       "lock_det.sv", "pwcl.sv", "clock_div.sv", "reset_sync.sv"]

# Bit order of the wrapper's vectors, most significant first. The flat input list fills the
# wrapper's ports in order.
INPUTS = ["ref", "rst_n", "wide", "fb"] + [f"q{i}" for i in range(47, -1, -1)]
OUTPUTS = (["clk75", "clr", "sel"] + [f"m{i}" for i in range(5, -1, -1)]
           + ["b3", "b2", "b1", "b0", "icp1", "icp0", "s1", "s0", "preset", "en", "rstb",
              "flock", "dlock", "cal_fail", "ready"])

# Register reset values that a run may preset, by key, and the top's parameter for each
PRESETS = {"rate": "RATE", "duty": "DUTY", "preset_start": "PRESET_START", "band": "BAND_PRESET",
           "code": "CODE_PRESET"}


def compile_rtl(directory, presets=None, name="telduty"):
    """Build the co-simulation image, with the register reset values given in presets.

    Runs that go side by side in one folder give their images names of their own.
    """
    if name != name.lower():
        raise SimError(f"the logic image's name {name} must be lower case")
    target = Path(directory) / f"{name}.vvp"
    options = []
    for key, value in (presets or {}).items():
        if key not in PRESETS:
            raise SimError(f"no logic preset {key}; the presets are {', '.join(PRESETS)}")
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise SimError(f"logic preset {key} must be a whole number, not {value!r}")
        options.append(f"-Ptelduty_cosim.{PRESETS[key]}={value}")
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    try:
        proc = subprocess.run(["iverilog", "-g2012", "-s", "telduty_cosim", "-o", str(target)] + options + sources,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimError("iverilog is not installed") from None
    if proc.returncode != 0:
        raise SimError("iverilog failed:\n" + proc.stdout)
    return target


def held(vdd, nodes=None, high_at_start=()):
    """The logic's outputs as the operating point sees them, as plain sources.

    Decks use this in place of the co-simulation to find partial operating points, because
    ngspice finds no operating point with the co-simulation in the deck.
    """
    nodes = nodes or {}
    return "\n".join(f"Vlogic_{name} {nodes.get(name, name)} 0 {vdd if name in high_at_start else 0}"
                     for name in OUTPUTS)


def block(image, vdd, nodes=None, high_at_start=(), delay=30e-12, edge=15e-12):
    """Netlist lines that connect the logic; nodes maps a port name to the circuit's net.

    The deck must run in the folder that holds the image. The presets are compiled into the
    image (compile_rtl).

    The bridge starts every output at 0 and passes nothing until the logic first runs, so a
    run would start with the regulator off and band 0. Outputs named in high_at_start are
    held high for the first 100 ps, as the logic's registers hold them once it runs, and
    their bridge rises within 1 ps of the start.
    """
    nodes = nodes or {}
    net = lambda name: nodes.get(name, name)
    held = [name for name in OUTPUTS if name in high_at_start]
    driven = [name for name in OUTPUTS if name not in held]

    # ngspice lowercases the model line, so the image goes by its name in the run's folder
    image = Path(image)
    if image.name != image.name.lower():
        raise SimError(f"the logic image's name {image.name} must be lower case")
    lines = [
        "* logic, co-simulated",
        f"Alogic_in [{' '.join(net(n) for n in INPUTS)}] [{' '.join('d_' + n for n in INPUTS)}] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        f"Alogic [{' '.join('d_' + n for n in INPUTS)}] [{' '.join('d_' + n for n in OUTPUTS)}] logic_core",
        f'.model logic_core d_cosim simulation="ivlng" sim_args=["{image.name}"] delay={delay}',
        f"Alogic_out [{' '.join('d_' + n for n in driven)}] [{' '.join(net(n) for n in driven)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={edge} t_fall={edge}",
    ]
    if held:
        lines += [
            f"Vlogic_start logic_start 0 pwl(0 {vdd} 100p {vdd} 110p 0)",
            "Alogic_start [logic_start] [d_logic_start] logic_in",
            ".model logic_hold d_or rise_delay=1e-12 fall_delay=1e-12",
            f"Alogic_held [{' '.join('h_' + n for n in held)}] [{' '.join(net(n) for n in held)}] logic_held",
            f".model logic_held dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1e-12 t_fall={edge}",
        ]
        lines += [f"Ahold_{name} [d_{name} d_logic_start] h_{name} logic_hold" for name in held]
    return "\n".join(lines)
