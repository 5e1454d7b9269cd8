import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gamlay import kit
from gamlay.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
LAYER_TABLE = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
{entries}
</layer-properties>
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit folder of our own with a rule file and a layer table, in place of the real kit."""
    root = tmp_path / kit.KIT
    (root / kit.RULE_FILE).parent.mkdir(parents=True)
    (root / kit.LAYER_TABLE).parent.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.rules.cache_clear()
    kit.layers.cache_clear()
    yield root
    kit.rules.cache_clear()
    kit.layers.cache_clear()


def write_rules(root, values):
    (root / kit.RULE_FILE).write_text(json.dumps({"drc_rules": values}))


def write_layers(root, names):
    entries = "\n".join(
        f"<properties><source>{i + 1}/0@1</source><name>{name}</name></properties>" for i, name in enumerate(names)
    )
    (root / kit.LAYER_TABLE).write_text(LAYER_TABLE.format(entries=entries))


def all_rules():
    return {name.replace(".", "_", 1): 0.1 for name in kit.RULE_NAMES}


def all_layers():
    return [kit.drawing(name) for name in kit.LAYER_NAMES]


def test_rules_are_the_kits():
    rules = kit.rules()
    assert set(rules) == set(kit.RULE_NAMES)
    # the kit's layout rules, section 5.14
    assert (rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.b1"], rules["Cnt.c"]) == (0.16, 0.18, 0.2, 0.07)


def test_layers_are_the_kits():
    layers = kit.layers()
    assert layers["Activ"] == (1, 0)
    assert layers["Metal1.pin"] == (8, 2)
    assert layers["prBoundary"] == (189, 0)


def test_a_full_fake_kit_is_read(fake_kit):
    write_rules(fake_kit, all_rules())
    write_layers(fake_kit, all_layers())
    assert kit.rule("Cnt.b1") == 0.1
    assert kit.layers()["Activ"] == (1, 0)


@pytest.mark.parametrize("missing", ["Cnt_b1", "V1_c"])
def test_a_rule_file_without_a_rule_is_refused(fake_kit, missing):
    values = all_rules()
    del values[missing]
    write_rules(fake_kit, values)
    with pytest.raises(KitError, match=missing.replace("_", ".", 1)):
        kit.rules()


@pytest.mark.parametrize("value", [0, -0.1, "0.2", None, True])
def test_a_rule_that_is_no_positive_number_is_refused(fake_kit, value):
    values = all_rules()
    values["Cnt_a"] = value
    write_rules(fake_kit, values)
    with pytest.raises(KitError, match="Cnt.a"):
        kit.rules()


@pytest.mark.parametrize("text", ["", "{not json", '{"rules": {}}', "[1, 2]"])
def test_a_garbled_rule_file_is_refused(fake_kit, text):
    (fake_kit / kit.RULE_FILE).write_text(text)
    with pytest.raises(KitError, match="drc_rules"):
        kit.rules()


def test_a_missing_rule_file_is_refused(fake_kit):
    with pytest.raises(KitError, match="drc_rules"):
        kit.rules()


def test_a_layer_table_without_a_layer_is_refused(fake_kit):
    write_layers(fake_kit, [name for name in all_layers() if name != "prBoundary.drawing"])
    with pytest.raises(KitError, match="prBoundary.drawing"):
        kit.layers()


@pytest.mark.parametrize("text", ["", "<layer-properties><properties>", "not xml"])
def test_a_garbled_layer_table_is_refused(fake_kit, text):
    (fake_kit / kit.LAYER_TABLE).write_text(text)
    with pytest.raises(KitError):
        kit.layers()


def test_a_layer_with_a_garbled_source_is_refused(fake_kit):
    write_layers(fake_kit, all_layers())
    path = fake_kit / kit.LAYER_TABLE
    path.write_text(path.read_text().replace("1/0@1", "one/0"))
    with pytest.raises(KitError, match="source"):
        kit.layers()


def test_a_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="does not exist"):
        kit.pdk_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="not set"):
        kit.pdk_root()


def test_the_pcell_library_loads_in_a_temp_folder_of_its_own(tmp_path):
    # the kit writes NAME_pre.py into the temp folder; a folder of that name there makes a shared load fail
    (tmp_path / "bondpad_code_pre.py").mkdir()
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-c", "from gamlay.kit import pcell_library; print(pcell_library().name())"],
        env=environment, capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "SG13_dev" in result.stdout
    assert [path.name for path in tmp_path.iterdir()] == ["bondpad_code_pre.py"]
