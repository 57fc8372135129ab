import pathlib

import pytest

from lazslope import cli

CASES = pathlib.Path(__file__).parent / "cases" / "design"


def test_netlist_prints_one_line_per_step(tmp_path, capsys):
    assert cli.main(["netlist", "wp_pmos_mirror", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [f"lazslope: wrote {tmp_path / 'wp_pmos_mirror.spice'} from designs/widlar_peaking.toml"]
    assert (tmp_path / "wp_pmos_mirror.spice").read_text() == pathlib.Path("cells/wp_pmos_mirror.spice").read_text()


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_a_cell_not_built_yet_fails(command, tmp_path, capsys):
    assert cli.main([command, "wilson_widlar", "--out", str(tmp_path)]) == 1
    assert "wilson_widlar" in capsys.readouterr().err


def test_layout_writes_a_gds(tmp_path, capsys):
    assert cli.main(["layout", "wp_nmos_mirror", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "wp_nmos_mirror.gds").stat().st_size > 1000
    assert capsys.readouterr().out.splitlines()[-1] == f"lazslope: wrote {tmp_path / 'wp_nmos_mirror.gds'}"


def test_layout_of_a_bad_design_fails_before_drawing(tmp_path, capsys):
    assert cli.main(["layout", "wp_nmos_mirror", "--design", str(CASES / "units_odd.toml"), "--out", str(tmp_path)]) == 1
    assert "even" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_layout_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["layout", "wp_nmos_mirror", "--out", str(tmp_path)]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_layout_with_a_kit_path_that_holds_no_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["layout", "wp_nmos_mirror", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "wp_nmos_mirror.gds").exists()


def test_layout_fails_when_klayout_cannot_load_the_pcells(tmp_path, monkeypatch, capsys):
    # An empty ihp-sg13g2 folder passes the path test, so klayout starts without the SG13_dev library
    (tmp_path / "nokit/ihp-sg13g2/libs.tech/klayout").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    out = tmp_path / "gds"
    assert cli.main(["layout", "wp_nmos_mirror", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "SG13_dev" in error and "klayout failed" in error
    assert not (out / "wp_nmos_mirror.gds").exists()


@pytest.mark.parametrize("case", sorted(path.stem for path in (CASES.parent / "layout").glob("*.toml")))
def test_layout_variants_draw(case, tmp_path):
    source = CASES.parent / "layout" / f"{case}.toml"
    for cell in ("wp_nmos_mirror", "wp_pmos_mirror"):
        assert cli.main(["netlist", cell, "--design", str(source), "--out", str(tmp_path)]) == 0
        assert cli.main(["layout", cell, "--design", str(source), "--out", str(tmp_path)]) == 0
        assert (tmp_path / f"{cell}.gds").stat().st_size > 1000


def test_each_drawing_has_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    folders = []
    run = cli.subprocess.run

    def record(command, env, **options):
        folders.append(pathlib.Path(env["TMPDIR"]))
        assert folders[-1].is_dir() and not list(folders[-1].iterdir())
        return run(command, env=env, **options)

    monkeypatch.setattr(cli.subprocess, "run", record)
    assert cli.main(["layout", "wp_pmos_mirror", "--out", str(tmp_path)]) == 0
    assert cli.main(["layout", "wp_pmos_mirror", "--out", str(tmp_path)]) == 0
    assert len(set(folders)) == 2
    assert not any(folder.exists() for folder in folders)
