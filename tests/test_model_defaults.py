"""Writing the fitted card into the model's defaults"""

import pytest

from jorum_spark import model_defaults

SOURCE = """module m(a);
    parameter real cf = 4.759e-15 from (0:inf);             // F, feedback capacitance
    parameter real v_trip = -2.127e-3;                      // V, trip offset
    parameter real r_reference = 6e6 from (0:inf);          // ohm, iref pin load
endmodule
"""

CARD = """.model channel_model_fit channel_model
+ cf=4.82399e-15 v_trip=-0.00295258
"""


def test_card_values_replace_the_defaults_and_keep_the_comments():
    print("writing two fitted values into a model source")
    text = model_defaults.write_defaults(SOURCE, model_defaults.read_card(CARD))
    lines = text.splitlines()
    assert lines[1] == "    parameter real cf = 4.824e-15 from (0:inf);             // F, feedback capacitance"
    assert lines[2] == "    parameter real v_trip = -2.953e-3;                      // V, trip offset"
    assert lines[3] == SOURCE.splitlines()[3]


@pytest.mark.parametrize("value, shown", [(4.82399e-15, "4.824e-15"), (26.0915e-9, "26.09e-9"), (80e3, "80e3"),
                                          (0.109211, "0.1092"), (-0.00295258, "-2.953e-3"), (999.96e-9, "1e-6"),
                                          (50.9071e6, "50.91e6")])
def test_values_are_written_with_engineering_exponents(value, shown):
    assert model_defaults.engineering(value) == shown


def test_a_card_parameter_the_model_lacks_fails():
    with pytest.raises(ValueError, match="no parameter t_third"):
        model_defaults.write_defaults(SOURCE, {"t_third": 1e-9})


@pytest.mark.parametrize("card", ["", "* not a card\n+ cf=1e-15\n", ".model channel_model_fit channel_model\ncf=1e-15\n",
                                  ".model channel_model_fit channel_model\n"])
def test_a_garbled_or_empty_card_fails(card):
    with pytest.raises(ValueError):
        model_defaults.read_card(card)
