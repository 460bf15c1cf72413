"""Every fault patch of the sign-off's list, applied to a copy of the generator, draws every layout that its
fault's build draws, the monitors' tops among them (design review R29). A patch whose replacement block has
no layout, and the missing ring's delay line, which has no vdd metal, make the top's generator fail and name
the part or the port."""

import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.conftest import ROOT

FAULTS = {entry["name"]: entry for entry in
          tomllib.loads((ROOT / "signoff" / "nbti_monitor.toml").read_text())["fault"]}
NO_LAYOUT = ROOT / "tests" / "cases" / "follower_wire_without_layout.patch"
# the build of each fault's entry, as boxwell.build options
BUILDS = {"make": [], "make blocks": ["--blocks"]}
BUILDS_AT_ONCE = 4


def build(name, patch, options, folder):
    """Applies the patch to a copy of boxwell/ and builds there; the return code and the output."""
    copy = folder / name
    shutil.copytree(ROOT / "boxwell", copy / "boxwell", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--fuzz=3", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    if applied.returncode != 0:
        return applied.returncode, f"patch did not apply: {applied.stdout}{applied.stderr}"
    done = subprocess.run([sys.executable, "-m", "boxwell.build", str(copy / "build"), *options], cwd=copy,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("faults")
    jobs = {name: (ROOT / entry["patch"], BUILDS[entry["build"]]) for name, entry in FAULTS.items()}
    jobs["no_layout"] = (NO_LAYOUT, [])
    jobs["ring_missing_with_tops"] = (ROOT / FAULTS["guard_ring_missing"]["patch"], [])
    # four builds side by side, each drawing its blocks in processes of its own; a build's extractors and
    # tops take about 1 GB each while they route, so more at once could run the machine out of memory
    with ThreadPoolExecutor(max_workers=min(len(jobs), BUILDS_AT_ONCE)) as pool:
        done = {name: pool.submit(build, name, patch, options, folder) for name, (patch, options) in jobs.items()}
    return {name: (*future.result(), folder / name / "build") for name, future in done.items()}


def test_the_fault_list_holds_the_specification_faults():
    assert {"m5_half_width", "bulk_tied_to_vdd", "follower_wire"} <= set(FAULTS)
    assert all(entry["build"] in BUILDS for entry in FAULTS.values())


# listed misses: patches whose layout the top cannot place, which signoff/pending names with the cause
MISSES = {"follower_wire": "the top finds no via stack place on the sink's nbias head, which the 1 um room kept "
                           "from the routes of vout and delayed covers"}


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], strict=True))
                                  if name in MISSES else name for name in sorted(FAULTS)])
def test_every_fault_patch_draws_its_layouts(builds, name):
    code, output, out = builds[name]
    assert code == 0, output[-2000:]
    assert (out / "gds" / "delay_line.gds").stat().st_size > 0
    if not BUILDS[FAULTS[name]["build"]]:
        for top in ("nbti_monitor_core", "nbti_monitor_always_on"):
            assert (out / "gds" / f"{top}.gds").stat().st_size > 0
            assert (out / "lef" / f"{top}.lef").stat().st_size > 0


def test_a_replacement_block_without_a_layout_fails_and_is_named(builds):
    code, output, _ = builds["no_layout"]
    assert code != 0
    assert "the part follower (follower_wire) has no layout" in output


def test_the_line_without_its_vdd_ring_stops_the_top_by_the_port(builds):
    code, output, _ = builds["ring_missing_with_tops"]
    assert code != 0
    assert "the cell delay_line labels no port vdd" in output
