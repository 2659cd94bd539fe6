"""The branch-current probe: stack A's mirror devices in a schematic and an extracted bank."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import branch_probe  # noqa: E402

SCHEMATIC = """.subckt maycurv_bank VDD VSS GP VCP PDB A B C VREF
XMA mid_a GP src_a VDD sky130_fd_pr__pfet_01v8 L=12.2 W=156 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMCA A VCP mid_a VDD sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2
XMB mid_b GP src_b VDD sky130_fd_pr__pfet_01v8 L=12.2 W=156 nf=20
.ends
"""

EXTRACTED = """.subckt maycurv_core A B C TA TB VSS
X0 mid_a GP src_a VDD sky130_fd_pr__pfet_01v8 w=7.8 l=12.2
.ends
.subckt maycurv_bank VDD VSS GP VCP PDB A B C VREF
X0 src_a net_1 VSS sky130_fd_pr__res_high_po_2p85 l=18.2
X7 mid_b GP src_b VDD sky130_fd_pr__pfet_01v8 ad=2.262 w=7.8 l=12.2
X11 mid_a GP src_a VDD sky130_fd_pr__pfet_01v8 ad=2.262 w=7.8 l=12.2
X24 src_a GP mid_a VDD sky130_fd_pr__pfet_01v8 ad=2.262 w=7.8 l=12.2
X9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=2.262 w=7.8 l=12.2
.ends maycurv_bank
"""


def test_the_schematic_device_is_one_instance():
    assert branch_probe.mirror_devices(SCHEMATIC) == [("xma", 1)]


def test_extracted_fingers_are_summed_with_their_orientation():
    devices = branch_probe.mirror_devices(EXTRACTED)
    assert devices == [("x11", 1), ("x24", -1)]
    text = branch_probe.script(devices, "xdut.xinner.xbank", "cells.spice")
    assert text.startswith("*ng_script\n")
    assert ("set branch_current = \"(@m.xdut.xinner.xbank.x11.msky130_fd_pr__pfet_01v8[id]"
            "-@m.xdut.xinner.xbank.x24.msky130_fd_pr__pfet_01v8[id])\"") in text
    assert "set branch_saves = ( @m.xdut.xinner.xbank.x11." in text


def test_a_gate_behind_a_tilt_source_is_still_found():
    tilted = EXTRACTED.replace("X24 src_a GP mid_a", "X24 src_a tilt_gate_4 mid_a")
    assert branch_probe.mirror_devices(tilted) == [("x11", 1), ("x24", -1)]


def test_a_netlist_without_the_device_stops_the_probe():
    with pytest.raises(branch_probe.ProbeError):
        branch_probe.mirror_devices(SCHEMATIC.replace("mid_a GP src_a", "mid_a GP src_b"))
    with pytest.raises(branch_probe.ProbeError):
        branch_probe.mirror_devices(EXTRACTED.replace(".subckt maycurv_bank", ".subckt other"))
