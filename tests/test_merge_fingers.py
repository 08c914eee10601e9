"""Tests of the parallel finger merge"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "merge_fingers.py")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in ("X", "C")}


# Known answer

def test_five_fingers_become_two_instances():
    merged, fingers, instances = merge_fingers.merge(read_case("fingers_two_groups.spice"))
    found = devices(merged)
    print(merged)
    assert fingers == 7
    assert instances == 4
    assert found["X0"] == ("X0 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u "
                           "w=10u l=0.18u pre_layout=0 m=3")
    assert found["X1"] == ("X1 out in vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u "
                           "w=10u l=0.5u pre_layout=0 m=2")
    for name in ("X2", "X3", "X4"):
        assert name not in found


def test_finger_with_other_junctions_stays_apart():
    merged, _, _ = merge_fingers.merge(read_case("fingers_two_groups.spice"))
    found = devices(merged)
    assert found["X5"] == ("X5 out in vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u "
                           "w=10u l=0.18u pre_layout=0")
    assert found["X6"] == ("X6 vss out vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u "
                           "w=10u l=0.18u pre_layout=0")


def test_capacitors_and_resistors_are_kept():
    merged, _, _ = merge_fingers.merge(read_case("fingers_two_groups.spice"))
    found = devices(merged)
    assert found["X7"] == "X7 in vss cap_cmim l=20u w=20u"
    assert found["X8"] == "X8 in vss cap_cmim l=20u w=20u"
    assert found["X9"] == "X9 in net_1 vss rppd l=0.1075m w=1u"
    assert found["X10"] == "X10 in net_1 vss rppd l=0.1075m w=1u"
    assert found["Cw0"] == "Cw0 in out 1.2e-15"
    assert found["Cw1"] == "Cw1 in vss 3.4e-15"
    assert merged.splitlines()[1] == ".subckt two_groups in out vdd vss"
    assert merged.splitlines()[-1] == ".ends two_groups"


def test_given_multipliers_add_up():
    text = (".subckt pair a b c d\n"
            "X0 a b c d sg13_lv_nmos w=1u l=0.13u m=4\n"
            "X1 a b c d sg13_lv_nmos l=0.13u w=1u\n"
            ".ends pair\n")
    merged, _, instances = merge_fingers.merge(text)
    assert instances == 1
    assert devices(merged)["X0"] == "X0 a b c d sg13_lv_nmos w=1u l=0.13u m=5"


def test_script_writes_the_merged_netlist(tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "fingers_two_groups.spice"), str(output)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "7 MOS fingers as 4 instances" in result.stdout
    assert "m=3" in output.read_text()


# Garbled input

@pytest.mark.parametrize("case", ["fingers_truncated.spice", "fingers_bad_device.spice",
                                  "fingers_bad_parameter.spice", "fingers_empty.spice"])
def test_garbled_netlist_is_refused(case, tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(read_case(case))

    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), str(output)],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["+ w=1u\n.subckt a x\n.ends a\n",
                                  ".subckt a x\n.ends a\n.ends a\n",
                                  ".subckt a x y\n1X0 x y cap_cmim w=1u l=1u\n.ends a\n",
                                  ".subckt a b c d\nX0 a b c d sg13_lv_nmos l=0.13u\n.ends a\n",
                                  ".subckt a b c d\nX0 a b c d sg13_lv_nmos w=1u l=0.13u m=0.5\n.ends a\n",
                                  "* only a comment\n"])
def test_other_garbled_lines_are_refused(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)
