import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def make(*words, cwd=ROOT):
    return subprocess.run(["make", *words], cwd=cwd, capture_output=True, text=True)


def imported_from(clone):
    """Where the clone's own interpreter finds divvy_cells for a script run from studies/."""
    python = clone / ".venv" / "bin" / "python"
    assert python.is_file(), f"{python} is missing: make setup makes it"
    done = subprocess.run([str(python), "-c", "import divvy_cells; print(divvy_cells.__file__)"],
                          cwd=clone / "studies", capture_output=True, text=True, check=True)
    return Path(done.stdout.strip())


def test_kit_lvs_deck_on_sky130_fails():
    done = make("lvs-klayout", "KIT=sky130")
    assert done.returncode != 0
    assert "FAIL sky130: the kit file names no LVS deck" in done.stdout


def test_make_runs_the_kit_lvs_deck_on_sg13g2_alone():
    assert "lvs-klayout" not in make("-n", "KIT=sky130").stdout
    runs = [line.split() for line in make("-n", "KIT=sky130 sg13g2").stdout.splitlines() if "klayout_lvs" in line]
    assert [words[-2:] for words in runs] == [["--kit", "sg13g2"]]


def copy_tree(target):
    """The files that a clone of this tree would hold, with the ones not committed yet."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    for name in filter(None, listed.split("\0")):
        if (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)
    return target


def user_make(clone, *words):
    """make as a user runs it, on a machine with no PYTHON_EXE."""
    environment = {name: value for name, value in os.environ.items() if name != "PYTHON_EXE"}
    return subprocess.run(["make", *words], cwd=clone, capture_output=True, text=True, env=environment)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    clone = copy_tree(tmp_path_factory.mktemp("fresh") / "clone")
    return clone, user_make(clone, "cells", "KIT=sky130", "CELL=simple_mirror_n_s")


def test_fresh_clone_builds_a_cell_with_make_cells_alone(fresh):
    clone, done = fresh
    assert done.returncode == 0, done.stdout + done.stderr
    assert "setup: .venv made with Python 3." in done.stdout
    assert (clone / "build" / "sky130" / "gds" / "simple_mirror_n_s.gds").is_file()
    assert imported_from(clone) == clone / "divvy_cells" / "__init__.py"


def test_setup_takes_the_specifications_python_where_there_is_one(fresh):
    _, done = fresh
    if shutil.which("python3.11"):
        assert "setup: .venv made with Python 3.11." in done.stdout
    else:
        assert "from python3\n" in done.stdout


def test_copy_with_another_clones_venv_sets_up_again_and_builds(fresh, tmp_path):
    first, _ = fresh
    second = tmp_path / "second"
    shutil.copytree(first, second, symlinks=True)
    shutil.rmtree(second / "build")
    assert imported_from(second) == first / "divvy_cells" / "__init__.py"
    done = user_make(second, "cells", "KIT=sky130", "CELL=simple_mirror_n_s")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "setup: .venv made with" in done.stdout
    assert (second / "build" / "sky130" / "gds" / "simple_mirror_n_s.gds").is_file()
    assert imported_from(second) == second / "divvy_cells" / "__init__.py"
    assert imported_from(first) == first / "divvy_cells" / "__init__.py"


@pytest.mark.parametrize("names, expected", [(["python3", "python3.11"], "{bin}/python3.11 -m venv --clear .venv"),
                                             (["python3"], "python3 -m venv --clear .venv")])
def test_setup_falls_back_to_python3(tmp_path, names, expected):
    # make and the named Pythons alone on the PATH
    for name in ["make", *names]:
        target = shutil.which("make") if name == "make" else Path(sys.executable).resolve()
        (tmp_path / name).symlink_to(target)
    done = subprocess.run(["make", "-n", "setup"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == expected.format(bin=tmp_path)
