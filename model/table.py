#!/usr/bin/env python3
"""Prints the model's terms beside the whole bench's figures, corner by corner, from a
make model run (signoff sim ... model whole --out build/model)."""
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]
ROWS = [
    ("noise, 0.1 to 10 Hz (uV)", "model", "noise_uvrms"),
    ("  core through Rs and Ch, sampled", "model", "noise_core_uv"),
    ("  kT/C of Ch, sampled", "model", "noise_ktc_uv"),
    ("  buffer", "model", "noise_buffer_uv"),
    ("Ch (pF)", "model", "ch_pf"),
    ("Rs (MOhm)", "model", "rs_mohm"),
    ("charge S2 leaves on HOLD at 70 C (fC)", "model", "s2_charge_fc"),
    ("peak charge of S2's edge at 70 C (fC)", "model", "peak_charge_fc"),
    ("leakage into HOLD at 70 C (fA)", "model", "leakage_fa"),
    ("droop 32 ms at 70 C, model (uV)", "model", "model_droop_uv"),
    ("spike at S2's edge, model (uV)", "model", "model_spike_uv"),
    ("HOLD at the end of 32 ms, 70 C, model (uV)", "model", "model_held_end_uv"),
    ("HOLD at the end of 32 ms, 70 C, extracted (uV)", "model", "extracted_held_end_uv"),
    ("droop agreement", "model", "droop_agreement"),
    ("leakage into HOLD at 27 C (fA)", "model", "leakage_27c_fa"),
    ("HOLD at the end of 224 ms, 27 C, model (uV)", "model", "model_held_end_long_uv"),
    ("HOLD at the end of 224 ms, 27 C, extracted (uV)", "model", "extracted_held_end_long_uv"),
    ("droop agreement, 224 ms at 27 C", "model", "droop_agreement_long"),
    ("trim code, model / whole", "model", "trim_code"),
    ("", "whole", "trim_code"),
    ("trim residual (mV)", "model", "trim_residual_mv"),
    ("S2's charge over Ch (uV)", "model", "s2_charge_shift_uv"),
    ("buffer offset (mV)", "model", "buffer_offset_mv"),
    ("buffer offset drift 0 to 70 C (mV)", "model", "buffer_drift_mv"),
    ("refresh step, whole (mV)", "whole", "step_mv"),
    ("output error, whole (mV)", "whole", "vout_error_mv"),
]


class TableError(Exception):
    pass


def figures(folder, bench, corner):
    log = folder / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise TableError(f"{log} is missing; run make model")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))


def main(folder):
    found = {(bench, corner): figures(folder, bench, corner)
             for bench in ("model", "whole") for corner in CORNERS}
    print(f"{'':48}" + "".join(f"{corner:>12}" for corner in CORNERS))
    for label, bench, name in ROWS:
        cells = []
        for corner in CORNERS:
            value = found[(bench, corner)].get(name)
            if value is None:
                raise TableError(f"{bench} at {corner} printed no {name}")
            cells.append(f"{float(value):>12.4g}")
        print(f"{label:48}" + "".join(cells))
    print("Model figures are estimates from block runs at the corner; the droop bench and the "
          "whole bench run the extracted hold core.")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/model"))
    except TableError as error:
        sys.exit(f"error: {error}")
