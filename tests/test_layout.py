import re

import pytest

from islora.layout import magic, opamp

DESIGN = opamp.ROOT / "design/opamp.toml"


def edited(tmp_path, device, key, value):
    """A copy of the design with one line of one device's table replaced."""
    text = DESIGN.read_text()
    section = re.search(rf"(?ms)^\[device\.{device}\]\n.*?(?=^\[|\Z)", text)
    assert section, device
    body = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", section[0], count=1)
    path = tmp_path / "opamp.toml"
    path.write_text(text[:section.start()] + body + text[section.end():])
    return path


def test_layout_reaches_gds_with_every_port(tmp_path):
    tcl, gds, layout = opamp.write(DESIGN, tmp_path / "layout")
    script = tcl.read_text()
    assert "magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1" in script
    assert "magic::gencell sky130::sky130_fd_pr__res_high_po_" in script
    labels = [label for label in magic.gds_labels(gds) if label.structure == "isl_opamp"]
    assert sorted(label.text for label in labels) == sorted(opamp.PORTS)
    assert {label.layer for label in labels} == {69}
    assert (tmp_path / "mag/isl_opamp.mag").is_file()
    assert 0 < layout.width_um * layout.height_um < 20000


def test_input_pair_is_common_centroid():
    design = opamp.load_design(DESIGN)
    units = opamp.pair_units(design.devices["m1"], design.devices["m2"])
    order = [unit.device for unit in units]
    assert order == order[::-1]
    assert order.count("m1") == order.count("m2")
    drawn = sum(float(dict(unit.spec.parameters)["w"]) * unit.fingers for unit in units if unit.device == "m1")
    sized = design.devices["m1"]
    assert drawn == pytest.approx(sized.w * sized.nf * sized.m)


def test_odd_pair_is_split_in_width():
    first = opamp.Device("m1", "nfet", {"d": "f1", "g": "INN", "s": "tail", "b": "VSS"}, 6.0, 0.5, 1, 3)
    second = opamp.Device("m2", "nfet", {"d": "f2", "g": "INP", "s": "tail", "b": "VSS"}, 6.0, 0.5, 1, 3)
    units = opamp.pair_units(first, second)
    assert len(units) == 12
    assert dict(units[0].spec.parameters)["w"] == "3"


def test_missing_design_fails(tmp_path):
    with pytest.raises(opamp.DesignError, match="missing"):
        opamp.load_design(tmp_path / "opamp.toml")


def test_missing_device_fails(tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "opamp.toml"
    path.write_text(re.sub(r"(?ms)^\[device\.m7\]\n.*?(?=^\[|\Z)", "", text))
    with pytest.raises(opamp.DesignError, match="no device m7"):
        opamp.load_design(path)


@pytest.mark.parametrize("device, key, value, message", [
    ("cc", "kind", '"cap_nokit"', "unknown kind"),
    ("m5", "w", "0.0", "positive w"),
    ("m12", "m", "-2", "positive m"),
    ("m3", "nf", "1.5", "whole number"),
    ("rc", "w", "1.0", "kit's widths"),
    ("m2", "l", "1.0", "sized alike"),
    ("m9", "pins", '{d = "n1", g = "o1m", s = "VSS"}', "needs the pins"),
    ("mb6", "pins", '{d = "vbnc", g = "vbnc", s = "VSS", b = "sub"}', "share one net"),
])
def test_garbled_design_fails(tmp_path, device, key, value, message):
    with pytest.raises(opamp.DesignError, match=message):
        opamp.load_design(edited(tmp_path, device, key, value))


def test_design_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "opamp.toml"
    path.write_text(DESIGN.read_text().replace("[device.cc]", "[device.cc", 1))
    with pytest.raises(opamp.DesignError, match="not valid TOML"):
        opamp.load_design(path)
