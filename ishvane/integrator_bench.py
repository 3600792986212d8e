import os
import sys
from pathlib import Path

from ishvane import cpu
from ishvane.blocks import BlockError, Corner, NonlinearTransfer, integrator_transfer
from ishvane.timing import VR


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"integrator: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1

    correction = 0.0
    try:
        corner = Corner.from_environment()
        try:
            (first, second), pins = integrator_transfer(folder, header, netlist, corner.vdd)
        except NonlinearTransfer as error:
            # Over the open-loop sequence a large offset of integrator 1 piles up in a2, which then leaves
            # its swing. Cancel that offset at the input and run the sequence again.
            correction = -error.transfers[0].drift / error.transfers[0].input_gain
            print(f"integrator: {error}; again with {correction * VR * 1e3:+.3f} mV added to the input", file=sys.stderr)
            again = folder / "corrected"
            again.mkdir(exist_ok=True)
            (first, second), pins = integrator_transfer(again, header, netlist, corner.vdd, correction)
    except BlockError as error:
        print(f"integrator: {error}", file=sys.stderr)
        return 1

    # the drift a clock with no input and no shift is each integrator's input offset
    print(f"input_offset1_mv = {first.drift * VR * 1e3:.4f}")
    print(f"input_offset2_mv = {second.drift * VR * 1e3:.4f}")
    print(f"x_error_mv = {pins.offset * VR * 1e3:.4f}")
    print(f"input_correction_mv = {correction * VR * 1e3:.4f}")
    print(f"cpu_s = {cpu.used_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
