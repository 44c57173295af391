"""Do the tests catch what they claim to? Planted slips, each in a copy of the tree.

    python3 tests/catch.py slips   every tests/slips/*.patch applied to its own
                                   copy, `python3 -m pytest -q tests` run there:
                                   each slip must fail at least one test
    python3 tests/catch.py reset   tests/slips/reset/*.patch (a state register
                                   without its reset) applied to a copy: the
                                   Icarus reset test (benches/logic.py,
                                   x_outputs) must report unknown outputs

The unpatched copy is checked first (the tests pass, the reset test reports
no unknown output): otherwise a catch would mean nothing. Every patch's first
line must say that it is a deliberate test bug. Exit 0 only when every slip
is caught; a patch that does not apply, a test run that cannot start or a
reset test that does not finish is a failure, never a catch.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests" / "slips"
WORK = ROOT / "build" / "catch"
# build/ outputs that the tests use (netlists, Icarus images, synth views, the
# model); the sign-off and flow runs are left out of the copies
BUILD_SKIP = {"signoff", "catch", "flow", "flow_fill"}
FAILED = re.compile(r"^(FAILED|ERROR) (.+?)(?: - .*)?$")   # a test id may hold spaces
PYTEST_END = re.compile(r"^=*\s*(\d+ (passed|failed)|no tests ran)")
TIMEOUT = 900


class CatchError(RuntimeError):
    pass


def tree_files():
    """The tree's files as they are now: tracked and untracked, not ignored."""
    p = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                       cwd=ROOT, capture_output=True, text=True, check=True)
    return [f for f in p.stdout.split("\0") if f and (ROOT / f).is_file()]


def copy_tree(dst):
    """The tree and its build outputs into dst, times kept (make sees them up to date)."""
    if dst.exists():
        shutil.rmtree(dst)
    for f in tree_files():
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, dst / f)
    build = ROOT / "build"
    if build.is_dir():
        for sub in build.iterdir():
            if sub.name in BUILD_SKIP:
                continue
            if sub.is_dir():
                shutil.copytree(sub, dst / "build" / sub.name, symlinks=True)
            else:
                (dst / "build").mkdir(exist_ok=True)
                shutil.copy2(sub, dst / "build" / sub.name)


def check_header(patch):
    first = patch.read_text().splitlines()[:1]
    if not first or not first[0].startswith("Deliberate test bug"):
        raise CatchError(f"{patch.relative_to(ROOT)}: its first line does not say it is a deliberate test bug")


def apply(patch, tree):
    p = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-s", "-i", str(patch)],
                       cwd=tree, capture_output=True, text=True)
    if p.returncode != 0:
        raise CatchError(f"{patch.relative_to(ROOT)} does not apply: {(p.stdout + p.stderr).strip()}")


def run_tests(tree):
    """(exit code, failed test ids, the closing line) of pytest in tree."""
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    try:
        p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rfE", "-p", "no:cacheprovider", "tests"],
                           cwd=tree, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    except subprocess.TimeoutExpired:
        raise CatchError(f"pytest in {tree} timed out after {TIMEOUT} s") from None
    (tree / "pytest.log").write_text(p.stdout + p.stderr)
    lines = p.stdout.splitlines()
    failed = [m.group(2) for m in map(FAILED.match, lines) if m]
    closing = [l for l in lines if PYTEST_END.match(l.strip("= "))]
    if not closing:
        raise CatchError(f"pytest in {tree} printed no closing line (exit {p.returncode}); see pytest.log")
    return p.returncode, failed, closing[-1].strip("= ")


def patches_in(folder):
    """The folder's patches, each with its deliberate-test-bug header; none is a failure."""
    patches = sorted(folder.glob("*.patch"))
    if not patches:
        raise CatchError(f"no patches in {folder}")
    for patch in patches:
        check_header(patch)
    return patches


def slips():
    patches = patches_in(SLIPS)
    base = WORK / "base"
    copy_tree(base)
    rc, failed, closing = run_tests(base)
    if rc != 0 or failed:
        raise CatchError(f"the unpatched copy fails its tests ({closing}): {failed}")
    print(f"unpatched copy: {closing}")
    missed = []
    for patch in patches:
        tree = WORK / patch.stem
        copy_tree(tree)
        apply(patch, tree)
        rc, failed, closing = run_tests(tree)
        if rc == 0 or not failed:
            missed.append(patch.stem)
            print(f"MISSED {patch.stem}: {closing} (copy kept: {tree})")
        else:
            print(f"caught {patch.stem}: {closing}; by {', '.join(failed)}")
            shutil.rmtree(tree)
    shutil.rmtree(base)
    n = len(patches)
    if missed:
        print(f"slips: {n - len(missed)} of {n} caught, missed: {', '.join(missed)}: FAIL")
        return 1
    print(f"slips: {n} of {n} caught: PASS")
    return 0


def reset_test(tree):
    """x_outputs, reset_wrong and reset_samples of benches/logic.py's reset test in tree."""
    wd = tree / "build" / "reset_test"
    wd.mkdir(parents=True, exist_ok=True)
    code = ("import sys; sys.path.insert(0, 'benches'); import logic; "
            "x, w, n = logic.reset_test(); print(f'x_outputs = {x:g}'); "
            "print(f'reset_wrong = {w:g}'); print(f'reset_samples = {n:g}')")
    env = dict(os.environ, SIGNOFF_DIR=str(wd), PYTHONDONTWRITEBYTECODE="1")
    p = subprocess.run([sys.executable, "-c", code], cwd=tree, capture_output=True, text=True,
                       timeout=300, env=env)
    if p.returncode != 0:
        raise CatchError(f"the reset test in {tree} did not run (exit {p.returncode}): {p.stderr.strip()[-400:]}")
    figs = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    for k in ("x_outputs", "reset_wrong", "reset_samples"):
        if k not in figs:
            raise CatchError(f"the reset test in {tree} printed no {k}")
    return figs


def reset():
    patches = patches_in(SLIPS / "reset")
    base = WORK / "reset_base"
    copy_tree(base)
    figs = reset_test(base)
    if figs["x_outputs"] != 0 or figs["reset_wrong"] != 0:
        raise CatchError(f"the unpatched logic fails its reset test: {figs}")
    print(f"unpatched logic: x_outputs = {figs['x_outputs']:g} of {figs['reset_samples']:g} samples")
    shutil.rmtree(base)
    missed = []
    for patch in patches:
        tree = WORK / ("reset_" + patch.stem)
        copy_tree(tree)
        apply(patch, tree)
        figs = reset_test(tree)
        if figs["x_outputs"] > 0:
            print(f"caught {patch.stem}: x_outputs = {figs['x_outputs']:g} of {figs['reset_samples']:g} "
                  f"samples (reset_wrong = {figs['reset_wrong']:g})")
            shutil.rmtree(tree)
        else:
            missed.append(patch.stem)
            print(f"MISSED {patch.stem}: x_outputs = 0 (reset_wrong = {figs['reset_wrong']:g}; copy kept: {tree})")
    n = len(patches)
    if missed:
        print(f"reset: {n - len(missed)} of {n} caught: FAIL")
        return 1
    print(f"reset: {n} of {n} caught: PASS")
    return 0


def main(argv):
    if argv not in (["slips"], ["reset"]):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        return slips() if argv == ["slips"] else reset()
    except (CatchError, OSError, subprocess.SubprocessError) as exc:
        print(f"{argv[0]}: {exc}: FAIL")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
