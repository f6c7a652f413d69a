"""INL of the model on the extracted array of this working copy, typical corner."""
import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import blocks  # noqa: E402
import envelope_inl  # noqa: E402
import inl  # noqa: E402
import runner  # noqa: E402
import wavefile  # noqa: E402

LIMIT = 2.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extraction", default=os.path.join(ROOT, "build", "extracted", "cap_array.spice"))
    parser.add_argument("--base", default=envelope_inl.TYPICAL, help="model parameters besides the array")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model_inl_check"))
    args = parser.parse_args(argv)
    try:
        if not os.path.isfile(args.extraction):
            raise blocks.BlockError(f"extraction {args.extraction} is missing, run signoff extract first")
        if not os.path.isfile(args.base):
            raise blocks.BlockError(f"model parameter file {args.base} is missing")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not os.path.isdir(os.path.join(pdk_root, "sky130A")):
            raise blocks.BlockError("PDK_ROOT does not hold sky130A")
        os.makedirs(args.folder, exist_ok=True)

        # capacitances of the extracted array at tt
        header = os.path.join(args.folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n")
        netlist = os.path.abspath(args.extraction)
        print(f"reading {netlist}")
        lines, figures = blocks.array_deck(header, netlist, blocks.array_ports(netlist))
        matrix = blocks.capacitance_matrix(blocks.run_deck(args.folder, "array", lines, figures))
        parameters = os.path.join(args.folder, "parameters.txt")
        with open(args.base) as source, open(parameters, "w") as handle:
            handle.write(source.read())
        rows = blocks.array_parameters(matrix)
        with open(parameters, "a") as handle:
            handle.writelines(f"{name} {half} {index} {value:.9e}\n" for name, half, index, value in rows)

        # the model: its test-pin weights and its envelope
        weights_path = os.path.join(args.folder, "weights.csv")
        table = runner.run(args.folder, parameters, "all", os.path.join(args.folder, "curve.csv"), weights=weights_path)
        weights = envelope_inl.read_weights(weights_path)
        array = {side: envelope_inl.array_inl(weights, side) for side in envelope_inl.SIDES}
        envelope = inl.worst(inl.endpoint_inl([table[code]["amplitude"] for code in range(1024)]))
    except (blocks.BlockError, runner.ModelError, wavefile.WaveError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        print(f"error: {error}")
        sys.exit(1)

    for side in envelope_inl.SIDES:
        print(f"array_inl_{side}_lsb = {array[side]:.4f}")
    print(f"envelope_inl_lsb = {envelope:.4f}")
    # The check holds the envelope, as the row envelope_inl does, with the array's own capacitances
    # in place of a mismatch run's weights.
    if abs(envelope) > LIMIT:
        print(f"model-inl-check: FAIL, envelope INL {envelope:.4f} LSB is over {LIMIT} LSB")
        sys.exit(1)
    print(f"model-inl-check: pass, envelope INL {envelope:.4f} LSB is within {LIMIT} LSB")


if __name__ == "__main__":
    main()
