#!/usr/bin/env python3
# In-band NTF of the netlist's capacitor ratios
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from spradel import model  # noqa: E402


def main():
    # Read the capacitors at this corner's MIM parameters
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        k, kit = model.netlist_coefficients(header, netlist)
    except KeyError as error:
        print(f"ntf: error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"ntf: error: {error}", file=sys.stderr)
        return 1
    print(f"ntf: MIM {1e15 * kit.area:.3f} fF/um2 with a {kit.edge:.3f} um edge term")
    print("\n".join(model.coefficient_lines(k)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
