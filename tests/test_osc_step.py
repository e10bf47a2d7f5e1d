"""The fitted oscillator's step bound places a time point just past each rising fb edge"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import spice  # noqa: E402

DECK = """* fitted oscillator alone
Vdd vdd 0 0.7
Vring vring 0 0.45
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vs1 s1 0 0.7
Vs0 s0 0 0
Nosc vring vdd 0 b3 b2 b1 b0 s1 s0 outp outn fb ring_model
.model ring_model ring_osc f0=0 f1=8e9 f2=0 fnom=3.6e9 first_fb=0 {extra}
Cfb fb 0 2f
.control
pre_osdi {osdi}
tran 10p 20n 0 40p
write osc.raw v(fb)
.endc
.end
"""


def lateness(fb_step):
    """How long after each rising fb crossing the next time point comes, for one setting."""
    with tempfile.TemporaryDirectory() as work:
        osdi = Path(work) / "osc.osdi"
        build = subprocess.run(["openvaf", "-DFB_STEP", str(ROOT / "model" / "va" / "osc.va"), "-o", str(osdi)],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if build.returncode != 0:
            raise RuntimeError(build.stdout)
        extra = f"fb_step={fb_step}" if fb_step else ""
        (Path(work) / "osc.sp").write_text(DECK.format(extra=extra, osdi=osdi))
        run = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=work, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        if run.returncode != 0 or not (Path(work) / "osc.raw").is_file():
            raise RuntimeError(run.stdout)
        result = spice.read_raw(Path(work) / "osc.raw")
    t = result["time"]
    edges = measure.crossings(t, result["fb"], 0.35, "rise")
    points = np.searchsorted(t, edges, side="right")
    return edges, t[points] - edges


class FbStep(unittest.TestCase):
    def test_each_edge_read_within_the_bound(self):
        edges, late = lateness("1p")
        # 3.6 GHz over 12 for 20 ns: five rising fb edges after the start
        self.assertGreaterEqual(edges.size, 5)
        self.assertLessEqual(late.max(), 1e-12)

    def test_the_default_leaves_the_steps_alone(self):
        edges, late = lateness(None)
        self.assertGreaterEqual(edges.size, 5)
        self.assertGreater(late.max(), 2e-12)


if __name__ == "__main__":
    unittest.main()
