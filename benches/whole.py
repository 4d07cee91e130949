import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.converter import ROOT, deck, result_stop_ns, run
from measure import whole

# centre of code 341
INPUT_V = 0.333496

VECTORS = {name: f"v({name})" for name in ("vin_source", "vref_source", "vdd", "valid",
                                            "vdd_source", "vddd_source", "clk", "rst_n")}
VECTORS.update({f"data{bit}": f"v(data{bit})" for bit in range(10)})
VECTORS.update(track_p="v(xadc.track_p)", vcm="v(xadc.vcm)")
VECTORS.update({f"i_{supply}": f"i(v{supply})" for supply in ("vdd", "vddd", "vref")})


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    logic = ROOT / "build/synth/sar_logic.spice"
    if not logic.is_file():
        raise SystemExit(f"{logic} is missing: run make synth")
    stop = result_stop_ns()
    run(folder, [("whole", deck("whole converter, gate-level logic", logic, INPUT_V, stop,
                                "whole.txt", VECTORS, max_step_ns=0.25))], jobs=1)
    whole.main(folder)


if __name__ == "__main__":
    main()
