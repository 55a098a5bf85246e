from pathlib import Path

import pytest

from jiffywire import cli
from jiffywire.cli import main
from jiffywire.pending import PendingError, read_pending

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
FORK = str(CASES / "fork.json")
NETS = str(CASES / "driver_nets.json")
INV = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
LIBRARY = f'[library]\ncells = ["{INV}"]\n'
CORNERS = f'[[corner]]\nname = "{CORNER}"\n'


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def no_bench(monkeypatch):
    """Every bench's run stops the test, so that a bench that starts is a
    failure and never a long run."""
    def ran(*_, **__):
        raise AssertionError("the bench ran")
    for bench in cli.BENCHES.values():
        monkeypatch.setattr(bench, "run", ran)
    monkeypatch.setattr(cli.driver_nets_bench, "run_full", ran)


def one_line(capsys, *names):
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert captured.out == ""
    assert len(lines) == 1, captured.err
    for name in names:
        assert str(name) in lines[0], lines[0]
    return lines[0]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return path


# signoff configuration

SHAPES = [
    ("corner = 5\n" + LIBRARY, "corner = 5 is not a list of [[corner]] tables"),
    (f'corner = "{CORNER}"\n' + LIBRARY, "is not a list of [[corner]] tables"),
    (f'[corner]\nname = "{CORNER}"\n' + LIBRARY, "is not a list of [[corner]] tables"),
    ("include = 5\n" + LIBRARY + CORNERS, "include = 5 is not a list of paths"),
    ("include = [5]\n" + LIBRARY + CORNERS, "include = [5] is not a list of paths"),
    ("library = 5\n" + CORNERS, "library = 5 is not a [library] table"),
    ("[library]\ncells = [5]\n" + CORNERS, "[library] cells must be a list of cell names"),
    ('[library]\ncells = [""]\n' + CORNERS, "[library] cells must be a list of cell names"),
    (LIBRARY.encode() + b"# \xff\n" + CORNERS.encode(), ":3: not UTF-8 text"),
]
SHAPE_IDS = ["corner_number", "corner_string", "corner_table", "include_number",
             "include_list_of_numbers", "library_number", "cell_number", "cell_empty", "not_utf8"]


@pytest.mark.parametrize("text, message", SHAPES, ids=SHAPE_IDS)
def test_characterise_refuses_a_misshapen_configuration(text, message, tmp_path, capsys):
    configuration = write(tmp_path / "drivers.toml", text)
    build = tmp_path / "build"
    assert main(["--build", str(build), "characterise", "--configuration", str(configuration)]) == 2
    assert message in one_line(capsys, configuration)
    assert not build.exists()


@pytest.mark.parametrize("text, message", SHAPES, ids=SHAPE_IDS)
def test_driver_nets_check_refuses_a_misshapen_configuration(text, message, tmp_path, capsys):
    configuration = write(tmp_path / "drivers.toml", text)
    assert main(["driver-nets", "check", NETS, "--configuration", str(configuration)]) == 2
    assert message in one_line(capsys, configuration)


def test_an_included_file_that_is_not_utf8_is_named(tmp_path, capsys):
    corners = write(tmp_path / "corners.toml", b"[[corner]]\nname = \"\xfe\"\n")
    configuration = write(tmp_path / "drivers.toml", f'include = ["{corners}"]\n' + LIBRARY)
    assert main(["driver-nets", "check", NETS, "--configuration", str(configuration)]) == 2
    assert f"{corners}:2: not UTF-8 text" in one_line(capsys)


# corner table

@pytest.mark.parametrize("text, message", [
    (b"[[corner]]\nname = \"tt\xff\"\n", "asap7.toml:2: not UTF-8 text"),
    (b"corner = 5\n", "asap7.toml: corner = 5 is not a list of [[corner]] tables"),
    (None, "asap7.toml: cannot read: Is a directory"),
], ids=["not_utf8", "corner_number", "folder"])
def test_characterise_refuses_a_bad_corner_table(text, message, tmp_path, monkeypatch, capsys):
    table = tmp_path / "signoff" / "corners" / "asap7.toml"
    if text is None:
        table.mkdir(parents=True)
    else:
        write(table, text)
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"
    assert main(["--build", str(build), "characterise", INV, "--corner", CORNER]) == 2
    assert message in one_line(capsys)
    assert not build.exists()


# pending list

def test_read_pending_refuses_a_name_too_long(tmp_path):
    with pytest.raises(PendingError, match="cannot read: File name too long"):
        read_pending(tmp_path / ("p" * 1300))


def test_read_pending_refuses_a_list_that_is_not_utf8(tmp_path):
    path = write(tmp_path / "pending", b"a:b  reason\nc:d  caf\xe9\n")
    with pytest.raises(PendingError, match=r"pending:2: not UTF-8 text"):
        read_pending(path)


@pytest.mark.parametrize("text, message", [
    ("p" * 1300, "cannot read: File name too long"),
    (b"a:b  reason\nc:d  caf\xe9\n", ":2: not UTF-8 text"),
    ("a:b\n", ":1: not a 'KEY reason' row"),
    (None, "cannot read: Is a directory"),
], ids=["name_too_long", "not_utf8", "garbled_row", "folder"])
def test_pending_refuses_a_list_it_cannot_read(text, message, tmp_path, capsys):
    if text is None:
        path = tmp_path / "pending"
        path.mkdir()
    elif isinstance(text, str) and len(text) > 1000:
        path = tmp_path / text
    else:
        path = write(tmp_path / "pending", text)
    assert main(["--pending", str(path), "pending", "signoff/wires.toml"]) == 2
    assert message in one_line(capsys, path)


def test_pending_row_of_the_specification_is_a_failed_check(tmp_path, capsys):
    pending = write(tmp_path / "pending", "wires:spec:delay_pct  not met\n")
    assert main(["--pending", str(pending), "pending", "signoff/wires.toml"]) == 1
    assert "rows of the specification stand in the pending list" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (b"[[spec]]\nname = \"m\xff\"\n", "wires.toml:2: not UTF-8 text"),
    ("spec = 5\n", "spec = 5 is not a list of [[spec]] tables"),
    ("[[spec]]\nfigure = \"nominal.x\"\n", "[[spec]] #1 has no name"),
    ("include = 5\n[[spec]]\nname = \"m\"\n", "include = 5 is not a list of paths"),
    ("kind = [\"models\"]\n[[spec]]\nname = \"m\"\n", "kind = ['models'] is not a name"),
    ("kind = \"models\"\nmodels = 5\n", "models = 5 is not a [models] table"),
], ids=["not_utf8", "spec_number", "spec_without_name", "include_number", "kind_list",
        "models_number"])
def test_pending_refuses_a_misshapen_configuration(text, message, tmp_path, capsys):
    configuration = write(tmp_path / "signoff" / "wires.toml", text)
    pending = write(tmp_path / "pending", "a:b  reason\n")
    assert main(["--pending", str(pending), "pending", str(configuration)]) == 2
    assert message in one_line(capsys, configuration)


@pytest.mark.parametrize("name", ["nominal", "sensitivity", "montecarlo", "nets"])
def test_bench_refuses_a_pending_list_it_cannot_read(name, tmp_path, capsys, no_bench):
    pending = write(tmp_path / "pending", b"a:b  \xff\n")
    build = tmp_path / "build"
    assert main(["--build", str(build), "--pending", str(pending), "bench", name]) == 2
    assert ":1: not UTF-8 text" in one_line(capsys, pending)
    assert not build.exists()


def test_driver_nets_bench_refuses_a_pending_list_it_cannot_read(tmp_path, capsys, no_bench):
    pending = tmp_path / ("p" * 1300)
    assert main(["--build", str(tmp_path / "build"), "--pending", str(pending), "bench",
                 "driver-nets", "--cell", INV]) == 2
    one_line(capsys, pending)


# build folder

def test_driver_nets_check_refuses_a_build_that_is_a_file(tmp_path, capsys):
    build = write(tmp_path / "build", "")
    assert main(["--build", str(build), "driver-nets", "check", NETS, "--corner", CORNER]) == 2
    assert "is not a folder" in one_line(capsys, build)


def test_run_refuses_a_build_that_is_a_file_before_the_model(tmp_path, capsys, monkeypatch):
    def ran(*_):
        raise AssertionError("the model ran")
    monkeypatch.setattr(cli.common, "model_results", ran)
    build = write(tmp_path / "build", "")
    assert main(["--build", str(build), "run", FORK]) == 2
    assert "is not a folder" in one_line(capsys, build)


def test_run_refuses_a_build_below_a_file(tmp_path, capsys):
    above = write(tmp_path / "build", "")
    assert main(["--build", str(above / "inner"), "run", FORK]) == 2
    assert f"cannot be made, {above} is not a folder" in one_line(capsys, above / "inner")


def test_run_refuses_a_build_name_too_long(tmp_path, capsys):
    build = tmp_path / ("b" * 1300)
    assert main(["--build", str(build), "run", FORK]) == 2
    assert "File name too long" in one_line(capsys, build)


def test_report_refuses_a_build_that_is_a_file(tmp_path, capsys):
    build = write(tmp_path / "build", "")
    assert main(["--build", str(build), "report", "drivers-corners"]) == 2
    one_line(capsys, build)


def test_bench_refuses_a_build_that_is_a_file(tmp_path, capsys, no_bench):
    build = write(tmp_path / "build", "")
    assert main(["--build", str(build), "bench", "nominal"]) == 2
    one_line(capsys, build)


def test_read_only_check_leaves_a_missing_build_unmade(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--build", str(build), "driver-nets", "check", NETS, "--corner", CORNER]) == 1
    assert "run jiffy-wire characterise" in capsys.readouterr().err
    assert not build.exists()


# --three-sigma

@pytest.mark.parametrize("spelling", [["--three-sigma", "-30,30,30"], ["--three-sigma=-30,30,30"],
                                      ["--three", "-30,30,30"]],
                         ids=["apart", "joined", "abbreviated"])
def test_negative_three_sigma_is_one_line_in_every_spelling(spelling, tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--build", str(build), "run", FORK] + spelling) == 2
    line = one_line(capsys)
    assert line.startswith("jiffy-wire: --three-sigma -30,30,30: ")
    assert not build.exists()


def test_three_sigma_starting_with_a_dash_is_one_line(tmp_path, capsys):
    assert main(["--build", str(tmp_path / "build"), "run", FORK, "--three-sigma", "-x"]) == 2
    assert "--three-sigma -x: " in one_line(capsys)


def test_valid_three_sigma_still_runs(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "run", FORK, "--technology", "45",
                 "--three-sigma", "20,30,10"]) == 0
    assert "3 sigma of W, T, H = 20%, 30%, 10% of nominal" in capsys.readouterr().out


# report

@pytest.mark.parametrize("name, message", [
    ("nokit", "report nokit: no configuration signoff/nokit.toml"),
    ("../../etc", "report ../../etc: not a configuration name"),
    ("signoff/drivers-corners", "not a configuration name"),
    (".", "report .: not a configuration name"),
    ("wires", "signoff/wires.toml writes no Liberty"),
], ids=["nokit", "parent_path", "path", "dot", "no_liberty"])
def test_report_refuses_a_name_that_is_no_configuration(name, message, tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--build", str(build), "report", name]) == 2
    assert message in one_line(capsys)
    assert not build.exists()


def test_report_of_a_configuration_never_run_is_a_missing_file(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--build", str(build), "report", "drivers-corners"]) == 2
    line = one_line(capsys, build / "signoff" / "drivers-corners" / "report.json")
    assert "run 'signoff run signoff/drivers-corners.toml' first" in line
    assert not build.exists()


def test_report_without_an_arcs_check_is_a_failed_run(tmp_path, capsys):
    build = tmp_path / "build"
    write(build / "signoff" / "drivers-corners" / "report.json", '{"checks": {}}')
    assert main(["--build", str(build), "report", "drivers-corners"]) == 1
    assert "no arcs check" in one_line(capsys)
    assert not (build / "reports").exists()
