# ----------------------------------------------------------------------------
# reset.py  Unknown outputs of the loop logic after reset
# ----------------------------------------------------------------------------

import re
import time

import rtl
import sim
from sim import SimError

FIGURE = re.compile(r"^(unknown_outputs|checked_bits)\s*=\s*(.*)$")


def parse(text):
    """Unknown output bits and bits checked, from the testbench output."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        if key in values:
            raise SimError(f"{key} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise SimError(f"garbled figure: {line.strip()}")
        values[key] = int(value)
    for key in ("unknown_outputs", "checked_bits"):
        if key not in values:
            raise SimError(f"no '{key} = N' line: the run stopped early")
    if values["checked_bits"] == 0:
        raise SimError("no output bit was checked")
    unknown = sum(1 for line in text.splitlines() if line.startswith("unknown: "))
    if unknown != values["unknown_outputs"]:
        raise SimError(f"unknown_outputs = {values['unknown_outputs']} "
                       f"but {unknown} unknown bits listed")
    return values["unknown_outputs"], values["checked_bits"]


def main():
    began = time.process_time()
    folder = rtl.run_folder()
    files = rtl.sources("rtl/*.sv", "tb/reset_tb.sv")
    vvp = rtl.build(folder, "reset_tb", files)
    unknown, checked = parse(rtl.simulate(folder, vvp, [], "reset_tb.log"))
    sim.figure("unknown_outputs", unknown)
    sim.figure("checked_bits", checked)
    sim.figure("cpu_s", sim.cpu_seconds() + time.process_time() - began)


if __name__ == "__main__":
    sim.entry("reset", main)
