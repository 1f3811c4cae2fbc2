"""Konref trimmed temperature coefficient bench."""

import argparse
import os
import sys

# Import the project's package when run as a script from the root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from konref import readout, trim  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Trimmed box coefficient at the row's supply")
    parser.add_argument("--method", choices=["continued", "transient"], default="continued",
                        help="continued: each temperature starts from the last; transient: each settles from its own operating point")
    method = parser.parse_args().method
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    inputs = ("Konref box coefficient at one supply", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
              "circuit/konref.spice", readout.TRIM_SUPPLY)
    deck = readout.write_deck(os.path.join(folder, "tc.sp"), *inputs)

    # Trim at 27 C and 3.3 V, then sweep the temperature at the row's supply
    print(f"tc: trimming at {readout.TRIM_SUPPLY:g} V and {readout.TRIM_TEMPERATURE:g} C", flush=True)
    with readout.Simulator(deck, folder, os.path.join(folder, "tc.log")) as simulator:
        readings = readout.read_test_pin(simulator, inputs=inputs)
        print("tc: readings VREF {vref:.6f} V, VBE {vbe:.6f} V, VPTAT {vptat:.6f} V".format(**readings), flush=True)
        code = trim.trim_code(readings["vref"], readings["vbe"], readings["vptat"])
        print(f"tc: code {code}, sweeping {readout.SWEEP_LOW:g} to {readout.SWEEP_HIGH:g} C at {supply:g} V ({method})", flush=True)
        if method == "continued":
            temperatures, vrefs = readout.read_sweep_continued(
                simulator, code, supply, os.path.join(folder, "tc_nodes.sp"), os.path.join(folder, "tc_state.sp"), inputs)
        else:
            temperatures, vrefs = readout.read_sweep(simulator, code, supply)

    print(f"tc: VREF {min(vrefs):.6f} to {max(vrefs):.6f} V", flush=True)
    print(f"box_ppm = {readout.box_ppm(temperatures, vrefs):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (readout.ReadoutError, trim.TrimError, KeyError, ValueError) as error:
        print(f"tc: failed, {error}", file=sys.stderr)
        sys.exit(1)
