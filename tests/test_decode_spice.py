import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "tests/cases/decode_gates.v"

spec = importlib.util.spec_from_file_location("decode_spice", ROOT / "flow/decode_spice.py")
decode_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decode_spice)

# Pin orders of the kit's subcircuits: inv_1 A VGND VNB VPB VPWR Y, nand2b_1 A_N B ...,
# nor2b_1 A B_N ..., conb_1 VGND VNB VPB VPWR HI LO, and3_1 A B C ..., buf_1 A ... X
EXPECTED = [
    ".subckt test_decode TEST TSEL ON1 ON1_B ON2 ON2_B VDD VSS",
    "X_1_ TSEL VSS VSS VDD VDD tsel_b sky130_fd_sc_hd__inv_1",
    "X_2_ tsel_b TEST VSS VSS VDD VDD ON2_B sky130_fd_sc_hd__nand2b_1",
    "X_3_ TSEL TEST VSS VSS VDD VDD ON1 sky130_fd_sc_hd__nor2b_1",
    "X_4_ ON1 VSS VSS VDD VDD ON1_B sky130_fd_sc_hd__inv_1",
    "X_5_ VSS VSS VDD VDD one _5__LO_open sky130_fd_sc_hd__conb_1",
    "X_6_ TEST TSEL one VSS VSS VDD VDD _0_ sky130_fd_sc_hd__and3_1",
    "X_7_ _0_ VSS VSS VDD VDD ON2 sky130_fd_sc_hd__buf_1",
    ".ends test_decode",
]


def generate(tmp_path, text=None, cells=None):
    netlist = GATES
    if text is not None:
        netlist = tmp_path / "gates.v"
        netlist.write_text(text)
    output = tmp_path / "test_decode.spice"
    argv = [str(netlist), str(output)] + (["--cells", str(cells)] if cells else [])
    return decode_spice.main(argv), output


def test_known_netlist_from_the_command_line(tmp_path):
    output = tmp_path / "test_decode.spice"
    subprocess.run([sys.executable, str(ROOT / "flow/decode_spice.py"), str(GATES), str(output)], check=True)
    lines = output.read_text().splitlines()
    assert "Generated" in lines[0] and str(GATES) in lines[0]
    assert f"decode_spice.py {GATES} {output}" in lines[1]
    assert "Do not edit" in lines[2]
    assert [line for line in lines if not line.startswith("*")] == EXPECTED


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__inv_99", "nokit_inv_1"])
def test_unknown_cell_fails(tmp_path, capsys, cell):
    text = GATES.read_text().replace("sky130_fd_sc_hd__inv_1 _4_", f"{cell} _4_")
    status, output = generate(tmp_path, text)
    assert status == 1 and not output.exists()
    assert cell in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    status, output = generate(tmp_path, cells=tmp_path / "missing.spice")
    assert status == 1 and not output.exists()
    status = decode_spice.main([str(tmp_path / "missing.v"), str(output)])
    assert status == 1 and not output.exists()
    assert "cannot read the netlist" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, reason", [
    ("endmodule", "", "0 modules"),
    (".A(tsel),\n    .Y(", ".A(tsel[0]),\n    .Y(", "connections of _1_"),
    ("  wire _0_;", "  assign on2 = _0_;\n  wire _0_;", "assign"),
    (".A(on1), ", "", "pin A of sky130_fd_sc_hd__inv_1 is not connected"),
    (".A(on1)", ".D(on1)", "has no pin D"),
    ("input tsel;", "input tsel_b;", "port list"),
    ("  );\n  sky130_fd_sc_hd__nor2b_1", "  ;\n  sky130_fd_sc_hd__nor2b_1", "connections of _2_"),
])
def test_garbled_netlist_fails(tmp_path, capsys, old, new, reason):
    text = GATES.read_text()
    assert old in text
    status, output = generate(tmp_path, text.replace(old, new, 1))
    assert status == 1 and not output.exists()
    assert reason in capsys.readouterr().err
