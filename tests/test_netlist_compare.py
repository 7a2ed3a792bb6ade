import pytest

from adc import netlist_compare

PAIR = """** sch_path: cells/pair.sch
.subckt pair VDD VSS INP OUT
*.PININFO VDD:B VSS:B INP:I OUT:O
XM1 OUT INP tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 tail VSS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XR1 VDD OUT VSS sky130_fd_pr__res_high_po_0p35 L=240 mult=1 m=1
.ends
"""


def test_renamed_inner_net_matches():
    assert netlist_compare.differences(PAIR, PAIR.replace("tail", "net7")) == []


def test_quoted_parameters_stay_whole():
    ports, devices = netlist_compare.parse(PAIR)
    assert ports == ["vdd", "vss", "inp", "out"]
    kind, nodes, parameters = devices["xm1"]
    assert kind == "sky130_fd_pr__nfet_01v8"
    assert nodes == ["out", "inp", "tail", "vss"]
    assert parameters["ad"] == "'int((nf+1)/2)*w/nf*0.29'"


def test_swapped_drain_and_source_differ():
    found = netlist_compare.differences(PAIR, PAIR.replace("XM1 OUT INP tail", "XM1 tail INP OUT"))
    assert found and all("xm1" in line for line in found)


def test_changed_size_or_kind_differs():
    assert netlist_compare.differences(PAIR, PAIR.replace("L=8 W=7", "L=8 W=3.5")) == ["xm2 differs in w"]
    found = netlist_compare.differences(PAIR, PAIR.replace("XM2 tail VSS VSS VSS sky130_fd_pr__nfet_01v8",
                                                           "XM2 tail VSS VSS VSS sky130_fd_pr__pfet_01v8"))
    assert found == ["xm2 is sky130_fd_pr__nfet_01v8 against sky130_fd_pr__pfet_01v8"]


def test_merged_inner_nets_differ():
    merged = PAIR.replace("XM2 tail VSS", "XM2 OUT VSS")
    assert netlist_compare.differences(PAIR, merged)
    assert netlist_compare.differences(merged, PAIR)


def test_port_order_and_missing_device_differ():
    swapped = PAIR.replace(".subckt pair VDD VSS INP OUT", ".subckt pair VSS VDD INP OUT")
    assert netlist_compare.differences(PAIR, swapped)
    lines = [line for line in PAIR.splitlines() if not line.startswith("XR1")]
    assert netlist_compare.differences(PAIR, "\n".join(lines)) == ["device xr1 only in the first"]


def test_garbled_netlist_fails():
    for text in ("+ W=1\n.subckt pair A\n.ends\n", "XM1 a b c d nfet\n", ".subckt pair A\nXM1 a b\n",
                 PAIR + PAIR, PAIR.replace(".ends", "XR1 VDD OUT VSS res L=1\n.ends")):
        with pytest.raises(netlist_compare.NetlistError):
            netlist_compare.parse(text)


def test_command_exit_codes(tmp_path, capsys):
    old, new = tmp_path / "old.spice", tmp_path / "new.spice"
    old.write_text(PAIR)
    new.write_text(PAIR.replace("tail", "net7"))
    assert netlist_compare.main(["compare", str(old), str(new)]) == 0
    assert "3 devices match" in capsys.readouterr().out
    new.write_text(PAIR.replace("W=7", "W=6"))
    assert netlist_compare.main(["compare", str(old), str(new)]) == 1
    assert netlist_compare.main(["compare", str(old), str(tmp_path / "none.spice")]) == 1
