import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gamlay import datasheet, rf
from gamlay.datasheet import DatasheetError, Row

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/datasheet"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
INPUTS = datasheet.Inputs(Path("report.json"), Path("values.csv"), Path("results.json"), Path("rx60.limits.toml"))
GHZ = 1e9


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def collect(root, commit=COMMIT):
    return datasheet.collect(root, commit, INPUTS)


def edit_json(path, change):
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content, indent=1))


def spec_of(content):
    return content["checks"]["spec"]


# the figure of merit and the -3 dB band

def test_figure_of_merit_gives_the_papers_856():
    paper = datasheet.PAPER
    merit = datasheet.figure_of_merit(paper["gain_db"], paper["ip1db_dbm"], paper["bandwidth_hz"], paper["nf_db"],
                                      paper["pdc_mw"])
    assert merit == pytest.approx(856, rel=0.01)


def test_three_db_band_by_hand():
    # the floor is 11 dB, and the lobe at 80 GHz lies beyond the dip at 70 GHz
    frequencies = [ghz * GHZ for ghz in (10, 20, 30, 40, 50, 60, 70, 80)]
    low, high = datasheet.three_db_band(frequencies, [0, 9, 10, 13, 14, 12, 10, 13.5])
    assert low == pytest.approx((40 - 10 * 2 / 3) * GHZ)
    assert high == pytest.approx(65 * GHZ)


def test_three_db_band_keeps_a_point_on_the_floor():
    frequencies = [ghz * GHZ for ghz in (10, 20, 30, 40, 50, 60)]
    low, high = datasheet.three_db_band(frequencies, [0, 11, 13, 14, 12, 8])
    assert low == pytest.approx(20 * GHZ)
    assert high == pytest.approx(52.5 * GHZ)


@pytest.mark.parametrize("gains, band", [
    ([0, 10, 20, 10, 0, 10, 17, 10, 0], (27, 33)),
    ([0, 10, 17, 10, 0, 10, 20, 10, 0], (67, 73)),
])
def test_three_db_band_takes_the_greater_peak_in_both_orders(gains, band):
    frequencies = [ghz * GHZ for ghz in range(10, 100, 10)]
    assert datasheet.three_db_band(frequencies, gains) == pytest.approx([edge * GHZ for edge in band])


@pytest.mark.parametrize("gains, side", [([14, 13, 12.5, 14.2, 10, 5], "low"), ([5, 10, 14.2, 12.5, 13, 14], "high")])
def test_three_db_band_fails_where_s21_never_falls_3_db(gains, side):
    frequencies = [ghz * GHZ for ghz in range(10, 70, 10)]
    with pytest.raises(DatasheetError, match=f"does not fall 3 dB below its peak .* on its {side} side"):
        datasheet.three_db_band(frequencies, gains)


@pytest.mark.parametrize("figures", [[3.0, 2.4, 2.6, 3.1], [3.1, 2.6, 2.4, 3.0]])
def test_least_noise_figure_in_both_orders(figures):
    rows = [(ghz * GHZ, figure) for ghz, figure in zip((57, 60, 63, 66), figures)]
    least, frequency = datasheet.least_noise_figure(rows)
    assert least == 2.4
    assert frequency == rows[figures.index(2.4)][0]


def test_least_noise_figure_fails_on_a_sweep_short_of_the_band():
    with pytest.raises(DatasheetError, match="no swept point"):
        datasheet.least_noise_figure([(57 * GHZ, 3.0), (60 * GHZ, 2.5), (65 * GHZ, 2.8)])


def test_corner_figure_takes_signoff_before_cace():
    values = {"ip1db": [(-20.0, "typical")]}
    cace = {"ip1db": [(-21.0, "typical")], "pdc": [(14.0, "slow_hot"), (15.0, "typical")]}
    assert datasheet.corner_figure("ip1db", "typical", values, cace) == (-20.0, "signoff")
    assert datasheet.corner_figure("pdc", "typical", values, cace) == (15.0, "CACE")
    assert datasheet.corner_figure("pdc", "fast_cold", values, cace) is None


# worst and margin

@pytest.mark.parametrize("values", [[(20.0, "typical"), (18.0, "slow_hot")], [(18.0, "slow_hot"), (20.0, "typical")]])
def test_worst_in_both_orders(values):
    assert datasheet.worst(Row("gain", min=15), values) == (18.0, "slow_hot")
    assert datasheet.worst(Row("noise", max=25), values) == (20.0, "typical")


def test_margin_changes_sign_just_past_each_limit():
    least, most = Row("s21_60g", min=15), Row("s11_band", max=-10)
    assert datasheet.margin(least, 15.001) > 0 > datasheet.margin(least, 14.999)
    assert datasheet.margin(most, -10.001) > 0 > datasheet.margin(most, -9.999)


def test_margin_of_a_row_with_both_limits_is_the_nearer():
    row = Row("vout", min=1.75, max=1.85)
    assert datasheet.margin(row, 1.84) == pytest.approx(0.01)
    assert datasheet.margin(row, 1.74) == pytest.approx(-0.01)


# the case's datasheet

def test_the_case_datasheet(case, tmp_path):
    path = datasheet.write(case, COMMIT, tmp_path / "out", INPUTS)
    text = path.read_text()
    first = text.splitlines()[0]
    assert first.startswith("<!-- Written by make datasheet (python3 -m gamlay.datasheet) from report.json, "
                            "values.csv, results.json and rx60.limits.toml")

    rows = [line for line in text.splitlines() if re.match(r"\| `\w+` \| (binding|stretch) \|", line)]
    assert [row.split("`")[1] for row in rows] == ["s21_60g", "s11_band", "area", "s21_60g_mc", "lv_soa", "pdc",
                                                   "ip1db", "k_min", "bias_spread"]
    assert ("| `s21_60g` | binding | at least 15 dB | 23.5181 dB | slow_hot | +8.5181 dB | met on the schematic, open "
            "| 23.52 dB | slow_hot |") in text
    assert "| `s21_60g_mc` | binding | at least 15 dB | 28.6214 dB | typical sample 2 | +13.6214 dB |" in text
    assert "| `pdc` | stretch | at most 15 mW | 15.7056 mW | fast_cold | -0.7056 mW | missed on the schematic |" in text
    assert ("| `area` | binding | at most 300000 um2 |  |  |  | not measured: lna has no layout yet "
            "| not measured |") in text
    assert ("| `ip1db` | stretch | at least -25 dBm |  |  |  | not measured: there is no [[bench]] named p1db yet "
            "| -23 dBm | fast_cold |") in text
    assert "| 0.0983877 | sigma/mean of 3 samples at typical | -0.0683877 | missed on the schematic |" in text
    assert "| `lv_soa` | the LNA holds no sg13_lv device until the bias DAC is built" in text
    assert "| `dc` | ngspice | CACE reads one operating point a run" in text
    assert COMMIT in text

    for name in ("s11", "s21", "s22", "nf"):
        assert f"]({name}.png)" in text
        assert (tmp_path / "out" / f"{name}.png").read_bytes().startswith(b"\x89PNG")


def test_the_case_figure_of_merit(case):
    merits = {merit.corner: merit for merit in collect(case).merits}
    typical, slow_hot = merits["typical"], merits["slow_hot"]
    assert typical.bandwidth == pytest.approx(((55 - 5 * 2 / 3) * GHZ, (66 + 4 * 2 / 3) * GHZ))
    assert slow_hot.bandwidth == pytest.approx((52.5 * GHZ, 69.2 * GHZ))

    nf_min = rf.noise_figure_db(8.2e-10, 50.0)
    assert typical.nf_min == pytest.approx((nf_min, 61 * GHZ))
    assert typical.gain_db == (31.1634, "signoff")
    assert typical.ip1db_dbm == (-22.0, "CACE")
    assert typical.pdc_mw == (14.7508, "signoff")
    assert typical.value == pytest.approx(datasheet.figure_of_merit(31.1634, -22.0, 17 * GHZ, nf_min, 14.7508))


def test_figure_of_merit_is_not_computed_without_ip1db(case, tmp_path):
    edit_json(case / "results.json", lambda content: content["rows"].pop("ip1db"))
    text = datasheet.write(case, COMMIT, tmp_path / "out", INPUTS).read_text()
    assert "| iP1dB (dBm) | not measured | not measured | -23.9 |" in text
    assert "| FoM | not computed | not computed | 856 |" in text


# inputs that must fail

@pytest.mark.parametrize("name", ["report.json", "values.csv", "results.json", "rx60.limits.toml"])
def test_a_missing_input_fails(case, name):
    (case / name).unlink()
    with pytest.raises(DatasheetError, match=name):
        collect(case)


@pytest.mark.parametrize("rows", [["k_min"], ["s11_band", "s11_band/schematic"]])
def test_a_row_that_the_report_lacks_fails(case, rows):
    def drop(content):
        spec = spec_of(content)
        spec["items"] = [item for item in spec["items"] if item["name"] not in rows]
        spec["notes"] = [note for note in spec["notes"] if not note.startswith(f"stretch row {rows[0]},")]

    edit_json(case / "report.json", drop)
    with pytest.raises(DatasheetError, match=f"neither an item nor a note of row {rows[0]}"):
        collect(case)


@pytest.mark.parametrize("figure", ["spec.pdc.schematic", "spec.s21_60g.schematic"])
def test_a_measured_row_without_a_figure_fails(case, figure):
    edit_json(case / "report.json", lambda content: content["figures"].pop(figure))
    with pytest.raises(DatasheetError, match="gives it no figure"):
        collect(case)


def test_a_worst_figure_that_the_report_does_not_hold_fails(case):
    edit_json(case / "report.json", lambda content: content["figures"].update({"spec.s21_60g.schematic": 23.5182}))
    with pytest.raises(DatasheetError, match="values.csv gives the worst as 23.5181 at slow_hot"):
        collect(case)


def test_a_note_that_disagrees_with_the_values_fails(case):
    def measured(content):
        spec_of(content)["notes"][1] = "stretch row ip1db, met on the schematic: -20 dBm (at least -25) at typical"

    edit_json(case / "report.json", measured)
    with pytest.raises(DatasheetError, match="ip1db"):
        collect(case)


@pytest.mark.parametrize("name, old, new, error", [
    ("report.json", '"verdict": "OPEN",', '"verdict": "OPEN"', "not JSON"),
    ("results.json", "}\n}", "}", "not JSON"),
    ("values.csv", "s11_band,slow_hot,-13.8269", "s11_band,slow_hot,-13.82.69",
     "line 6: the value '-13.82.69' is not a number"),
    ("values.csv", "pdc,typical,14.7508,mW", "pdc,typical,nan,mW", "line 11: the value 'nan' is not finite"),
    ("values.csv", "k_min,typical,2855.6868,,schematic", "k_min,typical,2855.6868,schematic", "line 14: 4 fields"),
    ("values.csv", "row,where,value", "row,corner,value", "the header"),
    ("values.csv", "pdc,typical,14.7508,mW", "pdc,typical,14.7508,W", "unit 'W', and row pdc is in 'mW'"),
    ("report.json", "stretch row k_min, met on", "stretch row k_min, passed on", "a stretch note that does not read"),
    ("values.csv", '"typical, sigma/mean of 3 samples"', '"typical, sigma of 3 samples"',
     "is not the sigma/mean of 3 samples at a corner"),
    ("report.json", '"status": "pass",\n     "text": "23.5181', '"status": "passed",\n     "text": "23.5181',
     "status 'passed' is not"),
    ("results.json", '"jobs": 2', '"jobs": "2"', "jobs = '2' is not a whole number"),
    ("results.json", '"typical": -22.0', '"typical": "-22.0"', "rows.ip1db: typical = '-22.0' is not a finite"),
    ("results.json", '{"by": "ngspice", "reason": "CACE reads one operating point a run, and the dc bench steps three '
                     'bias codes"}', '{"by": "ngspice"}', "benches.dc fell back to ngspice and gives no reason"),
    ("results.json", '"pdc": {"typical"', '"pdc_mw": {"typical"', "rows.pdc_mw is no row of the specification"),
    ("results.json", '"fast_cold": {"sp": "sweeps/fast_cold/lna.s2p", ', '"fast_cold": {',
     "sweeps.fast_cold has no sp"),
])
def test_a_garbled_input_fails(case, name, old, new, error):
    path = case / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(DatasheetError, match=re.escape(error)):
        collect(case)


@pytest.mark.parametrize("sweep", ["typical/lna.s2p", "slow_hot/noise.txt", "fast_cold/lna.s2p"])
def test_a_missing_sweep_fails(case, sweep):
    (case / "sweeps" / sweep).unlink()
    with pytest.raises(DatasheetError, match=sweep):
        collect(case)


def test_a_noise_sweep_short_of_the_band_fails(case):
    path = case / "sweeps/slow_hot/noise.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(DatasheetError, match="no swept point at 6.6e"):
        collect(case)


def test_an_input_with_another_hash_fails(case):
    with (case / "benches/sp.spice").open("a") as deck:
        deck.write("* edited\n")
    with pytest.raises(DatasheetError, match="not of this tree: benches/sp.spice has changed"):
        collect(case)


def test_a_missing_input_of_the_report_fails(case):
    (case / "benches/noise.spice").unlink()
    with pytest.raises(DatasheetError, match="not of this tree: its input benches/noise.spice is missing"):
        collect(case)


def test_cace_on_another_commit_fails(case):
    with pytest.raises(DatasheetError, match=f"CACE ran on commit {COMMIT}, and the datasheet is of f{39 * '0'}"):
        collect(case, "f" + 39 * "0")


def test_cace_on_a_changed_tree_fails(case):
    edit_json(case / "results.json", lambda content: content.update({"clean": False}))
    with pytest.raises(DatasheetError, match="uncommitted changes"):
        collect(case)


# the work tree and the command

def git(root, *arguments):
    identity = ["-c", "user.name=datasheet test", "-c", "user.email=datasheet@localhost"]
    return subprocess.run(["git", "-C", str(root), *identity, *arguments], check=True, capture_output=True,
                          text=True).stdout.strip()


def project(root):
    """The case laid out as the project lays out its inputs, committed with build/ ignored."""
    shutil.copytree(CASE, root, dirs_exist_ok=True)
    for name, place in (("report.json", "build/signoff/rx60"), ("values.csv", "build/signoff/rx60/spec"),
                        ("results.json", "build/cace"), ("rx60.limits.toml", "signoff")):
        (root / place).mkdir(parents=True, exist_ok=True)
        (root / name).rename(root / place / name)
    (root / ".gitignore").write_text("build/\n")
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "case")
    head = git(root, "rev-parse", "HEAD")
    edit_json(root / "build/cace/results.json", lambda content: content.update({"commit": head}))
    return head


def run(root):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "gamlay.datasheet", "--root", str(root)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_tree_commit_refuses_uncommitted_changes(tmp_path):
    head = project(tmp_path)
    assert datasheet.tree_commit(tmp_path) == head

    (tmp_path / "doc/datasheet").mkdir(parents=True)
    (tmp_path / "doc/datasheet/lna.md").write_text("written before\n")
    git(tmp_path, "add", "doc")
    git(tmp_path, "commit", "-q", "-m", "datasheet")
    (tmp_path / "doc/datasheet/lna.md").write_text("written again\n")
    assert datasheet.tree_commit(tmp_path) == git(tmp_path, "rev-parse", "HEAD")

    with (tmp_path / "signoff/rx60.limits.toml").open("a") as limits:
        limits.write("# edited\n")
    with pytest.raises(DatasheetError, match="uncommitted changes.*signoff/rx60.limits.toml"):
        datasheet.tree_commit(tmp_path)


def test_the_command_writes_the_datasheet_of_head(tmp_path):
    head = project(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "doc/datasheet/lna.md").read_text()
    assert text.startswith("<!-- Written by make datasheet (python3 -m gamlay.datasheet) from "
                           "build/signoff/rx60/report.json, build/signoff/rx60/spec/values.csv, "
                           "build/cace/results.json and signoff/rx60.limits.toml")
    assert head in text


def test_the_command_refuses_a_changed_tree(tmp_path):
    project(tmp_path)
    with (tmp_path / "signoff/rx60.limits.toml").open("a") as limits:
        limits.write("# edited\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "uncommitted changes" in result.stderr
    assert not (tmp_path / "doc/datasheet/lna.md").exists()
