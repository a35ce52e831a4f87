import pytest

from virtloop import kit


def test_an_unset_pdk_root_takes_the_kit_from_opt_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit.root() == kit.DEFAULT_ROOT / "ihp-sg13g2"


def test_pdk_root_names_the_folder_that_holds_the_kit(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.root() == tmp_path / "ihp-sg13g2"
    assert kit.environment()["PDK_ROOT"] == str(tmp_path)


def test_a_pdk_root_that_names_the_kit_s_folder_is_the_kit(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2"
    folder.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(folder))
    assert kit.root() == folder
    assert kit.environment(PDK="ihp-sg13g2")["PDK_ROOT"] == str(tmp_path)


def test_a_kit_s_folder_that_holds_a_kit_of_its_own_gives_that_one(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2"
    (folder / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(folder))
    assert kit.root() == folder / "ihp-sg13g2"


def test_a_pdk_root_without_the_kit_says_what_was_looked_for(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError) as error:
        kit.path("libs.tech", "klayout", "python")
    assert str(error.value) == (f"{tmp_path / 'nokit' / 'ihp-sg13g2'}: no such kit folder; PDK_ROOT must name "
                                f"the folder that holds ihp-sg13g2, and it is {tmp_path / 'nokit'}")


def test_an_unset_pdk_root_without_the_kit_says_what_was_taken(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", tmp_path / "nokit")
    with pytest.raises(kit.KitError, match=r"and it is unset, so \S+/nokit is taken$"):
        kit.path("libs.tech")


def test_a_part_missing_from_the_kit_is_named(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as error:
        kit.path("libs.tech", "klayout", "python")
    assert str(error.value) == f"{tmp_path / 'ihp-sg13g2' / 'libs.tech/klayout/python'}: missing from the kit ihp-sg13g2"


def test_the_kit_of_this_machine_is_found():
    assert kit.path("libs.tech", "klayout", "python").is_dir()
