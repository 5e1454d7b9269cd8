from studies.sweep import study


def test_each_row_gives_the_ci_figure_less_the_others():
    rows = [("s11_max_db", "typical", -12.0, -12.5, -11.9), ("s11_max_db", "slow_hot", -12.5, -12.0, -12.6)]
    lines = study.markdown(rows, "abc1234").splitlines()
    assert lines[0].endswith("from make study-sweep on abc1234")
    assert "| s11_max_db | typical | -12.0000 | -12.5000 | -11.9000 | +0.5000 | -0.1000 |" in lines
    assert "| s11_max_db | slow_hot | -12.5000 | -12.0000 | -12.6000 | -0.5000 | +0.1000 |" in lines
