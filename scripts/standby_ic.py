"""Writes .ic lines that put the transistor-level logic into a state that the gate-level run dumped."""

import sys
from pathlib import Path

# Storage nodes of each kit flip-flop, and whether each holds Q (True) or its inverse. The larger
# dfrtp cells differ from dfrtp_1 in their output stage only and keep its node names.
RESET_FLOP = {"a_1108_47#": True, "a_1283_21#": False, "a_761_289#": True, "a_543_47#": False}
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": RESET_FLOP,
    "sky130_fd_sc_hd__dfrtp_2": RESET_FLOP,
    "sky130_fd_sc_hd__dfrtp_4": RESET_FLOP,
    "sky130_fd_sc_hd__dfrtn_1": RESET_FLOP,
    "sky130_fd_sc_hd__dfstp_1": {"a_1032_413#": True, "a_1182_261#": False, "a_476_47#": False, "a_652_21#": True},
    "sky130_fd_sc_hd__dfbbn_1": {"a_1415_315#": True, "a_1256_413#": False, "a_647_21#": True, "a_473_413#": False},
}


def main(flops_file, state_file, out_file, instance="xlogic"):
    kinds = dict(line.split() for line in Path(flops_file).read_text().splitlines() if line.strip())
    states = {}
    for line in Path(state_file).read_text().splitlines():
        name, value = line.split()
        if value not in ("0", "1"):
            raise SystemExit(f"{name} is {value} in {state_file}")
        states[name] = value == "1"
    if set(states) != set(kinds):
        raise SystemExit("the state dump and the flip-flop list name different cells")
    lines = [f"* state of the logic from {Path(state_file).name}; written by scripts/standby_ic.py from the gate-level run"]
    for name, kind in sorted(kinds.items()):
        if kind not in STORAGE:
            raise SystemExit(f"no storage nodes known for {kind}")
        for node, same in STORAGE[kind].items():
            level = "{vdd}" if states[name] == same else "0"
            lines.append(f".ic v({instance}.{name}.{node})={level}")
    Path(out_file).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
