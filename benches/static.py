import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model, model_parameters
from benches.converter import ROOT, deck, run, window_stop_ns
from measure import static
from measure.codes import model_error
from measure.spectrum import SpectrumError

# code centres of the ideal floor transfer, mV
INPUTS_MV = (0.0, 3.418, 250.488, 499.512, 500.488, 749.512, 996.582, 1000.0)

VECTORS = {name: f"v({name})" for name in ("vin_source", "vin", "vref_source", "vdd", "valid", "clk", "rst_n")}
VECTORS.update({f"data{bit}": f"v(data{bit})" for bit in range(10)})
VECTORS.update(track_p="v(xadc.track_p)", gate_p="v(xadc.xcore.gate_p)", top_p="v(xadc.xcore.top_p)",
               top_n="v(xadc.xcore.top_n)", vcm="v(xadc.vcm)")


def convert(inputs_mv, prefix):
    """One conversion of each input, each its own transient, then the code error and the
    top-plate extremes of all of them."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    logic = ROOT / "benches/sar_logic_cosim.spice"
    stop = window_stop_ns()
    decks = [(f"{prefix}_{index}",
              deck(f"conversion at {millivolts} mV", logic, millivolts * 1e-3, stop,
                   f"{prefix}_{index}.txt", VECTORS, reset_edge=True))
             for index, millivolts in enumerate(inputs_mv)]
    run(folder, decks)
    return static.main(folder, prefix, len(inputs_mv))


def compare(results):
    """The model with parameters from this corner's block runs on the same inputs."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    folder.mkdir(exist_ok=True)
    parameters = model_parameters.main(folder, report=False)
    inputs = [vin for vin, _ in results]
    codes = model.constant_codes(folder, inputs, parameters)
    for (vin, transistor), code in zip(results, codes):
        print(f"vin {vin * 1e3:9.3f} mV  transistors {transistor:4d}  model {code:4d}")
    print(f"model_error_lsb = {model_error([code for _, code in results], codes)}")


def main():
    compare(convert(INPUTS_MV, "static"))


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, model_parameters.ParameterError, SpectrumError) as error:
        sys.exit(f"static: {error}")
