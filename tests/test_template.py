from pathlib import Path

import pytest

from yadek.template import Template, TemplateError, nm

CASES = Path(__file__).parent / "cases"


def test_numbers_as_built():
    t = Template()
    assert (t.site_width, t.height) == (480, 2940)
    assert t.pin_tracks == [630, 1050, 1470, 1890, 2310]
    assert (t.nmos_band.bottom, t.nmos_band.top) == (270, 990)
    assert (t.pmos_band.bottom, t.pmos_band.top) == (1610, 2640)
    assert (t.nwell.bottom, t.nwell.top) == (1300, 3360)
    assert (t.psd.bottom, t.psd.top) == (1300, 2940)
    assert list(t.metal2_tracks(1440)) == [240, 720, 1200]


def test_rule_values_come_from_the_kit_table():
    t = Template()
    assert t.gate_length == nm(t.rules["Gat_a1"])
    assert t.end_cap == nm(t.rules["Gat_c"])
    assert t.activ_edge == 105
    assert t.gatpoly_edge == 90
    assert t.metal1_edge == 90
    assert (t.via_size, t.via_enclosure, t.via_endcap) == (190, 10, 50)


def test_missing_template_fails():
    with pytest.raises(TemplateError, match="missing"):
        Template(CASES / "no_such_template.toml")


def test_garbled_template_fails():
    with pytest.raises(TemplateError, match="cannot be parsed"):
        Template(CASES / "garbled.toml")


def test_missing_number_fails():
    with pytest.raises(TemplateError, match="'site.height' is missing"):
        Template(CASES / "no_height.toml")


def test_kit_not_on_this_machine_fails():
    with pytest.raises(TemplateError, match="unknown kit 'nokit'"):
        Template(CASES / "nokit.toml")


def test_unknown_rule_key_fails():
    with pytest.raises(TemplateError, match="rule 'Act_zz' is not in the rule table"):
        Template(CASES / "unknown_rule.toml")


def test_gap_holds_a_wire_or_a_contact_row_but_not_both():
    t = Template()
    rule = lambda key: nm(t.rules[key])
    gap = t.pmos_band.bottom - t.nmos_band.top
    contact_pad = rule("Cnt_a") + 2 * rule("Cnt_d")
    to_activ = rule("Gat_d")
    wire = t.gate_length
    assert gap == 620
    assert contact_pad + 2 * to_activ <= gap
    assert wire + 2 * to_activ <= gap
    assert contact_pad + rule("Gat_b") + wire + 2 * to_activ == 750

    # a wire passing a column of separate nMOS and pMOS gates meets both end caps
    assert gap - 2 * t.end_cap == 260
    assert 2 * rule("Gat_b") + wire == 490
