import json

import pytest

from gamlay.kit import GRID
from studies.coil_grid import study
from studies.coil_grid.study import Case, StudyError


def steps(value):
    count = round(value / GRID)
    assert abs(value / GRID - count) < 1e-6, f"{value} is off the 5 nm grid"
    return count


# the record list

def test_the_list_holds_36_coils_and_five_stubs():
    cases = study.cases()
    assert len(cases) == 41
    assert sum(case.kind == "coil" for case in cases) == 36
    assert sum(case.kind == "stub" for case in cases) == 5


def test_widths_spacings_and_rings_are_odd_grid_steps():
    for case in study.cases():
        assert steps(case.width) % 2 == 1, case.name
        assert steps(case.ring_width) % 2 == 1, case.name
        if case.kind == "coil":
            assert steps(case.spacing) % 2 == 1, case.name
            steps(case.inner)
        else:
            steps(case.length)


def test_every_width_meets_every_spacing_turn_count_and_diameter():
    coils = [case for case in study.cases() if case.kind == "coil"]
    assert {(case.width, case.spacing) for case in coils} == {(w, s) for w in study.WIDTHS for s in study.SPACINGS}
    assert {(case.width, case.turns) for case in coils} == {(w, n) for w in study.WIDTHS for n in study.TURNS}
    for width in study.WIDTHS:
        for turns in study.TURNS:
            inner = sorted(case.inner for case in coils if case.width == width and case.turns == turns)
            assert len(inner) == 3 and inner[0] < inner[1] < inner[2]


def test_stubs_span_the_widths_lengths_and_both_grounds():
    stubs = [case for case in study.cases() if case.kind == "stub"]
    assert min(case.width for case in stubs) == 2.005 and max(case.width for case in stubs) == 11.995
    assert min(case.length for case in stubs) == 80.03 and max(case.length for case in stubs) == 699.99
    assert {case.ground for case in stubs} == {"ring", "pin"}


def test_names_are_unique_and_carry_the_fields():
    cases = study.cases()
    assert len({case.name for case in cases}) == len(cases)
    for case in cases:
        assert f"_w{study.tag(case.width)}_" in case.name
        assert case.name.endswith(f"_r{study.tag(case.ring_width)}")
        if case.kind == "coil":
            assert f"_s{study.tag(case.spacing)}_n{case.turns}_d{study.tag(case.inner)}_" in case.name


def test_gamlay_takes_every_record():
    for case in study.cases():
        case.record()


def test_a_refused_record_is_listed_and_not_drawn(tmp_path):
    taken = Case("stub_w2p005_l80p03_ring_r0p335", "stub", 2.005, 0.335, length=80.03, ground="ring")
    too_wide = Case("coil_w12p005", "coil", 12.005, 0.335, spacing=2.005, inner=60.0)
    drawn, refused = study.draw([taken, too_wide], tmp_path)
    assert list(drawn) == [taken.name]
    assert list(refused) == ["coil_w12p005"] and "width" in refused["coil_w12p005"]
    assert (tmp_path / f"{taken.name}.gds").is_file()
    assert not (tmp_path / "coil_w12p005.gds").exists()


# the report reader

PASSED = {"name": "coil_a", "status": "pass", "text": "no violation"}
FAILED = {"name": "coil_b/TM2.b", "status": "fail", "text": "KLayout: 1 of 'TopMetal2 space' at (0, 0)"}


def write_report(folder, items, status, verdict="FAIL"):
    path = folder / "report.json"
    drc = {"status": status, "seconds": 12.3, "items": items, "figures": {}, "notes": []}
    path.write_text(json.dumps({"verdict": verdict, "checks": {"drc": drc}}))
    return path


@pytest.mark.parametrize("items", [[PASSED, FAILED], [FAILED, PASSED]])
def test_a_passed_and_a_failed_cell_in_either_order(tmp_path, items):
    verdict = study.read_report(write_report(tmp_path, items, "fail"), ["coil_a", "coil_b"])
    assert verdict.verdict == "FAIL" and verdict.seconds == 12.3
    assert verdict.failed == {"coil_b": ["TM2.b"]}


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(StudyError, match="no report"):
        study.read_report(tmp_path / "report.json", ["coil_a"])


GARBLED = ('{"verdict": "PASS", "checks": {', '{"verdict": "PARTIAL", "checks": {}}', "[]")


@pytest.mark.parametrize("text", GARBLED)
def test_a_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(StudyError, match="can't be read"):
        study.read_report(path, ["coil_a"])


def test_an_item_that_did_not_run_fails(tmp_path):
    broken = {"name": "run", "status": "error", "text": "the check judged nothing"}
    with pytest.raises(StudyError, match="neither passed nor failed"):
        study.read_report(write_report(tmp_path, [PASSED, broken], "error"), ["coil_a"])


def test_a_cell_without_an_item_fails(tmp_path):
    with pytest.raises(StudyError, match="judged no item"):
        study.read_report(write_report(tmp_path, [PASSED], "pass", "PARTIAL"), ["coil_a", "coil_b"])


def test_the_report_names_the_failing_rules_and_the_refused():
    cases = [
        Case("coil_a", "coil", 2.005, 0.335, spacing=2.005, inner=10.52),
        Case("coil_b", "coil", 2.005, 0.335, spacing=3.055, inner=13.05),
        Case("coil_c", "coil", 12.005, 0.335, spacing=2.005, inner=60.0),
    ]
    verdict = study.Verdict("FAIL", 12.3, {"coil_b": ["TM2.b"]})
    text = study.markdown(cases, {"coil_a": None, "coil_b": None}, {"coil_c": "too wide"}, verdict, 20.0, "abc1234")
    assert "on commit abc1234" in text
    assert "| coil_a | coil | 2.005 | 2.005 | 1 turn | 10.52 | 0.335 | passed |" in text
    assert "| coil_b | coil | 2.005 | 3.055 | 1 turn | 13.05 | 0.335 | failed: TM2.b |" in text
    assert "| coil_c | coil | 12.005 | 2.005 | 1 turn | 60.00 | 0.335 | refused: too wide |" in text
    assert "SIGNOFF FAIL" in text and "1 of 3 records passed, 1 failed and 1 was refused" in text
