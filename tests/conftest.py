import pytest

from jiffywire.drivers import library

INV = "INVx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


@pytest.fixture(scope="session")
def project_liberty(tmp_path_factory):
    """The project's Liberty of INVx1 at tt_0p70v_25c, characterised once a
    session from the kit's netlist, because the tests run before CI
    characterises the driver cells."""
    build = tmp_path_factory.mktemp("liberty_build")
    return library.ensure_library([INV], CORNER, build, progress=None)


@pytest.fixture
def liberty_build(tmp_path, project_liberty):
    """A build folder of its own whose lib/ holds that Liberty."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / CORNER).symlink_to(project_liberty.parent, target_is_directory=True)
    return build


@pytest.fixture
def refused(tmp_path, capsys):
    """Runs a command that must stop on a bad input: exit 2, nothing on
    stdout, one line on stderr that holds `message`, and no build folder."""
    from jiffywire.cli import main

    def check(args, message):
        build = tmp_path / "build"
        assert main(["--build", str(build)] + args) == 2
        captured = capsys.readouterr()
        assert captured.out == ""
        lines = captured.err.splitlines()
        assert len(lines) == 1 and message in lines[0], captured.err
        assert not build.exists()
    return check
