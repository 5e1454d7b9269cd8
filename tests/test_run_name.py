import subprocess

import pytest

from studies import run_name


def git(root, *command):
    subprocess.run(["git", *command], cwd=root, check=True, capture_output=True)


@pytest.fixture
def project(tmp_path):
    for name in ("xschem/stage1.sch", "models/inductor.lib", "signoff/rx60.limits.toml", "gamlay/rf.py",
                 "studies/bench.py", "benches/sp.spice", "Makefile", "doc/lna.md"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("committed\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "-A")
    git(tmp_path, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "inputs")
    return tmp_path


def test_a_clean_tree_gives_the_bare_commit(project):
    assert " " not in run_name(project)


@pytest.mark.parametrize("name", ["xschem/stage1.sch", "models/inductor.lib", "signoff/rx60.limits.toml",
                                  "gamlay/rf.py", "studies/bench.py", "benches/sp.spice", "Makefile"])
def test_an_edited_input_marks_the_stamp(project, name):
    (project / name).write_text("edited\n")
    assert run_name(project).endswith(" with uncommitted changes")


def test_a_new_schematic_marks_the_stamp(project):
    (project / "xschem" / "stage4.sch").write_text("new\n")
    assert run_name(project).endswith(" with uncommitted changes")


def test_an_edited_document_does_not_mark_the_stamp(project):
    (project / "doc" / "lna.md").write_text("edited\n")
    assert " " not in run_name(project)


def test_a_folder_outside_git_fails(tmp_path):
    with pytest.raises(SystemExit, match="git can't name"):
        run_name(tmp_path)
