"""The make targets on a clean tree: every target that simulates the drawn PFD and pump draws its
layout first (design review U9: `make loop` on a fresh clone stopped at "there is no file
build/layout/tv_pfdcp.gds").

The Makefile and the layout scripts are copied into an empty folder (no build/), and `make -n`
prints what each target would run there; the benches that simulate tv_pfdcp are read from the
configurations (each [[bench]] whose cells hold it)."""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_STEP = "layout/tv_pfdcp.tcl"


def drawn_benches():
    names = set()
    for conf in ("signoff/tervane.toml", "signoff/pfdcp.toml"):
        with open(ROOT / conf, "rb") as f:
            for bench in tomllib.load(f).get("bench", []):
                if "tv_pfdcp" in bench.get("cell", []):
                    names.add(bench["name"])
    return sorted(names)


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean")
    shutil.copy(ROOT / "Makefile", tree / "Makefile")
    shutil.copytree(ROOT / "layout", tree / "layout")
    return tree


def dry_run(tree, target):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    p = subprocess.run(["make", "-n", target, "PDK_ROOT=/nonexistent"], cwd=tree,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    return p.stdout


def test_the_configurations_name_benches_of_the_drawn_block():
    # loop, model and supply (tervane.toml) and pfdcp (pfdcp.toml): if none were found, the
    # test below would pass on nothing
    assert {"loop", "model", "supply", "pfdcp"} <= set(drawn_benches())


@pytest.mark.parametrize("target", drawn_benches() + ["signoff"])
def test_target_draws_the_layout_before_simulating(clean_tree, target):
    out = dry_run(clean_tree, target)
    lines = out.splitlines()
    draw = [i for i, ln in enumerate(lines) if "magic" in ln and LAYOUT_STEP in ln]
    sim = [i for i, ln in enumerate(lines) if "signoff sim" in ln or "signoff run" in ln]
    assert draw, "make -n %s on a clean tree does not draw the layout:\n%s" % (target, out)
    assert sim, "make -n %s runs no signoff:\n%s" % (target, out)
    assert draw[0] < sim[0]


def test_a_bench_without_the_drawn_block_needs_no_layout(clean_tree):
    # the bias bench simulates tv_bias alone: no Magic run on its way
    out = dry_run(clean_tree, "bias")
    assert "signoff sim" in out
    assert LAYOUT_STEP not in out
