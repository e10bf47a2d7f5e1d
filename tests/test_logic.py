"""Tests of the logic's co-simulation interface and of the logic bench's figures"""

import importlib.util
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
from spice import SimError  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Output names of the co-simulation top's signals, bit by bit
SIGNAL_BITS = {"code": [f"m{i}" for i in range(5, -1, -1)], "band": ["b3", "b2", "b1", "b0"],
               "icp": ["icp1", "icp0"], "div_sel": ["s1", "s0"], "cp_preset": ["preset"],
               "ldo_en": ["en"], "div_rst_n": ["rstb"]}


def cosim_text():
    return (ROOT / "rtl" / "telduty_cosim.sv").read_text()


class CosimPorts(unittest.TestCase):
    def test_input_list_fills_the_ports(self):
        widths = {name: int(high) + 1 for high, name in
                  re.findall(r"input\s+logic\s+\[(\d+):0\]\s+(\w+)", cosim_text())}
        self.assertEqual(widths, {"control": 4, "word_high": 24, "word_low": 24})
        self.assertEqual(len(logic.INPUTS), sum(widths.values()))

    def test_control_bits_in_order(self):
        text = cosim_text()
        order = {int(bit): name for name, bit in
                 re.findall(r"\.(ref_clk|rst_n|wide|fb)\s*\((?:power_on\[1\] \? )?control\[(\d)\]", text)}
        rst = re.search(r"assign rst_n = power_on\[1\] \? control\[(\d)\]", text)
        order[int(rst.group(1))] = "rst_n"
        names = [{"ref_clk": "ref"}.get(order[bit], order[bit]) for bit in (3, 2, 1, 0)]
        self.assertEqual(names, logic.INPUTS[:4])

    def test_output_list_matches_the_concatenation(self):
        body = re.search(r"assign outputs = \{([^}]*)\}", cosim_text()).group(1)
        bits = []
        for name in (field.strip() for field in body.split(",")):
            bits += SIGNAL_BITS.get(name, [name])
        self.assertEqual(bits, logic.OUTPUTS)
        self.assertEqual(len(bits), 24)


class Compile(unittest.TestCase):
    def test_presets_reach_the_image(self):
        with tempfile.TemporaryDirectory() as work:
            image = logic.compile_rtl(work, {"band": 9, "code": 44, "preset_start": 1})
            text = image.read_text()
        self.assertRegex(text, r'\.param/l "BAND_PRESET" \d+ \d+ \d+, \+?C4<0*1001>')
        self.assertRegex(text, r'\.param/l "CODE_PRESET" \d+ \d+ \d+, \+?C4<0*101100>')

    def test_unknown_or_garbled_preset_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(SimError):
                logic.compile_rtl(work, {"fast_start": 1})
            with self.assertRaises(SimError):
                logic.compile_rtl(work, {"band": "9"})

    def test_block_names_the_image_only(self):
        lines = logic.block("telduty.vvp", 0.7)
        self.assertIn('sim_args=["telduty.vvp"]', lines)
        self.assertIn(" d_fb ", lines)
        self.assertIn(" d_ready]", lines)


class Synthesis(unittest.TestCase):
    def test_every_flop_has_a_reset_and_no_latch(self):
        sources = " ".join(str(ROOT / "rtl" / name) for name in logic.RTL if name != "telduty_cosim.sv")
        script = (f"read_slang {sources} --top telduty_logic; hierarchy -top telduty_logic; proc; flatten; "
                  "opt_dff; select -assert-none t:$dff t:$dffe t:$sdff t:$sdffe t:$sdffce t:$aldff t:$aldffe "
                  "t:$dffsr t:$dffsre t:$dlatch t:$adlatch t:$dlatchsr; select -assert-min 60 t:$adff t:$adffe")
        proc = subprocess.run(["yosys", "-q", "-p", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
        self.assertEqual(proc.returncode, 0, proc.stdout)


LOG = """PASS one
FAIL two
checks = 2
failures = 1
unknown_outputs = 0
"""


class Figures(unittest.TestCase):
    def test_parse_reads_figures(self):
        values = bench.parse(LOG, ["failures", "unknown_outputs"], 2)
        self.assertEqual(values["failures"], 1)
        self.assertEqual(values["checks"], 2)

    def test_missing_figure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse(LOG.replace("unknown_outputs = 0\n", ""), ["failures", "unknown_outputs"], 2)

    def test_check_count_must_match(self):
        with self.assertRaises(bench.BenchError):
            bench.parse(LOG, ["failures"], 3)
        with self.assertRaises(bench.BenchError):
            bench.parse(LOG.replace("FAIL two\n", ""), ["failures"], 2)

    def test_combine_adds_counts_of_all_runs(self):
        main = {"failures": 0, "unknown_outputs": 2, "calfail_raised": 1, "lock_ns_max": 1700.0,
                "duty_lock_updates": 5, "duty_lock_ns": 66.7, "checks": 5}
        cosim = {"failures": 3, "unknown_outputs": 1, "checks": 4}
        gates = {"failures": 2, "checks": 7}
        total = bench.combine({"logic": main, "cosim": cosim, "gates": gates})
        self.assertEqual(total["failures"], 5)
        self.assertEqual(total["unknown_outputs"], 3)
        self.assertEqual(total["calfail_raised"], 1)
        self.assertEqual(total["duty_lock_updates"], 5)
        self.assertEqual(total["checks"], 16)


def netlist(changes=None):
    """A synthesised top as Yosys writes it, every output on a flop but the constant and the pin."""
    ports = {"rst_n": {"direction": "input", "bits": [2]}, "ref_clk": {"direction": "input", "bits": [3]}}
    cells = {}
    bit = 10
    for name in bench.OUTPUTS:
        width = {"reg_rdata": 8, "code": 6, "band": 4, "icp": 2, "div_sel": 2}.get(name, 1)
        if name == "icp":
            ports[name] = {"direction": "output", "bits": ["1", "0"]}
        elif name == "div_rst_n":
            ports[name] = {"direction": "output", "bits": [2]}
        else:
            bits = list(range(bit, bit + width))
            ports[name] = {"direction": "output", "bits": bits}
            for b in bits:
                cells[f"flop{b}"] = {"type": "$_DFFE_NN0P_", "port_directions": {"Q": "output", "D": "input"},
                                     "connections": {"Q": [b], "D": [b + 100]}}
            bit += width
    module = {"ports": ports, "cells": cells}
    for change in changes or []:
        change(module)
    return {"modules": {"telduty_logic": module}}


def failed(found):
    return [line for line in bench.structure(found) if line.startswith("FAIL")]


class Structure(unittest.TestCase):
    def test_flops_constant_and_pin_pass(self):
        self.assertEqual(failed(bench.drivers(netlist())), [])

    def test_decoded_enable_fails(self):
        def decode(module):
            bit = module["ports"]["ldo_en"]["bits"][0]
            module["cells"][f"flop{bit}"]["type"] = "$_OR_"
        self.assertEqual(len(failed(bench.drivers(netlist([decode])))), 1)

    def test_swapped_pump_code_fails(self):
        def swap(module):
            module["ports"]["icp"]["bits"] = ["0", "1"]
        self.assertEqual(len(failed(bench.drivers(netlist([swap])))), 1)

    def test_divider_reset_through_a_gate_fails(self):
        def gate(module):
            module["ports"]["div_rst_n"]["bits"] = [99]
            module["cells"]["inverter"] = {"type": "$_NOT_", "port_directions": {"Y": "output", "A": "input"},
                                           "connections": {"Y": [99], "A": [2]}}
        self.assertEqual(len(failed(bench.drivers(netlist([gate])))), 1)

    def test_missing_port_or_module_fails(self):
        def drop(module):
            del module["ports"]["ready"]
        self.assertEqual(len(failed(bench.drivers(netlist([drop])))), 2)
        with self.assertRaises(bench.BenchError):
            bench.drivers({"modules": {}})


if __name__ == "__main__":
    unittest.main()
