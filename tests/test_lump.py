import pytest

from adc import lump

CELL = """* cell
.subckt stage VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XI1 IN VSS VSS VDD VDD MID sky130_fd_sc_hd__buf_2
.ends
"""

TOP = """.subckt top vdd vss a y
xstage vdd vss a y stage
cwire y vss 2f             $ wire estimate
rfeed a y 1k
bsink y vss i = 1u * v(a)
vref vdd r 0.5
.ends
"""

BUF = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def lumped(n=310):
    return lump.lump([TOP, CELL, BUF], ["top"], n)


def test_kit_devices_take_the_factor():
    text = lumped()
    assert "XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8" in text
    line = [l for l in text.splitlines() if l.startswith("XM1")][0]
    assert "mult=310" in line and " m=310" in line and "m=1" not in line.replace("mult=", "")
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in line
    mim = [l for l in text.splitlines() if l.startswith("XC1")][0]
    assert "m=310" in mim


def test_passives_and_sources_scale_the_right_way():
    text = lumped(10)
    assert "cwire y vss {(2f)*10}" in text
    assert "rfeed a y {(1k)/10}" in text
    assert "bsink y vss i = 10 * (1u * v(a))" in text
    assert "vref vdd r 0.5" in text


def test_own_subcircuits_are_copied_not_multiplied():
    text = lumped()
    assert ".subckt top_x310 vdd vss a y" in text
    assert "xstage vdd vss a y stage_x310" in text
    assert ".subckt stage_x310 VDD VSS IN OUT" in text
    assert "XI1 IN VSS VSS VDD VDD MID hd_buf_2_x310" in text
    assert ".subckt hd_buf_2_x310 A VGND VNB VPB VPWR X" in text
    assert text.count(".subckt") == 3


def test_unknown_subcircuit_fails():
    with pytest.raises(lump.LumpError):
        lump.lump([TOP.replace(" stage\n", " nokit_stage\n"), CELL, BUF], ["top"], 310)


def test_m_on_own_subcircuit_fails():
    with pytest.raises(lump.LumpError):
        lump.lump([TOP.replace(" stage\n", " stage m=2\n"), CELL, BUF], ["top"], 310)


def test_missing_ends_fails():
    with pytest.raises(lump.LumpError):
        lump.lump([TOP.replace(".ends", ""), CELL, BUF], ["top"], 310)


def test_factor_of_one_fails():
    with pytest.raises(lump.LumpError):
        lumped(1)


def test_kit_resistor_is_repeated_since_ngspice_drops_its_m():
    cell = CELL.replace("XC1 OUT VSS", "XR1 IN OUT VSS sky130_fd_pr__res_high_po_0p35 L=720 mult=1 m=1\nXC1 OUT VSS")
    text = lump.lump([TOP, cell, BUF], ["top"], 4)
    lines = [l for l in text.splitlines() if l.startswith("XR1")]
    assert [l.split()[0] for l in lines] == ["XR1_0", "XR1_1", "XR1_2", "XR1_3"]
    assert all(l.endswith("L=720 mult=1 m=1") for l in lines)


def test_ports_of_the_lumped_copy_keep_their_order():
    cell = CELL.replace(".subckt stage VDD VSS IN OUT", ".subckt stage VDD VSS IN BIAS OUT CLAMP")
    top = TOP.replace("xstage vdd vss a y stage", "xstage vdd vss a b y c stage")
    text = lump.lump([top, cell, BUF], ["top"], 310)
    assert ".subckt stage_x310 VDD VSS IN BIAS OUT CLAMP" in text
    assert "xstage vdd vss a b y c stage_x310" in text
