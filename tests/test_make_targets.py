import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

MAKE_ROW = re.compile(r"^\|\s*`make ([\w-]+)`\s*\|")
SIGNOFF_CALL = re.compile(r"(?<![\w/.-])signoff (?:run|sim) (\S+)")


def readme_targets():
    targets = []
    for line in (ROOT / "README.md").read_text().splitlines():
        if line.startswith("| `make"):
            row = MAKE_ROW.match(line)
            assert row, f"README row not understood: {line}"
            targets.append(row.group(1))
    assert targets, "README has no table of make commands"
    return targets


def dry_run(tree, target):
    assert shutil.which("make"), "make is not installed"
    done = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, f"make -n {target} failed:\n{done.stderr}"
    return done.stdout


def config_layouts(tree, config):
    path = tree / config
    assert path.is_file(), f"signoff configuration {config} does not exist"
    entry = tomllib.loads(path.read_text())
    layouts = set()

    included = entry.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        layouts |= config_layouts(tree, name)

    for cell in entry.get("cell", []):
        if "layout" in cell:
            layouts.add(cell["layout"])
    if "layout" in entry.get("library", {}):
        layouts.add(entry["library"]["layout"])
    return layouts


def unbuilt_layouts(tree, target):
    commands = dry_run(tree, target)
    configs = SIGNOFF_CALL.findall(commands)
    layouts = set().union(*(config_layouts(tree, config) for config in configs))

    # A layout counts as built when the target's dry run holds every command
    # that building the layout on its own would run.
    missing = []
    for layout in sorted(layouts):
        needed = dry_run(tree, layout).splitlines()
        if not needed or not set(needed) <= set(commands.splitlines()):
            missing.append(layout)
    return configs, layouts, missing


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    assert shutil.which("git"), "git is not installed"
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, timeout=30, check=True)
    tree = tmp_path_factory.mktemp("fresh")
    for name in listed.stdout.split("\0"):
        source = ROOT / name
        if name and source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert (tree / "Makefile").is_file(), "no Makefile in the tracked tree"
    assert not (tree / "build").exists(), "build/ is tracked"
    return tree


def test_readme_targets_build_their_layouts(fresh_tree):
    checked = []
    for target in readme_targets():
        configs, layouts, missing = unbuilt_layouts(fresh_tree, target)
        assert not missing, f"make {target} runs signoff on {configs} without building {missing}"
        checked += layouts
    assert checked, "no README target runs signoff on a configuration with a layout"


def test_sim_without_layout_prerequisite_is_caught(fresh_tree, tmp_path):
    shutil.copytree(fresh_tree, tmp_path / "tree")
    makefile = tmp_path / "tree" / "Makefile"
    text = makefile.read_text()
    assert text.count("\nsim: $(PYTHON) $(GDS)\n") == 1
    makefile.write_text(text.replace("\nsim: $(PYTHON) $(GDS)\n", "\nsim: $(PYTHON)\n"))

    configs, layouts, missing = unbuilt_layouts(tmp_path / "tree", "sim")
    assert configs == ["signoff/fratick.toml"]
    assert missing == sorted(["build/layout/buffer.gds", "build/layout/core.gds", "build/layout/fratick.gds",
                              "build/layout/oscillator.gds"])
