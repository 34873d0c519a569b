import pytest
import yaml
from conftest import ROOT, block_script

from haven_sizer import optimise


@pytest.fixture(scope="module")
def study():
    return block_script("blocks/lna/studies/ground_lead.py")


def test_the_sweep_moves_the_ground_lead_alone(study, tmp_path):
    path = study.budget_with(20.0, tmp_path / "b.yaml")
    swept = yaml.safe_load(path.read_text())
    kept = yaml.safe_load(study.BUDGET.read_text())
    assert swept["lead_ph"]["GROUND"] == 20.0
    kept["lead_ph"]["GROUND"] = 20.0
    assert swept == kept


def test_a_budget_without_the_ground_lead_fails(study, tmp_path, monkeypatch, cases):
    monkeypatch.setattr(study, "BUDGET", cases / "ground_lead" / "budget_no_ground.yaml")
    with pytest.raises(study.StudyError, match="no lead GROUND"):
        study.budget_with(10.0, tmp_path / "b.yaml")


def margin(value, limit_margin, corner="typ", temp=27.0):
    return optimise.Margin(limit_margin, "row", corner, temp, value)


def test_the_table_marks_the_budget_and_each_missed_row(study):
    met = {"k_wide": margin(1.2, 0.2), "s11_band": margin(-10.5, 0.05),
           "s21_f0": margin(8.1, 0.0125, "worst", 85.0)}
    missed = dict(met, k_wide=margin(0.95, -0.05, "slow_lowr", 0.0))
    lines = study.table([(0.0, met), (12.0, missed)], 12.0).splitlines()
    assert lines[2] == "| 0 pH | 1.2, typ 27 C | -10.5, typ 27 C | 8.1, worst 85 C |"
    assert lines[3].startswith("| 12 pH (the budget) | 0.95, slow_lowr 0 C (missed) |")


def test_rows_not_all_of_the_block_fail_before_any_run(tmp_path):
    from haven_sizer import budget

    with pytest.raises(budget.BudgetError, match="binding rows k_wide, s11_nowhere of cell lna "
                                                 "not all found"):
        budget.run(ROOT, "lna", ROOT / "blocks" / "lna" / "layout_budget.yaml", 1, tmp_path,
                   names=("k_wide", "s11_nowhere"))
    assert not any(tmp_path.iterdir())
