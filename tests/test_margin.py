"""Headroom bench: amplifier devices found by their nets, and the smallest margin"""

import math

import pytest

from reunite import margin

HIERARCHICAL = """
.subckt amp INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=14
XM1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35
XM3 OUTN VBNC DN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5
XM4 OUTP VBNC DP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5
XM5 OUTN VBPC SN VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5
XM6 OUTP VBPC SP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5
XM7 SN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1
XM8 SP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1
XM9 SN CMC VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1
XM10 SP CMC VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1
.ends amp
.subckt gate A B G GB VDD VSS wn=1 wp=2
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
.ends gate
.subckt mdac_core TOPP TOPN OUTP OUTN VCM EST EST_B IBN IBNC IBP IBPC VDD VSS
XOTA TOPN TOPP OAP OAN CMC IBN IBNC IBP IBPC VDD VSS amp
XBN NBD IBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
XBPR IBP IBPC PBD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5
XSEP OAP OUTP EST EST_B VDD VSS gate wn=4 wp=8
XSEN OAN OUTN EST EST_B VDD VSS gate wn=4 wp=8
XC1 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends mdac_core
"""

FLAT = """
.subckt mdac_core TOPP TOPN OUTP OUTN VCM EST EST_B IBN IBNC IBP IBPC VDD VSS
X0 XOTA_TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 w=84 l=0.5
X1 XOTA_DN TOPN XOTA_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35
X2 XOTA_DP TOPP XOTA_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35
X3 OAN IBNC XOTA_DN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5
X4 OAP IBNC XOTA_DP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5
X5 OAN IBPC XOTA_SN VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5
X6 OAP IBPC XOTA_SP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5
X7 XOTA_SN IBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1
X8 XOTA_SP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1
X9 XOTA_SN CMC VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1
X10 XOTA_SP CMC VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1
X11 NBD IBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5
X12 OAP EST OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X13 OAP EST_B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
C0 OAP VSS 1.2f
.ends mdac_core
"""


def test_amplifier_devices_of_a_hierarchical_core():
    devices = margin.amplifier(margin.transistors(HIERARCHICAL, prefix="xmdac."))
    assert sorted(device[0] for device in devices) == sorted(f"xmdac.xota.xm{index}" for index in range(11))
    tail = [device for device in devices if device[0] == "xmdac.xota.xm0"][0]
    assert tail[1:] == ("sky130_fd_pr__nfet_01v8", "xota.tail", "ibn", "vss")


def test_amplifier_devices_of_a_flat_extraction():
    devices = margin.amplifier(margin.transistors(FLAT, prefix="xmdac."))
    assert sorted(device[0] for device in devices) == sorted(f"xmdac.x{index}" for index in range(11))
    assert margin.vector("xmdac.x5", "sky130_fd_pr__pfet_01v8_lvt", "vdsat") == "@m.xmdac.x5.msky130_fd_pr__pfet_01v8_lvt[vdsat]"


def test_amplifier_refuses_a_netlist_without_the_core_or_its_outputs():
    with pytest.raises(ValueError):
        margin.transistors(FLAT.replace("mdac_core", "other"))
    with pytest.raises(ValueError):
        margin.amplifier(margin.transistors(FLAT.replace("OAP", "NA1").replace("OAN", "NA2")))


@pytest.mark.parametrize("readings", [
    [("n", 0.30, 0.10), ("p", -0.25, -0.19), ("q", 0.5, 0.1)],
    [("q", 0.5, 0.1), ("p", -0.25, -0.19), ("n", 0.30, 0.10)],
])
def test_smallest_margin_in_either_order_and_for_either_polarity(readings):
    value, name = margin.smallest_margin(readings)
    assert name == "p"
    assert value == pytest.approx(0.06)


def test_smallest_margin_can_be_negative():
    assert margin.smallest_margin([("a", 0.1, 0.05), ("b", 0.12, 0.15)]) == (pytest.approx(-0.03), "b")


@pytest.mark.parametrize("readings", [[], [("a", math.nan, 0.1)], [("a", 0.2, math.inf)]])
def test_smallest_margin_refuses_missing_or_broken_readings(readings):
    with pytest.raises(ValueError):
        margin.smallest_margin(readings)
