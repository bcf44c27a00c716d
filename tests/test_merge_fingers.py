"""Finger merge of the extracted decision core, on a case of known answer."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def merge(tmp_path, source=CASE):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(out)],
                          capture_output=True, text=True)
    return done, out


def merge_variant(tmp_path, old, new):
    """Merge the case with one line's text changed, which must be found in it."""
    text = CASE.read_text()
    assert text.count(old) == 1, f"the case does not hold {old!r} exactly once"
    source = tmp_path / "variant.spice"
    source.write_text(text.replace(old, new))
    return merge(tmp_path, source)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            found[tuple(fields[1:6])] = found.get(tuple(fields[1:6]), []) + [
                dict(field.split("=") for field in fields[6:])]
    return found


def test_fingers_counted_by_orientation(tmp_path):
    # three fingers, the middle one drawn from b to a: one finger's width,
    # m of three and the mean finger's areas, the middle one's sides swapped
    done, out = merge(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    [device] = [d for d in devices(out)[("a", "g", "b", "vss", "sg13_lv_nmos")] if d["l"] == "0.13u"]
    assert device["w"] == "1u"
    assert device["m"] == "3"
    assert "ng" not in device
    assert (device["ad"], device["as"]) == ("3p", "3.66667p")
    assert (device["pd"], device["ps"]) == ("4u", "4.66667u")


def test_fingers_of_other_widths_not_merged(tmp_path):
    # the kit's card sees one finger's width, so widths are never summed
    done, out = merge_variant(tmp_path, "X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u",
                              "X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1.5u")
    assert done.returncode == 0, done.stdout + done.stderr
    short = sorted((d["w"], d["m"]) for d in devices(out)[("a", "g", "b", "vss", "sg13_lv_nmos")] if d["l"] == "0.13u")
    assert short == [("1.5u", "1"), ("1u", "2")]


def test_extracted_multiplier_counted(tmp_path):
    # a line that already carries m counts m fingers, and weighs its areas so
    done, out = merge_variant(tmp_path, "X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u",
                              "X2 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u m=2")
    assert done.returncode == 0, done.stdout + done.stderr
    [device] = [d for d in devices(out)[("a", "g", "b", "vss", "sg13_lv_nmos")] if d["l"] == "0.13u"]
    assert device["m"] == "4"
    assert (device["ad"], device["as"]) == ("2.5p", "3.5p")


def test_extracted_parameters_kept(tmp_path):
    # every merged device keeps pre_layout and the rest as the extraction wrote them
    done, out = merge(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    merged = [d for group in devices(out).values() for d in group]
    assert len(merged) == 4
    assert all("pre_layout" in d for d in merged)
    [long] = [d for d in merged if d["l"] == "0.5u"]
    assert (long["pre_layout"], long["w"], long["m"]) == ("0", "2u", "1")


def test_fingers_with_other_parameters_not_merged(tmp_path):
    # one PMOS with trise=2 and one with pre_layout=1 stay two transistors
    done, out = merge(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    pmos = devices(out)[("b", "g", "vdd", "vdd", "sg13_lv_pmos")]
    assert sorted((d["pre_layout"], d.get("trise")) for d in pmos) == [("0", "2"), ("1", None)]


def test_shorted_dummy_dropped_and_wiring_kept(tmp_path):
    done, out = merge(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "7 fingers into 4 transistors, 1 shorted dummies dropped" in done.stdout
    assert "C0 a vss 2f" in out.read_text()


def test_garbled_device_line_fails(tmp_path):
    done, _ = merge_variant(tmp_path, "w=2u l=0.5u", "w=2u l 0.5u")
    assert done.returncode != 0
    assert "unreadable device line" in done.stdout + done.stderr


def test_missing_area_fails(tmp_path):
    done, _ = merge_variant(tmp_path, "as=7p ", "")
    assert done.returncode != 0
    assert "without as" in done.stdout + done.stderr
