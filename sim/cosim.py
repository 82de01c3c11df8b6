"""The modulator's RTL in an ngspice deck through d_cosim (Icarus)."""

import subprocess
from pathlib import Path

from sim import spice

OUTPUTS = ["q5", "q4", "q3", "q2", "q1", "q0", "p3", "p2", "p1", "p0"]
CANCEL_DELAY = 1


def build(folder, cancel_delay=CANCEL_DELAY):
    """Compile the wrapper and rtl/mash.sv for ngspice's Icarus bridge; returns the image's path."""
    folder = Path(folder)
    result = subprocess.run(["sh", "benches/cosim/build.sh", str(folder), str(cancel_delay), "icarus"],
                            cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("modulator build failed: " + result.stderr.strip()[-500:])
    image = Path(result.stdout.split()[-1])
    if not image.exists():
        raise spice.SimulationError(f"modulator image {image} was not written")
    return image


def instance(image, clock, reset, supply, prefix="logic", cancel=True, dither=True):
    """Bridges and the d_cosim instance; outputs appear as analog nodes PREFIX_q5 .. PREFIX_p0."""
    cancel_node = supply if cancel else "0"
    dither_node = supply if dither else "0"
    digital = " ".join(f"mash_{name}" for name in OUTPUTS)
    analog = " ".join(f"{prefix}_{name}" for name in OUTPUTS)
    return [
        f"amash_in [{reset} {dither_node} {cancel_node} {clock}] [mash_rst_n mash_dither mash_cancel mash_fb] mash_in",
        f"amash [mash_rst_n mash_dither mash_cancel mash_fb] [{digital}] mash_rtl",
        f"amash_out [{digital}] [{analog}] mash_out",
        ".model mash_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model mash_rtl d_cosim simulation="ivlng" sim_args=["{image}"] delay=300p',
        ".model mash_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p",
    ]
