import pytest

from isecap import kits


def test_unknown_kit_names_the_kits():
    with pytest.raises(kits.UnknownKit) as error:
        kits.get("nokit")
    message = str(error.value)
    assert "nokit" in message
    assert "sky130" in message and "sg13g2" in message


@pytest.mark.parametrize(
    "name, vdd_min, vdd_max, span",
    [("sky130", 1.62, 1.95, 0.3), ("sg13g2", 1.08, 1.32, 0.2)],
)
def test_supply_and_span(name, vdd_min, vdd_max, span):
    kit = kits.get(name)
    assert (kit.vdd_min, kit.vdd_max, kit.span) == (vdd_min, vdd_max, span)
    assert kit.vcom() == pytest.approx(kit.vdd_nom / 2)
    low, high = kit.output_range(kit.vdd_min)
    assert low == pytest.approx(kit.vdd_min / 2 - span)
    assert high == pytest.approx(kit.vdd_min / 2 + span)


def test_sky130_span_at_the_slow_supply():
    low, high = kits.get("sky130").output_range(1.62)
    assert (low, high) == pytest.approx((0.51, 1.11))


def test_missing_layer_and_rule_are_errors():
    kit = kits.get("sky130")
    with pytest.raises(KeyError, match="no layer"):
        kit.layer("nolayer")
    with pytest.raises(KeyError, match="no rule"):
        kit.rule("norule")
