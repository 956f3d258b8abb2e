import re
import subprocess


def commit(root, error, results=()):
    """The commit of the checkout at root, marked +changes where tracked files other than results differ."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True)
    if head.returncode or state.returncode or not re.fullmatch(r"[0-9a-f]{40}", head.stdout.strip()):
        raise error("git can't name the commit of this checkout")
    changed = [line for line in state.stdout.splitlines() if not line.endswith(tuple(results))]
    return head.stdout.strip() + "+changes" * bool(changed)
