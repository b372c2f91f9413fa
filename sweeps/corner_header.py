"""Model header of one corner for the exploration sweeps, from the kit's combined library."""

import os
import re
import sys
from pathlib import Path

# name: process, supply, temperature, passives
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.7, 0, "high"),
    "ss_hot": ("ss", 1.7, 70, "high"),
    "ff_cold": ("ff", 1.9, 0, "low"),
    "ff_hot": ("ff", 1.9, 70, "low"),
    "ss_1v9_cold": ("ss", 1.9, 0, "high"),
    "ss_1v9_hot": ("ss", 1.9, 70, "high"),
    "ff_1v7_hot": ("ff", 1.7, 70, "low"),
    "ff_1v7_cold": ("ff", 1.7, 0, "low"),
    "ss_passives_low": ("ss", 1.7, 0, "low"),
    "ff_passives_high": ("ff", 1.9, 70, "high"),
}


def header(corner):
    process, vdd, temp, passives = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    level = {"typical": "nom"}.get(passives, passives)
    rescap = f"res_{passives}__cap_{passives}"
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{level}.spice",
             f".include {kit}/continuous/parameters_cap_{level}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def swapped(text, swaps, name):
    """A bench deck with each (pattern, replacement) applied; a pattern the deck no longer holds stops the sweep."""
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, lambda match: replacement, text)
        if count == 0:
            sys.exit(f"{name} no longer holds {pattern}")
    return text
