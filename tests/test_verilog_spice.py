import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import verilog_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = ["clk", "rst_n", "d", "q", "flag", "zero", "count"]


class Kit:
    cells = None
    outputs = None

    @classmethod
    def load(cls):
        if cls.cells is None:
            spice, liberty = verilog_spice.kit_files()
            cls.cells = verilog_spice.read_cells(spice)
            cls.outputs = verilog_spice.read_outputs(liberty)
        return cls.cells, cls.outputs


def convert(name, ports=PORTS):
    cells, outputs = Kit.load()
    module = verilog_spice.parse((CASES / name).read_text(), name)
    return verilog_spice.convert(module, cells, outputs, ports, name)


# KIT CELLS
class KitCells(unittest.TestCase):
    def test_pin_order_is_the_subckt_line(self):
        cells, _ = Kit.load()
        self.assertEqual(cells["sky130_fd_sc_hd__dfrtp_1"]["pins"],
                         ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])
        self.assertEqual(cells["sky130_fd_sc_hd__conb_1"]["pins"],
                         ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"])

    def test_fill_and_tap_have_no_devices_and_decap_has(self):
        cells, _ = Kit.load()
        self.assertEqual(cells["sky130_fd_sc_hd__fill_1"]["devices"], 0)
        self.assertEqual(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"]["devices"], 0)
        self.assertEqual(cells["sky130_fd_sc_hd__decap_3"]["devices"], 2)

    def test_outputs_from_liberty(self):
        _, outputs = Kit.load()
        self.assertEqual(outputs["sky130_fd_sc_hd__dfxbp_1"], {"Q", "Q_N"})
        self.assertNotIn("D", outputs["sky130_fd_sc_hd__dfxbp_1"])


# CONVERSION
class Conversion(unittest.TestCase):
    def test_small_netlist_known_answer(self):
        lines, kept, dropped = convert("netlist_small.v")
        expected = (CASES / "netlist_small.sp").read_text().splitlines()[1:]
        self.assertEqual(lines, expected)
        self.assertEqual((kept, dropped), (9, 2))

    def test_port_order_follows_the_list(self):
        order = ["count", "zero", "flag", "q", "d", "rst_n", "clk"]
        lines, _, _ = convert("netlist_small.v", order)
        self.assertEqual(lines[0], ".subckt small count[0] count[1] zero flag q d[0] d[1] rst_n clk VDD VSS")

    def test_assign_joins_nets(self):
        lines, _, _ = convert("netlist_small.v")
        inverter = next(line for line in lines if line.startswith("X_12_ "))
        self.assertEqual(inverter.split()[1], "state[0]")

    def test_constants(self):
        lines, _, _ = convert("netlist_small.v")
        flop = next(line for line in lines if line.startswith("X_13_ ")).split()
        self.assertEqual(flop[2], "VDD")
        tie_zero = next(line for line in lines if line.startswith("Xtie_zero ")).split()
        self.assertEqual(tie_zero[6], "zero")
        tie_one = next(line for line in lines if line.startswith("Xtie_count_0_ ")).split()
        self.assertEqual(tie_one[5], "count[0]")

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(verilog_spice.NetlistError, "unknown cell sky130_fd_sc_hd__inv_9"):
            convert("netlist_unknown_cell.v")

    def test_unknown_pin_fails(self):
        with self.assertRaisesRegex(verilog_spice.NetlistError, "no pin Z"):
            convert("netlist_unknown_pin.v")

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(verilog_spice.NetlistError, ":18:"):
            convert("netlist_garbled.v")

    def test_open_input_fails(self):
        with self.assertRaisesRegex(verilog_spice.NetlistError, "input B of _11_ is open"):
            convert("netlist_open_input.v")

    def test_port_list_must_match(self):
        with self.assertRaisesRegex(verilog_spice.NetlistError, "do not match"):
            convert("netlist_small.v", PORTS[:-1])

    def test_joined_ports_fail(self):
        text = (CASES / "netlist_small.v").read_text().replace(
            "endmodule", "  assign flag = q;\nendmodule")
        cells, outputs = Kit.load()
        module = verilog_spice.parse(text, "joined")
        with self.assertRaisesRegex(verilog_spice.NetlistError, "one net"):
            verilog_spice.convert(module, cells, outputs, PORTS, "joined")

    def test_assign_width_mismatch_fails(self):
        text = (CASES / "netlist_small.v").read_text().replace("2'b01", "3'b001")
        cells, outputs = Kit.load()
        module = verilog_spice.parse(text, "width")
        with self.assertRaisesRegex(verilog_spice.NetlistError, "3 bits to 2"):
            verilog_spice.convert(module, cells, outputs, PORTS, "width")


# COMMAND LINE
class CommandLine(unittest.TestCase):
    def run_tool(self, netlist):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "out.sp"
            done = subprocess.run(
                [sys.executable, str(ROOT / "tools" / "verilog_spice.py"), str(netlist), str(output),
                 "--ports", ",".join(PORTS)], capture_output=True, text=True)
            return done, output.read_text() if output.exists() else None

    def test_writes_the_subcircuit(self):
        done, text = self.run_tool(CASES / "netlist_small.v")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(text, (CASES / "netlist_small.sp").read_text())

    def test_bad_inputs_exit_non_zero(self):
        for name in ("netlist_unknown_cell.v", "netlist_garbled.v", "missing.v"):
            done, text = self.run_tool(CASES / name)
            self.assertNotEqual(done.returncode, 0, name)
            self.assertIsNone(text, name)


if __name__ == "__main__":
    unittest.main()
