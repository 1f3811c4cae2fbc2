"""Konref trimmed output bench."""

import os
import sys

# Import the project's package when run as a script from the root
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from konref import readout, trim  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    inputs = ("Konref trim at one sample", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
              "circuit/konref.spice", supply)
    deck = readout.write_deck(os.path.join(folder, "trim.sp"), *inputs)

    # Read the test pin at code 16 and pick the code as the tester would
    print(f"trim: reading the test pin at {supply:g} V and {temperature:g} C", flush=True)
    with readout.Simulator(deck, folder, os.path.join(folder, "trim.log")) as simulator:
        readings = readout.read_test_pin(simulator, supply, temperature, inputs)
        print("trim: readings VREF {vref:.6f} V, VBE {vbe:.6f} V, VPTAT {vptat:.6f} V".format(**readings), flush=True)
        code = trim.trim_code(readings["vref"], readings["vbe"], readings["vptat"])

        # Only the chosen code is simulated, since the trimrange bench covers the others
        vref = readout.read_vref(simulator, code, supply, temperature, inputs)

    print(f"trim: code {code} gives VREF {vref:.6f} V", flush=True)
    print(f"error_mv = {readout.trim_error_mv(vref):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (readout.ReadoutError, trim.TrimError, KeyError, ValueError) as error:
        print(f"trim: failed, {error}", file=sys.stderr)
        sys.exit(1)
