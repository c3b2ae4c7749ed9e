import json

import pytest

from bugsizer import kit

TABLE = ("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")


def _kit_with_table(tmp_path, monkeypatch, text):
    folder = tmp_path / "ihp-sg13g2"
    path = folder.joinpath(*TABLE)
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_rules_in_nm_by_name():
    rules = kit.drc_rules()
    assert rules["Cnt_a"] == 160
    assert rules["NW_e1"] == 620
    assert rules["LU_a"] == 20000


def test_rule_without_a_number(tmp_path, monkeypatch):
    _kit_with_table(tmp_path, monkeypatch, json.dumps({"drc_rules": {"Cnt_a": 0.16, "M3_b": None}}))
    rules = kit.drc_rules()
    assert rules["Cnt_a"] == 160
    with pytest.raises(kit.KitError, match="M3_b has no value"):
        rules["M3_b"]


def test_unknown_rule(tmp_path, monkeypatch):
    _kit_with_table(tmp_path, monkeypatch, json.dumps({"drc_rules": {"Cnt_a": 0.16}}))
    with pytest.raises(kit.KitError, match="no rule 'Cnt_z'"):
        kit.drc_rules()["Cnt_z"]


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"rules": {}}), json.dumps({"drc_rules": []}),
                                  json.dumps({"drc_rules": {}})])
def test_missing_or_garbled_table(tmp_path, monkeypatch, text):
    _kit_with_table(tmp_path, monkeypatch, text)
    with pytest.raises(kit.KitError):
        kit.drc_rules()


def test_wrong_kit(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 kit"):
        kit.drc_rules()
