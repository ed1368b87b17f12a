# ==============================================================================
#  test_fingers.py  --  finger merging of model.fingers
# ==============================================================================

import pytest

from model import fingers
from model.fingers import NetlistError


NFET = "sky130_fd_pr__nfet_01v8"


def netlist(*lines):
    return "\n".join(["* cell, extracted by Magic",
                      ".subckt cell a b g s vss",
                      *lines,
                      ".ends"]) + "\n"


def devices(text):
    return [line for line in text.splitlines() if "fet_" in line]


# ---- merging -------------------------------------------------------------------

def test_flipped_fingers_merge_with_summed_sizes():
    text = netlist(
        f"X0 a g b vss {NFET} ad=1.2 pd=7.8 as=2.3 ps=15.6 w=7.5 l=0.15",
        f"X1 b g a vss {NFET} ad=1.1 pd=7.7 as=1.4 ps=8.1 w=7.5 l=0.15",
        f"X2 a g b vss {NFET} ad=1.0 pd=7.6 as=1.3 ps=8.0 w=7.5 l=0.15")
    merged, counts = fingers.merge(text)

    # X1 is flipped, so its source area goes to the drain of the merged device
    assert devices(merged) == [
        f"X0 a g b vss {NFET} ad=1.2 pd=7.833333333 as=1.566666667 ps=10.43333333 "
        "w=7.5 l=0.15 mult=3 m=3"]
    assert counts == {"fingers": 3, "devices": 1, "dummies": 0}


def test_copies_add_up_to_the_fingers():
    text = netlist(
        f"X0 a g b vss {NFET} ad=1.2375 pd=7.83 as=2.325 ps=15.62 w=7.5 l=0.15",
        *(f"X{index} b g a vss {NFET} ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15"
          for index in range(1, 20)))
    merged, _ = fingers.merge(text)

    (line,) = devices(merged)
    sizes = dict(token.split("=") for token in line.split()[6:])
    copies = int(sizes["m"])
    assert copies == int(sizes["mult"]) == 20
    assert copies * float(sizes["w"]) == pytest.approx(150)
    assert copies * float(sizes["ad"]) == pytest.approx(1.2375 + 19 * 1.2375)
    assert copies * float(sizes["as"]) == pytest.approx(2.325 + 19 * 1.2375)
    assert copies * float(sizes["pd"]) == pytest.approx(7.83 + 19 * 7.83)
    assert copies * float(sizes["ps"]) == pytest.approx(15.62 + 19 * 7.83)


def test_merged_line_takes_place_of_first_finger():
    text = netlist(
        "Cw0 a vss 1.5e-15",
        f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
        "Cw1 b vss 2.5e-15",
        f"X1 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15")
    merged, _ = fingers.merge(text)

    assert merged.splitlines()[2:5] == [
        "Cw0 a vss 1.5e-15",
        f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15 mult=2 m=2",
        "Cw1 b vss 2.5e-15"]


def test_different_lengths_stay_apart():
    text = netlist(
        f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
        f"X1 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.3")
    merged, counts = fingers.merge(text)

    assert devices(merged) == [
        f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15 mult=1 m=1",
        f"X1 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.3 mult=1 m=1"]
    assert counts["devices"] == 2


def test_other_gate_bulk_width_or_model_stay_apart():
    text = netlist(
        f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
        f"X1 a s b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
        f"X2 a g b s {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
        f"X3 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=5 l=0.15",
        f"X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
        f"X5 a g s vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15")
    merged, counts = fingers.merge(text)

    assert counts == {"fingers": 6, "devices": 6, "dummies": 0}
    assert all(line.endswith(" mult=1 m=1") for line in devices(merged))


def test_dummy_on_one_net_is_dropped():
    text = netlist(
        f"X0 vss vss vss vss {NFET} ad=1.2 pd=7.8 as=53.8 ps=344 w=7.5 l=0.15",
        f"X1 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15")
    merged, counts = fingers.merge(text)

    assert "X0" not in merged
    assert devices(merged) == [f"X1 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15 mult=1 m=1"]
    assert counts["dummies"] == 1


def test_thousands_written_with_k_are_read():
    text = netlist(
        f"X0 vss vss vss vss {NFET} ad=1.45 pd=10.58 as=187.05 ps=1.36482k w=5 l=3",
        f"X1 a g b vss {NFET} ad=0.5 pd=2.5k as=1.5K ps=4 w=5 l=3",
        f"X2 b g a vss {NFET} ad=0.5 pd=500 as=0.5 ps=4 w=5 l=3")
    merged, counts = fingers.merge(text)

    assert devices(merged) == [f"X1 a g b vss {NFET} ad=0.5 pd=1252 as=750.25 ps=252 w=5 l=3 mult=2 m=2"]
    assert counts == {"fingers": 3, "devices": 1, "dummies": 1}


def test_device_with_three_terminals_on_one_net_is_kept():
    text = netlist(f"X0 vss g vss vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15")
    merged, counts = fingers.merge(text)

    assert counts == {"fingers": 1, "devices": 1, "dummies": 0}
    assert devices(merged) == [f"X0 vss g vss vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15 mult=1 m=1"]


def test_passives_and_header_pass_unchanged():
    passives = ["Cw0 a b 9.8254e-16",
                "C1 a vss 0.84291f",
                "R0 a b 12.5",
                "X4 a b vss sky130_fd_pr__res_high_po_5p73 l=34.03",
                "X36 a vss sky130_fd_pr__cap_mim_m3_1 l=28.72 w=28.72"]
    text = netlist(*passives)
    merged, counts = fingers.merge(text)

    assert merged == text
    assert counts == {"fingers": 0, "devices": 0, "dummies": 0}


def test_port_order_is_kept():
    text = ".subckt mixer_core i1p q1p vss lo_ip\n" \
           f"X0 i1p lo_ip q1p vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15\n.ends\n"
    merged, _ = fingers.merge(text)

    assert merged.splitlines()[0] == ".subckt mixer_core i1p q1p vss lo_ip"


# ---- refused input -------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "* only a comment\n",
    netlist(f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15").replace(".ends\n", ""),
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15\n",
    netlist() + netlist(),
    netlist(".include other.spice"),
])
def test_broken_structure_fails(text):
    with pytest.raises(NetlistError):
        fingers.merge(text)


@pytest.mark.parametrize("line", [
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15 m=2",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5u l=0.15",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.O l=0.15",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4k2 w=7.5 l=0.15",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=k w=7.5 l=0.15",
    f"X0 a g b vss {NFET} ad=1 ad=2 as=3 ps=4 w=7.5 l=0.15",
    f"X0 a g vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15 nf=2",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4",
    f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15\n+ m=2",
    "M0 a g b vss nmos w=7.5 l=0.15",
    "D0 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "X0 a g b vss unknown_model w=7.5 l=0.15",
    "C0 a vss",
])
def test_unparsed_device_line_fails(line):
    with pytest.raises(NetlistError):
        fingers.merge(netlist(line))


def test_missing_file_fails(tmp_path, capsys):
    status = fingers.main([str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.spice")])

    assert status == 1
    assert not (tmp_path / "out.spice").exists()
    assert "absent.spice" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_bytes(b"\x80\x81\xfe binary \x00 data\n")

    assert fingers.main([str(source), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_line_writes_merged_netlist(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(netlist(
        f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15",
        f"X1 b g a vss {NFET} ad=3 pd=4 as=1 ps=2 w=7.5 l=0.15",
        f"X2 vss vss vss vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15"))
    out = tmp_path / "merged" / "cell.spice"

    assert fingers.main([str(source), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* cell, extracted by Magic"
    assert lines[1].startswith("* parallel fingers merged")
    assert lines[2] == ".subckt cell a b g s vss"
    assert lines[3] == f"X0 a g b vss {NFET} ad=1 pd=2 as=3 ps=4 w=7.5 l=0.15 mult=2 m=2"
    assert lines[4] == ".ends"
    assert "3 fingers -> 1 devices, 1 dummies dropped" in capsys.readouterr().out
