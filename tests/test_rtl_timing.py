from kaytap import model, rtl

SHARED = ("PRESET_CYCLES", "SETTLE_CYCLES", "LOCK_CYCLES", "LOSS_READS", "EXIT_CYCLES", "HOLD_RELEASE_CYCLES")


def test_model_uses_the_logic_timing():
    values = rtl.timing()
    assert {name: values[name] for name in SHARED} == {name: getattr(model, name) for name in SHARED}
