import pytest

from analysis import wiring
from analysis.report import MeasurementError
from printed import figures_of

# A gate network: two MIM top plates joined by 2 ohm, gates behind 4 and 8 ohm,
# and a stray 10 ohm spur that carries no current.
GATES = """* core, extracted by Magic
.subckt core G VSS
X1 g__t1 IN sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X2 g__t2 IN sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X3 D g__a t0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.2
X4 D g__b t0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.2
Rw0 g__t1 g__t2 2
Rw1 g__t1 g__a 4
Rw2 g__t2 g__b 8
Rw3 g__b g__c 10
Rfloat0 untied_substrate 0 1e15
.ends core
"""


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_separate_paths_average_in_both_orders():
    # Half an ampere through 4 ohm and half through 8 ohm: mean drop 3 V
    wires = [("f", "a", 4.0), ("f", "b", 8.0)]
    assert wiring.spread_resistance(wires, ["f"], ["a", "b"]) == pytest.approx(3.0)
    assert wiring.spread_resistance(wires, ["f"], ["b", "a"]) == pytest.approx(3.0)


def test_common_and_parallel_paths():
    # 1 ohm shared, then two 2 ohm branches to one load: 1 + 1 = 2 ohm
    wires = [("f", "m", 1.0), ("m", "a", 2.0), ("m", "a", 2.0)]
    assert wiring.spread_resistance(wires, ["f"], ["a"]) == pytest.approx(2.0)


def test_joined_feeds_and_gate_network(tmp_path):
    netlist = wiring.Netlist(write(tmp_path, GATES))
    feeds = netlist.terminals(wiring.MIM, 0, "g")
    gates = netlist.terminals(wiring.NFET, 1, "g")
    assert sorted(feeds) == ["g__t1", "g__t2"]
    assert sorted(gates) == ["g__a", "g__b"]
    # With both plates joined the 2 ohm link carries nothing: (4 + 8) / 4
    assert wiring.spread_resistance(netlist.wires, feeds, gates) == pytest.approx(3.0)
    # From one plate, gate b is 10 ohm away: (4 + 10) / 4
    assert wiring.spread_resistance(netlist.wires, ["g__t1"], gates) == pytest.approx(3.5)


def test_unreached_load_fails():
    wires = [("f", "a", 4.0), ("b", "c", 1.0)]
    with pytest.raises(MeasurementError, match="no wire path"):
        wiring.spread_resistance(wires, ["f"], ["a", "b"])


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        wiring.Netlist(tmp_path / "absent.spice")
    with pytest.raises(MeasurementError, match="resistor value"):
        wiring.Netlist(write(tmp_path, GATES.replace("Rw1 g__t1 g__a 4", "Rw1 g__t1 g__a four")))
    with pytest.raises(MeasurementError, match="no wire resistors"):
        wiring.Netlist(write(tmp_path, "X1 a b sky130_fd_pr__cap_mim_m3_1 l=28 w=28\n"))


def test_command_fails_without_the_core_nets(tmp_path, capsys):
    assert wiring.main([str(write(tmp_path, GATES))]) == 1
    assert "no sky130_fd_pr__cap_mim_m3_1 terminal 0 on xstage1_g1" in capsys.readouterr().err


def test_printed_figures(tmp_path, capsys):
    text = GATES.replace("g__", "xstage1_g1__").replace(".subckt core G VSS", ".subckt core RFIN VSS")
    text = text.replace("Rfloat0", "\n".join([
        "X5 D xstage2_g2__a t0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.2",
        "X6 xstage2_g2__t1 CC sky130_fd_pr__cap_mim_m3_1 l=28 w=28",
        "Rw4 xstage2_g2__t1 xstage2_g2__a 5",
        "X7 s2 RFIN__t1 sky130_fd_pr__res_generic_po w=8 l=21.4",
        "Rw5 RFIN RFIN__t1 10.5",
        "X8 net_1_15_5_5 VSS__t1 sky130_fd_pr__res_generic_po w=12 l=4.67",
        "X9 net_2_65_5_5 VSS__t2 sky130_fd_pr__res_generic_po w=12 l=4.67",
        "X10 VDD RFOUT sky130_fd_pr__res_generic_po w=12 l=45",
        "X11 VSS__t1 VSS__t2 sky130_fd_pr__res_generic_po w=12 l=4.67",
        "Rw6 VSS VSS__t1 1",
        "Rw7 VSS VSS__t2 3",
        "X12 s2__a VSS__t3 sky130_fd_pr__res_generic_po w=4 l=15",
        "X13 s2__b VSS__t4 sky130_fd_pr__res_generic_po w=4 l=15",
        "X14 F2 RFOUT sky130_fd_pr__res_generic_po w=4 l=27",
        "Rw8 VSS VSS__t3 2",
        "Rw9 VSS VSS__t4 6",
        "Rw10 s2 s2__a 1",
        "Rw11 s2 s2__b 5",
        "Rfloat0",
    ]))
    assert wiring.main([str(write(tmp_path, text))]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures == pytest.approx({
        "stage1_gate_network_ohm": 3.0,
        "stage2_gate_network_ohm": 5.0,
        "rf1_input_end_ohm": 10.5,
        "stage1_return_ohm": 1.0,
        "stage2_return_ohm": 2.0,
        "s2_feed_ohm": 1.5,
    })


def test_stage2_slices_and_rf1_feed_are_required(tmp_path):
    base = """* core, extracted by Magic
.subckt core RFIN VSS
X1 s2__a VSS__t1 sky130_fd_pr__res_generic_po w=4 l=15
X2 s2 RFIN sky130_fd_pr__res_generic_po w=8 l=21
Rw0 VSS VSS__t1 2
Rw1 s2 s2__a 3
.ends core
"""
    netlist = wiring.Netlist(write(tmp_path, base))
    figures = {}
    wires = netlist.wires
    assert wiring.spread_resistance(wires, ["s2"], ["s2__a"]) == pytest.approx(3.0)
    # RF1 turned round, so no end of it is on S2
    turned = wiring.Netlist(write(tmp_path, base.replace("X2 s2 RFIN", "X2 D1 RFIN"), "turned.spice"))
    with pytest.raises(MeasurementError, match="RF1 does not run from S2"):
        wiring.stage2_figures(turned, figures)
    # No stage 2 slice resistor
    bare = wiring.Netlist(write(tmp_path, base.replace("w=4 l=15", "w=6 l=15"), "bare.spice"))
    with pytest.raises(MeasurementError, match="no stage 2 slice resistors"):
        wiring.stage2_figures(bare, figures)
    wiring.stage2_figures(netlist, figures)
    assert figures == pytest.approx({"stage2_return_ohm": 2.0, "s2_feed_ohm": 3.0})
    # RF1 extracted with its RFIN end first feeds from the same S2 end
    swapped = wiring.Netlist(write(tmp_path, base.replace("X2 s2 RFIN", "X2 RFIN s2"), "swapped.spice"))
    figures = {}
    wiring.stage2_figures(swapped, figures)
    assert figures == pytest.approx({"stage2_return_ohm": 2.0, "s2_feed_ohm": 3.0})
