import pytest

from jiffywire.pending import PendingError, guarded_rows_pending, node_rows, read_pending

CONFIG = """
name = "wires"
[[spec]]
name = "m1"
figure = "nominal.m1_error_pct"
max = 1
[[spec]]
name = "count"
figure = "nominal.nodes"
min = 1
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_rows_and_comments(tmp_path):
    rows = read_pending(write(tmp_path, "pending", "# list\n\nnodes:domain:line/22nm/n250  outside\n"
                                                  "drivers:liberty:INV/tt/present  not built\n"))
    assert [r.key for r in rows] == ["nodes:domain:line/22nm/n250", "drivers:liberty:INV/tt/present"]
    assert node_rows(rows, "nodes", "domain")[("line", 22, "n250")].reason == "outside"


@pytest.mark.parametrize("text, message", [
    ("wires:domain:line/22nm/n250\n", "not a 'KEY reason' row"),
    ("just words here\n", "not a 'KEY reason' row"),
    ("a:b  one\na:b  two\n", "rows listed twice: a:b"),
])
def test_garbled_rows_fail(tmp_path, text, message):
    with pytest.raises(PendingError, match=message):
        read_pending(write(tmp_path, "pending", text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        read_pending(tmp_path / "pending")


def test_bad_node_item_fails(tmp_path):
    rows = read_pending(write(tmp_path, "pending", "nodes:domain:line/n250  outside\n"))
    with pytest.raises(PendingError, match="TREE/NODEnm/NODE"):
        node_rows(rows, "nodes", "domain")


@pytest.mark.parametrize("key, standing", [
    ("wires:spec:m1", True),
    ("wires:spec:m*", True),
    ("wires:spec", True),
    ("wires:spec:count", True),
    ("wires:spec:M1", True),
    ("wires:domain:line/22nm/n250", False),
    ("drivers:spec:m1", False),
])
def test_specification_rows_never_pending(tmp_path, key, standing):
    config = write(tmp_path, "wires.toml", CONFIG)
    rows = read_pending(write(tmp_path, "pending", f"{key}  reason\n"))
    assert bool(guarded_rows_pending(rows, config)) is standing


def test_unreadable_configuration_fails(tmp_path):
    rows = read_pending(write(tmp_path, "pending", "a:b  reason\n"))
    with pytest.raises(PendingError, match="cannot read"):
        guarded_rows_pending(rows, tmp_path / "absent.toml")
    with pytest.raises(PendingError, match="cannot read"):
        guarded_rows_pending(rows, write(tmp_path, "bad.toml", "[[spec]\n"))
    with pytest.raises(PendingError, match="no \\[\\[spec\\]\\] rows and no Liberty"):
        guarded_rows_pending(rows, write(tmp_path, "empty.toml", "name = 'x'\n"))


def test_rows_of_an_included_lock_are_guarded(tmp_path):
    (tmp_path / "signoff").mkdir()
    write(tmp_path, "signoff/wires.limits.toml", CONFIG.replace('name = "wires"\n', ""))
    config = write(tmp_path, "signoff/wires.toml",
                   'include = "signoff/wires.limits.toml"\n[[spec]]\nname = "own"\n'
                   'figure = "nominal.x"\nmax = 0\n')
    for key in ("wires:spec:m1", "wires:spec:count", "wires:spec:own"):
        rows = read_pending(write(tmp_path, "pending", f"{key}  reason\n"))
        assert guarded_rows_pending(rows, config) == [key]


def test_missing_or_garbled_include_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = write(tmp_path, "signoff/wires.toml", 'include = "signoff/absent.toml"\n')
    rows = read_pending(write(tmp_path, "pending", "a:b  reason\n"))
    with pytest.raises(PendingError, match="absent.toml: cannot read"):
        guarded_rows_pending(rows, config)
    write(tmp_path, "signoff/absent.toml", "[[spec]\n")
    with pytest.raises(PendingError, match="absent.toml: cannot read"):
        guarded_rows_pending(rows, config)


LIBRARY = 'kind = "models"\nkit = "asap7"\n[library]\ncells = ["INVx1_ASAP7_75t_R"]\n'


@pytest.mark.parametrize("key, standing", [
    ("drivers-corners:arcs", True),
    ("drivers-corners:arcs:INVx1_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/rise", True),
    ("drivers-*:reference", True),
    ("drivers-corners:re*", True),
    ("drivers-corners:liberty:INVx1_ASAP7_75t_R/tt_0p70v_m40c/present", False),
    ("drivers-cells:arcs", False),
    ("drivers-corners:logic", False),
])
def test_liberty_accuracy_checks_never_pending(tmp_path, key, standing):
    config = write(tmp_path, "drivers-corners.toml", LIBRARY)
    rows = read_pending(write(tmp_path, "pending", f"{key}  reason\n"))
    assert bool(guarded_rows_pending(rows, config)) is standing


def test_no_liberty_configuration_guards_only_its_rows(tmp_path):
    config = write(tmp_path, "wires.toml", CONFIG + '[models]\nno_liberty = "benches only"\n')
    rows = read_pending(write(tmp_path, "pending", "wires:arcs  reason\n"))
    assert guarded_rows_pending(rows, config) == []
