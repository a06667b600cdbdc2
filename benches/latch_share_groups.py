#!/usr/bin/env python3
"""The latch's calibration share on the schematic comparator, with the drawn cell's wiring
capacitance added back one group of nets at a time."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import model

EXTRACTED = model.ROOT / "build" / "extracted" / "odic_comparator.spice"
DECK = model.BENCHES / "latch_share.sp"
WORKERS = 4

# Nets of the drawn cell by their extracted names; a group takes every capacitor with a
# plate on one of its nets, a coupling takes only the capacitors between its pairs
GROUPS = {
    "none": set(),
    "sources": {"xlat_src1", "xlat_src2"},
    "high_gain": {"xlat_hg1", "xlat_hg2"},
    "m3_m4_gates": {"xlat_g3", "xlat_g4"},
    "feedback_plates": {"xlat_fb1", "xlat_fb2"},
    "held_gates": {"xlat_g7", "xlat_g8", "xlat_g11", "xlat_g12"},
    "regenerative_gates": {"xlat_g5", "xlat_g6"},
}
COUPLINGS = {
    "cascode_to_m3_m4": {("xlat_g11", "xlat_g3"), ("xlat_g12", "xlat_g4")},
    "m7_m8_to_reset": {("xlat_g7", "xlat_srst"), ("xlat_g8", "xlat_srst"),
                       ("xlat_g7", "xlat_srst_n"), ("xlat_g8", "xlat_srst_n")},
}
PORTS = {"VDDA": "vdda", "VSSA": "0"}
DECK_PORTS = {"inp", "inn", "outp", "outn", "vbp", "vbn_casc", "cal_a", "cal_fb", "fire", "mode8"}


def capacitors(text):
    """(name, net, net, farads) of every capacitor of an extracted netlist."""
    found = []
    for line in text.split("\n"):
        match = re.match(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            name, a, b, value = match.groups()
            try:
                found.append((name, a, b, float(value)))
            except ValueError:
                raise model.BenchError(f"{EXTRACTED}: capacitor {name} has the value {value!r}") from None
    if not found:
        raise model.BenchError(f"{EXTRACTED} holds no capacitor; run signoff extract first")
    return found


def schematic_net(net):
    """The schematic comparator's name for an extracted net, or None for a net that only
    the drawing has (the inner nodes of the load resistors)."""
    if net in PORTS:
        return PORTS[net]
    if net in DECK_PORTS:
        return net
    if net.startswith("net_"):
        return None
    instance = re.match(r"^(xlat|xpre8|xpre)_(\w+)$", net)
    if instance:
        return f"xcmp.{instance.group(1)}.{instance.group(2)}"
    return f"xcmp.{net}"


def added(caps, keep):
    """Deck lines of the capacitors that keep() takes, and the count left out for want of a
    schematic net."""
    lines, dropped = [], 0
    for name, a, b, value in caps:
        if not keep(a, b):
            continue
        plates = schematic_net(a), schematic_net(b)
        if None in plates:
            dropped += 1
        elif plates[0] != plates[1]:
            lines.append(f"cx_{name} {plates[0]} {plates[1]} {value:.6g}")
    return lines, dropped


def variants(caps):
    chosen = {name: (lambda nets: lambda a, b: a in nets or b in nets)(nets) for name, nets in GROUPS.items()}
    chosen["all"] = lambda a, b: True
    for name, pairs in COUPLINGS.items():
        pairs = {frozenset(pair) for pair in pairs}
        chosen[name] = (lambda pairs: lambda a, b: frozenset((a, b)) in pairs)(pairs)
    every = set().union(*({frozenset(pair) for pair in pairs} for pairs in COUPLINGS.values()))
    chosen["all_but_couplings"] = lambda a, b: frozenset((a, b)) not in every
    return {name: added(caps, keep) for name, keep in chosen.items()}


def run(folder, header, cells, name, lines):
    template = folder / f"template_{name}.sp"
    template.write_text(DECK.read_text().replace("\n.control", "\n" + "\n".join(lines) + "\n.control", 1))
    return model.run_deck(template, folder, header, cells, ["kept_pct", "latch_offset_mv"],
                          name=f"latch_share_{name}")["kept_pct"]


def main():
    folder, header, cells, _, _, _ = model.environment()
    if not re.search(r"(?im)^\.subckt\s+odic_latch\s", cells.read_text()):
        raise model.BenchError("the comparator must be the schematic here (signoff sim --schematic)")
    if not EXTRACTED.exists():
        raise model.BenchError(f"{EXTRACTED} is missing; run signoff extract signoff/comparator.toml odic_comparator")
    plan = variants(capacitors(EXTRACTED.read_text()))
    with ThreadPoolExecutor(WORKERS) as pool:
        shares = dict(zip(plan, pool.map(lambda item: run(folder, header, cells, item[0], item[1][0]),
                                         plan.items())))
    for name, (lines, dropped) in plan.items():
        print(f"capacitors_{name} = {len(lines)}")
        print(f"kept_pct_{name} = {shares[name]:.4g}")
        if dropped:
            print(f"dropped_{name} = {dropped}")


if __name__ == "__main__":
    try:
        main()
    except model.BenchError as error:
        sys.exit(f"latch_share_groups: {error}")
