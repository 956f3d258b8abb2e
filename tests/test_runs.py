import subprocess

import pytest

from divvy_cells.analysis import runs


class Refused(Exception):
    pass


def repository(tmp_path):
    for command in (["git", "init", "-q"], ["git", "config", "user.email", "ci@example.invalid"],
                    ["git", "config", "user.name", "ci"]):
        subprocess.run(command, cwd=tmp_path, check=True)
    for name in ("code.py", "results.csv"):
        (tmp_path / name).write_text("one\n")
    subprocess.run(["git", "add", "."], cwd=tmp_path, check=True)
    subprocess.run(["git", "commit", "-q", "-m", "one"], cwd=tmp_path, check=True)
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=tmp_path, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_clean_checkout_gives_its_commit(tmp_path):
    head = repository(tmp_path)
    (tmp_path / "untracked.txt").write_text("x\n")
    assert runs.commit(tmp_path, Refused) == head


def test_changed_file_is_marked_unless_it_is_a_result(tmp_path):
    head = repository(tmp_path)
    (tmp_path / "results.csv").write_text("two\n")
    assert runs.commit(tmp_path, Refused) == head + "+changes"
    assert runs.commit(tmp_path, Refused, results=["results.csv"]) == head
    (tmp_path / "code.py").write_text("two\n")
    assert runs.commit(tmp_path, Refused, results=["results.csv"]) == head + "+changes"


def test_folder_outside_git_is_refused(tmp_path):
    with pytest.raises(Refused, match="commit"):
        runs.commit(tmp_path, Refused)


def test_figures_of_a_log():
    text = "Doing analysis\n idd_ma = 1.2e+00 \nnote = text\ninitial = 1\ninitial = 2\nrx_plus_ohm = 31.2\n"
    assert runs.figures(text, Refused, ["rx_plus_ohm", "idd_ma"]) == {"idd_ma": 1.2, "rx_plus_ohm": 31.2}


@pytest.mark.parametrize("text, message", [("idd_ma = 1.2.3\n", "not a finite number"),
                                           ("idd_ma = inf\n", "not a finite number"),
                                           ("idd_ma = 1\nidd_ma = 2\n", "printed twice"),
                                           ("rx_plus_ohm = 3\n", "lacks idd_ma")])
def test_figures_refuse_a_garbled_log(text, message):
    with pytest.raises(Refused, match=message):
        runs.figures(text, Refused, ["idd_ma"])


def test_results_table_names_its_run(tmp_path):
    path = tmp_path / "results.csv"
    runs.write_table(path, ["kit", "rz"], [{"kit": "sky130", "rz": "1.5"}, {"kit": "sg13g2", "rz": "2"}],
                     "python3 -m tool --write", "abc1234")
    assert path.read_text() == "# command: python3 -m tool --write\n# commit: abc1234\nkit,rz\nsky130,1.5\nsg13g2,2\n"


def test_results_table_refuses_an_unknown_column(tmp_path):
    with pytest.raises(ValueError):
        runs.write_table(tmp_path / "results.csv", ["kit"], [{"kit": "sky130", "rz": "1"}], "command", "abc1234")
