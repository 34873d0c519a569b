import jinja2
import pytest

from haven_sizer import netlist, ngspice


def run(cases, tmp_path, values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(cases / "ngspice"),
                                                             str(netlist.ENGINE_TEMPLATES)]),
                             undefined=jinja2.StrictUndefined)
    deck = tmp_path / "least_greatest.sp"
    deck.write_text(env.get_template("least_greatest.sp.j2").render(values=values))
    return ngspice.run_deck(deck, tmp_path, ["least", "greatest"])


@pytest.mark.parametrize("values", [[3.5, -1.25], [-1.25, 3.5], [0.5, 3.5, -1.25, 0.75]])
def test_least_and_greatest_in_any_order(cases, tmp_path, values):
    figures = run(cases, tmp_path, values)
    assert figures["least"] == min(values)
    assert figures["greatest"] == max(values)


def test_equal_values(cases, tmp_path):
    figures = run(cases, tmp_path, [2.0, 2.0])
    assert figures["least"] == figures["greatest"] == 2.0
