"""Konref saturation margin bench."""

import os
import sys

# Import the project's package when run as a script from the root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from konref import readout, saturation  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]

    # List the current sources, A1's pair by its nets
    with open(netlist) as handle:
        cells = saturation.subcircuits(handle.read())
    found = saturation.devices(cells)
    masters = saturation.masters(cells)
    roles = {path: role for path, _, role in found + masters}
    print(f"saturation: {len(found)} current sources at {supply:g} V and {os.environ['SIGNOFF_TEMP']} C", flush=True)

    # Solve the running state at code 16, test pin off
    deck = saturation.write_deck(os.path.join(folder, "saturation.sp"), os.environ["SIGNOFF_HEADER"], netlist,
                                 "circuit/konref.spice", supply, found + masters)
    text = saturation.run(deck, folder)
    vref, node_a, kick = saturation.parse_state(text)
    print(f"saturation: VREF {vref:.6f} V, node A {node_a:.6f} V, start-up gate {kick:.6f} V", flush=True)
    if not readout.is_running(vref, node_a, kick):
        print("saturation: core dead or start-up still on; no figure", flush=True)
        return 1

    # Print the masters, then judge every source, worst last
    values = saturation.parse_devices(text, list(roles))
    for path, _, role in masters:
        vds, vdsat = values[path]
        print(f"saturation: {path:14s} {role:30s} vds {vds:.4f} V, vdsat {vdsat:.4f} V, not judged", flush=True)
    margins = saturation.margins_mv({path: values[path] for path, _, _ in found})
    for path in sorted(margins, key=lambda name: -margins[name]):
        vds, vdsat = values[path]
        print(f"saturation: {path:14s} {roles[path]:30s} vds {vds:.4f} V, vdsat {vdsat:.4f} V, "
              f"margin {margins[path]:.1f} mV", flush=True)
    path, margin = saturation.worst(margins)
    print(f"saturation: worst {path} ({roles[path]}) {margin:.1f} mV", flush=True)
    print(f"margin_mv = {margin:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (saturation.SaturationError, KeyError, ValueError, OSError) as error:
        print(f"saturation: failed, {error}", file=sys.stderr)
        sys.exit(1)
