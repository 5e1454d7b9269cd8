import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gamlay.characterise import BENCHES, CharacteriseError, bench_figures, spec_rows
from gamlay.characterise import figures, parameters, run, templates

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "cace" / "lna.yaml"
LIMITS = ROOT / "signoff" / "rx60.limits.toml"


def edited(tmp_path, path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, old
    target = tmp_path / path.name
    target.write_text(text.replace(old, new, count))
    return target


# the datasheet against the specification

def test_the_datasheet_holds_every_row_that_the_benches_measure():
    assert parameters.differences(DATASHEET, LIMITS) == []
    names = [row["name"] for row in spec_rows(LIMITS)]
    assert set(parameters.read_datasheet(DATASHEET)) == set(names)
    assert {"s21_60g", "nf_band", "ip1db", "bias_spread", "s21_60g_mc"} <= set(names)
    assert not {"area", "gain_range", "ldo_droop"} & set(names)


def test_a_limit_that_differs_is_found(tmp_path):
    sheet = edited(tmp_path, DATASHEET, "      s21_60g_db:\n        minimum:\n          value: 15\n",
                   "      s21_60g_db:\n        minimum:\n          value: 15.5\n")
    assert parameters.differences(sheet, LIMITS) == ["parameter s21_60g: minimum 15.5, the row's is 15"]


def test_a_limit_on_the_wrong_side_is_found(tmp_path):
    sheet = edited(tmp_path, DATASHEET, "      s21_droop_db:\n        maximum:", "      s21_droop_db:\n        minimum:")
    assert parameters.differences(sheet, LIMITS) == ["parameter s21_flat: limits ['minimum'], the row has maximum"]


def test_a_unit_that_differs_is_found(tmp_path):
    sheet = edited(tmp_path, DATASHEET, "    unit: mW\n", "    unit: W\n")
    assert parameters.differences(sheet, LIMITS) == ["parameter pdc: unit 'W', the row's is 'mW'"]


def test_a_row_changed_in_the_limits_is_found(tmp_path):
    limits = edited(tmp_path, LIMITS, 'name = "mu_min"\nfigure = "sp.mu_min"\nmin = 1\n',
                    'name = "mu_min"\nfigure = "sp.mu_min"\nmin = 1.05\n')
    assert parameters.differences(DATASHEET, limits) == ["parameter mu_min: minimum 1, the row's is 1.05"]


def test_a_name_that_differs_is_found_both_ways(tmp_path):
    sheet = edited(tmp_path, DATASHEET, "  k_min:\n", "  k_least:\n")
    assert parameters.differences(sheet, LIMITS) == [
        "row k_min has no parameter",
        "parameter k_least is no row of rx60.limits.toml that sp, noise, dc, p1db measure",
    ]


def test_a_row_missing_from_the_datasheet_is_found(tmp_path):
    text = DATASHEET.read_text()
    start = text.index("  s22_band:\n")
    end = text.index("  bias_spread:\n")
    sheet = tmp_path / "lna.yaml"
    sheet.write_text(text[:start] + text[end:])
    assert parameters.differences(sheet, LIMITS) == ["row s22_band has no parameter"]


def test_a_row_missing_from_the_limits_is_found(tmp_path):
    text = LIMITS.read_text()
    start = text.index('[[spec]]\nname = "k_min"')
    end = text.index('[[spec]]\nname = "s22_band"')
    limits = tmp_path / "rx60.limits.toml"
    limits.write_text(text[:start] + text[end:])
    assert parameters.differences(DATASHEET, limits) == [
        "parameter k_min is no row of rx60.limits.toml that sp, noise, dc, p1db measure"]


def test_a_stretch_row_that_fails_cace_is_found(tmp_path):
    sheet = edited(tmp_path, DATASHEET, "          value: -25\n          fail: false\n", "          value: -25\n")
    assert parameters.differences(sheet, LIMITS) == ["parameter ip1db: fail True, the row is stretch"]


def test_a_sample_count_that_differs_is_found(tmp_path):
    sheet = edited(tmp_path, DATASHEET, "28, 29, 30]", "28, 29]")
    assert parameters.differences(sheet, LIMITS) == [
        "parameter s21_60g_mc: iterations [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, "
        "21, 22, 23, 24, 25, 26, 27, 28, 29], the row takes samples 1 to 30"]


def test_a_corner_missing_is_found(tmp_path):
    sheet = edited(tmp_path, DATASHEET, "  nf_band:\n", "  nf_band:\n")
    text = sheet.read_text()
    start = text.index("  nf_band:\n")
    corners = text.index("enumerate: [typical, slow_hot, fast_cold]", start)
    sheet.write_text(text[:corners] + "enumerate: [typical, slow_hot]" + text[corners + 41:])
    assert parameters.differences(sheet, LIMITS) == [
        "parameter nf_band: corners ['typical', 'slow_hot'], the specification's are "
        "['typical', 'slow_hot', 'fast_cold']"]


@pytest.mark.parametrize("text", ["parameters: [1, 2\n", "just words\n", "parameters:\n  s21_60g: 3\n", ""])
def test_a_garbled_datasheet_fails(tmp_path, text):
    sheet = tmp_path / "lna.yaml"
    sheet.write_text(text)
    with pytest.raises(CharacteriseError):
        parameters.differences(sheet, LIMITS)


def test_a_garbled_or_missing_limits_file_fails(tmp_path):
    limits = tmp_path / "rx60.limits.toml"
    limits.write_text("[[spec]\nname = 1\n")
    with pytest.raises(CharacteriseError):
        parameters.differences(DATASHEET, limits)
    with pytest.raises(CharacteriseError):
        parameters.differences(DATASHEET, tmp_path / "none.toml")


def test_the_check_runs_as_a_command():
    result = subprocess.run([sys.executable, "-m", "gamlay.characterise.parameters"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# the figures that a CACE run writes

def test_the_benches_figures_take_their_rows_units():
    assert bench_figures("dc", LIMITS) == [("lv_vmax_v", "V"), ("npn_vce_max_v", "V"), ("pdc_mw", "mW"),
                                           ("standby_ma", "mA"), ("ic1_ma", "")]
    assert bench_figures("p1db", LIMITS) == [("ip1db_dbm", "dBm")]
    assert set(BENCHES) == {"sp", "noise", "dc", "p1db"}


@pytest.mark.parametrize("unit, scale", [("mW", 1e-3), ("mA", 1e-3), ("dB", 1.0), ("dBm", 1.0), ("V", 1.0),
                                         ("", 1.0)])
def test_a_figure_goes_to_cace_in_si_units(unit, scale):
    assert figures.si_scale(unit) == pytest.approx(scale)


def test_printed_figures_are_read_strictly():
    assert figures.printed_figures("a = 1.5\nb = -2\n", "x") == {"a": 1.5, "b": -2.0}
    for text in ("a = 1.5\nb -2\n", "a = nan\n", "a = two\n", " = 3\n", "a = inf\n"):
        with pytest.raises(CharacteriseError):
            figures.printed_figures(text, "x")


def touchstone(path, gain):
    lines = ["# Hz S RI R 50"]
    for ghz in range(1, 201):
        lines.append(f"{ghz * 1e9:.9e} 0.1 0 {gain} 0 0.001 0 0.1 0")
    path.write_text("\n".join(lines) + "\n")


def adaptor(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gamlay.characterise.figures", *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True)


def test_the_adaptor_writes_the_rows_figure_and_keeps_the_post_scripts_output(tmp_path):
    touchstone(tmp_path / "lna.s2p", 10.0)
    result = adaptor(tmp_path, "sp", "s21_60g", "sp_tb_0.data")
    assert result.returncode == 0, result.stderr
    assert float((tmp_path / "sp_tb_0.data").read_text()) == pytest.approx(20.0)
    assert "s21_60g_db = 20.0000" in (tmp_path / figures.PRINTED).read_text()


def test_the_adaptor_writes_nothing_when_the_bench_prints_no_figure(tmp_path):
    touchstone(tmp_path / "lna.s2p", 10.0)
    result = adaptor(tmp_path, "sp", "s21_60g", "sp_tb_0.data")
    assert result.returncode == 0
    missing = adaptor(tmp_path, "noise", "nf_band", "noise_tb_0.data")
    assert missing.returncode == 1 and "noise post script failed" in missing.stderr
    assert not (tmp_path / "noise_tb_0.data").exists()


def test_the_adaptor_refuses_a_row_of_another_bench(tmp_path):
    touchstone(tmp_path / "lna.s2p", 10.0)
    result = adaptor(tmp_path, "sp", "nf_band", "sp_tb_0.data")
    assert result.returncode == 1 and "of the noise bench, not of sp" in result.stderr
    assert adaptor(tmp_path, "sp", "area", "sp_tb_0.data").returncode == 1
    assert adaptor(tmp_path, "sp").returncode == 2


# templates and corners

def test_each_corner_loads_the_kits_sections_of_its_own_settings():
    found = templates.corners(LIMITS)
    slow = templates.corner_header(found["slow_hot"])
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"):
        assert f" {section}\n" in slow
    assert ".temp 85\n" in slow and ".param vdd=1.71\n" in slow and ".param vin=2.5\n" in slow
    typical = templates.corner_header(found["typical"], mismatch=True)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt"):
        assert f" {section}\n" in typical


def test_a_corner_with_an_unknown_setting_is_refused():
    corner = dict(templates.corners(LIMITS)["typical"], hbt="fast")
    with pytest.raises(CharacteriseError, match="hbt"):
        templates.corner_header(corner)


def test_a_template_is_the_testbench_with_one_block_appended(tmp_path):
    names = templates.write_templates(tmp_path, tmp_path / "corners", "/usr/bin/python3")
    assert names == [f"{bench}_tb.sch" for bench in BENCHES]
    for bench in BENCHES:
        original = (ROOT / "xschem" / f"{bench}_tb.sch").read_text().rstrip("\n") + "\n"
        copy = (tmp_path / f"{bench}_tb.sch").read_text()
        assert copy.startswith(original)
        added = copy[len(original):]
        assert added.count("\nC {") + added.startswith("C {") == 1
        assert "CACE\\{corner\\}" in added and "CACE\\{row\\}" in added and "CACE\\{DUT_path\\}" in added
        shell = [line for line in added.splitlines() if line.startswith("shell ")]
        assert len(shell) == 1 and not set('"$>') & set(shell[0])


# reading CACE's runs back

def test_a_run_is_named_by_its_corner_or_sample():
    assert run.where({"corner": "slow_hot", "iterations": "1"}) == "slow_hot"
    assert run.where({"corner": "typical_mismatch", "iterations": "12"}) == "typical sample 12"


def runs_of(values, figure="ic1_ma"):
    return {where: (Path("."), {figure: value}) for where, value in values.items()}


def test_a_row_takes_its_corners_or_its_samples():
    rows = {row["name"]: row for row in spec_rows(LIMITS)}
    found = runs_of({"typical": 3.0, "slow_hot": 2.0, "fast_cold": 4.0}, "pdc_mw")
    assert run.row_values(rows["pdc"], found) == {"typical": 3.0, "slow_hot": 2.0, "fast_cold": 4.0}
    samples = runs_of({f"typical sample {k}": 3.0 + (k % 2) * 0.3 for k in range(1, 31)})
    spread = run.row_values(rows["bias_spread"], samples)
    values = [3.0 + (k % 2) * 0.3 for k in range(1, 31)]
    mean = sum(values) / 30
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / 29)
    assert spread == {"sigma/mean of 30 samples at typical": pytest.approx(sigma / mean)}


def test_a_mismatch_row_short_of_samples_fails():
    rows = {row["name"]: row for row in spec_rows(LIMITS)}
    with pytest.raises(CharacteriseError, match="needs 30 samples"):
        run.row_values(rows["bias_spread"], runs_of({f"typical sample {k}": 3.0 for k in range(1, 30)}))


def test_a_figure_printed_at_some_corners_only_fails():
    rows = {row["name"]: row for row in spec_rows(LIMITS)}
    found = runs_of({"typical": 3.0, "slow_hot": 2.0}, "pdc_mw")
    found["fast_cold"] = (Path("."), {"npn_vce_max_v": 1.4})
    with pytest.raises(CharacteriseError, match="fast_cold"):
        run.row_values(rows["pdc"], found)
    assert run.row_values(rows["standby"], found) == {}


def test_netlists_are_compared_without_comments(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("** sch_path: /somewhere/lna.sch\n.subckt lna A B\nR1 A\n+ B 50\n.ends\n")
    second.write_text("** sch_path: xschem/lna.sch\n\n.subckt lna A B\nR1 A B 50\n.ends\n")
    assert run.circuit_lines(first) == run.circuit_lines(second)
    second.write_text(".subckt lna A B\nR1 A B 51\n.ends\n")
    assert run.circuit_lines(first) != run.circuit_lines(second)


def test_a_bench_falls_back_to_its_plain_deck_with_the_same_corner_files(tmp_path):
    corners = templates.write_corners(tmp_path / "corners", LIMITS)
    assert corners == ["typical", "slow_hot", "fast_cold", "typical_mismatch"]
    header = (tmp_path / "corners" / "typical.spice").read_text()
    folder, printed = run.plain_run("dc", "typical", header, 1, tmp_path / "dc")
    # the figures of the dc bench that signoff printed at typical on the schematic
    assert printed["npn_vce_max_v"] == pytest.approx(1.4935, abs=5e-4)
    assert printed["pdc_mw"] == pytest.approx(14.751, abs=5e-3)
    assert (folder / figures.PRINTED).read_text().startswith("npn_vce_code0_v = ")
