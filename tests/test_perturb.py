# ==============================================================================
#  test_perturb.py  --  scaled resistor in a copy of a netlist
# ==============================================================================

import pytest

from model import perturb
from model.measure import MeasureError


SCHEMATIC = """.subckt mixer_core i1p q1p vss
XR1 i1p_iquad i1p vss sky130_fd_pr__res_high_po W=5.73 L=34.025 mult=4 m=4
XR2 q1p_iquad q1p vss sky130_fd_pr__res_high_po W=5.73 L=34.025 mult=4 m=4
.ends
"""

EXTRACTED = """.subckt mixer_core i1p q1p vss
X131 i1p i1p_iquad vss sky130_fd_pr__res_high_po_5p73 l=34.03
X18 q1p q1p_iquad vss sky130_fd_pr__res_high_po_5p73 l=34.03
X229 i1p i1p_iquad vss sky130_fd_pr__res_high_po_5p73 l=34.03
X5 i1p_iquad lo_ip mixer_ip vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
.ends
"""


def test_schematic_resistor_is_scaled_alone():
    text, count = perturb.scale_resistor(SCHEMATIC, ["i1p", "i1p_iquad"], 1.02)
    assert count == 1
    assert "XR1 i1p_iquad i1p vss sky130_fd_pr__res_high_po W=5.73 L=34.7055 mult=4 m=4" in text
    assert "XR2 q1p_iquad q1p vss sky130_fd_pr__res_high_po W=5.73 L=34.025 mult=4 m=4" in text


def test_every_extracted_unit_is_scaled():
    text, count = perturb.scale_resistor(EXTRACTED, ["i1p_iquad", "i1p"], 1.02)
    assert count == 2
    assert text.count("l=34.7106") == 2
    assert "X18 q1p q1p_iquad vss sky130_fd_pr__res_high_po_5p73 l=34.03" in text
    assert "X5 i1p_iquad lo_ip mixer_ip vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15" in text


@pytest.mark.parametrize("nets, factor, message", [
    (["i1n", "i1n_iquad"], 1.02, "no resistor between"),
    (["i1p", "i1p"], 1.02, "two distinct nets"),
    (["i1p", "i1p_iquad"], 0.0, "must be positive"),
])
def test_refusals(nets, factor, message):
    with pytest.raises(MeasureError, match=message):
        perturb.scale_resistor(SCHEMATIC, nets, factor)


def test_resistor_without_a_length_is_refused():
    with pytest.raises(MeasureError, match="has no length"):
        perturb.scale_resistor("XR1 a b vss sky130_fd_pr__res_high_po W=5.73\n", ["a", "b"], 1.02)


def test_command_line_writes_the_copy(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(SCHEMATIC)
    target = tmp_path / "copy" / "core.spice"
    assert perturb.main(["--nets", "i1p,i1p_iquad", "--factor", "1.02", f"{source}:{target}"]) == 0
    assert "L=34.7055" in target.read_text()
    assert target.read_text().startswith("* copy of")
    assert perturb.main(["--nets", "i1p,i1p_iquad", "--factor", "1.02", str(source)]) == 1
