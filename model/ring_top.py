"""Highest frequency of the ring"""

from model.measure import MeasureError, frequency
from model.spice import NODE_SHUNT, run

# The present pump, with UP held on into the filter, settles within 1 mV of
# vdd at every corner, so the highest control voltage is the supply.
START = 0.7e-9
MIDDLE = 1.3e-9
STOP = 2.0e-9
MAX_STEP = 2e-12


def top_frequency(corner):
    """Ring and regulator in band 15 with vctrl at vdd; returns hertz.

    The regulator starts from its operating point, and a current pulse kicks
    the ring off its balanced operating point.
    """
    deck = f"""* ring top frequency
.include {corner.header}
{corner.cells(["ring", "ldo", "lf"])}
Vdd vdd 0 {{vdd}}

* control held at the supply through the loop filter
Vctrl ctrl 0 {{vdd}}
Rctrl ctrl vctrl 10k
Vpreset_off preset_off 0 0
Xlf vctrl preset_off vdd 0 lf

Xreg vctrl vdd vring vdd 0 ldo
Xring vring vdd vdd vdd vdd outp outn vdd 0 ring
Ikick xring.p0 0 pulse(0 100u 20p 10p 10p 30p 1)

* load both outputs
Nlpp outpl outp vdd vdd pmos_lvt l=20n nfin=2
Nlpn outpl outp 0 0 nmos_lvt l=20n nfin=2
Nlnp outnl outn vdd vdd pmos_lvt l=20n nfin=2
Nlnn outnl outn 0 0 nmos_lvt l=20n nfin=2
Cw1 outpl 0 {{cwire}}
Cw2 outnl 0 {{cwire}}
* ss devices at -40 C find no operating point without the shunts, and with low
* passives also need the nodeset
{NODE_SHUNT}
.nodeset v(vctrl)={corner.vdd:.4f} v(vring)={corner.vdd - 0.05:.4f}
.control
tran 1p {STOP:.4e} 0 {MAX_STEP:.4e}
write ring_top.raw v(outp) v(vring)
rusage all
.endc
.end
"""
    result = run(deck, "ring_top", corner.directory)
    print(result.report(), flush=True)

    # check that the ring has settled
    t = result["time"]
    early = frequency(t, result["outp"], corner.vdd / 2, start=START)
    late = frequency(t, result["outp"], corner.vdd / 2, start=MIDDLE)
    if abs(late / early - 1) > 0.005:
        raise MeasureError(f"ring frequency still moving: {early / 1e9:.3f} then {late / 1e9:.3f} GHz")
    vring = result["vring"][-1]
    print(f"ring top: band 15, vctrl at vdd, vring {vring:.3f} V, {early / 1e9:.3f} GHz")
    return early
