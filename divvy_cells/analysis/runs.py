import csv
import math
import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def commit(root, error, results=()):
    """The commit of the checkout at root, marked +changes where tracked files other than results differ."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True)
    if head.returncode or state.returncode or not re.fullmatch(r"[0-9a-f]{40}", head.stdout.strip()):
        raise error("git can't name the commit of this checkout")
    changed = [line for line in state.stdout.splitlines() if not line.endswith(tuple(results))]
    return head.stdout.strip() + "+changes" * bool(changed)


def figures(text, error, names):
    """{name: value} of the 'name = number' lines of a run's log, each of names exactly once; other lines are left."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if name not in names:
            continue
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise error(f"{name} = {value} is not a finite number")
        if name in found:
            raise error(f"{name} is printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"the log lacks {', '.join(missing)}")
    return found


def write_table(path, columns, rows, command, made_at):
    """A results file: the command and commit that made it, then one CSV row a dict of rows."""
    with open(path, "w", newline="") as stream:
        stream.write(f"# command: {command}\n# commit: {made_at}\n")
        table = csv.DictWriter(stream, columns, lineterminator="\n")
        table.writeheader()
        table.writerows(rows)
