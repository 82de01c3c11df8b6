import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# targets whose benches simulate the drawn pfdcp, and so need its layout
DRAWN = ["loop", "bench", "loop-quarter", "loop-whole", "settling-quarter", "phase-noise", "model-split"]


def make(*words, env=None):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=60)


def magic_lines(text, build):
    return [line for line in text.splitlines()
            if line.startswith(f"cd {build}/gds && magic ") and f" {ROOT}/layout/pfdcp.tcl " in line]


@pytest.mark.parametrize("target", DRAWN)
def test_a_target_with_the_drawn_block_builds_its_layout(target, tmp_path):
    build = tmp_path / "build"
    done = make("-n", target, f"BUILD={build}", "BENCH=pfdcp")
    assert done.returncode == 0, done.stderr
    assert len(magic_lines(done.stdout, build)) == 1, done.stdout
    assert f"test -s {build}/gds/pfdcp.gds" in done.stdout
    assert not build.exists()


def test_a_target_without_the_drawn_block_leaves_the_layout(tmp_path):
    build = tmp_path / "build"
    done = make("-n", "mmd-long", f"BUILD={build}")
    assert done.returncode == 0, done.stderr
    assert magic_lines(done.stdout, build) == []
    assert "signoff sim signoff/needlo.toml mmd_long" in done.stdout


STUB = """#!/bin/bash
if [ -n "$STUB_PLOT" ]; then mkdir -p "$(dirname "$STUB_PLOT")" && echo "$*" > "$STUB_PLOT"; fi
exit $STUB_STATUS
"""

PLOTTED = {
    "loop": ("signoff/needlo.sim.loop/spec/loop/slow/lock.png", "lock_slow.png", "sim signoff/needlo.toml loop --corner slow"),
    "phase-noise": ("signoff/needlo.sim.model/spec/model/typical/phase_noise.png", "phase_noise.png",
                    "sim signoff/needlo.toml model --corner typical"),
}


def run_plotted(tmp_path, target, status, plot):
    """The target's own recipe, with its prerequisites taken as made and a stub in place of signoff."""
    build, plots, stubs = tmp_path / "build", tmp_path / "plots", tmp_path / "stubs"
    stubs.mkdir(exist_ok=True)
    (stubs / "signoff").write_text(STUB)
    (stubs / "signoff").chmod(0o755)
    made, copied, args = PLOTTED[target]
    env = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}", STUB_STATUS=str(status),
               STUB_PLOT=str(build / made) if plot else "")
    done = make(target, "-o", "setup", "-o", "cosim", "-o", "layout", f"BUILD={build}", f"PLOTS={plots}",
                "CORNER=slow", env=env)
    return done, plots / copied, args


@pytest.mark.parametrize("target", PLOTTED)
@pytest.mark.parametrize("status", [0, 3])
def test_the_plot_is_copied_and_signoff_status_returned(target, status, tmp_path):
    done, copied, args = run_plotted(tmp_path, target, status, plot=True)
    assert copied.read_text().strip() == args
    assert (done.returncode == 0) == (status == 0), done.stderr
    if status:
        assert f"Error {status}" in done.stderr


@pytest.mark.parametrize("target", PLOTTED)
@pytest.mark.parametrize("status", [0, 3])
def test_a_missing_plot_fails(target, status, tmp_path):
    done, copied, _ = run_plotted(tmp_path, target, status, plot=False)
    assert done.returncode != 0
    assert "left no plot" in done.stderr
    assert not copied.exists()
