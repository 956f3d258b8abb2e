import shutil
import subprocess
from pathlib import Path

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


def test_second_clone_setup_leaves_the_first_clones_imports(tmp_path):
    first = imported_from(ROOT)
    assert first == ROOT / "divvy_cells" / "__init__.py"
    second = tmp_path / "second"
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    for name in filter(None, listed.split("\0")):
        if (ROOT / name).is_file():
            (second / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, second / name)
    done = make("setup", cwd=second)
    assert done.returncode == 0, done.stdout + done.stderr
    assert imported_from(second) == second / "divvy_cells" / "__init__.py"
    assert imported_from(ROOT) == first
